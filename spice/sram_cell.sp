* 6T bit cell

.subckt sram_cell BL BLB WL VDDC VDD VSS

* pull-downs
* 0.3u: read current 1.7x the access at every corner
XMPD0 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPD1 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* pull-ups
* long L: access 2.2x pull-up current at sf cold, so writes need no collapse
XMPU0 Q QB VDDC VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPU1 QB Q VDDC VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* access
* 0.2u long: a write takes longer than the shortest clean WL pulse, so collapse
* shortens TDW visibly instead of hiding behind the WL edges
XMPG0 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMPG1 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends sram_cell
