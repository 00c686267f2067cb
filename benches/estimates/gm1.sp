* stage 1 input pair, DC transfer and distortion
.include corner.inc
.param vcm=0.7 tail_current=0.6m
.param w_pair=320u l_pair=0.5u ng_pair=40
.param w_deg=2u l_deg=9u
.param amplitude=0.1414 tone=1meg

* INPUT
Vcm cm 0 {vcm}
Vd vd 0 dc 0 sin(0 {amplitude} {tone})
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* PAIR
Vdp dp 0 {vcm}
Vdn dn 0 {vcm}
XMp dp inp sp 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XMn dn inn sn 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XRdeg sp sn 0 rppd w={w_deg} l={l_deg}
Itp sp 0 {tail_current}
Itn sn 0 {tail_current}

* degeneration replica at the source voltage, 1 mV across
Er rs 0 sp 0 1
Vra ra rs 0.5m
Vrb rs rb 0.5m
XRrep ra rb 0 rppd w={w_deg} l={l_deg}

* The transient would stall at reltol=1e-6; 1e-5 keeps its FFT floor far below HD3.
.options reltol=1e-5

.control
set num_threads=1
set rndseed=1

op
let rdeg_ohm = -1m / i(vra)
let vgs_v = v(inp) - v(sp)
let source_v = v(sp)
print rdeg_ohm
print vgs_v
print source_v

dc vd -0.2 0.2 2m
let idiff = i(vdn) - i(vdp)
wrdata gm1_dc.txt idiff

* sixteen periods after one period of start-up, 1024 points a period
tran 0.9765625n 17u 1u 0.5n
let idiff = i(vdn) - i(vdp)
linearize idiff
wrdata gm1_tran.txt idiff
.endc
.end
