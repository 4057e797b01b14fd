* A small decoder and control for the lighter forms' tests: two rows, one register
.subckt decoder_row p10b p32b pulse wl vdd vss
Xsel p10b p32b sel vdd vss decoder_nor2
Xselb sel selb vdd vss decoder_inv
XMpass_n pulse sel wl vss sg13_lv_nmos w=2u l=0.13u
XMpass_p pulse selb wl vdd sg13_lv_pmos w=4u l=0.13u
XMhold wl selb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends decoder_row

.subckt row_decoder A0 PULSE WL0 WL1 VDD VSS
Xi0 A0 A0B VDD VSS decoder_inv
Xrow0 A0 A0 PULSE WL0 VDD VSS decoder_row
Xrow1 A0B A0B PULSE WL1 VDD VSS decoder_row
.ends row_decoder

.subckt odd_row p10b p32b pulse wl vdd vss
XMpass_n pulse strange wl vss sg13_lv_nmos w=2u l=0.13u
.ends odd_row

.subckt ctl_dff d q ck ckb vdd vss
Xin d mi ckb ck vdd vss ctl_tg
Xm mi mb vdd vss ctl_inv wn=0.3u wp=0.45u
Xs si sb vdd vss ctl_inv wn=0.3u wp=0.45u
Xq si q vdd vss ctl_inv wn=0.3u wp=0.45u
.ends ctl_dff

.subckt control_timing CLK CODE0 CR0 CK CKB VDD VSS
Xck CLK CK VDD VSS ctl_inv
Xrc0 CODE0 CR0 CK CKB VDD VSS ctl_dff
Xuse CR0 OUT VDD VSS ctl_inv
.ends control_timing
