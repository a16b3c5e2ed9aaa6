* Power-down inverter, bias clamps and GB header
.subckt pd_ctrl PD PDB VBP VBN VB1 VB4 GB VDD VSS

* PD INVERTER
XIP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u                ; drives about 40 fF of switch gates in bias_gen
XIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; half the PMOS width for a mid-supply threshold

* REFERENCE CLAMPS
XCLP VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u              ; holds only leakage once the reference is stopped
XCLN VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u               ; holds only leakage once the reference is stopped

* MIRROR CLAMPS
XCL1 VB1 PD VSS VSS sg13_lv_nmos w=2u l=0.13u               ; empties the 5 pF on VB1 within a few ns
XCL4 VB4 PD VSS VSS sg13_lv_nmos w=2u l=0.13u               ; empties the 4 pF on VB4 within a few ns

* GATE RETURN
XH GB PD VDD VDD sg13_lv_pmos w=20u l=0.2u ng=10            ; header, 150 to 210 ohm, 0.2u cuts its off leakage by four
XCLG GB PD VSS VSS sg13_lv_nmos w=2u l=0.13u                ; clamp, pulls both gate networks down
XCGB GB VSS cap_cmim w=40u l=40u                            ; 2.4 pF, about 20 ohm at 3.1 GHz
.ends pd_ctrl
