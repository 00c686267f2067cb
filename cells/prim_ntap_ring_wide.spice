* ntap guard ring around one PMOS in the ring's well, the ring is its body
.subckt prim_ntap_ring_wide g s d vdd
XM1 d g s vdd sg13_lv_pmos w=2u l=0.5u ng=2
.ends
