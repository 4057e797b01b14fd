Bitline read with a known split
* 10 uA out of 15 fF on BLB gives 100 mV exactly 150 ps after the WL 50% point.

* WL, 50% at 1.00 ns
Vwl wl 0 PWL(0 0 0.99n 0 1.01n 1.2 1.6n 1.2 1.62n 0)

* Bitlines with a cell current on BLB
Cbl bl 0 15f
Cblb blb 0 15f
Iread blb 0 PWL(0 0 1n 0 1.0001n 10u 1.61n 10u 1.6101n 0)
Rbl bl top 1e12
Rblb blb top 1e12
Vtop top 0 1.2

* SAE, 50% at 1.21 ns
Vsae sae 0 PWL(0 0 1.2n 0 1.22n 1.2)

* Pulse 240 ps wide at 0.6 V
Vpulse pulse 0 PWL(0 0 0.5n 0 0.51n 1.2 0.74n 1.2 0.75n 0)

* Ramp through 0.3 V at 0.5 ns
Vramp ramp 0 PWL(0 0 2n 1.2)

.ic v(bl)=1.2 v(blb)=1.2
.option method=gear reltol=1e-4

.control
tran 1p 2n
meas tran wl_rise when v(wl)=0.6 rise=1
meas tran split_time when v(blb)=1.1 fall=1
let tdr = split_time - wl_rise
echo "tdr = $&tdr"
set wr_singlescale
set wr_vecnames
wrdata bitline_read.txt v(wl) v(bl) v(blb) v(sae) v(pulse) v(ramp)
.endc
.end
