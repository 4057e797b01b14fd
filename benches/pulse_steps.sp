pulse generator steps, one loaded row, codes 0 to 7 by pin

.include ../spice/sram_cell.sp
.include ../spice/precharge.sp
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 klu

* supplies, pulse_gen on its own for the bias current
VVDD VDD 0 {vdd}
VPG VDD_PG 0 {vdd}
VDDIO VDDIO 0 {vdd}

* control, pulse generator, decoder
Xctl CLK EN WE CAL A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PEND
+ AR0 AR1 AR2 AR3 CR0 CR1 CR2 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ ACT START PRE_B WE_INT COLLAPSE SAE SKEW VDD 0 control
Xpg START ACT BIAS_EN CR0 CR1 CR2 PULSE PEND VDD_PG 0 pulse_gen
Xdec AR0 AR1 AR2 AR3 PULSE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 row_decoder

* row 0, WL wire from the near half to the far half
Rwl WL0 WL0_FAR 6
Xcell0 BL0 BLB0 WL0 VDD VDD 0 sram_cell
Cwl0 WL0 0 0.25f
Xpre0 BL0 BLB0 PRE_B VDD precharge
Cbl0 BL0 0 7f
Cblb0 BLB0 0 7f
Xcell1 BL1 BLB1 WL0 VDD VDD 0 sram_cell
Cwl1 WL0 0 0.25f
Xpre1 BL1 BLB1 PRE_B VDD precharge
Cbl1 BL1 0 7f
Cblb1 BLB1 0 7f
Xcell2 BL2 BLB2 WL0 VDD VDD 0 sram_cell
Cwl2 WL0 0 0.25f
Xpre2 BL2 BLB2 PRE_B VDD precharge
Cbl2 BL2 0 7f
Cblb2 BLB2 0 7f
Xcell3 BL3 BLB3 WL0 VDD VDD 0 sram_cell
Cwl3 WL0 0 0.25f
Xpre3 BL3 BLB3 PRE_B VDD precharge
Cbl3 BL3 0 7f
Cblb3 BLB3 0 7f
Xcell4 BL4 BLB4 WL0 VDD VDD 0 sram_cell
Cwl4 WL0 0 0.25f
Xpre4 BL4 BLB4 PRE_B VDD precharge
Cbl4 BL4 0 7f
Cblb4 BLB4 0 7f
Xcell5 BL5 BLB5 WL0 VDD VDD 0 sram_cell
Cwl5 WL0 0 0.25f
Xpre5 BL5 BLB5 PRE_B VDD precharge
Cbl5 BL5 0 7f
Cblb5 BLB5 0 7f
Xcell6 BL6 BLB6 WL0 VDD VDD 0 sram_cell
Cwl6 WL0 0 0.25f
Xpre6 BL6 BLB6 PRE_B VDD precharge
Cbl6 BL6 0 7f
Cblb6 BLB6 0 7f
Xcell7 BL7 BLB7 WL0 VDD VDD 0 sram_cell
Cwl7 WL0 0 0.25f
Xpre7 BL7 BLB7 PRE_B VDD precharge
Cbl7 BL7 0 7f
Cblb7 BLB7 0 7f
Xcell8 BL8 BLB8 WL0_FAR VDD VDD 0 sram_cell
Cwl8 WL0_FAR 0 0.25f
Xpre8 BL8 BLB8 PRE_B VDD precharge
Cbl8 BL8 0 7f
Cblb8 BLB8 0 7f
Xcell9 BL9 BLB9 WL0_FAR VDD VDD 0 sram_cell
Cwl9 WL0_FAR 0 0.25f
Xpre9 BL9 BLB9 PRE_B VDD precharge
Cbl9 BL9 0 7f
Cblb9 BLB9 0 7f
Xcell10 BL10 BLB10 WL0_FAR VDD VDD 0 sram_cell
Cwl10 WL0_FAR 0 0.25f
Xpre10 BL10 BLB10 PRE_B VDD precharge
Cbl10 BL10 0 7f
Cblb10 BLB10 0 7f
Xcell11 BL11 BLB11 WL0_FAR VDD VDD 0 sram_cell
Cwl11 WL0_FAR 0 0.25f
Xpre11 BL11 BLB11 PRE_B VDD precharge
Cbl11 BL11 0 7f
Cblb11 BLB11 0 7f
Xcell12 BL12 BLB12 WL0_FAR VDD VDD 0 sram_cell
Cwl12 WL0_FAR 0 0.25f
Xpre12 BL12 BLB12 PRE_B VDD precharge
Cbl12 BL12 0 7f
Cblb12 BLB12 0 7f
Xcell13 BL13 BLB13 WL0_FAR VDD VDD 0 sram_cell
Cwl13 WL0_FAR 0 0.25f
Xpre13 BL13 BLB13 PRE_B VDD precharge
Cbl13 BL13 0 7f
Cblb13 BLB13 0 7f
Xcell14 BL14 BLB14 WL0_FAR VDD VDD 0 sram_cell
Cwl14 WL0_FAR 0 0.25f
Xpre14 BL14 BLB14 PRE_B VDD precharge
Cbl14 BL14 0 7f
Cblb14 BLB14 0 7f
Xcell15 BL15 BLB15 WL0_FAR VDD VDD 0 sram_cell
Cwl15 WL0_FAR 0 0.25f
Xpre15 BL15 BLB15 PRE_B VDD precharge
Cbl15 BL15 0 7f
Cblb15 BLB15 0 7f

