keawideband start-up on a slow supply ramp
.include circuits/coil.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* 10 us ramp from 0 V with PD low and code 0
Vsup sup 0 pwl(0 0 10u {vdd})
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vtrim tsrc 0 0
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
* LP is 0 for the full range, 1 for the low-power range, and rises with the supply
.param lp=0
Vlp lpsrc 0 pwl(0 0 10u {lp*vdd})
Rlp lpsrc lp 1k

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lp lna

.control
option method=gear reltol=1e-4
save i(vsup) i(l.xlna.xlin.l1) @r.xlna.xlin.r2[i] @rsrc[i]
tran 10n 14u

* BRANCH CURRENTS
* The stack leaves through Lin's inductor and shunt branches and the 50 ohm source.
* The supply current less the stack is the buffer and the bias.
let istack = i(l.xlna.xlin.l1) + @r.xlna.xlin.r2[i] + @rsrc[i]
let irest = -i(vsup) - istack

* LEVEL MEASURES
* Every result is preset to a value that no measure returns, because a failed measure keeps it.
let missing = -1e30
let istack_avg = missing
let irest_avg = missing
meas tran istack_avg avg istack from=13u to=14u
meas tran irest_avg avg irest from=13u to=14u
let found = 1
if min(istack_avg, irest_avg) <= missing
  let found = 0
  echo "error: a level measure found no point, so no figure is printed"
end

* An averaging window past the last time point returns 0 rather than failing.
if vecmax(time) < 13.999u
  let found = 0
  echo "error: the transient stopped before 14 us, so no figure is printed"
end

* FIGURES
if found
  let istack_ma = istack_avg * 1e3
  let ibuffer_bias_ma = irest_avg * 1e3
  echo "istack_ma = $&istack_ma"
  echo "ibuffer_bias_ma = $&ibuffer_bias_ma"
end
.endc
.end
