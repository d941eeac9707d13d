* Four diode-connected core mirror units, as many as pt_cmp's tail, at one core branch's current.
* A stand-in of fewer units at a branch's current overdrives the tail.
* The feed is sized for 4.1 uA at nominal resistance, because the core's current goes as 1/R of
* res_high_po. VSGFIT is a quadratic through the core's VDD - VPG at tt, ss_cold and ff_hot, and
* the supply names the corner, so the stand-in holds at those three corners only.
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
