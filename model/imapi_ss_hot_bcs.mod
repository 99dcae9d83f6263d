* imapi_fit at corner ss_hot_bcs: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_hot_bcs (make model), commit 86c1bdc +changes
* use: .include model/imapi_ss_hot_bcs.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.539 GHz, cascade 8.574 GHz, rms 0.141 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8854 (model), 0.8857 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.755375
+ gain=1.05004
+ vlim=0.661595
+ nk=1.26628
+ fp1=1.68478e+10
+ fp2=1.68478e+10
+ fp3=1.68478e+10
+ fhp=224764
+ vocm=0.421405
+ sr=1.36807e+10
+ )
