* lna_core, extracted without parasitics
.subckt lna_core RFIN CGD VSS
X0 CGD vb1 RFIN VSS sg13_lv_nmos w=2u l=0.13u
X1 CGD VSS cap_cmim l=20u w=20u
.ends lna_core
