* imapi_fit at corner ss_hot: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_hot (make model), commit a1703e7
* use: .include model/imapi_ss_hot.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.176 GHz, cascade 8.257 GHz, rms 0.247 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8281 (model), 0.8283 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.754669
+ gain=1.26039
+ vlim=0.54044
+ nk=1.35313
+ fp1=1.62245e+10
+ fp2=1.62245e+10
+ fp3=1.62245e+10
+ fhp=112230
+ vocm=0.426707
+ sr=1.35964e+10
+ )
