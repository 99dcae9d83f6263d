* stand-in fit
.model imapi_fit imapi (gain=0.9
+ vsat=0.8)
