Peltrim cmp_decide: the trim comparator's decision time at 0.5 mV overdrive, pt_cmp alone
* Hand-written deck for signoff/pt_cmp.toml (one row: decision_ns, CLK rising to OUT, <= 200 ns).
* signoff simulates the cell as extracted from build/gds/pt_cmp.gds (wiring capacitance) at tt,
* ss_cold and ff_hot.
*
* VPG comes from a stand-in of kit devices that gives VPG as the core does (R21), the one of the
* dev bench benches/dev/cmp_dev.sp (benches/include/vpg_standin.spice): four diode-connected
* core mirror units (pfet_01v8_lvt W=16 L=8, a core branch) fed by a res_high_po_0p69 to VSS whose
* length (vdd - VSGFIT) * 516 um sets one core branch's current at nominal resistance; VSGFIT is the quadratic of that bench. The core
* runs there beside the stand-in; that bench printed stand-in / core VPG 1.189 / 1.188 V,
* 0.831 / 0.829 V, 1.591 / 1.591 V and branch current 4.09 / 4.09, 3.72 / 3.71, 4.47 / 4.47 uA at
* tt / ss_cold / ff_hot (signoff sim signoff/peltrim.toml cmp_dev, pt_cmp extracted, no mismatch).
* This deck prints its own stand-in's VPG and current (vpg_v, i_standin_ua) to compare.
* INP is VREF as the product drives it: a level through the trim string's output resistance at
* mid-code (eight res_high_po_1p41 L=78.12 units, 146.2 kohm at tt, as benches/offset.sp) with
* the 5 pF gate load (benches/include/vref_load.spice, node vref). INN is VTST, 0.600 V through
* the tester-pin model (benches/include/tester_pin.spice, node vtst). CLK and EN come through
* kit buffers on VDD, as from the trim logic; OUT drives a kit inverter, as the logic's input.
* Trim timing: 20 us period, CLK high in the second half of each.
*
* Timeline: EN low 0..10 us (EN-low current averaged over 4..9 us), EN high at 10 us (the
* stand-in's VPG settles from the switch's kick in < 10 us); INP - INN = +0.5, -0.5, +0.5,
* -0.5 mV from 20.5, 40.5, 60.5, 80.5 us; CLK rises at 30, 50, 70, 90 us. OUT must toggle at
* each rising CLK; a wrong decision leaves OUT still, so its delay reads the next edge, 20 us on.
*   decision_ns          worst of the four delays, CLK 50% to OUT 50%
*   delay_p05mv_ns, delay_m05mv_ns   the first rising and falling decision
*   wrong_decisions      decisions of the wrong sign (0 expected)
*   preamp_cm_v          preamplifier output common mode (OA) before the first decision
*   preamp_gain          (OB - OA) / (INP - INN) settled at +0.5 mV
*   en_low_current_na    pt_cmp's supply current with EN low
*   vpg_v, i_standin_ua  the stand-in's VPG and current, EN high, before the first decision
.param vtst = 0.6
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin
.include $ROOT/benches/include/vref_load.spice

VDD vdd 0 {vdd}
* the comparator's own supply, through an ammeter
VIC vdd vddc 0

* ---- VPG stand-in (kit devices; see above)
.include $ROOT/benches/include/vpg_standin.spice

* ---- INP: the bench's level (outside the IP) through the trim string's output resistance
VSIG sig 0 PWL(0 0.6005 20.5u 0.6005 20.51u 0.6005 40.5u 0.6005 40.51u 0.5995
+ 60.5u 0.5995 60.51u 0.6005 80.5u 0.6005 80.51u 0.5995)
xrs1 sig rs1 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs2 rs1 rs2 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs3 rs2 rs3 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs4 rs3 rs4 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs5 rs4 rs5 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs6 rs5 rs6 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs7 rs6 rs7 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs8 rs7 vref 0 sky130_fd_pr__res_high_po_1p41 L=78.12

* ---- CLK and EN through kit buffers
VCKA cka 0 PULSE(0 {vdd} 30u 2n 2n 10u 20u 4)
VENA ena 0 PWL(0 0 10u 0 10.002u {vdd})
XBCK cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBEN ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

XDUT vddc 0 vpg vref vtst clk en out pt_cmp
* OUT's load: a logic input
XLOAD out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(vref) v(vtst) v(clk) v(en) v(out) v(vpg) v(xdut.oa) v(xdut.ob) i(VIC) i(VIB)
tran 2n 100u 0 20n
meas tran vdd_v FIND v(vdd) AT=1u
let hv = vdd_v/2
* EN-low supply current of pt_cmp alone
meas tran ien_off AVG i(VIC) FROM=4u TO=9u
let en_low_current_na = ien_off*1e9
echo "en_low_current_na = $&en_low_current_na"
* bias before the first decision
meas tran vvpg FIND v(vpg) AT=29u
meas tran isb FIND i(VIB) AT=29u
let i_standin_ua = 1e6*isb
echo "vpg_v = $&vvpg"
echo "i_standin_ua = $&i_standin_ua"
meas tran vcm FIND v(xdut.oa) AT=29u
echo "preamp_cm_v = $&vcm"
meas tran voa FIND v(xdut.oa) AT=29.9u
meas tran vob FIND v(xdut.ob) AT=29.9u
meas tran vip FIND v(vref) AT=29.9u
meas tran vin FIND v(vtst) AT=29.9u
let preamp_gain = (vob - voa)/(vip - vin)
echo "preamp_gain = $&preamp_gain"
* decisions, read just before CLK falls: expected 1 0 1 0
meas tran o1 FIND v(out) AT=39.9u
meas tran o2 FIND v(out) AT=59.9u
meas tran o3 FIND v(out) AT=79.9u
meas tran o4 FIND v(out) AT=99.9u
let ok1 = o1 gt hv
let ok2 = o2 lt hv
let ok3 = o3 gt hv
let ok4 = o4 lt hv
let wrong_decisions = 4 - ok1 - ok2 - ok3 - ok4
echo "wrong_decisions = $&wrong_decisions"
* decision delay: CLK rising 50% to OUT 50% (OUT toggles at every decision)
meas tran d1 TRIG v(clk) VAL=$&hv RISE=1 TARG v(out) VAL=$&hv RISE=1
meas tran d2 TRIG v(clk) VAL=$&hv RISE=2 TARG v(out) VAL=$&hv FALL=1
meas tran d3 TRIG v(clk) VAL=$&hv RISE=3 TARG v(out) VAL=$&hv RISE=2
meas tran d4 TRIG v(clk) VAL=$&hv RISE=4 TARG v(out) VAL=$&hv FALL=2
let delay_p05mv_ns = d1*1e9
let delay_m05mv_ns = d2*1e9
echo "delay_p05mv_ns = $&delay_p05mv_ns"
echo "delay_m05mv_ns = $&delay_m05mv_ns"
* the worst of the four, written as 0.5 (a + b + |a - b|) (ngspice has no max of scalars)
let d12 = 0.5*(d1 + d2 + abs(d1 - d2))
let d34 = 0.5*(d3 + d4 + abs(d3 - d4))
let decision_ns = 1e9*0.5*(d12 + d34 + abs(d12 - d34))
echo "decision_ns = $&decision_ns"
.endc
.end
