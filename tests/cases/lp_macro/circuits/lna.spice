* Stand-in for the macro: bias currents that follow PD and LP with one time constant each
.subckt lna RFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
XLin RFIN VSS VSS coil l=5n
Xcore RFIN VDD VSS PD LP stand_in_core
Rout RFOUT VSS 1k
.ends lna

* STACK AND BUFFER
* Powered, the stack draws 2.85 mA in the full range and 0.375 of it in LP,
* and the buffer with the bias 8.6 mA and half of it. The targets settle with
* 20 ns (stack) and 10 ns (buffer).
.subckt stand_in_core RFIN VDD VSS PD LP
Bstack_target stack_target VSS V = (1 - v(PD) / {vdd}) * (1 - 0.625 * v(LP) / {vdd})
Rstack stack_target stack 20k
Cstack stack VSS 1p
Bbuffer_target buffer_target VSS V = (1 - v(PD) / {vdd}) * (1 - 0.5 * v(LP) / {vdd})
Rbuffer buffer_target buffer 10k
Cbuffer buffer VSS 1p
Bstack VDD RFIN I = 2.85m * v(stack)
Bbuffer VDD VSS I = 8.6m * v(buffer)
Bvbn VBN VSS V = 0.35 * v(stack)
.ends stand_in_core
