* Common-gate input stage
.subckt cg_stage RFIN CGD IB1 VB1 VSS
* input device, about 2.9 mA at code 0; gm + gmb near 30 mS sets Rin below 50 ohm
XM1 CGD VB1 RFIN VSS sg13_lv_nmos w=92u l=0.13u ng=46
* mirror diode, same finger length; the ratio is set by simulation because RFIN sits above VSS by the Lin drop
XM1r IB1 IB1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1

* GATE BIAS
* 1.9 kohm and 5 pF filter the diode noise well below the band and settle in 10 ns
XRb1 IB1 VB1 VSS rppd w=1u l=7u
* holds the gate at AC ground, 10 ohm at 3.1 GHz
XCb1 VB1 VSS cap_cmim w=58u l=58u
.ends cg_stage
