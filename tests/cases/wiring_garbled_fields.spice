* lna_core, a capacitor without its value
.subckt lna_core RFIN CGD VSS
X0 CGD vb1 RFIN VSS sg13_lv_nmos w=2u l=0.13u
Cw0 CGD VSS 1e-15
Cw1 CGD RFIN
.ends lna_core
