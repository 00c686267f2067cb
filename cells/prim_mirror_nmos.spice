* NMOS mirror 1:4 in one row, BBABB, units of 8 um in two fingers, one dummy finger at each end
.subckt prim_mirror_nmos in out vss
* input, diode-connected
XA1 in in vss vss sg13_lv_nmos w=8u l=1u ng=2
* output
XB1 out in vss vss sg13_lv_nmos w=8u l=1u ng=2
XB2 out in vss vss sg13_lv_nmos w=8u l=1u ng=2
XB3 out in vss vss sg13_lv_nmos w=8u l=1u ng=2
XB4 out in vss vss sg13_lv_nmos w=8u l=1u ng=2
* dummies
XD1 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1 m=2
.ends
