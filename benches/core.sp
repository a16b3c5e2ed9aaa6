keawideband core gain at trim code 7
.include circuits/coil.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
Vsup sup 0 {vdd}
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vtrim tsrc 0 {vdd}
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
Vlp lp 0 0

* PORTS
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50

Xlna in out vdd 0 pd t2 t1 t0 lp lna

.control
sp lin 1 6e9 6e9 0
let s21_6g_db = db(s_2_1)
echo "s21_6g_db = $&s21_6g_db"
.endc
.end
