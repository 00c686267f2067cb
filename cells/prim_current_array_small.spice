* 2 x 2 current array, outputs o1 and o2 of two segments each, segments of two series devices
.subckt prim_current_array_small vb o1 o2 vss
* o1, segments on one diagonal
XA1 o1 vb a1 vss sg13_lv_nmos w=2u l=1u ng=1
XA2 a1 vb vss vss sg13_lv_nmos w=2u l=1u ng=1
XB1 o1 vb b1 vss sg13_lv_nmos w=2u l=1u ng=1
XB2 b1 vb vss vss sg13_lv_nmos w=2u l=1u ng=1
* o2, the other diagonal
XC1 o2 vb c1 vss sg13_lv_nmos w=2u l=1u ng=1
XC2 c1 vb vss vss sg13_lv_nmos w=2u l=1u ng=1
XD1 o2 vb d1 vss sg13_lv_nmos w=2u l=1u ng=1
XD2 d1 vb vss vss sg13_lv_nmos w=2u l=1u ng=1
* dummy rows, two segments of two devices each, above and below
XDR1 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR2 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR3 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR4 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR5 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR6 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR7 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XDR8 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
* dummy columns, one device at each end of four rows
XDC1 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1 m=8
.ends
