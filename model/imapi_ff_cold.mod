* imapi_fit at corner ff_cold: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ff_cold (make model), commit 86c1bdc +changes
* use: .include model/imapi_ff_cold.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 9.924 GHz, cascade 9.984 GHz, rms 0.214 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.9341 (model), 0.9345 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.716137
+ gain=1.14532
+ vlim=1.04361
+ nk=1.00304
+ fp1=1.96203e+10
+ fp2=1.96203e+10
+ fp3=1.96203e+10
+ fhp=168907
+ vocm=0.657809
+ sr=1.59948e+10
+ )
