* every strap of the device primitive, nmos
.subckt prim_mos_nmos par_g par_s par_d ser_g ser_s ser_d pair_g1 pair_g2 pair_a pair_m pair_b one_g one_s one_d vss
* parallel, two fingers
XPAR par_d par_g par_s vss sg13_lv_nmos w=4u l=0.5u ng=2
* series, three fingers as one long device
XSER1 ser_d ser_g ser_n2 vss sg13_lv_nmos w=2u l=1u ng=1
XSER2 ser_n2 ser_g ser_n1 vss sg13_lv_nmos w=2u l=1u ng=1
XSER3 ser_n1 ser_g ser_s vss sg13_lv_nmos w=2u l=1u ng=1
* pair sharing the middle column
XPAIR1 pair_a pair_g1 pair_m vss sg13_lv_nmos w=2u l=0.3u ng=1
XPAIR2 pair_m pair_g2 pair_b vss sg13_lv_nmos w=2u l=0.3u ng=1
* one finger at the shortest length
XONE one_d one_g one_s vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
