* A row driver in the form of the decoder's, for the idle-row load tests
.subckt decoder_row p10b p32b pulse wl vdd vss
Xsel p10b p32b sel vdd vss decoder_nor2 wn=0.3u wp=0.8u
Xselb sel selb vdd vss decoder_inv wn=0.5u wp=1u
XMpass_n pulse sel wl vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p
+ pd=2.58u ps=5.16u
XMpass_p wl selb pulse vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMhold wl selb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends decoder_row

* a row whose drive reaches an inner net
.subckt inner_row pulse wl vdd vss
XMn pulse g mid vss sg13_lv_nmos w=1u l=0.13u
.ends inner_row
