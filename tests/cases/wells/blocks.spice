* the block files as the schematic netlist holds them
.subckt cs_stage G2IN CSD MID GB VDD VSS
XM2 CSD G2 S2 S2 sg13_lv_nmos w=64u l=0.13u ng=32
.ends cs_stage
.subckt out_buffer CSD RFOUT IB4 VB4 GB VDD VSS
XM3 VDD G3 S3 S3 sg13_lv_nmos w=102u l=0.13u ng=51
.ends out_buffer
.subckt lna_core RFIN CGD G2IN MID CSD RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0
Xcs G2IN CSD MID GB VDD VSS cs_stage
Xbuf CSD RFOUT IB4 VB4 GB VDD VSS out_buffer
.ends lna_core
