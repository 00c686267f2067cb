* transmission gate at mid-rail
.include corner.inc
.param vsig=0.7 w_switch=4u l_switch=0.13u ng_switch=1

Vdd vdd 0 {vdd}

* ON RESISTANCE
Vra ra 0 {vsig + 0.5m}
Vrb rb 0 {vsig - 0.5m}
XRn ra vdd rb 0 sg13_lv_nmos w={w_switch} l={l_switch} ng={ng_switch}
XRp ra 0 rb vdd sg13_lv_pmos w={w_switch} l={l_switch} ng={ng_switch}

* OFF CAPACITANCE
Voa oa 0 dc {vsig} ac 1
Vob ob 0 {vsig}
XOn oa 0 ob 0 sg13_lv_nmos w={w_switch} l={l_switch} ng={ng_switch}
XOp oa vdd ob vdd sg13_lv_pmos w={w_switch} l={l_switch} ng={ng_switch}

* ON CAPACITANCE
* Both terminals are driven together, so the figure is everything the closed switch hangs on a node.
Von on 0 dc {vsig} ac 1
XNn on vdd on 0 sg13_lv_nmos w={w_switch} l={l_switch} ng={ng_switch}
XNp on 0 on vdd sg13_lv_pmos w={w_switch} l={l_switch} ng={ng_switch}

.control
set num_threads=1
set rndseed=1

op
let switch_on_ohm = -1m / i(vra)
print switch_on_ohm

ac lin 1 1meg 1meg
let switch_off_f = imag(-i(voa)) / (2 * pi * 1e6)
let switch_on_total_f = imag(-i(von)) / (2 * pi * 1e6)
print switch_off_f
print switch_on_total_f
.endc
.end
