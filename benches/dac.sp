* ctdsm_dac1 unit currents

.param iunit=17.25u vout=0.7

Vdd vdd 0 {vdd}
Vss vss 0 0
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

Xdut ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vss ctdsm_dac1

.control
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

* one unit at a time into outp
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $high
  alter vdb$k dc = 0
  op
  let current = -i(voutp) - $base
  echo "dac unit $k current $&current"
  alter vd$k dc = 0
  alter vdb$k dc = $high
end

* every unit into outp, at both ends of the loop node range
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $high
  alter vdb$k dc = 0
end
alter voutp dc = 0.6
alter voutn dc = 0.6
op
let low = -i(voutp) * 1e6
set low = "$&low"
alter voutp dc = 0.8
alter voutn dc = 0.8
op
let high_out = -i(voutp) * 1e6
echo "all_units_at_0v6_ua = $low"
echo "all_units_at_0v8_ua = $&high_out"
let output_step_pct = 100 * (high_out - $low) / $low
echo "output_step_pct = $&output_step_pct"
.endc

.end
