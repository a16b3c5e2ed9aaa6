* a flat core in which the follower's source net is missing
.subckt lna_core RFIN CGD G2IN MID CSD RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0
X0 CSD xcs_g2 xcs_s2 xcs_s2 sg13_lv_nmos w=2u l=0.13u
.ends lna_core
