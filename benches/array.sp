* current-array test cells at 20 uA a unit

.param iunit=20u

Vdd vdd 0 {vdd}
Vss vss 0 0

* MIRROR CELL
Iref vdd ref {2 * iunit}
Vref ref vb_mirror 0
Ehold hold 0 vb_mirror 0 1
Vmirror_o1 hold o1_mirror 0
Vmirror_o2 hold o2_mirror 0
Xmirror vb_mirror o1_mirror o2_mirror vss prim_current_array_mirror

* SMALL CELL
* The outputs sit at the mirror's diode voltage. Fsmall_o1 and Fsmall_o2
* draw from the gate node what o1 and o2 take, so the operating point is
* the gate voltage at which the four segments carry Iservo.
Iservo vdd vb_small {4 * iunit}
Fsmall_o1 vb_small 0 Vsmall_o1 1
Fsmall_o2 vb_small 0 Vsmall_o2 1
Vsmall_o1 hold o1_small 0
Vsmall_o2 hold o2_small 0
Xsmall vb_small o1_small o2_small vss prim_current_array_small

.nodeset v(vb_mirror)=0.7 v(vb_small)=0.6

.control
set num_threads=1
set numdgt=12

* BENCH TOLERANCES
option reltol=1e-7 abstol=1e-15 vntol=1e-10
op
let mirror_vb = v(vb_mirror)
let small_vb = v(vb_small)
let mirror_vb_unit_ua = i(vref) / 2 * 1e6
let mirror_o1_unit_ua = i(vmirror_o1) / 2 * 1e6
let mirror_o2_unit_ua = i(vmirror_o2) / 4 * 1e6
let small_o1_unit_ua = i(vsmall_o1) / 2 * 1e6
let small_o2_unit_ua = i(vsmall_o2) / 2 * 1e6
print mirror_vb small_vb
print mirror_vb_unit_ua mirror_o1_unit_ua mirror_o2_unit_ua small_o1_unit_ua small_o2_unit_ua

* A HUNDREDTH OF THEM
option reltol=1e-9 abstol=1e-17 vntol=1e-12
op
let mirror_vb_unit_ua_tight = i(vref) / 2 * 1e6
let mirror_o1_unit_ua_tight = i(vmirror_o1) / 2 * 1e6
let mirror_o2_unit_ua_tight = i(vmirror_o2) / 4 * 1e6
let small_o1_unit_ua_tight = i(vsmall_o1) / 2 * 1e6
let small_o2_unit_ua_tight = i(vsmall_o2) / 2 * 1e6
print mirror_vb_unit_ua_tight mirror_o1_unit_ua_tight mirror_o2_unit_ua_tight
print small_o1_unit_ua_tight small_o2_unit_ua_tight
.endc

.end
