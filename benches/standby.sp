krecalram standby current and retention
* Written by tools/gen_benches.py; edit the script, not this file.
* The macro's connections with one supply pin a block split the current.

.include krecalram_supplies.sp
.include sg13g2_stdcell.spice
.option method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-6 klu

* supplies, the input buffers on their own
VVDD_CONTROL VDD_CONTROL 0 {vdd}
VVDD_PULSE_GEN VDD_PULSE_GEN 0 {vdd}
VVDD_DECODER VDD_DECODER 0 {vdd}
VVDD_COLUMNS VDD_COLUMNS 0 {vdd}
VDDIO VDDIO 0 {vdd}

* macro
Xmac CLK EN WE CAL BIAS_EN A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_CONTROL VDD_PULSE_GEN VDD_DECODER VDD_COLUMNS 0 krecalram_supplies

* input pins from sources through 1 kohm, CLK through a kit buffer, changing 0.3 ns after CLK
Vsrc_EN src_EN 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 3060.3000n 0 3060.3600n {vdd} 3080.3000n {vdd} 3080.3600n 0 6100.3000n 0 6100.3600n {vdd} 6420.3000n {vdd} 6420.3600n 0 6460.0000n 0)
Rsrc_EN EN src_EN 1000
Vsrc_WE src_WE 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_WE WE src_WE 1000
Vsrc_CAL src_CAL 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_CAL CAL src_CAL 1000
Vsrc_A0 src_A0 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6120.3000n 0 6120.3600n {vdd} 6140.3000n {vdd} 6140.3600n 0 6160.3000n 0 6160.3600n {vdd} 6180.3000n {vdd} 6180.3600n 0 6200.3000n 0 6200.3600n {vdd} 6220.3000n {vdd} 6220.3600n 0 6240.3000n 0 6240.3600n {vdd} 6260.3000n {vdd} 6260.3600n 0 6280.3000n 0 6280.3600n {vdd} 6300.3000n {vdd} 6300.3600n 0 6320.3000n 0 6320.3600n {vdd} 6340.3000n {vdd} 6340.3600n 0 6360.3000n 0 6360.3600n {vdd} 6380.3000n {vdd} 6380.3600n 0 6400.3000n 0 6400.3600n {vdd} 6420.3000n {vdd} 6420.3600n 0 6460.0000n 0)
Rsrc_A0 A0 src_A0 1000
Vsrc_A1 src_A1 0 pwl(0.0000n 0 3060.3000n 0 3060.3600n {vdd} 3080.3000n {vdd} 3080.3600n 0 6140.3000n 0 6140.3600n {vdd} 6180.3000n {vdd} 6180.3600n 0 6220.3000n 0 6220.3600n {vdd} 6260.3000n {vdd} 6260.3600n 0 6300.3000n 0 6300.3600n {vdd} 6340.3000n {vdd} 6340.3600n 0 6380.3000n 0 6380.3600n {vdd} 6420.3000n {vdd} 6420.3600n 0 6460.0000n 0)
Rsrc_A1 A1 src_A1 1000
Vsrc_A2 src_A2 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 3060.3000n 0 3060.3600n {vdd} 3080.3000n {vdd} 3080.3600n 0 6180.3000n 0 6180.3600n {vdd} 6260.3000n {vdd} 6260.3600n 0 6340.3000n 0 6340.3600n {vdd} 6420.3000n {vdd} 6420.3600n 0 6460.0000n 0)
Rsrc_A2 A2 src_A2 1000
Vsrc_A3 src_A3 0 pwl(0.0000n 0 6260.3000n 0 6260.3600n {vdd} 6420.3000n {vdd} 6420.3600n 0 6460.0000n 0)
Rsrc_A3 A3 src_A3 1000
Vsrc_CODE0 src_CODE0 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_CODE0 CODE0 src_CODE0 1000
Vsrc_CODE1 src_CODE1 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_CODE1 CODE1 src_CODE1 1000
Vsrc_CODE2 src_CODE2 0 pwl(0.0000n {vdd} 6460.0000n {vdd})
Rsrc_CODE2 CODE2 src_CODE2 1000
Vsrc_D0 src_D0 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D0 D0 src_D0 1000
Vsrc_D1 src_D1 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D1 D1 src_D1 1000
Vsrc_D2 src_D2 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D2 D2 src_D2 1000
Vsrc_D3 src_D3 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D3 D3 src_D3 1000
Vsrc_D4 src_D4 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D4 D4 src_D4 1000
Vsrc_D5 src_D5 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D5 D5 src_D5 1000
Vsrc_D6 src_D6 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D6 D6 src_D6 1000
Vsrc_D7 src_D7 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D7 D7 src_D7 1000
Vsrc_D8 src_D8 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D8 D8 src_D8 1000
Vsrc_D9 src_D9 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D9 D9 src_D9 1000
Vsrc_D10 src_D10 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D10 D10 src_D10 1000
Vsrc_D11 src_D11 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D11 D11 src_D11 1000
Vsrc_D12 src_D12 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D12 D12 src_D12 1000
Vsrc_D13 src_D13 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D13 D13 src_D13 1000
Vsrc_D14 src_D14 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 6460.0000n 0)
Rsrc_D14 D14 src_D14 1000
Vsrc_D15 src_D15 0 pwl(0.0000n 0 6460.0000n 0)
Rsrc_D15 D15 src_D15 1000
Vsrc_BIAS_EN src_BIAS_EN 0 pwl(0.0000n {vdd} 40.2000n {vdd} 40.2600n 0 3060.2000n 0 3060.2600n {vdd} 3080.2000n {vdd} 3080.2600n 0 6100.2000n 0 6100.2600n {vdd} 6460.0000n {vdd})
Rsrc_BIAS_EN BIAS_EN src_BIAS_EN 1000
Vsrc_CLK src_CLK 0 pwl(0.0000n 0 20.0000n 0 20.0600n {vdd} 30.0000n {vdd} 30.0600n 0 40.0000n 0 40.0600n {vdd} 50.0000n {vdd} 50.0600n 0 3080.0000n 0 3080.0600n {vdd} 3090.0000n {vdd} 3090.0600n 0 6120.0000n 0 6120.0600n {vdd} 6130.0000n {vdd} 6130.0600n 0 6140.0000n 0 6140.0600n {vdd} 6150.0000n {vdd} 6150.0600n 0 6160.0000n 0 6160.0600n {vdd} 6170.0000n {vdd} 6170.0600n 0 6180.0000n 0 6180.0600n {vdd} 6190.0000n {vdd} 6190.0600n 0 6200.0000n 0 6200.0600n {vdd} 6210.0000n {vdd} 6210.0600n 0 6220.0000n 0 6220.0600n {vdd} 6230.0000n {vdd} 6230.0600n 0 6240.0000n 0 6240.0600n {vdd} 6250.0000n {vdd} 6250.0600n 0 6260.0000n 0 6260.0600n {vdd} 6270.0000n {vdd} 6270.0600n 0 6280.0000n 0 6280.0600n {vdd} 6290.0000n {vdd} 6290.0600n 0 6300.0000n 0 6300.0600n {vdd} 6310.0000n {vdd} 6310.0600n 0 6320.0000n 0 6320.0600n {vdd} 6330.0000n {vdd} 6330.0600n 0 6340.0000n 0 6340.0600n {vdd} 6350.0000n {vdd} 6350.0600n 0 6360.0000n 0 6360.0600n {vdd} 6370.0000n {vdd} 6370.0600n 0 6380.0000n 0 6380.0600n {vdd} 6390.0000n {vdd} 6390.0600n 0 6400.0000n 0 6400.0600n {vdd} 6410.0000n {vdd} 6410.0600n 0 6420.0000n 0 6420.0600n {vdd} 6430.0000n {vdd} 6430.0600n 0 6440.0000n 0 6440.0600n {vdd} 6450.0000n {vdd} 6450.0600n 0)
Xbuf_CLK CLK src_CLK VDDIO 0 sg13g2_buf_8

