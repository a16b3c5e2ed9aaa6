* LNA macro: drawn core plus the five off-core coils
.subckt lna RFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
Xcore RFIN CGD G2IN MID CSD BUFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP lna_core

* COILS
XLin RFIN VSS VSS coil l=5n          ; DC return of the input, 5 nH keeps its shunt loss off the match
XLcg CGD MID VSS coil l=5n           ; CG load at the 5 nH ceiling, for gain at 3.1 GHz
XLpk CGD G2IN VSS coil l=2.85n       ; series peaking into C1, lifts the upper band
XLcs VDD CSD VSS coil l=2.7n         ; CS load with Rd and the feedback, sets the gain at 10.6 GHz against 3.1 GHz
* Lsp parts M2's drain from the follower's input. 0.45 nH keeps every slow
* mismatch sample on codes 2 to 4 with NF at ss_hot under 5.3 dB, and more
* takes the kept code down and NF up
XLsp CSD BUFIN VSS coil l=0.45n      ; series peaking into Cc
.ends lna
