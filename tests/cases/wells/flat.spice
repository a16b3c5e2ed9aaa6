* lna_core, flattened as the extraction writes it
.subckt lna_core RFIN CGD G2IN MID CSD RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0
X0 CSD xcs_g2 xcs_s2 xcs_s2 sg13_lv_nmos w=2u l=0.13u
X1 VDD xbuf_g3 xbuf_s3 xbuf_s3 sg13_lv_nmos w=2u l=0.13u
C0 xbuf_s3 VSS 1f
.ends lna_core
