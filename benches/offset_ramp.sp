Peltrim offset_ramp: the trim comparator's offset by the search instrument, then by a ramp, same draw
* Hand-written deck. The circuit is benches/offset.sp's (both include benches/include/
* offset_setup.spice and add their buffers and DAC in the same order), so that a run draws the
* same mismatch as the offset bench's run of the same sample: pt_cmp biased by the core (pt_core,
* pt_amp, pt_start, pt_trim at code 32 as the core's load), INP driven from the bench's DAC
* (outside the IP) through the trim string's output resistance at mid-code (eight res_high_po_1p41
* units, ~146 kohm at tt) with VREF's 5 pF gate load, INN at 0.600 V through the tester-pin model, clock 50 kHz, strobe high in the second half of a period.
* Both phases use the same span (64 mV about l_ideal = 0.600 V), resolution (LSB = span / 2^10 =
* 62.5 uV), source and clock. Only the code's origin and the strobe's driver change between them:
*   phase 1, search: offset.sp's run (the search instrument pt_search, N = 10, in d_cosim drives
*     the DAC's code, CLK and EN; two bias clocks then ten decisions, done at 310 us);
*     offset_search_mv is the final bin's centre v(c) + LSB/2 less INN, as offset.sp prints it.
*   phase 2, ramp (alterparam ramp_on = 1, reset: same draw): the instrument is held idle (no
*     start) and the DAC steps up one LSB a clock from the span's bottom, code k from the rising
*     clock edge at 110.05 us + k 20 us (code 0 from t = 0); EN rises at the instrument's own
*     enable edge (70.05 us) and the strobe is high from 120.05 us + k 20 us for 10 us, as the
*     instrument places it; both reach the comparator through the same kit buffers. The run stops
*     at the first decision of 1 (`stop when` on OUT, guarded to the ramp's strobes), at code k1.
*     The threshold lies between v(k1 - 1) and v(k1); the ramp's threshold is the same bin centre,
*     v(k1) - LSB/2, so that both methods report on one grid and an ideal comparator gives both
*     the same figure. The ramp's own error is +-LSB/2 (quantisation), and it approaches the
*     threshold from below only (the search from both sides).
* Agreement expected: |offset_ramp_mv - offset_search_mv| <= LSB + LSB/2 = 0.094 mV.
* Figures:
*   offset_search_mv, code_search     phase 1 (code_search is the final code c)
*   offset_ramp_mv, code_ramp         phase 2 (code_ramp is k1, the first code decided 1)
*   ramp_minus_search_mv              offset_ramp_mv - offset_search_mv
*   cycles_search, cycles_ramp        comparator decisions (strobes) of each method
*   clocks_search, clocks_ramp        50 kHz clocks from enable to the last decision (with the
*                                     two bias clocks)
*   tsim_search_us, tsim_ramp_us      simulated time of each phase
* CPU and wall time of each phase: ngspice's `rusage` at the start and after each phase (after a
* marker line "offset_ramp: rusage after phase N"): "Total analysis time (seconds)" is the CPU
* time of the phase's analysis (the reset starts a new count), the step in "Total elapsed time
* (seconds)" its wall time (phase 2's includes the reset's new netlist); review/offset_vs_ramp.py
* collects them.
.param tclk = 20u t_clk0 = 10u t_rst = 45u t_start = 55u ns = 0
.param n_bits = 10 span = 0.064 l_ideal = 0.6 vtst = 0.6
.param lsb = {span / 2**n_bits}
* phase switch: 0 search (phase 1), 1 ramp (phase 2); start_on is the instrument's start level
.param ramp_on = 0 start_on = 1
* the ramp: code k_r0 until t_r0, then one LSB a clock; strobe from t_r0 + tclk/2. k_r0 = 0: the
* ramp starts at the span's bottom (a higher k_r0 only shortens hand checks of the deck)
.param t_r0 = 110.05u k_r0 = 0
.csparam lsb = {lsb}
.csparam span = {span}
.csparam l_ideal = {l_ideal}
.csparam tclk = {tclk}
.csparam n_bits = {n_bits}
.csparam t_r0 = {t_r0}
.csparam k_r0 = {k_r0}
.include $ROOT/benches/include/offset_setup.spice
* the strobe and enable reach the comparator through kit buffers on VDD: from the instrument in
* phase 1, from the ramp's own logic-level sources (1 ns edges, as the instrument's bridges) in
* phase 2; the selection is bench logic ahead of the buffers
vrclk rclk 0 pulse(0 1.62 {t_r0 + tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
vren ren 0 pwl(0 0 70.05u 0 70.051u 1.62)
bclkm lclk_m 0 v = ramp_on > 0.5 ? v(rclk) : v(lcmp_clk)
benm len_m 0 v = ramp_on > 0.5 ? v(ren) : v(lcmp_en)
xbclk lclk_m 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xben len_m 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
* the bench's DAC (outside the IP): the code is the instrument's in phase 1, the ramp's
* staircase in phase 2
bcode vcode 0 v = ramp_on > 0.5 ? k_r0 + floor(max(0, time - t_r0) / tclk) : (512*v(v9) + 256*v(v8) + 128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4) + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0)) / 1.62
bdac vdac 0 v = l_ideal - span/2 + v(vcode) * lsb
* the ramp's stop: OUT, counted only once the ramp's first strobe has risen
bhit ramp_hit 0 v = time > t_r0 + tclk/2 ? v(cmp_out) : 0

