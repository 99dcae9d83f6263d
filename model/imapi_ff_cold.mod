* imapi_fit at corner ff_cold: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ff_cold (make model), commit a1703e7
* use: .include model/imapi_ff_cold.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 9.844 GHz, cascade 9.895 GHz, rms 0.213 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.9343 (model), 0.9347 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.714608
+ gain=1.14641
+ vlim=1.04625
+ nk=1.00238
+ fp1=1.94442e+10
+ fp2=1.94442e+10
+ fp3=1.94442e+10
+ fhp=168913
+ vocm=0.663712
+ sr=1.57185e+10
+ )