* pins through kit buffers, 50 MHz, changing 0.3 ns after CLK
* BIAS_EN and EN rise together, one cycle ahead of the first access at 30 ns
* An early edge with EN low clears the access flag, which can power up near
* mid-rail and turn the bias on before BIAS_EN.
Vsrc_CLK src_CLK 0 pwl(0 0 2n 0 2.06n {vdd} 4n {vdd} 4.06n 0 10n 0 10.06n {vdd} 20n {vdd} 20.06n 0 30n 0 30.06n {vdd} 40n {vdd} 40.06n 0 50n 0 50.06n {vdd} 60n {vdd} 60.06n 0 70n 0 70.06n {vdd} 80n {vdd} 80.06n 0 90n 0 90.06n {vdd} 100n {vdd} 100.06n 0 110n 0 110.06n {vdd} 120n {vdd} 120.06n 0 130n 0 130.06n {vdd} 140n {vdd} 140.06n 0 150n 0 150.06n {vdd} 160n {vdd} 160.06n 0 170n 0 170.06n {vdd} 180n {vdd} 180.06n 0)
Xbuf_CLK CLK src_CLK VDDIO 0 sg13g2_buf_8
Vsrc_EN src_EN 0 pwl(0 0 10.3n 0 10.36n {vdd})
Xbuf_EN EN src_EN VDDIO 0 sg13g2_buf_2
Vsrc_CODE0 src_CODE0 0 pwl(0 0 30.3n 0 30.36n {vdd} 50.3n {vdd} 50.36n 0 70.3n 0 70.36n {vdd} 90.3n {vdd} 90.36n 0 110.3n 0 110.36n {vdd} 130.3n {vdd} 130.36n 0 150.3n 0 150.36n {vdd})
Xbuf_CODE0 CODE0 src_CODE0 VDDIO 0 sg13g2_buf_2
Vsrc_CODE1 src_CODE1 0 pwl(0 0 50.3n 0 50.36n {vdd} 90.3n {vdd} 90.36n 0 130.3n 0 130.36n {vdd})
Xbuf_CODE1 CODE1 src_CODE1 VDDIO 0 sg13g2_buf_2
Vsrc_CODE2 src_CODE2 0 pwl(0 0 90.3n 0 90.36n {vdd})
Xbuf_CODE2 CODE2 src_CODE2 VDDIO 0 sg13g2_buf_2
Vsrc_BIAS_EN src_BIAS_EN 0 pwl(0 0 10.3n 0 10.36n {vdd})
Xbuf_BIAS_EN BIAS_EN src_BIAS_EN VDDIO 0 sg13g2_buf_2
* reads of row 0: WE, CAL, address and data low
Vsrc_LOW src_LOW 0 0
Xbuf_LOW LOW src_LOW VDDIO 0 sg13g2_buf_2
Rwe WE LOW 1
Rcal CAL LOW 1
Ra0 A0 LOW 1
Ra1 A1 LOW 1
Ra2 A2 LOW 1
Ra3 A3 LOW 1
Rd0 D0 LOW 1
Rd1 D1 LOW 1
Rd2 D2 LOW 1
Rd3 D3 LOW 1
Rd4 D4 LOW 1
Rd5 D5 LOW 1
Rd6 D6 LOW 1
Rd7 D7 LOW 1
Rd8 D8 LOW 1
Rd9 D9 LOW 1
Rd10 D10 LOW 1
Rd11 D11 LOW 1
Rd12 D12 LOW 1
Rd13 D13 LOW 1
Rd14 D14 LOW 1
Rd15 D15 LOW 1

