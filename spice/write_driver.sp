* Write driver and cell-supply collapse

.subckt write_driver BL BLB VDDC D WE COLLAPSE VDD VSS

* invert data
XMIN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMIP DB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* bitline pull-downs, shared enable
* 1u: BL under 0.1 VDD against an open access device
XMBL BL DB TAIL VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBLB BLB D TAIL VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMWE TAIL WE VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u

* cell supply header
* 1.2u: restores VDDC for 16 cells after the write
XMHD VDDC COLLAPSE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u

* collapse to the diode floor
* 3u: VDDC most of the way down in the 150 ps before the WL
XMFL VDDC VDDC FLOOR VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMCS FLOOR COLLAPSE VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u

* floor keeper
* A diode alone keeps discharging VDDC below its threshold in subthreshold, to
* 0.25 V at ff after 3 ns. This weak, always-on PMOS holds the floor at 0.4 V or more.
XMKP VDDC VSS VDD VDD sg13_lv_pmos w=0.2u l=0.4u ad=0.058p as=0.058p pd=0.98u ps=0.98u

.ends write_driver
