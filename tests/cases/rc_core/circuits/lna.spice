* The stand-in core is the whole macro, without coils.
.subckt lna RFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
Xcore RFIN CGD G2IN MID CSD BUFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP lna_core
.ends
