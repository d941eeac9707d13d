trim_dev: pt_trim fed by a cascoded PMOS current source, TRIM through kit buffers, 5 pF gate load
* Dev bench of pt_trim alone. A cascoded pfet_01v8_lvt mirror fed from a kit
* resistor stands in for the core's M3 (~4.1 uA into TOP); the TRIM bits come
* from sky130_fd_sc_hd__buf_2 cells on VDD driven by 2 ns PWL edges; VREF is
* loaded by five nfet_01v8 W = 20 L = 8 gates (5.2 pF at 0.6 V, hand run
* cload.sp, tt). Code sequence, 20 us a code after a 40 us start:
*   t/us   0   40  60  80  100 120 140 160 (end 180)
*   code   0   31  32  63  0   63  32  16
* Figures: VREF at codes 0, 31, 32, 63 and the step; settling to 0.15 mV after
* the full-scale steps 63->0 and 0->63, after 63->32 and after the search step
* 32->16; the error against the ideal-switch value I_out (R_base + k Ru) at
* codes 0 and 63 (switch and junction leakage), with I_out averaged over the
* code's last 10 us (the transient current ripples by 0.1%) and R_tap from a
* copy of the resistor string fed with 1 uA at the same corner and temperature.

.include $ROOT/benches/dev/trim_string_ref.sp

VDD vdd 0 {vdd}

* ---- stand-in for the core's M3: cascoded lvt mirror, 1:1
* reference leg: diode XP1 and a res_high_po_1p41 of the R_base kind, so the
* resistor corner cancels in VREF as it does with the core. Its current,
* (VDD - VSG)/R, follows supply and temperature where the core's does not, so
* the length is set per sign-off corner, keyed on the corner's supply
* (1.62 ss_cold, 1.8 tt, 1.98 ff_hot), for VREF(31.5) ~0.600 V at each, as
* the core gives (I_out 3.74, 4.10, 4.51 uA); at other supply and temperature
* pairs the stand-in is off by tens of percent.
.param lbias = {1123.0 + 2351.4*(vdd - 1.8) + 1047.8*(vdd - 1.8)*(vdd - 1.8)}
XP1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRB1 g1 0 0 sky130_fd_pr__res_high_po_1p41 L={lbias}
* cascode gate: a quarter-width diode on the same current sits ~0.15 V lower
XP3 gc gc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRB3 gc 0 0 sky130_fd_pr__res_high_po_1p41 L={lbias}
XP2 xm g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2C topm gc xm xm sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* current meter (0 V) between the source and TOP
VIOUT topm top 0

XDUT vdd 0 top vref b5 b4 b3 b2 b1 b0 pt_trim

* ---- TRIM bits: PWL edges of 2 ns into kit buffers on VDD
VA5 a5 0 PWL(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0 120u 0 120.002u {vdd} 160u {vdd} 160.002u 0)
VA4 a4 0 PWL(0 0 40u 0 40.002u {vdd} 60u {vdd} 60.002u 0 80u 0 80.002u {vdd} 100u {vdd} 100.002u 0
+ 120u 0 120.002u {vdd} 140u {vdd} 140.002u 0 160u 0 160.002u {vdd})
VALO alo 0 PWL(0 0 40u 0 40.002u {vdd} 60u {vdd} 60.002u 0 80u 0 80.002u {vdd} 100u {vdd} 100.002u 0
+ 120u 0 120.002u {vdd} 140u {vdd} 140.002u 0)
XB5 a5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
XB4 a4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
XB3 alo 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
XB2 alo 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
XB1 alo 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
XB0 alo 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* ---- load: 5 pF of MOS gate on VREF
XL1 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL2 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL3 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL4 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL5 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- ideal-switch reference: the same string alone, 1 uA
XREF 0 rtop pt_trim_string_ref
IREF 0 rtop 1u

