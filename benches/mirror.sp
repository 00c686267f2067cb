* mirror test cells at 100 uA in, each output held at its own input's voltage

.param iin=100u

Vdd vdd 0 {vdd}
Vss vss 0 0

* NMOS CELL
Iin_nmos vdd feed_nmos {iin}
Vnmos_in feed_nmos in_nmos 0
Ehold_nmos hold_nmos 0 in_nmos 0 1
Vnmos_out hold_nmos out_nmos 0
Xnmos in_nmos out_nmos vss prim_mirror_nmos

* PMOS CELL
* Vpmos_in and Vpmos_out face the other way, so the currents that leave the
* cell read positive.
Iin_pmos feed_pmos 0 {iin}
Vpmos_in in_pmos feed_pmos 0
Ehold_pmos hold_pmos 0 in_pmos 0 1
Vpmos_out out_pmos hold_pmos 0
Xpmos in_pmos out_pmos vdd prim_mirror_pmos

.nodeset v(in_nmos)=0.5 v(in_pmos)=0.5

.control
set num_threads=1
set numdgt=12

* BENCH TOLERANCES
option reltol=1e-7 abstol=1e-15 vntol=1e-10
op
let supply = v(vdd)
let nmos_in_ua = i(vnmos_in) * 1e6
let nmos_out_ua = i(vnmos_out) * 1e6
let nmos_in_v = v(in_nmos)
let pmos_in_ua = i(vpmos_in) * 1e6
let pmos_out_ua = i(vpmos_out) * 1e6
let pmos_in_v = v(in_pmos)
print supply
print nmos_in_ua nmos_out_ua nmos_in_v pmos_in_ua pmos_out_ua pmos_in_v

* A HUNDREDTH OF THEM
option reltol=1e-9 abstol=1e-17 vntol=1e-12
op
let nmos_in_ua_tight = i(vnmos_in) * 1e6
let nmos_out_ua_tight = i(vnmos_out) * 1e6
let nmos_in_v_tight = v(in_nmos)
let pmos_in_ua_tight = i(vpmos_in) * 1e6
let pmos_out_ua_tight = i(vpmos_out) * 1e6
let pmos_in_v_tight = v(in_pmos)
print nmos_in_ua_tight nmos_out_ua_tight nmos_in_v_tight pmos_in_ua_tight pmos_out_ua_tight pmos_in_v_tight
.endc

.end
