* lna_core, a few nets with known sums
.subckt lna_core RFIN CGD G2IN CSD BUFIN RFOUT VDD VSS
X0 CGD vb1 RFIN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 CSD xcs_g2 xcs_s2 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 G2IN xcs_g2 cap_cmim l=20u w=20u
X3 RFOUT xbuf_s3 cap_cmim l=68u w=68u
X4 xbuf_g3 BUFIN cap_cmim l=30u w=30u
Cw0 CGD VSS 1e-14
Cw1 RFIN CGD 2.5e-15
Cw2 xcs_g2 CGD 1.5f
Cw3 CSD VSS 4e-15
Cw4 VSS xcs_g2 1.2e-14
cw5 xbuf_g3 VSS
+ 3e-15
Cw6 G2IN xcs_g2 0.25e-15
Cw7 BUFIN VSS 6e-15
Rfloat0 net_1_2 0 1e15
.ends lna_core
