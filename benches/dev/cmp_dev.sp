* pt_cmp dev bench: decisions at +-1 mV and +-0.3 mV, delay, kickback on INP, EN-low current
* Sizing aid only. The VPG stand-in holds at the three corners only, and the core runs beside it
* unconnected so that their VPG and current can be compared (vpg_core_v, i_branch_core_ua).

VDD vdd 0 {vdd}
* the comparator's own supply, through an ammeter
VIC vdd vddc 0

* ---- VPG stand-in (dev bench only; VSGFIT is fitted to this bench's core)
.include $ROOT/benches/include/vpg_standin.spice

* ---- the core, for comparison only (not connected to the comparator)
VCS vdd vddk 0
.include $ROOT/benches/include/tc_held.spice
xcore vddk 0 vpgk vak vbk qek topk tc5 tc4 tc3 tc2 tc1 tc0 pt_core
xamp  vddk 0 vbk vak vpgk pt_amp
xstart vddk 0 vpgk vak vbk qek pt_start
VIT topk topt 0
vt5 lt5 0 dc {vdd}
vt0 lt0 0 dc 0
xtrim vddk 0 topt vrefk lt5 lt0 lt0 lt0 lt0 lt0 pt_trim
CLOADK vrefk 0 5p

* ---- INP = VREF model: source through 150 kohm, 5 pF gate load
VSIG sig 0 PWL(0 0.6008 20.5u 0.6008 20.51u 0.6010 40.5u 0.6010 40.51u 0.5990
+ 60.5u 0.5990 60.51u 0.6003 80.5u 0.6003 80.51u 0.5997)
RSRC sig inp 150k
CVREF inp 0 5p
* ---- INN = VTST through the tester-pin model
VTST tst 0 0.600
RTST tst inn 1k
CTST inn 0 10p

* ---- CLK and EN through kit buffers
VCKA cka 0 PULSE(0 {vdd} 30u 2n 2n 10u 20u 4)
VENA ena 0 PWL(0 0 10u 0 10.002u {vdd} 105u {vdd} 105.002u 0)
XBCK cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBEN ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

XDUT vddc 0 vpg inp inn clk en out pt_cmp
* logic input and wiring on OUT
COUT out 0 10f

* reltol 1e-4, because at the default 1e-3 decisions at +-0.1 mV came out at random (the
* tolerance on the StrongARM's nodes, ~1.8 mV, exceeds the latch's input)
.option reltol=1e-4

.control
set num_threads=1
save v(vpgk) i(VIT) i(VIB) v(vdd) v(inp) v(inn) v(clk) v(en) v(out) i(VIC) v(xdut.tail) v(xdut.oa) v(xdut.ob) v(vpg)
tran 2n 118u 0 20n
* EN-low supply current of pt_cmp alone (static, from the transient)
meas tran ien_off AVG i(VIC) FROM=4u TO=9u
meas tran ien_off2 AVG i(VIC) FROM=112u TO=117u
let ioff_na = ien_off*1e9
let ioff2_na = ien_off2*1e9
echo "en_low_current_na = $&ioff_na"
echo "en_low_current_after_na = $&ioff2_na"
* EN-high static current (tail + leakage), mid-period
meas tran ien_on AVG i(VIC) FROM=22u TO=29u
let ion_ua = ien_on*1e6
echo "en_high_current_ua = $&ion_ua"
* bias points before the first decision
meas tran vcm FIND v(xdut.oa) AT=29u
meas tran vtail FIND v(xdut.tail) AT=29u
meas tran vvpg FIND v(vpg) AT=29u
echo "preamp_out_cm_v = $&vcm"
echo "tail_node_v = $&vtail"
echo "vpg_v = $&vvpg"
meas tran vvpgk FIND v(vpgk) AT=29u
meas tran ibr FIND i(VIT) AT=29u
meas tran isb FIND i(VIB) AT=29u
let ibr_ua = 1e6*ibr
let isb_ua = 1e6*isb
echo "vpg_core_v = $&vvpgk"
echo "i_branch_core_ua = $&ibr_ua"
echo "i_standin_ua = $&isb_ua"
* preamp gain at +1 mV, settled
meas tran voa FIND v(xdut.oa) AT=29.9u
meas tran vob FIND v(xdut.ob) AT=29.9u
meas tran vip FIND v(inp) AT=29.9u
meas tran vin FIND v(inn) AT=29.9u
let gain = (vob - voa)/(vip - vin)
echo "preamp_gain = $&gain"
* decisions, read just before CLK falls: expected 1 0 1 0
meas tran o1 FIND v(out) AT=39.9u
meas tran o2 FIND v(out) AT=59.9u
meas tran o3 FIND v(out) AT=79.9u
meas tran o4 FIND v(out) AT=99.9u
meas tran vdd_v FIND v(vdd) AT=1u
let hv = vdd_v/2
let ok_p1 = o1 gt hv
let ok_m1 = o2 lt hv
let ok_p03 = o3 gt hv
let ok_m03 = o4 lt hv
let n_wrong = 4 - ok_p1 - ok_m1 - ok_p03 - ok_m03
echo "decision_p1mv = $&ok_p1"
echo "decision_m1mv = $&ok_m1"
echo "decision_p03mv = $&ok_p03"
echo "decision_m03mv = $&ok_m03"
echo "wrong_decisions = $&n_wrong"
* decision delay: CLK rising 50% to OUT 50% (OUT toggles every period)
meas tran d1 TRIG v(clk) VAL=$&hv RISE=1 TARG v(out) VAL=$&hv RISE=1
meas tran d2 TRIG v(clk) VAL=$&hv RISE=2 TARG v(out) VAL=$&hv FALL=1
meas tran d3 TRIG v(clk) VAL=$&hv RISE=3 TARG v(out) VAL=$&hv RISE=2
meas tran d4 TRIG v(clk) VAL=$&hv RISE=4 TARG v(out) VAL=$&hv FALL=2
let d1ns = d1*1e9
let d2ns = d2*1e9
let d3ns = d3*1e9
let d4ns = d4*1e9
echo "delay_p1mv_ns = $&d1ns"
echo "delay_m1mv_ns = $&d2ns"
echo "delay_p03mv_ns = $&d3ns"
echo "delay_m03mv_ns = $&d4ns"
* kickback on INP: largest excursion within 2 us of each CLK rising edge
meas tran b1 FIND v(inp) AT=29.99u
meas tran x1 MAX v(inp) FROM=30u TO=32u
meas tran n1 MIN v(inp) FROM=30u TO=32u
meas tran b3 FIND v(inp) AT=69.99u
meas tran x3 MAX v(inp) FROM=70u TO=72u
meas tran n3 MIN v(inp) FROM=70u TO=72u
let k1 = (x1 - n1 + abs(x1 + n1 - 2*b1))/2
let k3 = (x3 - n3 + abs(x3 + n3 - 2*b3))/2
let kick_mv = 1e3*(k1 + k3 + abs(k1 - k3))/2
echo "kickback_inp_mv = $&kick_mv"
* and at CLK falling (reset), for the record
meas tran b2 FIND v(inp) AT=39.99u
meas tran x2 MAX v(inp) FROM=40u TO=40.45u
meas tran n2 MIN v(inp) FROM=40u TO=40.45u
let kr_mv = 1e3*(x2 - n2 + abs(x2 + n2 - 2*b2))/2
echo "kickback_reset_inp_mv = $&kr_mv"
* VPG disturbance at the EN edges (the stand-in's VPG is ~30 kohm; the core's is its
* amplifier's output): largest excursion within 5 us of EN rising and of EN falling
meas tran vg0 FIND v(vpg) AT=9.9u
meas tran vgx MAX v(vpg) FROM=10u TO=15u
meas tran vgn MIN v(vpg) FROM=10u TO=15u
let vpg_kick_on_mv = 1e3*(vgx - vgn + abs(vgx + vgn - 2*vg0))/2
echo "vpg_kick_en_on_mv = $&vpg_kick_on_mv"
meas tran vg1 FIND v(vpg) AT=104.9u
meas tran vgx1 MAX v(vpg) FROM=105u TO=110u
meas tran vgn1 MIN v(vpg) FROM=105u TO=110u
let vpg_kick_off_mv = 1e3*(vgx1 - vgn1 + abs(vgx1 + vgn1 - 2*vg1))/2
echo "vpg_kick_en_off_mv = $&vpg_kick_off_mv"
* OUT low after EN falls
meas tran oen FIND v(out) AT=110u
echo "out_en_low_v = $&oen"
.endc
.end
