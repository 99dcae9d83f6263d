rc
* A 1 kohm, 1 pF low pass swept 1 MHz to 1 GHz: a good ac.raw for the datasheet tool, which the
* test then truncates.
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
ac dec 10 1meg 1g
write ac.raw v(a) v(b)
.endc
.end
