* VPG stand-in for pt_cmp alone (hand-written): kit devices that give VPG as the core does, for the
* benches that run the comparator without the core (benches/dev/cmp_dev.sp, benches/dev/cmp_os_dev.sp,
* benches/cmp_decide.sp). Needs .param vdd; drives node vpg; VIB is an ammeter on its current.
* Four diode-connected core mirror units (pfet_01v8_lvt W=16 L=8, sources through four
* res_high_po_0p69 L=180 as in the core: one core branch, as many as pt_cmp's tail) at one core
* branch's current, fed by res_high_po to VSS (R21: a stand-in of fewer units than the tail, at a
* branch's current, overdrives the tail). The core's current goes as 1/R of res_high_po, so the
* feed is sized for 4.1 uA at nominal resistance: its length is (vdd - VSGFIT) * 516 um.
* VSGFIT: VDD - VPG of the core at tt / ss_cold / ff_hot (0.720 / 0.899 / 0.499 V at 4.10 / 3.74 /
* 4.49 uA, the core that cmp_dev runs beside the stand-in), as a quadratic through the three
* corners: the supply names the corner, so the stand-in holds at those three corners only.
* Stand-in / core VPG 1.0806 / 1.0797, 0.7216 / 0.7215, 1.4825 / 1.4811 V; current 4.11 / 4.10,
* 3.77 / 3.74, 4.47 / 4.49 uA (cmp_dev, schematic).
.param VSGFIT = {0.7203 - 1.1100*(vdd-1.8) - 0.6667*(vdd-1.8)*(vdd-1.8)}
XBIAS1 vpg vpg vsb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS2 vpg vpg vsb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS3 vpg vpg vsb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIAS4 vpg vpg vsb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSB1 vdd vsb 0 sky130_fd_pr__res_high_po_0p69 L=180
XRSB2 vdd vsb 0 sky130_fd_pr__res_high_po_0p69 L=180
XRSB3 vdd vsb 0 sky130_fd_pr__res_high_po_0p69 L=180
XRSB4 vdd vsb 0 sky130_fd_pr__res_high_po_0p69 L=180
VIB vpgr 0 0
XRBIAS vpg vpgr 0 sky130_fd_pr__res_high_po_0p69 L={(vdd-VSGFIT)*516}
