* ptap guard ring around one NMOS, the ring is its body
.subckt prim_ptap_ring_small g s d vss
XM1 d g s vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends
