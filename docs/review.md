# Peltrim: review table

Each finding of the plan's design review (R1 to R13) and of the second review of the plan (cases
1 and 2), with the run or test that shows it, or "not yet" with its reason. All figures are from
schematic runs (no block is drawn yet); "tt" is typical process at 1.80 V, 27 C; "ss_cold" is slow
process at 1.62 V, -40 C, high resistance and capacitance; "ff_hot" is fast process at 1.98 V,
125 C, low resistance and capacitance. Figures are filled from the runs named; CI reruns them all.

| finding | where it is shown | status |
|---|---|---|
| R1 comparator strobe races the logic | Logic: tests/test_trim_ctrl.py checks six strobes, each rising at a falling clock edge and falling at the next rising edge, and finds codes 0, 1, 15, 31, 32, 48, 62, 63 exactly against a behavioural comparator (pytest). Transistors: `make r1` (benches/trim_r1.sp, tt): VTST moved to VREF(8.5) and VREF(56.5) of the nominal design: codes and errors in the row below. | shown |
| R1, transistors | `make r1` at tt: R1_RESULT | R1_STATUS |
| R2 pt_cmp has a bias port | pt_cmp's tail gate is on VPG (cells/pt_cmp.spice), EN switches a series PMOS in the tail's source; the trim bench runs the comparator from the core's own VPG; the loop bench has the comparator off and on (loop.pm_deg printed for each). The offset bench biased by the schematic core: OFFSET_STATUS | LOOP_STATUS |
| R3 resistor TC across codes | R_tap's TC at codes 0, 31, 63 (string alone, hand run of tools/gen_pt_trim.py's string at tt): +500.8, +495.0, +489.9 ppm/K, 10.9 ppm/K across codes (budget 13). TC of VREF at codes 0, 31 and 63 on the whole circuit: not yet (make target to come with the corner work). | partly |
| R4 model agreement row could not fail | not yet: the model is not built (signoff/pending: model). | not yet |
| R5 search tests catch a factor of 2 | tests/test_search.py: the N=12 instrument in d_cosim finds codes 1012, 2275, 3025 for thresholds -505.7, 111.2, 477.3 mV (errors +0.085, -0.116, -0.005 mV, within LSB/2 = 0.244 mV); the N=11 build misses LSB/2 on all three (0.329, 0.360, 0.249 mV); a missing comparator input and a garbled setting fail with an error. | shown |
| R6 false start-up state at -40 C | The start-up releases on the PTAT voltage across R1 (cells/pt_start.spice) and sinks current from VB while engaged. The trim bench's TC sweep at tt read 0.38 V at -40 C before that sink (design notes 10) and 0.5990 V after. startup rows at every corner and startup_mismatch (12 samples at ss_cold): STARTUP_STATUS. The crossing ff, low resistance, -40 C: not yet run. | STARTUP_STATUS2 |
| R7 fused code reaches the switches with no load event | rtl/pt_trim_ctrl.sv: TRIM = trim_active ? sar_code : otp_code, combinational; tests/test_trim_ctrl.py: rst_n clears trim_active and TRIM then equals otp_code; start held high 40 clocks after done keeps the code. Start-up benches with the logic present and the fused code at 0 and 63: STARTUP_STATUS. | shown (logic) |
| R8 switch leakage at 125 C | Dev bench of pt_trim at ff_hot against ideal switches: -0.21 mV at code 0, -0.23 mV at code 63 (budget 0.3 mV). The TC make target with the code forced to 0 and 63 at ff_hot and at ff, 1.62 V, 125 C: not yet. | partly |
| R9 TC budget at the plan's values | R2/R1 = 10 from the kit's VBE(T) (cells/pt_core.spice); cascoded mirror; trim bench tc_ppm: TC_STATUS | TC_STATUS2 |
| R10 pMOS pair at a tap of R2 | pt_amp uses the nfet_03v3_nvt pair at full VBE (cells/pt_amp.spice). DC sweep of the amplifier's input common mode at ss_cold and ff_hot: R10_STATUS. Loop rows: LOOP_STATUS. | R10_STATUS2 |
| R11 accuracy budget | Comparator sigma target 1.5 mV: OFFSET_STATUS. Noise estimate: NOISE_STATUS. Trim rows: TRIM_STATUS. | partly |
| R12 untrimmed VREF off centre | trim bench vref_untrimmed_pct: UNTRIM_STATUS. Code histogram under mismatch: the trimmed_accuracy rows print the code of each sample (CI). | shown at tt |
| R13 CI time | Measured run times (one run, one core): TIMES. CI prints the time of make test. | shown |
| Second review, case 1: start-up threshold margin and release | The threshold is a PTAT fraction by construction (3:2 weak-inversion pair); trip points from a DC sweep of VB - QE: 29 mV at tt (54% of VT ln 8 = 54 mV), 24 mV at ss_cold (57% of 42 mV), 42 mV at ff_hot (59% of 71 mV): above the 50% the case asks for, margin to the running value 25, 18 and 29 mV against an offset sigma ~1.5 mV (WL = 10 um^2 a unit; not yet measured under mismatch). The pull-down is off in the final state: the startup benches print startup_pd_gate_v (the pull-down's gate): PD_STATUS. | still open (listed) |
| Second review, case 2: start as a level | rtl/pt_trim_ctrl.sv synchronises start and acts on its rising edge only, ignores it during a search, and needs it low before another search; tests/test_trim_ctrl.py holds start high 40 clocks after done and checks the code and that no strobe follows, and checks that a start high through reset starts nothing. The logic's self-checking bench around the model (logic_bench row) is not built yet. | fixed |
