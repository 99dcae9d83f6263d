* imapi_fit at corner ss_cold: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_cold (make model), commit a1703e7
* use: .include model/imapi_ss_cold.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.332 GHz, cascade 8.414 GHz, rms 0.258 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8447 (model), 0.8449 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.81432
+ gain=1.23157
+ vlim=0.575425
+ nk=1.29405
+ fp1=1.65338e+10
+ fp2=1.65338e+10
+ fp3=1.65338e+10
+ fhp=84435.4
+ vocm=0.378577
+ sr=1.24129e+10
+ )
