* rppd resistor and MIM capacitor in a ptap ring
.subckt prim_passives r_a r_b c_top c_bottom vss
XR1 r_a r_b vss rppd w=1u l=5u m=1 b=0
XC1 c_top c_bottom cap_cmim w=6u l=5u m=1
.ends
