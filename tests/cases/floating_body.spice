* An extracted cell with a resistor body as Magic writes it: the net body (on 1e15 ohm to 0) is
* coupled by 2 fF to A and 2 fF to B and 1 fF to the other body net body2 (1 fF to VSS); A and B
* share 1 fF already. Eliminated: A-B 1 + 2*2/5 = 1.8 fF, A-body2 and B-body2 0.4 fF each, and then
* body2 (0.4 + 0.4 + 1 fF) leaves A-B 0.4*0.4/1.8, A-VSS and B-VSS 0.4*1/1.8 fF.
.subckt cell A B VSS
X0 A B VSS rppd w=1u l=5u
Cw0 A body 2f
Cw1 B body 2f
Cw2 A B 1f
Cw3 body body2 1f
Cw4 body2 VSS 1f
Rfloat0 body 0 1e15
Rfloat1 body2 0 1e15
.ends cell
