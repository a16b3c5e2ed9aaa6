* Lossy coil with the branch names of the macro's coil model
.subckt coil A B VSS l=1n
L1 A mid {l}
R1 mid B 1
R2 A B 10k
.ends coil
