* ctdsm_dac1 unit currents, output slope and supply sensitivity

.param iunit=42.3u vh=0.7 vc=0.85 vout=0.7

Vdd vdd 0 {vdd}
Vss vss 0 0
Vh vh 0 {vh}
Vc vc 0 {vc}
Ibias vdd ibias {iunit}
Voutp outp 0 {vout}
Voutn outn 0 {vout}

* every unit steered to outn
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vdb0 db0 0 {vdd}
Vdb1 db1 0 {vdd}
Vdb2 db2 0 {vdd}
Vdb3 db3 0 {vdd}
Vdb4 db4 0 {vdd}
Vdb5 db5 0 {vdd}
Vdb6 db6 0 {vdd}
Vdb7 db7 0 {vdd}

Xdut ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vh vc vss ctdsm_dac1

.control
set num_threads=1
op
let leak = -i(voutp)
let total = -i(voutn)
set high = "$&v(vdd)"
set base = "$&leak"
echo "ibias_v = $&v(ibias)"
let leak_ua = leak * 1e6
let all_units_ua = total * 1e6
echo "leak_ua = $&leak_ua"
echo "all_units_ua = $&all_units_ua"

* UNITS ONE AT A TIME INTO OUTP
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $high
  alter vdb$k dc = 0
  op
  let current = -i(voutp) - $base
  echo "dac unit $k current $&current"
  alter vd$k dc = 0
  alter vdb$k dc = $high
end

* FULL SCALE INTO OUTP
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $high
  alter vdb$k dc = 0
end

* output slope between the ends of the loop node range
alter voutp dc = 0.6
op
let low = -i(voutp)
set low = "$&low"
* switched nodes at the low end, the steering source's drain
echo "switched node unit=0 segment=0 v=$&v(xdut.xu0_u0)"
echo "switched node unit=0 segment=1 v=$&v(xdut.xu0_u1)"
echo "switched node unit=1 segment=0 v=$&v(xdut.xu1_u0)"
echo "switched node unit=1 segment=1 v=$&v(xdut.xu1_u1)"
echo "switched node unit=2 segment=0 v=$&v(xdut.xu2_u0)"
echo "switched node unit=2 segment=1 v=$&v(xdut.xu2_u1)"
echo "switched node unit=3 segment=0 v=$&v(xdut.xu3_u0)"
echo "switched node unit=3 segment=1 v=$&v(xdut.xu3_u1)"
echo "switched node unit=4 segment=0 v=$&v(xdut.xu4_u0)"
echo "switched node unit=4 segment=1 v=$&v(xdut.xu4_u1)"
echo "switched node unit=5 segment=0 v=$&v(xdut.xu5_u0)"
echo "switched node unit=5 segment=1 v=$&v(xdut.xu5_u1)"
echo "switched node unit=6 segment=0 v=$&v(xdut.xu6_u0)"
echo "switched node unit=6 segment=1 v=$&v(xdut.xu6_u1)"
echo "switched node unit=7 segment=0 v=$&v(xdut.xu7_u0)"
echo "switched node unit=7 segment=1 v=$&v(xdut.xu7_u1)"
alter voutp dc = 0.8
op
let high_out = -i(voutp)
let low_ua = $low * 1e6
let high_ua = high_out * 1e6
echo "full_scale_at_0v6_ua = $&low_ua"
echo "full_scale_at_0v8_ua = $&high_ua"
let output_slope_pct = 100 * (high_out - $low) / $low
echo "output_slope_pct = $&output_slope_pct"

* output conductance at 0.7 V, for the slope it implies over 0.2 V
alter voutp dc = 0.7
alter voutp acmag = 1
ac lin 1 1k 1k
let gout = real(-i(voutp))
set gout = "$&gout"
alter voutp acmag = 0
op
let mid = -i(voutp)
set mid = "$&mid"
let slope_from_gout_pct = 100 * $gout * 0.2 / $mid
let gout_ns = $gout * 1e9
echo "output_conductance_ns = $&gout_ns"
echo "slope_from_gout_pct = $&slope_from_gout_pct"

* sensitivity of the full scale to vh and vc, 10 mV either side
let vh_low = v(vh) - 0.01
let vh_high = v(vh) + 0.01
set vh_high = "$&vh_high"
alter vh dc = $&vh_low
op
let below = -i(voutp)
set below = "$&below"
alter vh dc = $vh_high
op
let above = -i(voutp)
let vh_sensitivity_pct_per_v = 100 * (above - $below) / (0.02 * $mid)
echo "vh_sensitivity_pct_per_v = $&vh_sensitivity_pct_per_v"
let vh_mid = v(vh) - 0.01
alter vh dc = $&vh_mid
op
let vc_low = v(vc) - 0.01
let vc_high = v(vc) + 0.01
set vc_high = "$&vc_high"
alter vc dc = $&vc_low
op
let below = -i(voutp)
set below = "$&below"
alter vc dc = $vc_high
op
let above = -i(voutp)
let vc_sensitivity_pct_per_v = 100 * (above - $below) / (0.02 * $mid)
echo "vc_sensitivity_pct_per_v = $&vc_sensitivity_pct_per_v"
.endc

.end
