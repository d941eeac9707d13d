* pt_cmp dev bench: input-referred offset by a slow ramp (sizing aid, one mismatch sample a run)
*
* VPG from the same stand-in as cmp_dev (benches/include/vpg_standin.spice: it gives the core's
* VPG within 3 mV at the three corners). INN at 0.600 V and INP on a ramp, both through 1 kohm.
* CLK: 4 us period, high for 0.5 us, first rising edge at 13.5 us; the ramp runs INP - INN
* from -6 mV at 10 us to +6 mV at 490 us, 0.1 mV a clock period; the preamp (tau ~0.35 us)
* lags it by < 0.01 mV. The 3.5 us reset phase (10 tau) lets the preamp outputs forget the
* kick of the last reset: with a 1 us reset phase the up and down ramps' thresholds differed
* by 0.4 mV (tt hand runs). OUT starts low (EN low forces the latch to 0) and
* first rises at the first decision above the threshold:
*   offset_mv = ramp value at that decision - 0.05 mV (half a step), resolution +-0.05 mV.
* A threshold outside +-6 mV leaves the measure failed, which voids the run: such a sample
* reads as out of range, not as a figure.

VDD vdd 0 {vdd}
.include $ROOT/benches/include/vpg_standin.spice

VRAMP ramp 0 PWL(0 0.594 10u 0.594 490u 0.606 500u 0.606)
RINP ramp inp 1k
VTST tst 0 0.600
RTST tst inn 1k

VCKA cka 0 PULSE(0 {vdd} 13.5u 2n 2n 0.5u 4u)
VENA ena 0 PWL(0 0 2u 0 2.002u {vdd})
XBCK cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBEN ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

XDUT vdd 0 vpg inp inn clk en out pt_cmp
COUT out 0 10f

* reltol 1e-4: at the default 1e-3 the simulator's tolerance on the StrongARM's nodes
* (~1.8 mV) exceeds the latch's input at 0.1 mV on INP, and decisions at +-0.1 mV came out
* at random (tt hand runs, trap and gear alike); at 1e-4 they are right to 0.02 mV.
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(clk) v(out)
tran 2n 496u 0 20n
meas tran vdd_v FIND v(vdd) AT=1u
let hv = vdd_v/2
* OUT at the first decision (input -6 mV) must be low
meas tran o_first FIND v(out) AT=13.9u
let first_low = o_first lt hv
echo "first_decision_low = $&first_low"
meas tran tup WHEN v(out)=$&hv RISE=1
* the input at OUT's edge, a few ns after the deciding CLK edge (the ramp moves 0.025 mV/us)
meas tran vip FIND v(inp) AT=$&tup
meas tran vin FIND v(inn) AT=$&tup
let offset_mv = (vip - vin)*1e3 - 0.05
echo "offset_mv = $&offset_mv"
.endc
.end
