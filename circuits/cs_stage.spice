* Current-reused common-source stage, stacked on the common-gate current
.subckt cs_stage G2IN CSD MID GB VDD VSS
* coupling from the peaking coil, large against the gate's 0.3 pF
* bottom plate on G2IN, the driven side
XC1 G2 G2IN cap_cmim w=41u l=41u
* gate returned to GB; 1 kohm also damps the Lpk peak, and R1 C1 is 2.5 ns
XR1 GB G2 VSS rppd w=0.5u l=1.7u
* gm2 near 30 mS at the stack current; width kept down to limit the Miller load on G2
XM2 CSD G2 S2 VSS sg13_lv_nmos w=84u l=0.13u ng=42

* SOURCE NETWORK
* 4 ohm drops 15 mV at code 7 at tt and 21 mV at ff_hot, so MID keeps its headroom
XRs2 S2 MID VSS rsil w=20u l=10u
XCs2 S2 MID cap_cmim w=72u l=72u
* MID is the AC return of both stages
XCmid MID VSS cap_cmim w=75u l=75u

* LOAD DAMPING
* 250 ohm across Lcs sets the CS gain near 3.5 and carries no DC
XRd VDD CSD VSS rppd w=2u l=1.7u
.ends cs_stage