.control
set num_threads=1
rusage
* the figures live in the const plot, which outlives the reset: made here (while const is the
* current plot), set later through const. (design notes: vectors made with let belong to the
* current plot)
let code_search = 0
let offset_search_mv = 0
let cycles_search = 0
let clocks_search = 0
let tsim_search_us = 0
let code_ramp = 0
let offset_ramp_mv = 0
let cycles_ramp = 0
let clocks_ramp = 0
let tsim_ramp_us = 0
* ---- phase 1: the search, as offset.sp
save vref vrefc vcode vdone vfail cmp_clk
tran 20n 330u uic
meas tran m_code find v(vcode) at=328u
meas tran m_done find v(vdone) at=328u
meas tran m_fail find v(vfail) at=328u
meas tran m_vref find v(vrefc) at=50u
meas tran m_tdone when v(vdone)=0.81 rise=1
echo "offset_ramp: rusage after phase 1"
rusage
rusage trantime traniter tranpoints
if m_done lt 0.81
  echo "offset_ramp: ERROR: no result: the search's done is low at the end of the run"
  quit 2
end
if m_fail gt 0.81
  echo "offset_ramp: ERROR: failed search: code $&m_code is at an end of the span"
  quit 2
end
if m_vref lt 0.5
  echo "offset_ramp: ERROR: the core is not running (VREF at code 32 = $&m_vref V)"
  quit 2
end
let const.code_search = m_code
let const.offset_search_mv = 1000 * (l_ideal - span/2 + m_code * lsb + lsb/2 - l_ideal)
let const.cycles_search = n_bits
let const.clocks_search = n_bits + 2
let const.tsim_search_us = 1e6 * m_tdone
* ---- phase 2: the ramp, same draw
alterparam ramp_on = 1
alterparam start_on = 0
reset
save vrefc vcode cmp_out ramp_hit
stop when v(ramp_hit) > 0.9
* the whole span: up to 1024 codes after t_r0
tran 20n 20.6m uic
echo "offset_ramp: rusage after phase 2"
rusage
rusage trantime traniter tranpoints
let np = length(time)
let t_end = time[np - 1]
let k_end = vcode[np - 1]
let hit_end = ramp_hit[np - 1]
meas tran m_vref2 find v(vrefc) at=50u
if hit_end lt 0.9
  echo "offset_ramp: ERROR: no decision of 1 over the ramp's span (ended at $&t_end s, code $&k_end)"
  quit 2
end
if m_vref2 lt 0.5
  echo "offset_ramp: ERROR: the core is not running in the ramp (VREF at code 32 = $&m_vref2 V)"
  quit 2
end
* the code under strobe at the stop: k1 = k_r0 + floor((t_end - t_r0) / tclk); it must equal the
* DAC's code there (the stop falls inside code k1's strobe, the second half of its period)
let k1 = k_r0 + floor((t_end - t_r0) / tclk)
let phase_in_clock = (t_end - t_r0) / tclk - (k1 - k_r0)
if abs(k1 - k_end) gt 0.01
  echo "offset_ramp: ERROR: the stop at $&t_end s is not inside code $&k_end's period"
  quit 2
end
if phase_in_clock lt 0.5
  echo "offset_ramp: ERROR: OUT rose outside a strobe (at $&t_end s)"
  quit 2
end
if k1 lt k_r0 + 1
  echo "offset_ramp: ERROR: decision of 1 at the span's bottom: threshold below the span"
  quit 2
end
let const.code_ramp = k1
let const.offset_ramp_mv = 1000 * (l_ideal - span/2 + k1 * lsb - lsb/2 - l_ideal)
let const.cycles_ramp = k1 - k_r0 + 1
let const.clocks_ramp = k1 - k_r0 + 3
let const.tsim_ramp_us = 1e6 * t_end
setplot const
let ramp_minus_search_mv = offset_ramp_mv - offset_search_mv
echo "code_search = $&code_search"
echo "offset_search_mv = $&offset_search_mv"
echo "cycles_search = $&cycles_search"
echo "clocks_search = $&clocks_search"
echo "tsim_search_us = $&tsim_search_us"
echo "code_ramp = $&code_ramp"
echo "offset_ramp_mv = $&offset_ramp_mv"
echo "cycles_ramp = $&cycles_ramp"
echo "clocks_ramp = $&clocks_ramp"
echo "tsim_ramp_us = $&tsim_ramp_us"
echo "ramp_minus_search_mv = $&ramp_minus_search_mv"
.endc
.end
