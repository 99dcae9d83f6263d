* imapi_fit at corner ss_hot_bcs: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_hot_bcs (make model), commit a1703e7
* use: .include model/imapi_ss_hot_bcs.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.454 GHz, cascade 8.489 GHz, rms 0.137 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8866 (model), 0.8869 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.75489
+ gain=1.05137
+ vlim=0.664985
+ nk=1.26447
+ fp1=1.66811e+10
+ fp2=1.66811e+10
+ fp3=1.66811e+10
+ fhp=224775
+ vocm=0.427243
+ sr=1.34292e+10
+ )
