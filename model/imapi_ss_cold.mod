* imapi_fit at corner ss_cold: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_cold (make model), commit 86c1bdc +changes
* use: .include model/imapi_ss_cold.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.4 GHz, cascade 8.481 GHz, rms 0.262 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8399 (model), 0.8402 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.815082
+ gain=1.22974
+ vlim=0.564318
+ nk=1.31252
+ fp1=1.66653e+10
+ fp2=1.66653e+10
+ fp3=1.66653e+10
+ fhp=84432
+ vocm=0.373559
+ sr=1.26809e+10
+ )