.control
set num_threads=1
save v(vref) i(viout) v(rtop) v(xref.t0) v(top)
tran 10n 180u 0 20n
meas tran vref_c0 find v(vref) at=39.9u
meas tran vref_c31 find v(vref) at=59.9u
meas tran vref_c32 find v(vref) at=79.9u
meas tran vref_c63 find v(vref) at=99.9u
meas tran vref_c0b find v(vref) at=119.9u
meas tran vref_c63b find v(vref) at=139.9u
meas tran vref_c32b find v(vref) at=159.9u
meas tran vref_c16 find v(vref) at=179.9u
meas tran iout_c0 avg i(viout) from=30u to=39.9u
meas tran iout_c63 avg i(viout) from=90u to=99.9u
meas tran r0_c0 find v(xref.t0) at=39.9u
meas tran r63_c63 find v(rtop) at=99.9u
meas tran vtop_c63 find v(top) at=99.9u
* settling: last time VREF is 0.15 mV or more from its settled value
let e_dn = abs(v(vref) - vref_c0)
let e_up = abs(v(vref) - vref_c63)
let e_m32 = abs(v(vref) - vref_c32)
let e_sar = abs(v(vref) - vref_c16)
meas tran t_dn when e_dn=0.15m cross=last from=100u to=119.9u
meas tran t_up when e_up=0.15m cross=last from=120u to=139.9u
meas tran t_m32 when e_m32=0.15m cross=last from=140u to=159.9u
meas tran t_sar when e_sar=0.15m cross=last from=160u to=179.9u
let settle_63to0_us = (t_dn - 100u)*1e6
let settle_0to63_us = (t_up - 120u)*1e6
let settle_63to32_us = (t_m32 - 140u)*1e6
let settle_32to16_us = (t_sar - 160u)*1e6
let step_pct = 100*(vref_c63 - vref_c0)/63/(0.5*(vref_c31 + vref_c32))
let step_mid_pct = 100*(vref_c32 - vref_c31)/(0.5*(vref_c31 + vref_c32))
let span_lo_pct = 100*(vref_c0/(0.5*(vref_c31 + vref_c32)) - 1)
let span_hi_pct = 100*(vref_c63/(0.5*(vref_c31 + vref_c32)) - 1)
* ideal-switch value: I_out times the string's R_tap at the same temperature
let ideal_c0 = iout_c0*r0_c0/1u
let ideal_c63 = iout_c63*r63_c63/1u
let leak_err_c0_mv = 1000*(vref_c0 - ideal_c0)
let leak_err_c63_mv = 1000*(vref_c63 - ideal_c63)
let repeat_c0_mv = 1000*(vref_c0b - vref_c0)
let repeat_c63_mv = 1000*(vref_c63b - vref_c63)
let iout_ua = iout_c0*1e6
let ru_ohm = (r63_c63 - r0_c0)/63/1u
let rbase_over_ru = r0_c0/((r63_c63 - r0_c0)/63)
echo "vref_c0_v = $&vref_c0"
echo "vref_c31_v = $&vref_c31"
echo "vref_c32_v = $&vref_c32"
echo "vref_c63_v = $&vref_c63"
echo "step_pct = $&step_pct"
echo "step_mid_pct = $&step_mid_pct"
echo "span_lo_pct = $&span_lo_pct"
echo "span_hi_pct = $&span_hi_pct"
echo "iout_ua = $&iout_ua"
echo "vtop_c63_v = $&vtop_c63"
echo "ru_ohm = $&ru_ohm"
echo "rbase_over_ru = $&rbase_over_ru"
echo "settle_63to0_us = $&settle_63to0_us"
echo "settle_0to63_us = $&settle_0to63_us"
echo "settle_63to32_us = $&settle_63to32_us"
echo "settle_32to16_us = $&settle_32to16_us"
echo "leak_err_c0_mv = $&leak_err_c0_mv"
echo "leak_err_c63_mv = $&leak_err_c63_mv"
echo "repeat_c0_mv = $&repeat_c0_mv"
echo "repeat_c63_mv = $&repeat_c63_mv"
.endc
.end
