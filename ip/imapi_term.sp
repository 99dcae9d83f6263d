* imapi_term: the 50 ohm on-chip terminations of P2P and P2N to the driven common-mode node.
* rppd, 10 um wide: 260 ohm/sq x 1.655/10.006 sq + 2 x 3.5 ohm heads = 50.0 ohm at tt
* (45.6 ohm at res_bcs, 54.2 ohm at res_wcs, flat from -40 to 85 C); about 2 fF a side
* to the substrate. Two separate instances: each side mismatches on its own.
.subckt imapi_term INP INN VCM VSS
XRP INP VCM VSS rppd w=10u l=1.655u b=0  ; 50 ohm, P side
XRN INN VCM VSS rppd w=10u l=1.655u b=0  ; 50 ohm, N side
.ends imapi_term
