keawideband supply current in power-down
.include circuits/coil.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* PD is high from the start, so no node is left charging from a powered state
Vsup sup 0 {vdd}
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 1k
Vtrim tsrc 0 {vdd}
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
Vlp lp 0 0

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lp lna

.control
option method=gear reltol=1e-4
save i(vsup) i(vpd) i(vtrim) i(l.xlna.xlin.l1) @r.xlna.xlin.r2[i] @rsrc[i]
tran 10n 20u

* BRANCH CURRENTS
* The stack leaves through Lin's inductor and shunt branches and the 50 ohm source.
* The supply current less the stack is the buffer and the bias.
let istack = i(l.xlna.xlin.l1) + @r.xlna.xlin.r2[i] + @rsrc[i]
let irest = -i(vsup) - istack

* LEVEL MEASURES
* Every result is preset to a value that no measure returns, because a failed measure keeps it.
let missing = -1e30
let isup = missing
let ipdin = missing
let itrim = missing
let istack_avg = missing
let irest_avg = missing
meas tran isup avg i(vsup) from=19u to=20u
meas tran ipdin avg i(vpd) from=19u to=20u
meas tran itrim avg i(vtrim) from=19u to=20u
meas tran istack_avg avg istack from=19u to=20u
meas tran irest_avg avg irest from=19u to=20u
let levels = vector(5)
let levels[0] = isup
let levels[1] = ipdin
let levels[2] = itrim
let levels[3] = istack_avg
let levels[4] = irest_avg
let found = 1
if vecmin(levels) <= missing
  let found = 0
  echo "error: a level measure found no point, so no figure is printed"
end

* An averaging window past the last time point returns 0 rather than failing.
if vecmax(time) < 19.999u
  let found = 0
  echo "error: the transient stopped before 20 us, so no figure is printed"
end

* FIGURES
* PD and TRIM are held at the supply through 1 kohm, so their pins' leakage is part of the current
if found
  let ipd_ua = -(isup + ipdin + itrim) * 1e6
  let ipd_stack_ua = istack_avg * 1e6
  let ipd_buffer_bias_ua = irest_avg * 1e6
  echo "ipd_ua = $&ipd_ua"
  echo "ipd_stack_ua = $&ipd_stack_ua"
  echo "ipd_buffer_bias_ua = $&ipd_buffer_bias_ua"
end
.endc
.end
