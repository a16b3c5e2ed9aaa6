* lna_core with the pins of the first drawn core, before BUFIN
.subckt lna_core RFIN CGD G2IN MID CSD RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0
X0 CGD vb1 RFIN VSS sg13_lv_nmos w=2u l=0.13u
X1 CSD xcs_g2 xcs_s2 VSS sg13_lv_nmos w=2u l=0.13u
X2 xbuf_g3 CSD cap_cmim l=30u w=30u
X3 RFOUT xbuf_s3 cap_cmim l=68u w=68u
Cw0 CGD VSS 10f
Cw1 G2IN VSS 4f
Cw2 xcs_g2 VSS 12f
Cw3 CSD VSS 14f
Cw4 xbuf_g3 VSS 3f
.ends lna_core
