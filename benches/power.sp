keawideband supply power at trim code 7
.include circuits/coil.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* the supply ramps up so that the reference must start by itself
Vsup sup 0 pwl(0 0 1u {vdd})
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vtrim tsrc 0 pwl(0 0 1u {vdd})
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
* LP is 0 for the full range, 1 for the low-power range
.param lp=0
Vlp lpsrc 0 pwl(0 0 1u {lp*vdd})
Rlp lpsrc lp 1k

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lp lna

.control
option method=gear reltol=1e-4
save vdd i(vsup)
tran 2n 5u

* POWER
* The result is preset to a value that no measure returns, because a failed measure keeps it.
let missing = -1e30
let pavg = missing
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=4u to=5u
let found = 1
if pavg <= missing
  let found = 0
  echo "error: the power measure found no point, so no figure is printed"
end

* An averaging window past the last time point returns 0 rather than failing.
if vecmax(time) < 4.999u
  let found = 0
  echo "error: the transient stopped before 5 us, so no figure is printed"
end

* FIGURES
if found
  let supply_mw = pavg * 1000
  echo "supply_mw = $&supply_mw"
end
.endc
.end
