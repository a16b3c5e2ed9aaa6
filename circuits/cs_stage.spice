* Current-reused common-source stage, stacked on the common-gate current
.subckt cs_stage G2IN CSD MID GB VDD VSS
* coupling from the peaking coil, large against the gate's 0.3 pF
* bottom plate on G2IN, the driven side
XC1 G2 G2IN cap_cmim w=41u l=41u
* gate returned to GB; 1.35 kohm damps the Lpk peak enough to hold S11 at ss_hot
XR1 GB G2 VSS rppd w=0.5u l=2.3u
* 64 um rather than 84 um, because on the extracted core the gate and drain
* capacitance cost more at 10.6 GHz than the lost gm
* own isolated p-well with the bulk on S2, so no body effect takes VGS out of MID
XM2 CSD G2 S2 S2 sg13_lv_nmos w=64u l=0.13u ng=32

* SOURCE NETWORK
* 4 ohm drops 15 mV at code 7 at tt and 21 mV at ff_hot, so MID keeps its headroom
XRs2 S2 MID VSS rsil w=20u l=10u
XCs2 S2 MID cap_cmim w=72u l=72u
* MID is the AC return of both stages
XCmid MID VSS cap_cmim w=75u l=75u

* LOAD DAMPING
* 480 ohm across Lcs carries no DC
XRd VDD CSD VSS rppd w=2u l=3.6u

* SHUNT FEEDBACK
* 2.2 kohm through 1 pF from CSD to G2IN; the CS gain multiplies its damping,
* so it lowers the 3.8 GHz peak far more than the top of the band. 1.9 kohm
* leaves a mismatch sample at ss_hot keeping code 7
XRf FB CSD VSS rppd w=0.5u l=4u
* blocks DC, so power-down draws no current from CSD through Rf and R1
XCf G2IN FB cap_cmim w=26u l=26u
.ends cs_stage
