* PMOS mirror 1:1 in one row, ABBA, units of 10 um in two fingers, one dummy finger at each end
.subckt prim_mirror_pmos in out vdd
* input, diode-connected
XA1 in in vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XA2 in in vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* output
XB1 out in vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XB2 out in vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* dummies
XD1 vdd vdd vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=2
.ends
