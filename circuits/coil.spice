* Lumped spiral coil, Q = 10 at 5.73 GHz, not drawn
.subckt coil A B VSS l=1n
.param w0 = 3.6003e10
* Q of 20 from the series loss and 20 from the shunt loss gives 10 at w0
L1 A mid {l}
R1 mid B {l*w0/20}
R2 A B {20*l*w0}

* terminal capacitance, 12 fF per nH
C1 A VSS {12f*l/1n}
C2 B VSS {12f*l/1n}
.ends coil
