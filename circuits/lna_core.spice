* Drawn core of the LNA: the five blocks and the supply decoupling
.subckt lna_core RFIN CGD G2IN MID CSD BUFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
Xcg RFIN CGD IB1 VB1 VSS cg_stage
Xcs G2IN CSD MID GB VDD VSS cs_stage
Xbuf BUFIN RFOUT IB4 VB4 GB VDD VSS out_buffer
Xbias IB1 IB4 VBP VBN VDD VSS PDB TRIM2 TRIM1 TRIM0 LP bias_gen
Xpd PD PDB VBP VBN VB1 VB4 GB VDD VSS pd_ctrl

* SUPPLY DECOUPLING
* 24 pF in four plates; the package and bond wire are about 0.5 nH
XCdec1 VDD VSS cap_cmim w=63u l=63u
XCdec2 VDD VSS cap_cmim w=63u l=63u
XCdec3 VDD VSS cap_cmim w=63u l=63u
XCdec4 VDD VSS cap_cmim w=63u l=63u
.ends lna_core
