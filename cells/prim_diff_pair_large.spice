* stage-1-sized pair: ABAB over BABA in two rows, units of 20 um in four fingers, one dummy finger at each row end
.subckt prim_diff_pair_large ga gb da db s vss
* side A
XA1 da ga s vss sg13_lv_nmos w=20u l=0.5u ng=4
XA2 da ga s vss sg13_lv_nmos w=20u l=0.5u ng=4
XA3 da ga s vss sg13_lv_nmos w=20u l=0.5u ng=4
XA4 da ga s vss sg13_lv_nmos w=20u l=0.5u ng=4
* side B
XB1 db gb s vss sg13_lv_nmos w=20u l=0.5u ng=4
XB2 db gb s vss sg13_lv_nmos w=20u l=0.5u ng=4
XB3 db gb s vss sg13_lv_nmos w=20u l=0.5u ng=4
XB4 db gb s vss sg13_lv_nmos w=20u l=0.5u ng=4
* dummies
XD1 vss vss vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4
.ends
