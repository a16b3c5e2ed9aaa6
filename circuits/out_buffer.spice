* Source-follower output buffer with a current-source load
.subckt out_buffer BUFIN RFOUT IB4 VB4 GB VDD VSS
* gate coupling, 1.35 pF; its bottom plate loads BUFIN, so it is kept small at
* the cost of about 0.3 dB across the follower's input capacitance
* bottom plate on BUFIN, the driven side
XCc G3 BUFIN cap_cmim w=30u l=30u
* gate held near VDD from GB; 3.5 kohm with Cc is 5 ns and sits outside every bias loop
XRb GB G3 VSS rppd w=0.5u l=6.6u
* follower, about 8 mA at tt for a 2.5 mA peak load current at -20 dBm in
* own isolated p-well with the bulk on S3, so gmb takes no gain from the follower
XM3 VDD G3 S3 S3 sg13_lv_nmos w=102u l=0.13u ng=51
* current source; its VDS margin at 1.08 V is in the stack budget. At 256 um
* the drain capacitance on S3 took 0.5 dB at 10.6 GHz, more than the codes buy back
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=128u l=0.13u ng=64
XM4r IB4 IB4 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=2   ; 1/49 of M4, 179 uA in

* GATE BIAS
XRb4 IB4 VB4 VSS rppd w=1u l=7u                     ; 1.9 kohm, filters the diode noise with Cb4
XCb4 VB4 VSS cap_cmim w=52u l=52u                   ; 4 pF, holds M4 gate at AC ground

* OUTPUT COUPLING
* 7 pF, 3.8 ohm at 6 GHz in series with the port
* bottom plate on S3, the driven side
XCout RFOUT S3 cap_cmim w=68u l=68u
.ends out_buffer
