* ctdsm_dac1 charge of one unit per clock period, by old and new bit

.param iunit=17.25u vp=0.75 vn=0.65 period=3.125n edge=50p

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {iunit}
Voutp outp 0 {vp}
Voutn outn 0 {vn}

* unit 0 plays the bits 0 0 1 1 0 0 1 0 1 1 0 0, one a period, edges at the period starts
Vd0 d0 0 pwl(0 0 {2*period} 0 {2*period+edge} {vdd} {4*period} {vdd} {4*period+edge} 0
+ {6*period} 0 {6*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0 {8*period} 0 {8*period+edge} {vdd}
+ {10*period} {vdd} {10*period+edge} 0)
Vdb0 db0 0 pwl(0 {vdd} {2*period} {vdd} {2*period+edge} 0 {4*period} 0 {4*period+edge} {vdd}
+ {6*period} {vdd} {6*period+edge} 0 {7*period} 0 {7*period+edge} {vdd} {8*period} {vdd} {8*period+edge} 0
+ {10*period} 0 {10*period+edge} {vdd})

* the other units steered to outn
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vdb1 db1 0 {vdd}
Vdb2 db2 0 {vdd}
Vdb3 db3 0 {vdd}
Vdb4 db4 0 {vdd}
Vdb5 db5 0 {vdd}
Vdb6 db6 0 {vdd}
Vdb7 db7 0 {vdd}

Xdut ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vss ctdsm_dac1

.tran 2p 37.5n 0 10p

.control
run
let diff = i(voutn) - i(voutp)
* periods by old and new bit: 1 00, 2 01, 3 11, 4 10, 5 00, 6 01, 7 10, 8 01, 9 11, 10 10, 11 00
meas tran q1 integ diff from=3.125n to=6.25n
meas tran q2 integ diff from=6.25n to=9.375n
meas tran q3 integ diff from=9.375n to=12.5n
meas tran q4 integ diff from=12.5n to=15.625n
meas tran q5 integ diff from=15.625n to=18.75n
meas tran q6 integ diff from=18.75n to=21.875n
meas tran q7 integ diff from=21.875n to=25n
meas tran q8 integ diff from=25n to=28.125n
meas tran q9 integ diff from=28.125n to=31.25n
meas tran q10 integ diff from=31.25n to=34.375n
meas tran q11 integ diff from=34.375n to=37.5n
* common node of unit 0 late in a 1 period (to outp) and late in a 0 period (to outn)
meas tran node_p avg v(xdut.xu0_u) from=11.5n to=12.5n
meas tran node_n avg v(xdut.xu0_u) from=17.75n to=18.75n
let node_step_mv = (node_p - node_n) * 1000
echo "node_step_mv = $&node_step_mv"
let q00 = (q1 + q5 + q11) / 3
let q01 = (q2 + q6 + q8) / 3
let q11 = (q3 + q9) / 2
let q10 = (q4 + q7 + q10) / 3
let unit_fc = (q11 - q00) / 2 * 1e15
let transition_error_fc = (q01 + q10 - q00 - q11) / 2 * 1e15
let transition_error_pct = 100 * transition_error_fc / unit_fc
echo "unit_charge_fc = $&unit_fc"
echo "transition_error_fc = $&transition_error_fc"
echo "transition_error_pct = $&transition_error_pct"
.endc

.end
