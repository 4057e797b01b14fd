krecalram writes and reads every row at code 4
* Written by tools/gen_benches.py; edit the script, not this file.

.include ../spice/krecalram.sp
.include sg13g2_stdcell.spice
.option method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-4 klu

* supplies, the input buffers on their own
VVDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* macro
Xmac CLK EN WE CAL BIAS_EN A0 A1 A2 A3 CODE0 CODE1 CODE2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 krecalram

* input pins from sources through 1 kohm, CLK through a kit buffer, changing 0.3 ns after CLK
Vsrc_EN src_EN 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 660.3000n {vdd} 660.3600n 0 700.0000n 0)
Rsrc_EN EN src_EN 1000
Vsrc_WE src_WE 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_WE WE src_WE 1000
Vsrc_CAL src_CAL 0 pwl(0.0000n 0 700.0000n 0)
Rsrc_CAL CAL src_CAL 1000
Vsrc_A0 src_A0 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 360.3000n 0 360.3600n {vdd} 380.3000n {vdd} 380.3600n 0 400.3000n 0 400.3600n {vdd} 420.3000n {vdd} 420.3600n 0 440.3000n 0 440.3600n {vdd} 460.3000n {vdd} 460.3600n 0 480.3000n 0 480.3600n {vdd} 500.3000n {vdd} 500.3600n 0 520.3000n 0 520.3600n {vdd} 540.3000n {vdd} 540.3600n 0 560.3000n 0 560.3600n {vdd} 580.3000n {vdd} 580.3600n 0 600.3000n 0 600.3600n {vdd} 620.3000n {vdd} 620.3600n 0 640.3000n 0 640.3600n {vdd} 660.3000n {vdd} 660.3600n 0 700.0000n 0)
Rsrc_A0 A0 src_A0 1000
Vsrc_A1 src_A1 0 pwl(0.0000n 0 60.3000n 0 60.3600n {vdd} 100.3000n {vdd} 100.3600n 0 140.3000n 0 140.3600n {vdd} 180.3000n {vdd} 180.3600n 0 220.3000n 0 220.3600n {vdd} 260.3000n {vdd} 260.3600n 0 300.3000n 0 300.3600n {vdd} 340.3000n {vdd} 340.3600n 0 380.3000n 0 380.3600n {vdd} 420.3000n {vdd} 420.3600n 0 460.3000n 0 460.3600n {vdd} 500.3000n {vdd} 500.3600n 0 540.3000n 0 540.3600n {vdd} 580.3000n {vdd} 580.3600n 0 620.3000n 0 620.3600n {vdd} 660.3000n {vdd} 660.3600n 0 700.0000n 0)
Rsrc_A1 A1 src_A1 1000
Vsrc_A2 src_A2 0 pwl(0.0000n 0 100.3000n 0 100.3600n {vdd} 180.3000n {vdd} 180.3600n 0 260.3000n 0 260.3600n {vdd} 340.3000n {vdd} 340.3600n 0 420.3000n 0 420.3600n {vdd} 500.3000n {vdd} 500.3600n 0 580.3000n 0 580.3600n {vdd} 660.3000n {vdd} 660.3600n 0 700.0000n 0)
Rsrc_A2 A2 src_A2 1000
Vsrc_A3 src_A3 0 pwl(0.0000n 0 180.3000n 0 180.3600n {vdd} 340.3000n {vdd} 340.3600n 0 500.3000n 0 500.3600n {vdd} 660.3000n {vdd} 660.3600n 0 700.0000n 0)
Rsrc_A3 A3 src_A3 1000
Vsrc_CODE0 src_CODE0 0 pwl(0.0000n 0 700.0000n 0)
Rsrc_CODE0 CODE0 src_CODE0 1000
Vsrc_CODE1 src_CODE1 0 pwl(0.0000n 0 700.0000n 0)
Rsrc_CODE1 CODE1 src_CODE1 1000
Vsrc_CODE2 src_CODE2 0 pwl(0.0000n {vdd} 700.0000n {vdd})
Rsrc_CODE2 CODE2 src_CODE2 1000
Vsrc_D0 src_D0 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D0 D0 src_D0 1000
Vsrc_D1 src_D1 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D1 D1 src_D1 1000
Vsrc_D2 src_D2 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D2 D2 src_D2 1000
Vsrc_D3 src_D3 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D3 D3 src_D3 1000
Vsrc_D4 src_D4 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D4 D4 src_D4 1000
Vsrc_D5 src_D5 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D5 D5 src_D5 1000
Vsrc_D6 src_D6 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D6 D6 src_D6 1000
Vsrc_D7 src_D7 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D7 D7 src_D7 1000
Vsrc_D8 src_D8 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D8 D8 src_D8 1000
Vsrc_D9 src_D9 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D9 D9 src_D9 1000
Vsrc_D10 src_D10 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D10 D10 src_D10 1000
Vsrc_D11 src_D11 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D11 D11 src_D11 1000
Vsrc_D12 src_D12 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D12 D12 src_D12 1000
Vsrc_D13 src_D13 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D13 D13 src_D13 1000
Vsrc_D14 src_D14 0 pwl(0.0000n 0 40.3000n 0 40.3600n {vdd} 60.3000n {vdd} 60.3600n 0 80.3000n 0 80.3600n {vdd} 100.3000n {vdd} 100.3600n 0 120.3000n 0 120.3600n {vdd} 140.3000n {vdd} 140.3600n 0 160.3000n 0 160.3600n {vdd} 180.3000n {vdd} 180.3600n 0 200.3000n 0 200.3600n {vdd} 220.3000n {vdd} 220.3600n 0 240.3000n 0 240.3600n {vdd} 260.3000n {vdd} 260.3600n 0 280.3000n 0 280.3600n {vdd} 300.3000n {vdd} 300.3600n 0 320.3000n 0 320.3600n {vdd} 340.3000n {vdd} 340.3600n 0 700.0000n 0)
Rsrc_D14 D14 src_D14 1000
Vsrc_D15 src_D15 0 pwl(0.0000n 0 20.3000n 0 20.3600n {vdd} 40.3000n {vdd} 40.3600n 0 60.3000n 0 60.3600n {vdd} 80.3000n {vdd} 80.3600n 0 100.3000n 0 100.3600n {vdd} 120.3000n {vdd} 120.3600n 0 140.3000n 0 140.3600n {vdd} 160.3000n {vdd} 160.3600n 0 180.3000n 0 180.3600n {vdd} 200.3000n {vdd} 200.3600n 0 220.3000n 0 220.3600n {vdd} 240.3000n {vdd} 240.3600n 0 260.3000n 0 260.3600n {vdd} 280.3000n {vdd} 280.3600n 0 300.3000n 0 300.3600n {vdd} 320.3000n {vdd} 320.3600n 0 700.0000n 0)
Rsrc_D15 D15 src_D15 1000
Vsrc_BIAS_EN src_BIAS_EN 0 pwl(0.0000n {vdd} 700.0000n {vdd})
Rsrc_BIAS_EN BIAS_EN src_BIAS_EN 1000
Vsrc_CLK src_CLK 0 pwl(0.0000n 0 20.0000n 0 20.0600n {vdd} 30.0000n {vdd} 30.0600n 0 40.0000n 0 40.0600n {vdd} 50.0000n {vdd} 50.0600n 0 60.0000n 0 60.0600n {vdd} 70.0000n {vdd} 70.0600n 0 80.0000n 0 80.0600n {vdd} 90.0000n {vdd} 90.0600n 0 100.0000n 0 100.0600n {vdd} 110.0000n {vdd} 110.0600n 0 120.0000n 0 120.0600n {vdd} 130.0000n {vdd} 130.0600n 0 140.0000n 0 140.0600n {vdd} 150.0000n {vdd} 150.0600n 0 160.0000n 0 160.0600n {vdd} 170.0000n {vdd} 170.0600n 0 180.0000n 0 180.0600n {vdd} 190.0000n {vdd} 190.0600n 0 200.0000n 0 200.0600n {vdd} 210.0000n {vdd} 210.0600n 0 220.0000n 0 220.0600n {vdd} 230.0000n {vdd} 230.0600n 0 240.0000n 0 240.0600n {vdd} 250.0000n {vdd} 250.0600n 0 260.0000n 0 260.0600n {vdd} 270.0000n {vdd} 270.0600n 0 280.0000n 0 280.0600n {vdd} 290.0000n {vdd} 290.0600n 0 300.0000n 0 300.0600n {vdd} 310.0000n {vdd} 310.0600n 0 320.0000n 0 320.0600n {vdd} 330.0000n {vdd} 330.0600n 0 340.0000n 0 340.0600n {vdd} 350.0000n {vdd} 350.0600n 0 360.0000n 0 360.0600n {vdd} 370.0000n {vdd} 370.0600n 0 380.0000n 0 380.0600n {vdd} 390.0000n {vdd} 390.0600n 0 400.0000n 0 400.0600n {vdd} 410.0000n {vdd} 410.0600n 0 420.0000n 0 420.0600n {vdd} 430.0000n {vdd} 430.0600n 0 440.0000n 0 440.0600n {vdd} 450.0000n {vdd} 450.0600n 0 460.0000n 0 460.0600n {vdd} 470.0000n {vdd} 470.0600n 0 480.0000n 0 480.0600n {vdd} 490.0000n {vdd} 490.0600n 0 500.0000n 0 500.0600n {vdd} 510.0000n {vdd} 510.0600n 0 520.0000n 0 520.0600n {vdd} 530.0000n {vdd} 530.0600n 0 540.0000n 0 540.0600n {vdd} 550.0000n {vdd} 550.0600n 0 560.0000n 0 560.0600n {vdd} 570.0000n {vdd} 570.0600n 0 580.0000n 0 580.0600n {vdd} 590.0000n {vdd} 590.0600n 0 600.0000n 0 600.0600n {vdd} 610.0000n {vdd} 610.0600n 0 620.0000n 0 620.0600n {vdd} 630.0000n {vdd} 630.0600n 0 640.0000n 0 640.0600n {vdd} 650.0000n {vdd} 650.0600n 0 660.0000n 0 660.0600n {vdd} 670.0000n {vdd} 670.0600n 0 680.0000n 0 680.0600n {vdd} 690.0000n {vdd} 690.0600n 0)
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
.ic v(xmac.xcol0.xcell0_q)={vdd} v(xmac.xcol0.xcell0_qb)=0
.ic v(xmac.xcol1.xcell0_qb)={vdd} v(xmac.xcol1.xcell0_q)=0
.ic v(xmac.xcol2.xcell0_q)={vdd} v(xmac.xcol2.xcell0_qb)=0
.ic v(xmac.xcol3.xcell0_qb)={vdd} v(xmac.xcol3.xcell0_q)=0
.ic v(xmac.xcol4.xcell0_q)={vdd} v(xmac.xcol4.xcell0_qb)=0
.ic v(xmac.xcol5.xcell0_qb)={vdd} v(xmac.xcol5.xcell0_q)=0
.ic v(xmac.xcol6.xcell0_q)={vdd} v(xmac.xcol6.xcell0_qb)=0
.ic v(xmac.xcol7.xcell0_qb)={vdd} v(xmac.xcol7.xcell0_q)=0
.ic v(xmac.xcol8.xcell0_q)={vdd} v(xmac.xcol8.xcell0_qb)=0
.ic v(xmac.xcol9.xcell0_qb)={vdd} v(xmac.xcol9.xcell0_q)=0
.ic v(xmac.xcol10.xcell0_q)={vdd} v(xmac.xcol10.xcell0_qb)=0
.ic v(xmac.xcol11.xcell0_qb)={vdd} v(xmac.xcol11.xcell0_q)=0
.ic v(xmac.xcol12.xcell0_q)={vdd} v(xmac.xcol12.xcell0_qb)=0
.ic v(xmac.xcol13.xcell0_qb)={vdd} v(xmac.xcol13.xcell0_q)=0
.ic v(xmac.xcol14.xcell0_q)={vdd} v(xmac.xcol14.xcell0_qb)=0
.ic v(xmac.xcol15.xcell0_qb)={vdd} v(xmac.xcol15.xcell0_q)=0
.ic v(xmac.xcol0.xcell1_qb)={vdd} v(xmac.xcol0.xcell1_q)=0
.ic v(xmac.xcol1.xcell1_q)={vdd} v(xmac.xcol1.xcell1_qb)=0
.ic v(xmac.xcol2.xcell1_qb)={vdd} v(xmac.xcol2.xcell1_q)=0
.ic v(xmac.xcol3.xcell1_q)={vdd} v(xmac.xcol3.xcell1_qb)=0
.ic v(xmac.xcol4.xcell1_qb)={vdd} v(xmac.xcol4.xcell1_q)=0
.ic v(xmac.xcol5.xcell1_q)={vdd} v(xmac.xcol5.xcell1_qb)=0
.ic v(xmac.xcol6.xcell1_qb)={vdd} v(xmac.xcol6.xcell1_q)=0
.ic v(xmac.xcol7.xcell1_q)={vdd} v(xmac.xcol7.xcell1_qb)=0
.ic v(xmac.xcol8.xcell1_qb)={vdd} v(xmac.xcol8.xcell1_q)=0
.ic v(xmac.xcol9.xcell1_q)={vdd} v(xmac.xcol9.xcell1_qb)=0
.ic v(xmac.xcol10.xcell1_qb)={vdd} v(xmac.xcol10.xcell1_q)=0
.ic v(xmac.xcol11.xcell1_q)={vdd} v(xmac.xcol11.xcell1_qb)=0
.ic v(xmac.xcol12.xcell1_qb)={vdd} v(xmac.xcol12.xcell1_q)=0
.ic v(xmac.xcol13.xcell1_q)={vdd} v(xmac.xcol13.xcell1_qb)=0
.ic v(xmac.xcol14.xcell1_qb)={vdd} v(xmac.xcol14.xcell1_q)=0
.ic v(xmac.xcol15.xcell1_q)={vdd} v(xmac.xcol15.xcell1_qb)=0
.ic v(xmac.xcol0.xcell2_q)={vdd} v(xmac.xcol0.xcell2_qb)=0
.ic v(xmac.xcol1.xcell2_qb)={vdd} v(xmac.xcol1.xcell2_q)=0
.ic v(xmac.xcol2.xcell2_q)={vdd} v(xmac.xcol2.xcell2_qb)=0
.ic v(xmac.xcol3.xcell2_qb)={vdd} v(xmac.xcol3.xcell2_q)=0
.ic v(xmac.xcol4.xcell2_q)={vdd} v(xmac.xcol4.xcell2_qb)=0
.ic v(xmac.xcol5.xcell2_qb)={vdd} v(xmac.xcol5.xcell2_q)=0
.ic v(xmac.xcol6.xcell2_q)={vdd} v(xmac.xcol6.xcell2_qb)=0
.ic v(xmac.xcol7.xcell2_qb)={vdd} v(xmac.xcol7.xcell2_q)=0
.ic v(xmac.xcol8.xcell2_q)={vdd} v(xmac.xcol8.xcell2_qb)=0
.ic v(xmac.xcol9.xcell2_qb)={vdd} v(xmac.xcol9.xcell2_q)=0
.ic v(xmac.xcol10.xcell2_q)={vdd} v(xmac.xcol10.xcell2_qb)=0
.ic v(xmac.xcol11.xcell2_qb)={vdd} v(xmac.xcol11.xcell2_q)=0
.ic v(xmac.xcol12.xcell2_q)={vdd} v(xmac.xcol12.xcell2_qb)=0
.ic v(xmac.xcol13.xcell2_qb)={vdd} v(xmac.xcol13.xcell2_q)=0
.ic v(xmac.xcol14.xcell2_q)={vdd} v(xmac.xcol14.xcell2_qb)=0
.ic v(xmac.xcol15.xcell2_qb)={vdd} v(xmac.xcol15.xcell2_q)=0
.ic v(xmac.xcol0.xcell3_qb)={vdd} v(xmac.xcol0.xcell3_q)=0
.ic v(xmac.xcol1.xcell3_q)={vdd} v(xmac.xcol1.xcell3_qb)=0
.ic v(xmac.xcol2.xcell3_qb)={vdd} v(xmac.xcol2.xcell3_q)=0
.ic v(xmac.xcol3.xcell3_q)={vdd} v(xmac.xcol3.xcell3_qb)=0
.ic v(xmac.xcol4.xcell3_qb)={vdd} v(xmac.xcol4.xcell3_q)=0
.ic v(xmac.xcol5.xcell3_q)={vdd} v(xmac.xcol5.xcell3_qb)=0
.ic v(xmac.xcol6.xcell3_qb)={vdd} v(xmac.xcol6.xcell3_q)=0
.ic v(xmac.xcol7.xcell3_q)={vdd} v(xmac.xcol7.xcell3_qb)=0
.ic v(xmac.xcol8.xcell3_qb)={vdd} v(xmac.xcol8.xcell3_q)=0
.ic v(xmac.xcol9.xcell3_q)={vdd} v(xmac.xcol9.xcell3_qb)=0
.ic v(xmac.xcol10.xcell3_qb)={vdd} v(xmac.xcol10.xcell3_q)=0
.ic v(xmac.xcol11.xcell3_q)={vdd} v(xmac.xcol11.xcell3_qb)=0
.ic v(xmac.xcol12.xcell3_qb)={vdd} v(xmac.xcol12.xcell3_q)=0
.ic v(xmac.xcol13.xcell3_q)={vdd} v(xmac.xcol13.xcell3_qb)=0
.ic v(xmac.xcol14.xcell3_qb)={vdd} v(xmac.xcol14.xcell3_q)=0
.ic v(xmac.xcol15.xcell3_q)={vdd} v(xmac.xcol15.xcell3_qb)=0
.ic v(xmac.xcol0.xcell4_q)={vdd} v(xmac.xcol0.xcell4_qb)=0
.ic v(xmac.xcol1.xcell4_qb)={vdd} v(xmac.xcol1.xcell4_q)=0
.ic v(xmac.xcol2.xcell4_q)={vdd} v(xmac.xcol2.xcell4_qb)=0
.ic v(xmac.xcol3.xcell4_qb)={vdd} v(xmac.xcol3.xcell4_q)=0
.ic v(xmac.xcol4.xcell4_q)={vdd} v(xmac.xcol4.xcell4_qb)=0
.ic v(xmac.xcol5.xcell4_qb)={vdd} v(xmac.xcol5.xcell4_q)=0
.ic v(xmac.xcol6.xcell4_q)={vdd} v(xmac.xcol6.xcell4_qb)=0
.ic v(xmac.xcol7.xcell4_qb)={vdd} v(xmac.xcol7.xcell4_q)=0
.ic v(xmac.xcol8.xcell4_q)={vdd} v(xmac.xcol8.xcell4_qb)=0
.ic v(xmac.xcol9.xcell4_qb)={vdd} v(xmac.xcol9.xcell4_q)=0
.ic v(xmac.xcol10.xcell4_q)={vdd} v(xmac.xcol10.xcell4_qb)=0
.ic v(xmac.xcol11.xcell4_qb)={vdd} v(xmac.xcol11.xcell4_q)=0
.ic v(xmac.xcol12.xcell4_q)={vdd} v(xmac.xcol12.xcell4_qb)=0
.ic v(xmac.xcol13.xcell4_qb)={vdd} v(xmac.xcol13.xcell4_q)=0
.ic v(xmac.xcol14.xcell4_q)={vdd} v(xmac.xcol14.xcell4_qb)=0
.ic v(xmac.xcol15.xcell4_qb)={vdd} v(xmac.xcol15.xcell4_q)=0
.ic v(xmac.xcol0.xcell5_qb)={vdd} v(xmac.xcol0.xcell5_q)=0
.ic v(xmac.xcol1.xcell5_q)={vdd} v(xmac.xcol1.xcell5_qb)=0
.ic v(xmac.xcol2.xcell5_qb)={vdd} v(xmac.xcol2.xcell5_q)=0
.ic v(xmac.xcol3.xcell5_q)={vdd} v(xmac.xcol3.xcell5_qb)=0
.ic v(xmac.xcol4.xcell5_qb)={vdd} v(xmac.xcol4.xcell5_q)=0
.ic v(xmac.xcol5.xcell5_q)={vdd} v(xmac.xcol5.xcell5_qb)=0
.ic v(xmac.xcol6.xcell5_qb)={vdd} v(xmac.xcol6.xcell5_q)=0
.ic v(xmac.xcol7.xcell5_q)={vdd} v(xmac.xcol7.xcell5_qb)=0
.ic v(xmac.xcol8.xcell5_qb)={vdd} v(xmac.xcol8.xcell5_q)=0
.ic v(xmac.xcol9.xcell5_q)={vdd} v(xmac.xcol9.xcell5_qb)=0
.ic v(xmac.xcol10.xcell5_qb)={vdd} v(xmac.xcol10.xcell5_q)=0
.ic v(xmac.xcol11.xcell5_q)={vdd} v(xmac.xcol11.xcell5_qb)=0
.ic v(xmac.xcol12.xcell5_qb)={vdd} v(xmac.xcol12.xcell5_q)=0
.ic v(xmac.xcol13.xcell5_q)={vdd} v(xmac.xcol13.xcell5_qb)=0
.ic v(xmac.xcol14.xcell5_qb)={vdd} v(xmac.xcol14.xcell5_q)=0
.ic v(xmac.xcol15.xcell5_q)={vdd} v(xmac.xcol15.xcell5_qb)=0
.ic v(xmac.xcol0.xcell6_q)={vdd} v(xmac.xcol0.xcell6_qb)=0
.ic v(xmac.xcol1.xcell6_qb)={vdd} v(xmac.xcol1.xcell6_q)=0
.ic v(xmac.xcol2.xcell6_q)={vdd} v(xmac.xcol2.xcell6_qb)=0
.ic v(xmac.xcol3.xcell6_qb)={vdd} v(xmac.xcol3.xcell6_q)=0
.ic v(xmac.xcol4.xcell6_q)={vdd} v(xmac.xcol4.xcell6_qb)=0
.ic v(xmac.xcol5.xcell6_qb)={vdd} v(xmac.xcol5.xcell6_q)=0
.ic v(xmac.xcol6.xcell6_q)={vdd} v(xmac.xcol6.xcell6_qb)=0
.ic v(xmac.xcol7.xcell6_qb)={vdd} v(xmac.xcol7.xcell6_q)=0
.ic v(xmac.xcol8.xcell6_q)={vdd} v(xmac.xcol8.xcell6_qb)=0
.ic v(xmac.xcol9.xcell6_qb)={vdd} v(xmac.xcol9.xcell6_q)=0
.ic v(xmac.xcol10.xcell6_q)={vdd} v(xmac.xcol10.xcell6_qb)=0
.ic v(xmac.xcol11.xcell6_qb)={vdd} v(xmac.xcol11.xcell6_q)=0
.ic v(xmac.xcol12.xcell6_q)={vdd} v(xmac.xcol12.xcell6_qb)=0
.ic v(xmac.xcol13.xcell6_qb)={vdd} v(xmac.xcol13.xcell6_q)=0
.ic v(xmac.xcol14.xcell6_q)={vdd} v(xmac.xcol14.xcell6_qb)=0
.ic v(xmac.xcol15.xcell6_qb)={vdd} v(xmac.xcol15.xcell6_q)=0
.ic v(xmac.xcol0.xcell7_qb)={vdd} v(xmac.xcol0.xcell7_q)=0
.ic v(xmac.xcol1.xcell7_q)={vdd} v(xmac.xcol1.xcell7_qb)=0
.ic v(xmac.xcol2.xcell7_qb)={vdd} v(xmac.xcol2.xcell7_q)=0
.ic v(xmac.xcol3.xcell7_q)={vdd} v(xmac.xcol3.xcell7_qb)=0
.ic v(xmac.xcol4.xcell7_qb)={vdd} v(xmac.xcol4.xcell7_q)=0
.ic v(xmac.xcol5.xcell7_q)={vdd} v(xmac.xcol5.xcell7_qb)=0
.ic v(xmac.xcol6.xcell7_qb)={vdd} v(xmac.xcol6.xcell7_q)=0
.ic v(xmac.xcol7.xcell7_q)={vdd} v(xmac.xcol7.xcell7_qb)=0
.ic v(xmac.xcol8.xcell7_qb)={vdd} v(xmac.xcol8.xcell7_q)=0
.ic v(xmac.xcol9.xcell7_q)={vdd} v(xmac.xcol9.xcell7_qb)=0
.ic v(xmac.xcol10.xcell7_qb)={vdd} v(xmac.xcol10.xcell7_q)=0
.ic v(xmac.xcol11.xcell7_q)={vdd} v(xmac.xcol11.xcell7_qb)=0
.ic v(xmac.xcol12.xcell7_qb)={vdd} v(xmac.xcol12.xcell7_q)=0
.ic v(xmac.xcol13.xcell7_q)={vdd} v(xmac.xcol13.xcell7_qb)=0
.ic v(xmac.xcol14.xcell7_qb)={vdd} v(xmac.xcol14.xcell7_q)=0
.ic v(xmac.xcol15.xcell7_q)={vdd} v(xmac.xcol15.xcell7_qb)=0
.ic v(xmac.xcol0.xcell8_q)={vdd} v(xmac.xcol0.xcell8_qb)=0
.ic v(xmac.xcol1.xcell8_qb)={vdd} v(xmac.xcol1.xcell8_q)=0
.ic v(xmac.xcol2.xcell8_q)={vdd} v(xmac.xcol2.xcell8_qb)=0
.ic v(xmac.xcol3.xcell8_qb)={vdd} v(xmac.xcol3.xcell8_q)=0
.ic v(xmac.xcol4.xcell8_q)={vdd} v(xmac.xcol4.xcell8_qb)=0
.ic v(xmac.xcol5.xcell8_qb)={vdd} v(xmac.xcol5.xcell8_q)=0
.ic v(xmac.xcol6.xcell8_q)={vdd} v(xmac.xcol6.xcell8_qb)=0
.ic v(xmac.xcol7.xcell8_qb)={vdd} v(xmac.xcol7.xcell8_q)=0
.ic v(xmac.xcol8.xcell8_q)={vdd} v(xmac.xcol8.xcell8_qb)=0
.ic v(xmac.xcol9.xcell8_qb)={vdd} v(xmac.xcol9.xcell8_q)=0
.ic v(xmac.xcol10.xcell8_q)={vdd} v(xmac.xcol10.xcell8_qb)=0
.ic v(xmac.xcol11.xcell8_qb)={vdd} v(xmac.xcol11.xcell8_q)=0
.ic v(xmac.xcol12.xcell8_q)={vdd} v(xmac.xcol12.xcell8_qb)=0
.ic v(xmac.xcol13.xcell8_qb)={vdd} v(xmac.xcol13.xcell8_q)=0
.ic v(xmac.xcol14.xcell8_q)={vdd} v(xmac.xcol14.xcell8_qb)=0
.ic v(xmac.xcol15.xcell8_qb)={vdd} v(xmac.xcol15.xcell8_q)=0
.ic v(xmac.xcol0.xcell9_qb)={vdd} v(xmac.xcol0.xcell9_q)=0
.ic v(xmac.xcol1.xcell9_q)={vdd} v(xmac.xcol1.xcell9_qb)=0
.ic v(xmac.xcol2.xcell9_qb)={vdd} v(xmac.xcol2.xcell9_q)=0
.ic v(xmac.xcol3.xcell9_q)={vdd} v(xmac.xcol3.xcell9_qb)=0
.ic v(xmac.xcol4.xcell9_qb)={vdd} v(xmac.xcol4.xcell9_q)=0
.ic v(xmac.xcol5.xcell9_q)={vdd} v(xmac.xcol5.xcell9_qb)=0
.ic v(xmac.xcol6.xcell9_qb)={vdd} v(xmac.xcol6.xcell9_q)=0
.ic v(xmac.xcol7.xcell9_q)={vdd} v(xmac.xcol7.xcell9_qb)=0
.ic v(xmac.xcol8.xcell9_qb)={vdd} v(xmac.xcol8.xcell9_q)=0
.ic v(xmac.xcol9.xcell9_q)={vdd} v(xmac.xcol9.xcell9_qb)=0
.ic v(xmac.xcol10.xcell9_qb)={vdd} v(xmac.xcol10.xcell9_q)=0
.ic v(xmac.xcol11.xcell9_q)={vdd} v(xmac.xcol11.xcell9_qb)=0
.ic v(xmac.xcol12.xcell9_qb)={vdd} v(xmac.xcol12.xcell9_q)=0
.ic v(xmac.xcol13.xcell9_q)={vdd} v(xmac.xcol13.xcell9_qb)=0
.ic v(xmac.xcol14.xcell9_qb)={vdd} v(xmac.xcol14.xcell9_q)=0
.ic v(xmac.xcol15.xcell9_q)={vdd} v(xmac.xcol15.xcell9_qb)=0
.ic v(xmac.xcol0.xcell10_q)={vdd} v(xmac.xcol0.xcell10_qb)=0
.ic v(xmac.xcol1.xcell10_qb)={vdd} v(xmac.xcol1.xcell10_q)=0
.ic v(xmac.xcol2.xcell10_q)={vdd} v(xmac.xcol2.xcell10_qb)=0
.ic v(xmac.xcol3.xcell10_qb)={vdd} v(xmac.xcol3.xcell10_q)=0
.ic v(xmac.xcol4.xcell10_q)={vdd} v(xmac.xcol4.xcell10_qb)=0
.ic v(xmac.xcol5.xcell10_qb)={vdd} v(xmac.xcol5.xcell10_q)=0
.ic v(xmac.xcol6.xcell10_q)={vdd} v(xmac.xcol6.xcell10_qb)=0
.ic v(xmac.xcol7.xcell10_qb)={vdd} v(xmac.xcol7.xcell10_q)=0
.ic v(xmac.xcol8.xcell10_q)={vdd} v(xmac.xcol8.xcell10_qb)=0
.ic v(xmac.xcol9.xcell10_qb)={vdd} v(xmac.xcol9.xcell10_q)=0
.ic v(xmac.xcol10.xcell10_q)={vdd} v(xmac.xcol10.xcell10_qb)=0
.ic v(xmac.xcol11.xcell10_qb)={vdd} v(xmac.xcol11.xcell10_q)=0
.ic v(xmac.xcol12.xcell10_q)={vdd} v(xmac.xcol12.xcell10_qb)=0
.ic v(xmac.xcol13.xcell10_qb)={vdd} v(xmac.xcol13.xcell10_q)=0
.ic v(xmac.xcol14.xcell10_q)={vdd} v(xmac.xcol14.xcell10_qb)=0
.ic v(xmac.xcol15.xcell10_qb)={vdd} v(xmac.xcol15.xcell10_q)=0
.ic v(xmac.xcol0.xcell11_qb)={vdd} v(xmac.xcol0.xcell11_q)=0
.ic v(xmac.xcol1.xcell11_q)={vdd} v(xmac.xcol1.xcell11_qb)=0
.ic v(xmac.xcol2.xcell11_qb)={vdd} v(xmac.xcol2.xcell11_q)=0
.ic v(xmac.xcol3.xcell11_q)={vdd} v(xmac.xcol3.xcell11_qb)=0
.ic v(xmac.xcol4.xcell11_qb)={vdd} v(xmac.xcol4.xcell11_q)=0
.ic v(xmac.xcol5.xcell11_q)={vdd} v(xmac.xcol5.xcell11_qb)=0
.ic v(xmac.xcol6.xcell11_qb)={vdd} v(xmac.xcol6.xcell11_q)=0
.ic v(xmac.xcol7.xcell11_q)={vdd} v(xmac.xcol7.xcell11_qb)=0
.ic v(xmac.xcol8.xcell11_qb)={vdd} v(xmac.xcol8.xcell11_q)=0
.ic v(xmac.xcol9.xcell11_q)={vdd} v(xmac.xcol9.xcell11_qb)=0
.ic v(xmac.xcol10.xcell11_qb)={vdd} v(xmac.xcol10.xcell11_q)=0
.ic v(xmac.xcol11.xcell11_q)={vdd} v(xmac.xcol11.xcell11_qb)=0
.ic v(xmac.xcol12.xcell11_qb)={vdd} v(xmac.xcol12.xcell11_q)=0
.ic v(xmac.xcol13.xcell11_q)={vdd} v(xmac.xcol13.xcell11_qb)=0
.ic v(xmac.xcol14.xcell11_qb)={vdd} v(xmac.xcol14.xcell11_q)=0
.ic v(xmac.xcol15.xcell11_q)={vdd} v(xmac.xcol15.xcell11_qb)=0
.ic v(xmac.xcol0.xcell12_q)={vdd} v(xmac.xcol0.xcell12_qb)=0
.ic v(xmac.xcol1.xcell12_qb)={vdd} v(xmac.xcol1.xcell12_q)=0
.ic v(xmac.xcol2.xcell12_q)={vdd} v(xmac.xcol2.xcell12_qb)=0
.ic v(xmac.xcol3.xcell12_qb)={vdd} v(xmac.xcol3.xcell12_q)=0
.ic v(xmac.xcol4.xcell12_q)={vdd} v(xmac.xcol4.xcell12_qb)=0
.ic v(xmac.xcol5.xcell12_qb)={vdd} v(xmac.xcol5.xcell12_q)=0
.ic v(xmac.xcol6.xcell12_q)={vdd} v(xmac.xcol6.xcell12_qb)=0
.ic v(xmac.xcol7.xcell12_qb)={vdd} v(xmac.xcol7.xcell12_q)=0
.ic v(xmac.xcol8.xcell12_q)={vdd} v(xmac.xcol8.xcell12_qb)=0
.ic v(xmac.xcol9.xcell12_qb)={vdd} v(xmac.xcol9.xcell12_q)=0
.ic v(xmac.xcol10.xcell12_q)={vdd} v(xmac.xcol10.xcell12_qb)=0
.ic v(xmac.xcol11.xcell12_qb)={vdd} v(xmac.xcol11.xcell12_q)=0
.ic v(xmac.xcol12.xcell12_q)={vdd} v(xmac.xcol12.xcell12_qb)=0
.ic v(xmac.xcol13.xcell12_qb)={vdd} v(xmac.xcol13.xcell12_q)=0
.ic v(xmac.xcol14.xcell12_q)={vdd} v(xmac.xcol14.xcell12_qb)=0
.ic v(xmac.xcol15.xcell12_qb)={vdd} v(xmac.xcol15.xcell12_q)=0
.ic v(xmac.xcol0.xcell13_qb)={vdd} v(xmac.xcol0.xcell13_q)=0
.ic v(xmac.xcol1.xcell13_q)={vdd} v(xmac.xcol1.xcell13_qb)=0
.ic v(xmac.xcol2.xcell13_qb)={vdd} v(xmac.xcol2.xcell13_q)=0
.ic v(xmac.xcol3.xcell13_q)={vdd} v(xmac.xcol3.xcell13_qb)=0
.ic v(xmac.xcol4.xcell13_qb)={vdd} v(xmac.xcol4.xcell13_q)=0
.ic v(xmac.xcol5.xcell13_q)={vdd} v(xmac.xcol5.xcell13_qb)=0
.ic v(xmac.xcol6.xcell13_qb)={vdd} v(xmac.xcol6.xcell13_q)=0
.ic v(xmac.xcol7.xcell13_q)={vdd} v(xmac.xcol7.xcell13_qb)=0
.ic v(xmac.xcol8.xcell13_qb)={vdd} v(xmac.xcol8.xcell13_q)=0
.ic v(xmac.xcol9.xcell13_q)={vdd} v(xmac.xcol9.xcell13_qb)=0
.ic v(xmac.xcol10.xcell13_qb)={vdd} v(xmac.xcol10.xcell13_q)=0
.ic v(xmac.xcol11.xcell13_q)={vdd} v(xmac.xcol11.xcell13_qb)=0
.ic v(xmac.xcol12.xcell13_qb)={vdd} v(xmac.xcol12.xcell13_q)=0
.ic v(xmac.xcol13.xcell13_q)={vdd} v(xmac.xcol13.xcell13_qb)=0
.ic v(xmac.xcol14.xcell13_qb)={vdd} v(xmac.xcol14.xcell13_q)=0
.ic v(xmac.xcol15.xcell13_q)={vdd} v(xmac.xcol15.xcell13_qb)=0
.ic v(xmac.xcol0.xcell14_q)={vdd} v(xmac.xcol0.xcell14_qb)=0
.ic v(xmac.xcol1.xcell14_qb)={vdd} v(xmac.xcol1.xcell14_q)=0
.ic v(xmac.xcol2.xcell14_q)={vdd} v(xmac.xcol2.xcell14_qb)=0
.ic v(xmac.xcol3.xcell14_qb)={vdd} v(xmac.xcol3.xcell14_q)=0
.ic v(xmac.xcol4.xcell14_q)={vdd} v(xmac.xcol4.xcell14_qb)=0
.ic v(xmac.xcol5.xcell14_qb)={vdd} v(xmac.xcol5.xcell14_q)=0
.ic v(xmac.xcol6.xcell14_q)={vdd} v(xmac.xcol6.xcell14_qb)=0
.ic v(xmac.xcol7.xcell14_qb)={vdd} v(xmac.xcol7.xcell14_q)=0
.ic v(xmac.xcol8.xcell14_q)={vdd} v(xmac.xcol8.xcell14_qb)=0
.ic v(xmac.xcol9.xcell14_qb)={vdd} v(xmac.xcol9.xcell14_q)=0
.ic v(xmac.xcol10.xcell14_q)={vdd} v(xmac.xcol10.xcell14_qb)=0
.ic v(xmac.xcol11.xcell14_qb)={vdd} v(xmac.xcol11.xcell14_q)=0
.ic v(xmac.xcol12.xcell14_q)={vdd} v(xmac.xcol12.xcell14_qb)=0
.ic v(xmac.xcol13.xcell14_qb)={vdd} v(xmac.xcol13.xcell14_q)=0
.ic v(xmac.xcol14.xcell14_q)={vdd} v(xmac.xcol14.xcell14_qb)=0
.ic v(xmac.xcol15.xcell14_qb)={vdd} v(xmac.xcol15.xcell14_q)=0
.ic v(xmac.xcol0.xcell15_qb)={vdd} v(xmac.xcol0.xcell15_q)=0
.ic v(xmac.xcol1.xcell15_q)={vdd} v(xmac.xcol1.xcell15_qb)=0
.ic v(xmac.xcol2.xcell15_qb)={vdd} v(xmac.xcol2.xcell15_q)=0
.ic v(xmac.xcol3.xcell15_q)={vdd} v(xmac.xcol3.xcell15_qb)=0
.ic v(xmac.xcol4.xcell15_qb)={vdd} v(xmac.xcol4.xcell15_q)=0
.ic v(xmac.xcol5.xcell15_q)={vdd} v(xmac.xcol5.xcell15_qb)=0
.ic v(xmac.xcol6.xcell15_qb)={vdd} v(xmac.xcol6.xcell15_q)=0
.ic v(xmac.xcol7.xcell15_q)={vdd} v(xmac.xcol7.xcell15_qb)=0
.ic v(xmac.xcol8.xcell15_qb)={vdd} v(xmac.xcol8.xcell15_q)=0
.ic v(xmac.xcol9.xcell15_q)={vdd} v(xmac.xcol9.xcell15_qb)=0
.ic v(xmac.xcol10.xcell15_qb)={vdd} v(xmac.xcol10.xcell15_q)=0
.ic v(xmac.xcol11.xcell15_q)={vdd} v(xmac.xcol11.xcell15_qb)=0
.ic v(xmac.xcol12.xcell15_qb)={vdd} v(xmac.xcol12.xcell15_q)=0
.ic v(xmac.xcol13.xcell15_q)={vdd} v(xmac.xcol13.xcell15_qb)=0
.ic v(xmac.xcol14.xcell15_qb)={vdd} v(xmac.xcol14.xcell15_q)=0
.ic v(xmac.xcol15.xcell15_q)={vdd} v(xmac.xcol15.xcell15_qb)=0
.ic v(xmac.xcol0.xsense_ql)={vdd} v(xmac.xcol0.xsense_qlb)=0
.ic v(xmac.xcol1.xsense_qlb)={vdd} v(xmac.xcol1.xsense_ql)=0
.ic v(xmac.xcol2.xsense_ql)={vdd} v(xmac.xcol2.xsense_qlb)=0
.ic v(xmac.xcol3.xsense_qlb)={vdd} v(xmac.xcol3.xsense_ql)=0
.ic v(xmac.xcol4.xsense_ql)={vdd} v(xmac.xcol4.xsense_qlb)=0
.ic v(xmac.xcol5.xsense_qlb)={vdd} v(xmac.xcol5.xsense_ql)=0
.ic v(xmac.xcol6.xsense_ql)={vdd} v(xmac.xcol6.xsense_qlb)=0
.ic v(xmac.xcol7.xsense_qlb)={vdd} v(xmac.xcol7.xsense_ql)=0
.ic v(xmac.xcol8.xsense_ql)={vdd} v(xmac.xcol8.xsense_qlb)=0
.ic v(xmac.xcol9.xsense_qlb)={vdd} v(xmac.xcol9.xsense_ql)=0
.ic v(xmac.xcol10.xsense_ql)={vdd} v(xmac.xcol10.xsense_qlb)=0
.ic v(xmac.xcol11.xsense_qlb)={vdd} v(xmac.xcol11.xsense_ql)=0
.ic v(xmac.xcol12.xsense_ql)={vdd} v(xmac.xcol12.xsense_qlb)=0
.ic v(xmac.xcol13.xsense_qlb)={vdd} v(xmac.xcol13.xsense_ql)=0
.ic v(xmac.xcol14.xsense_ql)={vdd} v(xmac.xcol14.xsense_qlb)=0
.ic v(xmac.xcol15.xsense_qlb)={vdd} v(xmac.xcol15.xsense_ql)=0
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
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 702.0n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
