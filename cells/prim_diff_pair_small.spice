* comparator-sized pair: ABBA in one row, units of 10 um in four fingers, one dummy finger at each end
.subckt prim_diff_pair_small ga gb da db s vss
* side A, the outer units
XA1 da ga s vss sg13_lv_nmos w=10u l=0.5u ng=4
XA2 da ga s vss sg13_lv_nmos w=10u l=0.5u ng=4
* side B, the inner units
XB1 db gb s vss sg13_lv_nmos w=10u l=0.5u ng=4
XB2 db gb s vss sg13_lv_nmos w=10u l=0.5u ng=4
* dummies
XD1 vss vss vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=2
.ends
