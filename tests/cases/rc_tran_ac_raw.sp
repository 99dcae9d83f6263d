two vectors, real and complex
* A 1 kohm, 1 pF low pass: a transient (real vectors) and an .ac sweep (complex vectors), each
* written in binary and in ASCII, as the good raw files that the reader's tests then truncate.
V1 a 0 dc 1 ac 1
R1 a b 1k
C1 b 0 1p
.control
op
tran 1n 100n
write tran.raw v(a) v(b)
set filetype=ascii
write tran_ascii.raw v(a) v(b)
set filetype=binary
ac dec 10 1meg 1g
write ac.raw v(a) v(b)
set filetype=ascii
write ac_ascii.raw v(a) v(b)
.endc
.end
