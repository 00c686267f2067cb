* stage 1 input-referred noise with PMOS loads and NMOS tails
.include corner.inc
.param vcm=0.7 tail_current=0.6m
.param w_pair=320u l_pair=0.5u ng_pair=40
.param w_deg=2u l_deg=9u
.param w_load=480u l_load=2u ng_load=48
.param w_tail=240u l_tail=2u ng_tail=24

* INPUT
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* OUTPUTS
* Outputs are held at the common mode, as by the integrator's virtual ground, and the
* currents into them are turned into voltages for the noise analysis.
Vop outp cm 0
Von outn cm 0
Hp sensep 0 Vop 1
Hn sensen 0 Von 1

* STAGE
Vload gload 0 0.5
Vtail gtail 0 0.5
XLp outp gload vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
XLn outn gload vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
XMp outp inp sp 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XMn outn inn sn 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XRdeg sp sn 0 rppd w={w_deg} l={l_deg}
Vtp sp tp 0
Vtn sn tn 0
XTp tp gtail 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
XTn tn gtail 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}

.control
set num_threads=1
set rndseed=1

* BIAS
* Each gate voltage is found by a sweep and then held by an ideal source. The tails carry
* 0.6 mA, and the loads carry what the pair draws, which stands in for an ideal CMFB.
dc vtail 0.1 1.0 0.5m
meas dc tail_gate_v when i(vtp)=0.6m
alter vtail dc = $&tail_gate_v
dc vload 0 1.3 0.5m
meas dc load_gate_v when i(vop)=0
alter vload dc = $&load_gate_v

op
let tail_a = i(vtp)
let load_a = i(vtp) + i(vop)
let source_v = v(sp)
let load_vsd_v = v(vdd) - v(outp)
print tail_a
print load_a
print source_v
print load_vsd_v

* NOISE
* The last argument (points per summary) makes ngspice keep each device's contribution.
noise v(sensep,sensen) vd lin 1 1meg 1meg 1
print onoise_spectrum
print inoise_spectrum
print onoise_n.xlp.nsg13_lv_pmos
print onoise_n.xln.nsg13_lv_pmos
print onoise_n.xmp.nsg13_lv_nmos
print onoise_n.xmn.nsg13_lv_nmos
print onoise_n.xtp.nsg13_lv_nmos
print onoise_n.xtn.nsg13_lv_nmos
print onoise_n.xrdeg.nr1
print onoise_n.xlp.nsg13_lv_pmos_flicker
print onoise_n.xln.nsg13_lv_pmos_flicker
print onoise_n.xmp.nsg13_lv_nmos_flicker
print onoise_n.xmn.nsg13_lv_nmos_flicker
print onoise_n.xtp.nsg13_lv_nmos_flicker
print onoise_n.xtn.nsg13_lv_nmos_flicker
.endc
.end
