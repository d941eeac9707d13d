* VPG stand-in for pt_cmp alone (hand-written): kit devices that give VPG as the core does, for the
* benches that run the comparator without the core (benches/dev/cmp_dev.sp, benches/dev/cmp_os_dev.sp,
* benches/cmp_decide.sp). Needs .param vdd; drives node vpg; VIB is an ammeter on its current.
* Four diode-connected core mirror units (pfet_01v8_lvt W=16 L=8: one core branch, as many as
* pt_cmp's tail) at one core branch's current, fed by res_high_po to VSS (R21: a stand-in of fewer
* units than the tail, at a branch's current, overdrives the tail: one unit drove the first
* two-unit tail at 8.2 uA). The core's current goes as 1/R of res_high_po, so the resistor is sized
* for 4.1 uA at nominal resistance: its length is (vdd - VSGFIT) * 516 um.
* VSGFIT: VSG of the core's units at its branch current, VDD - VPG of the core at tt / ss_cold /
* ff_hot (0.612 / 0.791 / 0.389 V at 4.09 / 3.71 / 4.47 uA, the core that cmp_dev runs beside the
* stand-in), less the stand-in resistor's offset from nominal, as a quadratic through the three
* corners: the supply names the corner, so the stand-in holds at those three corners only.
.param VSGFIT = {0.6062 - 1.0786*(vdd-1.8) - 0.7022*(vdd-1.8)*(vdd-1.8)}
XBIAS1 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS3 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS4 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
VIB vpgr 0 0
XRBIAS vpg vpgr 0 sky130_fd_pr__res_high_po_0p69 L={(vdd-VSGFIT)*516}
