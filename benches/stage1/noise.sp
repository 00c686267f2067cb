* stage 1 noise and saturation margins with degenerated loads and tails
.include corner.inc
.param vcm=0.7 tail_current=0.6m
.param w_pair=320u l_pair=0.5u ng_pair=40
.param w_deg=2u l_deg=9u
.param w_load=480u l_load=2u ng_load=48 w_load_deg=20u l_load_deg=0
.param w_tail=240u l_tail=2u ng_tail=24 w_tail_deg=20u l_tail_deg=0
.param cm_low=0.65 amplitude=0.1414 swing=0.1
.csparam tail_current={tail_current}
.csparam vcm={vcm}
.csparam cm_low={cm_low}
.csparam amplitude={amplitude}
.csparam swing={swing}
.csparam l_load_deg={l_load_deg}
.csparam l_tail_deg={l_tail_deg}

* INPUT
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* OUTPUTS
* Outputs are held by sources, as by the integrator's virtual ground, and the currents
* into them are turned into voltages for the noise analysis.
Vocm ocm 0 {vcm}
Vop outp ocm 0
Von outn ocm 0
Hp sensep 0 Vop 1
Hn sensen 0 Von 1

* LOADS
* A zero length leaves the degeneration out.
.if (l_load_deg > 0)
XRlp vdd slp 0 rppd w={w_load_deg} l={l_load_deg}
XRln vdd sln 0 rppd w={w_load_deg} l={l_load_deg}
.else
Vrlp vdd slp 0
Vrln vdd sln 0
.endif
Vload gload 0 0.5
XLp outp gload slp vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
XLn outn gload sln vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}

* PAIR
XMp outp inp sp 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XMn outn inn sn 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}
XRdeg sp sn 0 rppd w={w_deg} l={l_deg}

* TAILS
Vtail gtail 0 0.5
Vtp sp tp 0
Vtn sn tn 0
XTp tp gtail stp 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
XTn tn gtail stn 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
.if (l_tail_deg > 0)
XRtp stp 0 0 rppd w={w_tail_deg} l={l_tail_deg}
XRtn stn 0 0 rppd w={w_tail_deg} l={l_tail_deg}
.else
Vrtp stp 0 0
Vrtn stn 0 0
.endif

.control
set num_threads=1
set rndseed=1

* BIAS
* Each gate voltage is found by bisection on operating points and then held by an ideal
* source. A DC sweep of the gate stalls in gmin stepping for the widest loads. The tails
* carry tail_current, and the loads carry what the pair draws, which stands in for an
* ideal CMFB.
set low = 0.1
set high = 1.3
repeat 30
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtail dc = $middle
  op
  if i(vtp) > tail_current
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
set low = 0
set high = 1.3
repeat 30
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vload dc = $middle
  op
  if i(vop) > 0
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

op
let tail_gate_v = v(gtail)
let load_gate_v = v(gload)
print tail_gate_v load_gate_v
let tail_a = i(vtp)
let load_a = i(vtp) + i(vop)
let source_v = v(sp)
let load_drop_v = v(vdd) - v(slp)
let tail_drop_v = v(stp)
let supply_a = -i(vdd)
print tail_a load_a supply_a source_v load_drop_v tail_drop_v

* NOISE
* The last argument (points per summary) makes ngspice keep each device's contribution.
noise v(sensep,sensen) vd lin 1 1meg 1meg 1
print onoise_spectrum inoise_spectrum
print onoise_n.xlp.nsg13_lv_pmos onoise_n.xln.nsg13_lv_pmos
print onoise_n.xmp.nsg13_lv_nmos onoise_n.xmn.nsg13_lv_nmos
print onoise_n.xtp.nsg13_lv_nmos onoise_n.xtn.nsg13_lv_nmos
print onoise_n.xrdeg.nr1
print onoise_n.xlp.nsg13_lv_pmos_flicker onoise_n.xln.nsg13_lv_pmos_flicker
print onoise_n.xmp.nsg13_lv_nmos_flicker onoise_n.xmn.nsg13_lv_nmos_flicker
print onoise_n.xtp.nsg13_lv_nmos_flicker onoise_n.xtn.nsg13_lv_nmos_flicker
if l_load_deg > 0
  print onoise_n.xrlp.nr1 onoise_n.xrln.nr1
end
if l_tail_deg > 0
  print onoise_n.xrtp.nr1 onoise_n.xrtn.nr1
end

* MARGINS
* outp is held at the top of the output swing. The input sits at its lowest common mode
* with the -3 dBFS peak across it, so inn and the source of XMn are at their lowest.
alter vop dc = swing / 2
alter von dc = -swing / 2
alter vcm dc = $&cm_low
alter vd dc = $&amplitude
op
let load_vsd_v = v(slp) - v(outp)
let load_vdsat_v = abs(@n.xlp.nsg13_lv_pmos[vdss])
let tail_vds_v = v(sn) - v(stn)
let tail_vdsat_v = abs(@n.xtn.nsg13_lv_nmos[vdss])
print load_vsd_v load_vdsat_v tail_vds_v tail_vdsat_v

* half the output swing
alter vop dc = swing / 4
op
let half_load_vsd_v = v(slp) - v(outp)
let half_load_vdsat_v = abs(@n.xlp.nsg13_lv_pmos[vdss])
print half_load_vsd_v half_load_vdsat_v

* input at its nominal common mode
alter vcm dc = $&vcm
op
let nominal_tail_vds_v = v(sn) - v(stn)
let nominal_tail_vdsat_v = abs(@n.xtn.nsg13_lv_nmos[vdss])
print nominal_tail_vds_v nominal_tail_vdsat_v
.endc
.end
