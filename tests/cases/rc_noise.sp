rc noise
* R in series, C to ground: the output noise of R || C, whose integral over a band is known in
* closed form. The test fills in R and C, which its closed form uses too.
V1 in 0 dc 0 ac 1
R1 in out {r}
C1 out 0 {c}
.control
noise v(out) V1 dec 50 1meg 100g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
