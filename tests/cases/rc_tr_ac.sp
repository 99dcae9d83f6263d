ac
* A 1 kohm, 1 pF low pass over the model bench's sweep, 10 kHz to 40 GHz at 200 a decade: a good
* tr_ac.raw, which the test truncates.
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
ac dec 200 10k 40g
write tr_ac.raw v(a) v(b)
.endc
.end
