* rppd sheet resistance and capacitance to substrate
.include corner.inc
.param squares_short=50 squares_long=100

* RESISTANCE
* Each width is drawn at two lengths, so that the heads drop out of the difference.
Vhi hi 0 0.35
Vlo lo 0 0.25
V1 hi r1 0
XR1 r1 lo 0 rppd w=0.5u l={0.5u*squares_short}
V2 hi r2 0
XR2 r2 lo 0 rppd w=0.5u l={0.5u*squares_long}
V3 hi r3 0
XR3 r3 lo 0 rppd w=1u l={1u*squares_short}
V4 hi r4 0
XR4 r4 lo 0 rppd w=1u l={1u*squares_long}

* CAPACITANCE
* Both ends are driven together against the bulk.
Vc1 c1 0 dc 0.3 ac 1
XC1 c1 c1 0 rppd w=0.5u l={0.5u*squares_short}
Vc2 c2 0 dc 0.3 ac 1
XC2 c2 c2 0 rppd w=0.5u l={0.5u*squares_long}
Vc3 c3 0 dc 0.3 ac 1
XC3 c3 c3 0 rppd w=1u l={1u*squares_short}
Vc4 c4 0 dc 0.3 ac 1
XC4 c4 c4 0 rppd w=1u l={1u*squares_long}

.control
set num_threads=1
set rndseed=1

op
let r_w0p5_short_ohm = 0.1 / i(v1)
let r_w0p5_long_ohm = 0.1 / i(v2)
let r_w1_short_ohm = 0.1 / i(v3)
let r_w1_long_ohm = 0.1 / i(v4)
print r_w0p5_short_ohm
print r_w0p5_long_ohm
print r_w1_short_ohm
print r_w1_long_ohm

ac lin 1 1meg 1meg
let c_w0p5_short_f = imag(-i(vc1)) / (2 * pi * 1e6)
let c_w0p5_long_f = imag(-i(vc2)) / (2 * pi * 1e6)
let c_w1_short_f = imag(-i(vc3)) / (2 * pi * 1e6)
let c_w1_long_f = imag(-i(vc4)) / (2 * pi * 1e6)
print c_w0p5_short_f
print c_w0p5_long_f
print c_w1_short_f
print c_w1_long_f
.endc
.end