* Q loads
Cload0 Q0 0 1.155e-14
Cload1 Q1 0 1.155e-14
Cload2 Q2 0 1.155e-14
Cload3 Q3 0 1.155e-14
Cload4 Q4 0 1.155e-14
Cload5 Q5 0 1.155e-14
Cload6 Q6 0 1.155e-14
Cload7 Q7 0 1.155e-14
Cload8 Q8 0 1.155e-14
Cload9 Q9 0 1.155e-14
Cload10 Q10 0 1.155e-14
Cload11 Q11 0 1.155e-14
Cload12 Q12 0 1.155e-14
Cload13 Q13 0 1.155e-14
Cload14 Q14 0 1.155e-14
Cload15 Q15 0 1.155e-14

* start state
.ic v(xmac.xcol0.xcell0_qb)={vdd} v(xmac.xcol0.xcell0_q)=0
.ic v(xmac.xcol1.xcell0_q)={vdd} v(xmac.xcol1.xcell0_qb)=0
.ic v(xmac.xcol2.xcell0_qb)={vdd} v(xmac.xcol2.xcell0_q)=0
.ic v(xmac.xcol3.xcell0_q)={vdd} v(xmac.xcol3.xcell0_qb)=0
.ic v(xmac.xcol4.xcell0_qb)={vdd} v(xmac.xcol4.xcell0_q)=0
.ic v(xmac.xcol5.xcell0_q)={vdd} v(xmac.xcol5.xcell0_qb)=0
.ic v(xmac.xcol6.xcell0_qb)={vdd} v(xmac.xcol6.xcell0_q)=0
.ic v(xmac.xcol7.xcell0_q)={vdd} v(xmac.xcol7.xcell0_qb)=0
.ic v(xmac.xcol8.xcell0_qb)={vdd} v(xmac.xcol8.xcell0_q)=0
.ic v(xmac.xcol9.xcell0_q)={vdd} v(xmac.xcol9.xcell0_qb)=0
.ic v(xmac.xcol10.xcell0_qb)={vdd} v(xmac.xcol10.xcell0_q)=0
.ic v(xmac.xcol11.xcell0_q)={vdd} v(xmac.xcol11.xcell0_qb)=0
.ic v(xmac.xcol12.xcell0_qb)={vdd} v(xmac.xcol12.xcell0_q)=0
.ic v(xmac.xcol13.xcell0_q)={vdd} v(xmac.xcol13.xcell0_qb)=0
.ic v(xmac.xcol14.xcell0_qb)={vdd} v(xmac.xcol14.xcell0_q)=0
.ic v(xmac.xcol15.xcell0_q)={vdd} v(xmac.xcol15.xcell0_qb)=0
.ic v(xmac.xcol0.xcell1_q)={vdd} v(xmac.xcol0.xcell1_qb)=0
.ic v(xmac.xcol1.xcell1_qb)={vdd} v(xmac.xcol1.xcell1_q)=0
.ic v(xmac.xcol2.xcell1_q)={vdd} v(xmac.xcol2.xcell1_qb)=0
.ic v(xmac.xcol3.xcell1_qb)={vdd} v(xmac.xcol3.xcell1_q)=0
.ic v(xmac.xcol4.xcell1_q)={vdd} v(xmac.xcol4.xcell1_qb)=0
.ic v(xmac.xcol5.xcell1_qb)={vdd} v(xmac.xcol5.xcell1_q)=0
.ic v(xmac.xcol6.xcell1_q)={vdd} v(xmac.xcol6.xcell1_qb)=0
.ic v(xmac.xcol7.xcell1_qb)={vdd} v(xmac.xcol7.xcell1_q)=0
.ic v(xmac.xcol8.xcell1_q)={vdd} v(xmac.xcol8.xcell1_qb)=0
.ic v(xmac.xcol9.xcell1_qb)={vdd} v(xmac.xcol9.xcell1_q)=0
.ic v(xmac.xcol10.xcell1_q)={vdd} v(xmac.xcol10.xcell1_qb)=0
.ic v(xmac.xcol11.xcell1_qb)={vdd} v(xmac.xcol11.xcell1_q)=0
.ic v(xmac.xcol12.xcell1_q)={vdd} v(xmac.xcol12.xcell1_qb)=0
.ic v(xmac.xcol13.xcell1_qb)={vdd} v(xmac.xcol13.xcell1_q)=0
.ic v(xmac.xcol14.xcell1_q)={vdd} v(xmac.xcol14.xcell1_qb)=0
.ic v(xmac.xcol15.xcell1_qb)={vdd} v(xmac.xcol15.xcell1_q)=0
.ic v(xmac.xcol0.xcell2_qb)={vdd} v(xmac.xcol0.xcell2_q)=0
.ic v(xmac.xcol1.xcell2_q)={vdd} v(xmac.xcol1.xcell2_qb)=0
.ic v(xmac.xcol2.xcell2_qb)={vdd} v(xmac.xcol2.xcell2_q)=0
.ic v(xmac.xcol3.xcell2_q)={vdd} v(xmac.xcol3.xcell2_qb)=0
.ic v(xmac.xcol4.xcell2_qb)={vdd} v(xmac.xcol4.xcell2_q)=0
.ic v(xmac.xcol5.xcell2_q)={vdd} v(xmac.xcol5.xcell2_qb)=0
.ic v(xmac.xcol6.xcell2_qb)={vdd} v(xmac.xcol6.xcell2_q)=0
.ic v(xmac.xcol7.xcell2_q)={vdd} v(xmac.xcol7.xcell2_qb)=0
.ic v(xmac.xcol8.xcell2_qb)={vdd} v(xmac.xcol8.xcell2_q)=0
.ic v(xmac.xcol9.xcell2_q)={vdd} v(xmac.xcol9.xcell2_qb)=0
.ic v(xmac.xcol10.xcell2_qb)={vdd} v(xmac.xcol10.xcell2_q)=0
.ic v(xmac.xcol11.xcell2_q)={vdd} v(xmac.xcol11.xcell2_qb)=0
.ic v(xmac.xcol12.xcell2_qb)={vdd} v(xmac.xcol12.xcell2_q)=0
.ic v(xmac.xcol13.xcell2_q)={vdd} v(xmac.xcol13.xcell2_qb)=0
.ic v(xmac.xcol14.xcell2_qb)={vdd} v(xmac.xcol14.xcell2_q)=0
.ic v(xmac.xcol15.xcell2_q)={vdd} v(xmac.xcol15.xcell2_qb)=0
.ic v(xmac.xcol0.xcell3_q)={vdd} v(xmac.xcol0.xcell3_qb)=0
.ic v(xmac.xcol1.xcell3_qb)={vdd} v(xmac.xcol1.xcell3_q)=0
.ic v(xmac.xcol2.xcell3_q)={vdd} v(xmac.xcol2.xcell3_qb)=0
.ic v(xmac.xcol3.xcell3_qb)={vdd} v(xmac.xcol3.xcell3_q)=0
.ic v(xmac.xcol4.xcell3_q)={vdd} v(xmac.xcol4.xcell3_qb)=0
.ic v(xmac.xcol5.xcell3_qb)={vdd} v(xmac.xcol5.xcell3_q)=0
.ic v(xmac.xcol6.xcell3_q)={vdd} v(xmac.xcol6.xcell3_qb)=0
.ic v(xmac.xcol7.xcell3_qb)={vdd} v(xmac.xcol7.xcell3_q)=0
.ic v(xmac.xcol8.xcell3_q)={vdd} v(xmac.xcol8.xcell3_qb)=0
.ic v(xmac.xcol9.xcell3_qb)={vdd} v(xmac.xcol9.xcell3_q)=0
.ic v(xmac.xcol10.xcell3_q)={vdd} v(xmac.xcol10.xcell3_qb)=0
.ic v(xmac.xcol11.xcell3_qb)={vdd} v(xmac.xcol11.xcell3_q)=0
.ic v(xmac.xcol12.xcell3_q)={vdd} v(xmac.xcol12.xcell3_qb)=0
.ic v(xmac.xcol13.xcell3_qb)={vdd} v(xmac.xcol13.xcell3_q)=0
.ic v(xmac.xcol14.xcell3_q)={vdd} v(xmac.xcol14.xcell3_qb)=0
.ic v(xmac.xcol15.xcell3_qb)={vdd} v(xmac.xcol15.xcell3_q)=0
.ic v(xmac.xcol0.xcell4_qb)={vdd} v(xmac.xcol0.xcell4_q)=0
.ic v(xmac.xcol1.xcell4_q)={vdd} v(xmac.xcol1.xcell4_qb)=0
.ic v(xmac.xcol2.xcell4_qb)={vdd} v(xmac.xcol2.xcell4_q)=0
.ic v(xmac.xcol3.xcell4_q)={vdd} v(xmac.xcol3.xcell4_qb)=0
.ic v(xmac.xcol4.xcell4_qb)={vdd} v(xmac.xcol4.xcell4_q)=0
.ic v(xmac.xcol5.xcell4_q)={vdd} v(xmac.xcol5.xcell4_qb)=0
.ic v(xmac.xcol6.xcell4_qb)={vdd} v(xmac.xcol6.xcell4_q)=0
.ic v(xmac.xcol7.xcell4_q)={vdd} v(xmac.xcol7.xcell4_qb)=0
.ic v(xmac.xcol8.xcell4_qb)={vdd} v(xmac.xcol8.xcell4_q)=0
.ic v(xmac.xcol9.xcell4_q)={vdd} v(xmac.xcol9.xcell4_qb)=0
.ic v(xmac.xcol10.xcell4_qb)={vdd} v(xmac.xcol10.xcell4_q)=0
.ic v(xmac.xcol11.xcell4_q)={vdd} v(xmac.xcol11.xcell4_qb)=0
.ic v(xmac.xcol12.xcell4_qb)={vdd} v(xmac.xcol12.xcell4_q)=0
.ic v(xmac.xcol13.xcell4_q)={vdd} v(xmac.xcol13.xcell4_qb)=0
.ic v(xmac.xcol14.xcell4_qb)={vdd} v(xmac.xcol14.xcell4_q)=0
.ic v(xmac.xcol15.xcell4_q)={vdd} v(xmac.xcol15.xcell4_qb)=0
.ic v(xmac.xcol0.xcell5_q)={vdd} v(xmac.xcol0.xcell5_qb)=0
.ic v(xmac.xcol1.xcell5_qb)={vdd} v(xmac.xcol1.xcell5_q)=0
.ic v(xmac.xcol2.xcell5_q)={vdd} v(xmac.xcol2.xcell5_qb)=0
.ic v(xmac.xcol3.xcell5_qb)={vdd} v(xmac.xcol3.xcell5_q)=0
.ic v(xmac.xcol4.xcell5_q)={vdd} v(xmac.xcol4.xcell5_qb)=0
.ic v(xmac.xcol5.xcell5_qb)={vdd} v(xmac.xcol5.xcell5_q)=0
.ic v(xmac.xcol6.xcell5_q)={vdd} v(xmac.xcol6.xcell5_qb)=0
.ic v(xmac.xcol7.xcell5_qb)={vdd} v(xmac.xcol7.xcell5_q)=0
.ic v(xmac.xcol8.xcell5_q)={vdd} v(xmac.xcol8.xcell5_qb)=0
.ic v(xmac.xcol9.xcell5_qb)={vdd} v(xmac.xcol9.xcell5_q)=0
.ic v(xmac.xcol10.xcell5_q)={vdd} v(xmac.xcol10.xcell5_qb)=0
.ic v(xmac.xcol11.xcell5_qb)={vdd} v(xmac.xcol11.xcell5_q)=0
.ic v(xmac.xcol12.xcell5_q)={vdd} v(xmac.xcol12.xcell5_qb)=0
.ic v(xmac.xcol13.xcell5_qb)={vdd} v(xmac.xcol13.xcell5_q)=0
.ic v(xmac.xcol14.xcell5_q)={vdd} v(xmac.xcol14.xcell5_qb)=0
.ic v(xmac.xcol15.xcell5_qb)={vdd} v(xmac.xcol15.xcell5_q)=0
.ic v(xmac.xcol0.xcell6_qb)={vdd} v(xmac.xcol0.xcell6_q)=0
.ic v(xmac.xcol1.xcell6_q)={vdd} v(xmac.xcol1.xcell6_qb)=0
.ic v(xmac.xcol2.xcell6_qb)={vdd} v(xmac.xcol2.xcell6_q)=0
.ic v(xmac.xcol3.xcell6_q)={vdd} v(xmac.xcol3.xcell6_qb)=0
.ic v(xmac.xcol4.xcell6_qb)={vdd} v(xmac.xcol4.xcell6_q)=0
.ic v(xmac.xcol5.xcell6_q)={vdd} v(xmac.xcol5.xcell6_qb)=0
.ic v(xmac.xcol6.xcell6_qb)={vdd} v(xmac.xcol6.xcell6_q)=0
.ic v(xmac.xcol7.xcell6_q)={vdd} v(xmac.xcol7.xcell6_qb)=0
.ic v(xmac.xcol8.xcell6_qb)={vdd} v(xmac.xcol8.xcell6_q)=0
.ic v(xmac.xcol9.xcell6_q)={vdd} v(xmac.xcol9.xcell6_qb)=0
.ic v(xmac.xcol10.xcell6_qb)={vdd} v(xmac.xcol10.xcell6_q)=0
.ic v(xmac.xcol11.xcell6_q)={vdd} v(xmac.xcol11.xcell6_qb)=0
.ic v(xmac.xcol12.xcell6_qb)={vdd} v(xmac.xcol12.xcell6_q)=0
.ic v(xmac.xcol13.xcell6_q)={vdd} v(xmac.xcol13.xcell6_qb)=0
.ic v(xmac.xcol14.xcell6_qb)={vdd} v(xmac.xcol14.xcell6_q)=0
.ic v(xmac.xcol15.xcell6_q)={vdd} v(xmac.xcol15.xcell6_qb)=0
.ic v(xmac.xcol0.xcell7_q)={vdd} v(xmac.xcol0.xcell7_qb)=0
.ic v(xmac.xcol1.xcell7_qb)={vdd} v(xmac.xcol1.xcell7_q)=0
.ic v(xmac.xcol2.xcell7_q)={vdd} v(xmac.xcol2.xcell7_qb)=0
.ic v(xmac.xcol3.xcell7_qb)={vdd} v(xmac.xcol3.xcell7_q)=0
.ic v(xmac.xcol4.xcell7_q)={vdd} v(xmac.xcol4.xcell7_qb)=0
.ic v(xmac.xcol5.xcell7_qb)={vdd} v(xmac.xcol5.xcell7_q)=0
.ic v(xmac.xcol6.xcell7_q)={vdd} v(xmac.xcol6.xcell7_qb)=0
.ic v(xmac.xcol7.xcell7_qb)={vdd} v(xmac.xcol7.xcell7_q)=0
.ic v(xmac.xcol8.xcell7_q)={vdd} v(xmac.xcol8.xcell7_qb)=0
.ic v(xmac.xcol9.xcell7_qb)={vdd} v(xmac.xcol9.xcell7_q)=0
.ic v(xmac.xcol10.xcell7_q)={vdd} v(xmac.xcol10.xcell7_qb)=0
.ic v(xmac.xcol11.xcell7_qb)={vdd} v(xmac.xcol11.xcell7_q)=0
.ic v(xmac.xcol12.xcell7_q)={vdd} v(xmac.xcol12.xcell7_qb)=0
.ic v(xmac.xcol13.xcell7_qb)={vdd} v(xmac.xcol13.xcell7_q)=0
.ic v(xmac.xcol14.xcell7_q)={vdd} v(xmac.xcol14.xcell7_qb)=0
.ic v(xmac.xcol15.xcell7_qb)={vdd} v(xmac.xcol15.xcell7_q)=0
.ic v(xmac.xcol0.xcell8_qb)={vdd} v(xmac.xcol0.xcell8_q)=0
.ic v(xmac.xcol1.xcell8_q)={vdd} v(xmac.xcol1.xcell8_qb)=0
.ic v(xmac.xcol2.xcell8_qb)={vdd} v(xmac.xcol2.xcell8_q)=0
.ic v(xmac.xcol3.xcell8_q)={vdd} v(xmac.xcol3.xcell8_qb)=0
.ic v(xmac.xcol4.xcell8_qb)={vdd} v(xmac.xcol4.xcell8_q)=0
.ic v(xmac.xcol5.xcell8_q)={vdd} v(xmac.xcol5.xcell8_qb)=0
.ic v(xmac.xcol6.xcell8_qb)={vdd} v(xmac.xcol6.xcell8_q)=0
.ic v(xmac.xcol7.xcell8_q)={vdd} v(xmac.xcol7.xcell8_qb)=0
.ic v(xmac.xcol8.xcell8_qb)={vdd} v(xmac.xcol8.xcell8_q)=0
.ic v(xmac.xcol9.xcell8_q)={vdd} v(xmac.xcol9.xcell8_qb)=0
.ic v(xmac.xcol10.xcell8_qb)={vdd} v(xmac.xcol10.xcell8_q)=0
.ic v(xmac.xcol11.xcell8_q)={vdd} v(xmac.xcol11.xcell8_qb)=0
.ic v(xmac.xcol12.xcell8_qb)={vdd} v(xmac.xcol12.xcell8_q)=0
.ic v(xmac.xcol13.xcell8_q)={vdd} v(xmac.xcol13.xcell8_qb)=0
.ic v(xmac.xcol14.xcell8_qb)={vdd} v(xmac.xcol14.xcell8_q)=0
.ic v(xmac.xcol15.xcell8_q)={vdd} v(xmac.xcol15.xcell8_qb)=0
.ic v(xmac.xcol0.xcell9_q)={vdd} v(xmac.xcol0.xcell9_qb)=0
.ic v(xmac.xcol1.xcell9_qb)={vdd} v(xmac.xcol1.xcell9_q)=0
.ic v(xmac.xcol2.xcell9_q)={vdd} v(xmac.xcol2.xcell9_qb)=0
.ic v(xmac.xcol3.xcell9_qb)={vdd} v(xmac.xcol3.xcell9_q)=0
.ic v(xmac.xcol4.xcell9_q)={vdd} v(xmac.xcol4.xcell9_qb)=0
.ic v(xmac.xcol5.xcell9_qb)={vdd} v(xmac.xcol5.xcell9_q)=0
.ic v(xmac.xcol6.xcell9_q)={vdd} v(xmac.xcol6.xcell9_qb)=0
.ic v(xmac.xcol7.xcell9_qb)={vdd} v(xmac.xcol7.xcell9_q)=0
.ic v(xmac.xcol8.xcell9_q)={vdd} v(xmac.xcol8.xcell9_qb)=0
.ic v(xmac.xcol9.xcell9_qb)={vdd} v(xmac.xcol9.xcell9_q)=0
.ic v(xmac.xcol10.xcell9_q)={vdd} v(xmac.xcol10.xcell9_qb)=0
.ic v(xmac.xcol11.xcell9_qb)={vdd} v(xmac.xcol11.xcell9_q)=0
.ic v(xmac.xcol12.xcell9_q)={vdd} v(xmac.xcol12.xcell9_qb)=0
.ic v(xmac.xcol13.xcell9_qb)={vdd} v(xmac.xcol13.xcell9_q)=0
.ic v(xmac.xcol14.xcell9_q)={vdd} v(xmac.xcol14.xcell9_qb)=0
.ic v(xmac.xcol15.xcell9_qb)={vdd} v(xmac.xcol15.xcell9_q)=0
.ic v(xmac.xcol0.xcell10_qb)={vdd} v(xmac.xcol0.xcell10_q)=0
.ic v(xmac.xcol1.xcell10_q)={vdd} v(xmac.xcol1.xcell10_qb)=0
.ic v(xmac.xcol2.xcell10_qb)={vdd} v(xmac.xcol2.xcell10_q)=0
.ic v(xmac.xcol3.xcell10_q)={vdd} v(xmac.xcol3.xcell10_qb)=0
.ic v(xmac.xcol4.xcell10_qb)={vdd} v(xmac.xcol4.xcell10_q)=0
.ic v(xmac.xcol5.xcell10_q)={vdd} v(xmac.xcol5.xcell10_qb)=0
.ic v(xmac.xcol6.xcell10_qb)={vdd} v(xmac.xcol6.xcell10_q)=0
.ic v(xmac.xcol7.xcell10_q)={vdd} v(xmac.xcol7.xcell10_qb)=0
.ic v(xmac.xcol8.xcell10_qb)={vdd} v(xmac.xcol8.xcell10_q)=0
.ic v(xmac.xcol9.xcell10_q)={vdd} v(xmac.xcol9.xcell10_qb)=0
.ic v(xmac.xcol10.xcell10_qb)={vdd} v(xmac.xcol10.xcell10_q)=0
.ic v(xmac.xcol11.xcell10_q)={vdd} v(xmac.xcol11.xcell10_qb)=0
.ic v(xmac.xcol12.xcell10_qb)={vdd} v(xmac.xcol12.xcell10_q)=0
.ic v(xmac.xcol13.xcell10_q)={vdd} v(xmac.xcol13.xcell10_qb)=0
.ic v(xmac.xcol14.xcell10_qb)={vdd} v(xmac.xcol14.xcell10_q)=0
.ic v(xmac.xcol15.xcell10_q)={vdd} v(xmac.xcol15.xcell10_qb)=0
.ic v(xmac.xcol0.xcell11_q)={vdd} v(xmac.xcol0.xcell11_qb)=0
.ic v(xmac.xcol1.xcell11_qb)={vdd} v(xmac.xcol1.xcell11_q)=0
.ic v(xmac.xcol2.xcell11_q)={vdd} v(xmac.xcol2.xcell11_qb)=0
.ic v(xmac.xcol3.xcell11_qb)={vdd} v(xmac.xcol3.xcell11_q)=0
.ic v(xmac.xcol4.xcell11_q)={vdd} v(xmac.xcol4.xcell11_qb)=0
.ic v(xmac.xcol5.xcell11_qb)={vdd} v(xmac.xcol5.xcell11_q)=0
.ic v(xmac.xcol6.xcell11_q)={vdd} v(xmac.xcol6.xcell11_qb)=0
.ic v(xmac.xcol7.xcell11_qb)={vdd} v(xmac.xcol7.xcell11_q)=0
.ic v(xmac.xcol8.xcell11_q)={vdd} v(xmac.xcol8.xcell11_qb)=0
.ic v(xmac.xcol9.xcell11_qb)={vdd} v(xmac.xcol9.xcell11_q)=0
.ic v(xmac.xcol10.xcell11_q)={vdd} v(xmac.xcol10.xcell11_qb)=0
.ic v(xmac.xcol11.xcell11_qb)={vdd} v(xmac.xcol11.xcell11_q)=0
.ic v(xmac.xcol12.xcell11_q)={vdd} v(xmac.xcol12.xcell11_qb)=0
.ic v(xmac.xcol13.xcell11_qb)={vdd} v(xmac.xcol13.xcell11_q)=0
.ic v(xmac.xcol14.xcell11_q)={vdd} v(xmac.xcol14.xcell11_qb)=0
.ic v(xmac.xcol15.xcell11_qb)={vdd} v(xmac.xcol15.xcell11_q)=0
.ic v(xmac.xcol0.xcell12_qb)={vdd} v(xmac.xcol0.xcell12_q)=0
.ic v(xmac.xcol1.xcell12_q)={vdd} v(xmac.xcol1.xcell12_qb)=0
.ic v(xmac.xcol2.xcell12_qb)={vdd} v(xmac.xcol2.xcell12_q)=0
.ic v(xmac.xcol3.xcell12_q)={vdd} v(xmac.xcol3.xcell12_qb)=0
.ic v(xmac.xcol4.xcell12_qb)={vdd} v(xmac.xcol4.xcell12_q)=0
.ic v(xmac.xcol5.xcell12_q)={vdd} v(xmac.xcol5.xcell12_qb)=0
.ic v(xmac.xcol6.xcell12_qb)={vdd} v(xmac.xcol6.xcell12_q)=0
.ic v(xmac.xcol7.xcell12_q)={vdd} v(xmac.xcol7.xcell12_qb)=0
.ic v(xmac.xcol8.xcell12_qb)={vdd} v(xmac.xcol8.xcell12_q)=0
.ic v(xmac.xcol9.xcell12_q)={vdd} v(xmac.xcol9.xcell12_qb)=0
.ic v(xmac.xcol10.xcell12_qb)={vdd} v(xmac.xcol10.xcell12_q)=0
.ic v(xmac.xcol11.xcell12_q)={vdd} v(xmac.xcol11.xcell12_qb)=0
.ic v(xmac.xcol12.xcell12_qb)={vdd} v(xmac.xcol12.xcell12_q)=0
.ic v(xmac.xcol13.xcell12_q)={vdd} v(xmac.xcol13.xcell12_qb)=0
.ic v(xmac.xcol14.xcell12_qb)={vdd} v(xmac.xcol14.xcell12_q)=0
.ic v(xmac.xcol15.xcell12_q)={vdd} v(xmac.xcol15.xcell12_qb)=0
.ic v(xmac.xcol0.xcell13_q)={vdd} v(xmac.xcol0.xcell13_qb)=0
.ic v(xmac.xcol1.xcell13_qb)={vdd} v(xmac.xcol1.xcell13_q)=0
.ic v(xmac.xcol2.xcell13_q)={vdd} v(xmac.xcol2.xcell13_qb)=0
.ic v(xmac.xcol3.xcell13_qb)={vdd} v(xmac.xcol3.xcell13_q)=0
.ic v(xmac.xcol4.xcell13_q)={vdd} v(xmac.xcol4.xcell13_qb)=0
.ic v(xmac.xcol5.xcell13_qb)={vdd} v(xmac.xcol5.xcell13_q)=0
.ic v(xmac.xcol6.xcell13_q)={vdd} v(xmac.xcol6.xcell13_qb)=0
.ic v(xmac.xcol7.xcell13_qb)={vdd} v(xmac.xcol7.xcell13_q)=0
.ic v(xmac.xcol8.xcell13_q)={vdd} v(xmac.xcol8.xcell13_qb)=0
.ic v(xmac.xcol9.xcell13_qb)={vdd} v(xmac.xcol9.xcell13_q)=0
.ic v(xmac.xcol10.xcell13_q)={vdd} v(xmac.xcol10.xcell13_qb)=0
.ic v(xmac.xcol11.xcell13_qb)={vdd} v(xmac.xcol11.xcell13_q)=0
.ic v(xmac.xcol12.xcell13_q)={vdd} v(xmac.xcol12.xcell13_qb)=0
.ic v(xmac.xcol13.xcell13_qb)={vdd} v(xmac.xcol13.xcell13_q)=0
.ic v(xmac.xcol14.xcell13_q)={vdd} v(xmac.xcol14.xcell13_qb)=0
.ic v(xmac.xcol15.xcell13_qb)={vdd} v(xmac.xcol15.xcell13_q)=0
.ic v(xmac.xcol0.xcell14_qb)={vdd} v(xmac.xcol0.xcell14_q)=0
.ic v(xmac.xcol1.xcell14_q)={vdd} v(xmac.xcol1.xcell14_qb)=0
.ic v(xmac.xcol2.xcell14_qb)={vdd} v(xmac.xcol2.xcell14_q)=0
.ic v(xmac.xcol3.xcell14_q)={vdd} v(xmac.xcol3.xcell14_qb)=0
.ic v(xmac.xcol4.xcell14_qb)={vdd} v(xmac.xcol4.xcell14_q)=0
.ic v(xmac.xcol5.xcell14_q)={vdd} v(xmac.xcol5.xcell14_qb)=0
.ic v(xmac.xcol6.xcell14_qb)={vdd} v(xmac.xcol6.xcell14_q)=0
.ic v(xmac.xcol7.xcell14_q)={vdd} v(xmac.xcol7.xcell14_qb)=0
.ic v(xmac.xcol8.xcell14_qb)={vdd} v(xmac.xcol8.xcell14_q)=0
.ic v(xmac.xcol9.xcell14_q)={vdd} v(xmac.xcol9.xcell14_qb)=0
.ic v(xmac.xcol10.xcell14_qb)={vdd} v(xmac.xcol10.xcell14_q)=0
.ic v(xmac.xcol11.xcell14_q)={vdd} v(xmac.xcol11.xcell14_qb)=0
.ic v(xmac.xcol12.xcell14_qb)={vdd} v(xmac.xcol12.xcell14_q)=0
.ic v(xmac.xcol13.xcell14_q)={vdd} v(xmac.xcol13.xcell14_qb)=0
.ic v(xmac.xcol14.xcell14_qb)={vdd} v(xmac.xcol14.xcell14_q)=0
.ic v(xmac.xcol15.xcell14_q)={vdd} v(xmac.xcol15.xcell14_qb)=0
.ic v(xmac.xcol0.xcell15_q)={vdd} v(xmac.xcol0.xcell15_qb)=0
.ic v(xmac.xcol1.xcell15_qb)={vdd} v(xmac.xcol1.xcell15_q)=0
.ic v(xmac.xcol2.xcell15_q)={vdd} v(xmac.xcol2.xcell15_qb)=0
.ic v(xmac.xcol3.xcell15_qb)={vdd} v(xmac.xcol3.xcell15_q)=0
.ic v(xmac.xcol4.xcell15_q)={vdd} v(xmac.xcol4.xcell15_qb)=0
.ic v(xmac.xcol5.xcell15_qb)={vdd} v(xmac.xcol5.xcell15_q)=0
.ic v(xmac.xcol6.xcell15_q)={vdd} v(xmac.xcol6.xcell15_qb)=0
.ic v(xmac.xcol7.xcell15_qb)={vdd} v(xmac.xcol7.xcell15_q)=0
.ic v(xmac.xcol8.xcell15_q)={vdd} v(xmac.xcol8.xcell15_qb)=0
.ic v(xmac.xcol9.xcell15_qb)={vdd} v(xmac.xcol9.xcell15_q)=0
.ic v(xmac.xcol10.xcell15_q)={vdd} v(xmac.xcol10.xcell15_qb)=0
.ic v(xmac.xcol11.xcell15_qb)={vdd} v(xmac.xcol11.xcell15_q)=0
.ic v(xmac.xcol12.xcell15_q)={vdd} v(xmac.xcol12.xcell15_qb)=0
.ic v(xmac.xcol13.xcell15_qb)={vdd} v(xmac.xcol13.xcell15_q)=0
.ic v(xmac.xcol14.xcell15_q)={vdd} v(xmac.xcol14.xcell15_qb)=0
.ic v(xmac.xcol15.xcell15_qb)={vdd} v(xmac.xcol15.xcell15_q)=0
.ic v(xmac.xcol0.xsense_qlb)={vdd} v(xmac.xcol0.xsense_ql)=0
.ic v(xmac.xcol1.xsense_ql)={vdd} v(xmac.xcol1.xsense_qlb)=0
.ic v(xmac.xcol2.xsense_qlb)={vdd} v(xmac.xcol2.xsense_ql)=0
.ic v(xmac.xcol3.xsense_ql)={vdd} v(xmac.xcol3.xsense_qlb)=0
.ic v(xmac.xcol4.xsense_qlb)={vdd} v(xmac.xcol4.xsense_ql)=0
.ic v(xmac.xcol5.xsense_ql)={vdd} v(xmac.xcol5.xsense_qlb)=0
.ic v(xmac.xcol6.xsense_qlb)={vdd} v(xmac.xcol6.xsense_ql)=0
.ic v(xmac.xcol7.xsense_ql)={vdd} v(xmac.xcol7.xsense_qlb)=0
.ic v(xmac.xcol8.xsense_qlb)={vdd} v(xmac.xcol8.xsense_ql)=0
.ic v(xmac.xcol9.xsense_ql)={vdd} v(xmac.xcol9.xsense_qlb)=0
.ic v(xmac.xcol10.xsense_qlb)={vdd} v(xmac.xcol10.xsense_ql)=0
.ic v(xmac.xcol11.xsense_ql)={vdd} v(xmac.xcol11.xsense_qlb)=0
.ic v(xmac.xcol12.xsense_qlb)={vdd} v(xmac.xcol12.xsense_ql)=0
.ic v(xmac.xcol13.xsense_ql)={vdd} v(xmac.xcol13.xsense_qlb)=0
.ic v(xmac.xcol14.xsense_qlb)={vdd} v(xmac.xcol14.xsense_ql)=0
.ic v(xmac.xcol15.xsense_ql)={vdd} v(xmac.xcol15.xsense_qlb)=0
.ic v(xmac.xctl.xtiming.xract.si)={vdd}
.ic v(xmac.xctl.xtiming.xrwe.si)={vdd}
.ic v(xmac.xctl.xtiming.xrcal.si)={vdd}
.ic v(xmac.xctl.xtiming.xra0.si)={vdd}
.ic v(xmac.xctl.xtiming.xra1.si)={vdd}
.ic v(xmac.xctl.xtiming.xra2.si)={vdd}
.ic v(xmac.xctl.xtiming.xra3.si)={vdd}
.ic v(xmac.xctl.xtiming.xrc0.si)={vdd}
.ic v(xmac.xctl.xtiming.xrc1.si)={vdd}
.ic v(xmac.xctl.xtiming.xrc2.si)={vdd}
.ic v(xmac.xctl.xrd0.si)={vdd}
.ic v(xmac.xctl.xrd1.si)={vdd}
.ic v(xmac.xctl.xrd2.si)={vdd}
.ic v(xmac.xctl.xrd3.si)={vdd}
.ic v(xmac.xctl.xrd4.si)={vdd}
.ic v(xmac.xctl.xrd5.si)={vdd}
.ic v(xmac.xctl.xrd6.si)={vdd}
.ic v(xmac.xctl.xrd7.si)={vdd}
.ic v(xmac.xctl.xrd8.si)={vdd}
.ic v(xmac.xctl.xrd9.si)={vdd}
.ic v(xmac.xctl.xrd10.si)={vdd}
.ic v(xmac.xctl.xrd11.si)={vdd}
.ic v(xmac.xctl.xrd12.si)={vdd}
.ic v(xmac.xctl.xrd13.si)={vdd}
.ic v(xmac.xctl.xrd14.si)={vdd}
.ic v(xmac.xctl.xrd15.si)={vdd}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdd_control) i(vvdd_pulse_gen) i(vvdd_decoder) i(vvdd_columns)
tran 20p 6462.0n 0 10n
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdd_control) i(vvdd_pulse_gen) i(vvdd_decoder) i(vvdd_columns)
.endc
.end
