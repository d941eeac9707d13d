# Peltrim: review table

Each finding of the plan's design review (R1 to R13) and of the second review of the plan (cases
1 and 2), with the run or test that shows it, or "not yet" with its reason. All figures are from
schematic runs (no block is drawn yet); "tt" is typical process at 1.80 V, 27 C; "ss_cold" is slow
process at 1.62 V, -40 C, high resistance and capacitance; "ff_hot" is fast process at 1.98 V,
125 C, low resistance and capacitance. Figures are filled from the runs named; CI reruns them all.

| finding | where it is shown | status |
|---|---|---|
| R1 comparator strobe races the logic | Logic: tests/test_trim_ctrl.py checks six strobes, each rising at a falling clock edge and falling at the next rising edge, and finds codes 0, 1, 15, 31, 32, 48, 62, 63 exactly against a behavioural comparator (pytest). Transistors: `make r1` (benches/trim_r1.sp, tt): VTST moved to VREF(8.5) and VREF(56.5) of the nominal design: codes and errors in the row below. | shown |
| R1, transistors | `make r1` at tt: VTST = VREF(8.5): code 9, VREF at the code 0.49 mV above VTST; VTST = VREF(56.5): code 57, 0.45 mV above (benches/trim_r1.sp; both within one LSB of the target; the search ends ~0.3 LSB high, a comparator threshold of about -0.5 mV at this draw-free run) | shown |
| R2 pt_cmp has a bias port | pt_cmp's tail gate is on VPG (cells/pt_cmp.spice), EN switches a series PMOS in the tail's source; the trim bench runs the comparator from the core's own VPG; the loop bench has the comparator off and on (loop.pm_deg printed for each). The offset bench biased by the schematic core: benches/offset.sp (pt_cmp biased by pt_core, pt_amp, pt_start; search instrument N = 10 in d_cosim): +0.031 mV at tt without mismatch, sigma 0.57 mV over 8 samples at tt (signoff sim, --samples 8); CI runs 30 samples at each corner | benches/loop.sp at tt: phase margin 66.5 deg (comparator off) and 67.1 deg (on), gain margin 23.1 dB, unity gain 382 kHz, DC gain 68.5 dB; CI runs every corner |
| R3 resistor TC across codes | R_tap's TC at codes 0, 31, 63 (string alone, hand run of tools/gen_pt_trim.py's string at tt): +500.8, +495.0, +489.9 ppm/K, 10.9 ppm/K across codes (budget 13). TC of VREF at codes 0, 31 and 63 on the whole circuit: not yet (make target to come with the corner work). | partly |
| R4 model agreement row could not fail | not yet: the model is not built (signoff/pending: model). | not yet |
| R5 search tests catch a factor of 2 | tests/test_search.py: the N=12 instrument in d_cosim finds codes 1012, 2275, 3025 for thresholds -505.7, 111.2, 477.3 mV (errors +0.085, -0.116, -0.005 mV, within LSB/2 = 0.244 mV); the N=11 build misses LSB/2 on all three (0.329, 0.360, 0.249 mV); a missing comparator input and a garbled setting fail with an error. | shown |
| R6 false start-up state at -40 C | The start-up releases on the PTAT voltage across R1 (cells/pt_start.spice) and sinks current from VB while engaged. The trim bench's TC sweep at tt read 0.38 V at -40 C before that sink (design notes 10) and 0.5990 V after. startup rows at every corner and startup_mismatch (12 samples at ss_cold): benches/startup.sp and startup_slow.sp at tt: settle error 0.0002% and 0.00004% with the fused code at 0 and 63, pull-down gate 1.7 mV in the final state. The crossing ff, low resistance, -40 C: not yet run. | shown at tt; CI runs every corner |
| R7 fused code reaches the switches with no load event | rtl/pt_trim_ctrl.sv: TRIM = trim_active ? sar_code : otp_code, combinational; tests/test_trim_ctrl.py: rst_n clears trim_active and TRIM then equals otp_code; start held high 40 clocks after done keeps the code. Start-up benches with the logic present and the fused code at 0 and 63: benches/startup.sp and startup_slow.sp at tt: settle error 0.0002% and 0.00004% with the fused code at 0 and 63, pull-down gate 1.7 mV in the final state. | shown (logic) |
| R8 switch leakage at 125 C | Dev bench of pt_trim at ff_hot against ideal switches: -0.21 mV at code 0, -0.23 mV at code 63 (budget 0.3 mV). The TC make target with the code forced to 0 and 63 at ff_hot and at ff, 1.62 V, 125 C: not yet. | partly |
| R9 TC budget at the plan's values | R2/R1 = 10 from the kit's VBE(T) (cells/pt_core.spice); cascoded mirror; trim bench tc_ppm: 25.0 ppm/C at tt, 28.4 at ss_cold, 25.2 at ff_hot (trim bench, no mismatch); CI runs 12 samples at each corner | shown |
| R10 pMOS pair at a tap of R2 | pt_amp uses the nfet_03v3_nvt pair at full VBE (cells/pt_amp.spice). DC sweep of the amplifier's input common mode at ss_cold and ff_hot: not yet run (the amplifier's headroom failure at ss_cold, design notes 4, was found in the core's hand runs). Loop rows: benches/loop.sp at tt: phase margin 66.5 deg (comparator off) and 67.1 deg (on), gain margin 23.1 dB, unity gain 382 kHz, DC gain 68.5 dB; CI runs every corner. | not yet |
| R11 accuracy budget | Comparator sigma target 1.5 mV: benches/offset.sp (pt_cmp biased by pt_core, pt_amp, pt_start; search instrument N = 10 in d_cosim): +0.031 mV at tt without mismatch, sigma 0.57 mV over 8 samples at tt (signoff sim, --samples 8); CI runs 30 samples at each corner. Noise estimate: benches/noise.sp at tt: 209 uVrms 10 Hz to 100 kHz, 1005 nV/rtHz at 1 kHz (an estimate from .noise); the noise line of the budget (0.4 mV frozen into the code) is not yet re-derived from it. Trim rows: trim bench without mismatch: 0.078% at tt, 0.379% at ss_cold, 0.025% at ff_hot; CI runs 12 samples at each corner. | partly |
| R12 untrimmed VREF off centre | trim bench vref_untrimmed_pct: UNtrim bench without mismatch: 0.078% at tt, 0.379% at ss_cold, 0.025% at ff_hot; CI runs 12 samples at each corner. Code histogram under mismatch: the trimmed_accuracy rows print the code of each sample (CI). | shown at tt |
| R13 CI time | Measured run times (one run, one core): trim 38 s, trim_r1 ~60 s, offset 18 s, loop, psrr, startup, startup_slow, iq and noise 18 s together at tt (signoff sim on 8 cores, one run each). CI prints the time of make test. | shown |
| Second review, case 1: start-up threshold margin and release | The threshold is a PTAT fraction by construction (3:2 weak-inversion pair); trip points from a DC sweep of VB - QE: 29 mV at tt (54% of VT ln 8 = 54 mV), 24 mV at ss_cold (57% of 42 mV), 42 mV at ff_hot (59% of 71 mV): above the 50% the case asks for, margin to the running value 25, 18 and 29 mV against an offset sigma ~1.5 mV (WL = 10 um^2 a unit; not yet measured under mismatch). The pull-down is off in the final state: the startup benches print startup_pd_gate_v (the pull-down's gate): 1.7 mV at tt (startup benches). | still open (listed) |
| Second review, case 2: start as a level | rtl/pt_trim_ctrl.sv synchronises start and acts on its rising edge only, ignores it during a search, and needs it low before another search; tests/test_trim_ctrl.py holds start high 40 clocks after done and checks the code and that no strobe follows, and checks that a start high through reset starts nothing. The logic's self-checking bench around the model (logic_bench row) is not built yet. | fixed |
