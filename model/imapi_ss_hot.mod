* imapi_fit at corner ss_hot: generated, do not edit
* generator: benches/model.py, the model bench of signoff/imapi.toml, fitted to the
* extracted imapi_top (benches/model_tr.sp); make model copies it to model/
* run: signoff sim signoff/imapi.toml model --corner ss_hot (make model), commit 86c1bdc +changes
* use: .include model/imapi_ss_hot.mod, N1 padp padn outp outn 0 imapi_fit, with the osdi
* fit: chain f_3dB 8.248 GHz, cascade 8.328 GHz, rms 0.252 dB (100 MHz to 1.3 f_3dB); four-level RLM at 1.0 Vppd 0.8260 (model), 0.8262 (transistors)
.model imapi_fit imapi (
+ rin=50
+ vcm=0.755058
+ gain=1.25882
+ vlim=0.537345
+ nk=1.35574
+ fp1=1.63646e+10
+ fp2=1.63646e+10
+ fp3=1.63646e+10
+ fhp=112226
+ vocm=0.420871
+ sr=1.38509e+10
+ )
