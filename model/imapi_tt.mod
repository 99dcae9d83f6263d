* imapi_fit at corner tt: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner tt (make model), commit a1703e7
* use: .include model/imapi_tt.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 9.049 GHz, cascade 9.124 GHz, rms 0.236 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.9045 (model), 0.9048 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.730836
+ gain=1.22751
+ vlim=0.768156
+ nk=1.14738
+ fp1=1.79295e+10
+ fp2=1.79295e+10
+ fp3=1.79295e+10
+ fhp=133858
+ vocm=0.546357
+ sr=1.48843e+10
+ )
