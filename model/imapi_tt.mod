* imapi_fit at corner tt: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner tt (make model), commit 86c1bdc +changes
* use: .include model/imapi_tt.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 9.128 GHz, cascade 9.201 GHz, rms 0.24 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.9039 (model), 0.9042 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.731773
+ gain=1.22642
+ vlim=0.765102
+ nk=1.14892
+ fp1=1.80818e+10
+ fp2=1.80818e+10
+ fp3=1.80818e+10
+ fhp=133854
+ vocm=0.54045
+ sr=1.51205e+10
+ )
