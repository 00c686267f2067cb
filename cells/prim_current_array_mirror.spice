* 2 x 4 current array: diode reference vb, o1 of two segments, o2 of four, segments of three series devices
.subckt prim_current_array_mirror vb o1 o2 vss
* reference
XR1 vb vb r1a vss sg13_lv_nmos w=3u l=2u ng=1
XR2 r1a vb r1b vss sg13_lv_nmos w=3u l=2u ng=1
XR3 r1b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
XR4 vb vb r2a vss sg13_lv_nmos w=3u l=2u ng=1
XR5 r2a vb r2b vss sg13_lv_nmos w=3u l=2u ng=1
XR6 r2b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
* o1
XP1 o1 vb p1a vss sg13_lv_nmos w=3u l=2u ng=1
XP2 p1a vb p1b vss sg13_lv_nmos w=3u l=2u ng=1
XP3 p1b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
XP4 o1 vb p2a vss sg13_lv_nmos w=3u l=2u ng=1
XP5 p2a vb p2b vss sg13_lv_nmos w=3u l=2u ng=1
XP6 p2b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
* o2
XQ1 o2 vb q1a vss sg13_lv_nmos w=3u l=2u ng=1
XQ2 q1a vb q1b vss sg13_lv_nmos w=3u l=2u ng=1
XQ3 q1b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
XQ4 o2 vb q2a vss sg13_lv_nmos w=3u l=2u ng=1
XQ5 q2a vb q2b vss sg13_lv_nmos w=3u l=2u ng=1
XQ6 q2b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
XQ7 o2 vb q3a vss sg13_lv_nmos w=3u l=2u ng=1
XQ8 q3a vb q3b vss sg13_lv_nmos w=3u l=2u ng=1
XQ9 q3b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
XQ10 o2 vb q4a vss sg13_lv_nmos w=3u l=2u ng=1
XQ11 q4a vb q4b vss sg13_lv_nmos w=3u l=2u ng=1
XQ12 q4b vb vss vss sg13_lv_nmos w=3u l=2u ng=1
* dummy rows (two rows of four segments of three devices) and dummy columns (eight devices)
XDR vss vss vss vss sg13_lv_nmos w=3u l=2u ng=1 m=24
XDC vss vss vss vss sg13_lv_nmos w=3u l=2u ng=1 m=8
.ends