* checkerboard in the row
.ic v(xcell0.qb)={vdd} v(xcell0.q)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.qb)={vdd} v(xcell2.q)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.qb)={vdd} v(xcell4.q)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.qb)={vdd} v(xcell6.q)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.qb)={vdd} v(xcell8.q)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.qb)={vdd} v(xcell10.q)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell12.q)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.qb)={vdd} v(xcell14.q)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0



* control registers cleared, so that the operating point has no metastable latch to solve
.ic v(xctl.xtiming.xract.si)={vdd}
.ic v(xctl.xtiming.xrwe.si)={vdd}
.ic v(xctl.xtiming.xrcal.si)={vdd}
.ic v(xctl.xtiming.xra0.si)={vdd}
.ic v(xctl.xtiming.xra1.si)={vdd}
.ic v(xctl.xtiming.xra2.si)={vdd}
.ic v(xctl.xtiming.xra3.si)={vdd}
.ic v(xctl.xtiming.xrc0.si)={vdd}
.ic v(xctl.xtiming.xrc1.si)={vdd}
.ic v(xctl.xtiming.xrc2.si)={vdd}
.ic v(xctl.xrd0.si)={vdd}
.ic v(xctl.xrd1.si)={vdd}
.ic v(xctl.xrd2.si)={vdd}
.ic v(xctl.xrd3.si)={vdd}
.ic v(xctl.xrd4.si)={vdd}
.ic v(xctl.xrd5.si)={vdd}
.ic v(xctl.xrd6.si)={vdd}
.ic v(xctl.xrd7.si)={vdd}
.ic v(xctl.xrd8.si)={vdd}
.ic v(xctl.xrd9.si)={vdd}
.ic v(xctl.xrd10.si)={vdd}
.ic v(xctl.xrd11.si)={vdd}
.ic v(xctl.xrd12.si)={vdd}
.ic v(xctl.xrd13.si)={vdd}
.ic v(xctl.xrd14.si)={vdd}
.ic v(xctl.xrd15.si)={vdd}

.control
save v(wl0_far) v(vdd) i(vpg)
echo "pulse_steps: eight reads of row 0, codes 0 to 7, one every 20 ns"
tran 5p 176n 0 40p
let half = 0.5*v(vdd)[0]

* far-end WL width of each access, zero where no pulse was found
let width = vector(8)
let k = 0
while k < 8
  let t1 = 30n + 20n*k
  let t2 = t1 + 10n
  let w = 0
  meas tran w trig v(wl0_far) val=$&half rise=1 from=$&t1 to=$&t2 targ v(wl0_far) val=$&half fall=1 from=$&t1 to=$&t2 > /dev/null
  let width[k] = w*1e12
  let k = k + 1
end

* static bias current, between the first two accesses
let ibias = 0
meas tran ibias avg i(vpg) from=40n to=49n > /dev/null
let ibias = -ibias*1e6

* stop before any figure is printed if a code gave no pulse
if vecmin(width) <= 0
  echo "pulse_steps: a code gave no WL pulse at the far end, widths in ps $&width"
  quit 1
end
if ibias <= 0
  echo "pulse_steps: no bias current measured"
  quit 1
end

echo "bias_ua = $&ibias"
let k = 0
while k < 8
  let w = width[k]
  echo "pulse_ps = $&w"
  let k = k + 1
end
let k = 1
while k < 8
  let ratio = width[k]/width[k-1]
  echo "step_ratio = $&ratio"
  let k = k + 1
end
.endc
.end
