* lna_core, two block nets that end in _g2
.subckt lna_core RFIN CGD VSS
X0 CGD xcs_g2 RFIN VSS sg13_lv_nmos w=2u l=0.13u
X1 CGD xfb_g2 RFIN VSS sg13_lv_nmos w=2u l=0.13u
Cw0 xcs_g2 VSS 1e-15
Cw1 xfb_g2 VSS 2e-15
.ends lna_core
