* LNA macro: drawn core plus the four off-core coils
.subckt lna RFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0
Xcore RFIN CGD G2IN MID CSD RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 lna_core

* COILS
XLin RFIN VSS VSS coil l=5n
XLcg CGD MID VSS coil l=5n
XLpk CGD G2IN VSS coil l=2.85n
XLcs VDD CSD VSS coil l=2.95n
.ends lna
