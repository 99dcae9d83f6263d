rc ladder between two 50 ohm ports
* port 1 - R1 - (C1 to ground) - R2 - (C2 to ground) - port 2, each port a 50 ohm source. The
* two .ac sweeps of the sparam bench: port 1 driven, then port 2, 200 points a decade from
* 10 MHz to 40 GHz; port 1's run also in ASCII. The test fills in the element values and the
* reference impedance, which its exact ABCD solution uses too.
VE1 e1 0 dc 0 ac 1
RS1 e1 p1 {z0}
VE2 e2 0 dc 0 ac 0
RS2 e2 p2 {z0}
R1 p1 a {r1}
C1 a 0 {c1}
R2 a p2 {r2}
C2 p2 0 {c2}
.control
ac dec 200 10meg 40g
write port1.raw v(e1) v(e2) v(p1) v(p2)
set filetype=ascii
write port1_ascii.raw v(e1) v(e2) v(p1) v(p2)
set filetype=binary
alter VE1 acmag=0
alter VE2 acmag=1
ac dec 200 10meg 40g
write port2.raw v(e1) v(e2) v(p1) v(p2)
.endc
.end
