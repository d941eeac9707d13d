# Peltrim: review table

Each finding of the design review (R1 to R13 of the plan, R14 to R21 of the review of the first cut
and of the plan for stages 2 and 3), with the run or test that shows it, or "not yet" with its
reason. The cases of the second review of the plan are in "Peltrim: second review of the plan".
Rows R1 to R13 quote schematic runs of the first cut unless they say otherwise; from R14 on each
figure says whether it is from the schematic or the extracted comparator (pt_cmp drawn by
layout/pt_cmp.py, extracted by signoff with capacitance only). Corners: tt is typical process at 1.80 V, 27 C; ss_cold slow process
at 1.62 V, -40 C, high R and C; ff_hot fast process at 1.98 V, 125 C, low R and C. "signoff sim"
runs are `signoff sim signoff/peltrim.toml BENCH --corner C --samples 0` unless samples are named;
"CI" is the sign-off run of `make test`.

| finding | where it is shown | status |
|---|---|---|
| R1 comparator strobe races the logic | Logic: tests/test_trim_ctrl.py checks six strobes, each rising at a falling clock edge and falling at the next rising edge, and finds codes 0, 1, 15, 31, 32, 48, 62, 63 exactly against a behavioural comparator. Transistors: `make r1` (benches/trim_r1.sp, tt) with VTST at VREF(8.5) and VREF(56.5) of the nominal design found codes 10 and 58, VREF at the code 0.38 and 0.73 mV below VTST (the largest code with VREF <= VTST, within one LSB; the untrimmed VREF sits 0.47% low, hence 10 and 58 rather than 8 and 56). | shown |
| R2 pt_cmp has a bias port | pt_cmp's tail gate is on VPG and EN switches a series PMOS in the tail's source (cells/pt_cmp.spice); the trim bench runs the comparator on the core's own VPG; the offset bench biases pt_cmp from pt_core, pt_amp and pt_start; the loop bench prints phase and gain margin with the comparator off and on (71.2 / 70.7 deg at tt, 78.4 / 78.0 at ss_cold, 67.3 / 66.8 at ff_hot in the first cut; 64.3 / 62.3, 73.5 / 71.7, 57.6 / 55.6 deg in the final circuit, comparator extracted, CI run of 2026-12-25). Enabling the comparator moves VPG by tens of mV (design notes 34); the trim searches are correct at all three corners. | shown |
| R3 resistor TC across codes | String alone (hand run at tt): R_tap's TC +500.8 / +495.0 / +489.9 ppm/K at codes 0 / 31 / 63. Whole circuit, `make tc-ends` (benches/tc_ends.sp): TC 22.9 / 25.0 / 28.4 ppm/C at codes 0 / 31 / 63 at tt, 23.6 / 25.9 / 29.4 at ff_hot (first cut); final circuit (comparator extracted, 2026-12-25) 25.5 / 23.4 / 26.4 at tt, 26.1 / 24.9 / 27.9 at ff_hot, 25.9 / 25.2 / 28.2 at ff, 1.62 V. | shown |
| R4 model agreement row could not fail | The model's bench (model/model_bench.py, bench model) trims the whole circuit at 27 C and evaluates the model at the code the transistors found, against their VREF at the corner's supply and temperature (vref_err_pct), and also prints code_diff (the model's own search result minus the transistors' code), untrimmed_err_pct and tc_err_ppm. CI (fresh clone, 2026-12-25, comparator extracted): model_agreement 0.016 / 0.015 / 0.068% at tt / ss_cold / ff_hot, code_diff 0 at all three, untrimmed_err_pct +0.016 / +0.014 / +0.015%, tc_err_ppm +4.0 / +2.7 / +4.4. The planted fault q2_seven_units (tests/faults/q2_seven_units.patch: the Q2 bank wired as seven units, aimed at the untrimmed VREF; the model keeps its own N = 8) moves the transistors' code from 33 to 45 and fails model_agreement: 3.04% against the 0.5% limit at tt (signoff sim in a patched copy, with the model's first branch equation: code_diff -12, untrimmed_err_pct +3.04%, tc_err_ppm -75.9); in CI the fault is caught at all three corners: 3.07 / 2.38 / 4.05% at tt / ss_cold / ff_hot, code_diff -12 / -12 / -13, untrimmed_err_pct +3.07%, tc_err_ppm -76 to -78. | shown |
| R5 search tests catch a factor of 2 | tests/test_search.py: the N = 12 instrument in d_cosim finds codes 1012, 2275, 3025 for thresholds -505.7, 111.2, 477.3 mV (errors +0.085, -0.116, -0.005 mV, within LSB/2 = 0.244 mV); the N = 11 build misses LSB/2 on all three (0.329, 0.360, 0.249 mV); a missing comparator input and a garbled setting each fail with an error. | shown |
| R6 false start-up state at -40 C | Release on the PTAT voltage across R1 (cells/pt_start.spice), with a sink on VB while engaged and the amplifier's release clamp. Found and fixed: the half-current state at -40 C (trim bench TC sweep, design notes 10), a zero state in one mismatch sample (design notes 35) and a zero-current DC state (design notes 38). `make start-dc` (benches/start_dc.sp, DC from a zero start): running in 90 of 90 samples (30 a corner). startup and startup_slow at every corner and startup_mismatch (12 samples at ss_cold): settle error <= 0.0005% at all three corners without mismatch, and at most 0.00025% over 12 samples (24 values, codes 0 and 63) at ss_cold (CI, first cut); final circuit with the comparator extracted (CI run of 2026-12-25): <= 0.00034% without mismatch, at most 0.00035% over the 12 samples. `make start-dc` again on the final circuit (2026-12-25, comparator extracted): running in 90 of 90 samples, VB - QE 52.2 to 55.5 / 39.9 to 43.4 / 70.2 to 73.4 mV at tt / ss_cold / ff_hot, the pull-down's gate at most 21 mV. The crossing ff, 1.62 V, low R and C, -40 C (ff_cold_lv, `make crossings`): start_dc running (VB - QE 42.2 mV, the pull-down's gate 0.7 mV), startup 0.0002%. | shown |
| R7 fused code reaches the switches with no load event | rtl/pt_trim_ctrl.sv: TRIM = trim_active ? sar_code : otp_code, combinational; tests/test_trim_ctrl.py: rst_n clears trim_active and TRIM then equals otp_code; start held high 40 clocks after done keeps the code. The startup benches run with the logic present and the fused code at 0 and at 63 (settle error <= 0.0005% at all corners). | shown |
| R8 switch leakage at 125 C | pt_trim dev bench at ff_hot against ideal switches: -0.21 mV at code 0, -0.23 mV at code 63 (budget 0.3 mV). `make tc-ends` at ff_hot and at ff, 1.62 V, 125 C: TC 23.6 / 29.4 and 24.0 / 29.3 ppm/C at codes 0 / 63 (first cut); 26.1 / 27.9 and 25.9 / 28.2 on the final circuit. At the crossing ff, 1.98 V, high R, 125 C the leakage error reaches -0.30 mV at code 63 (trim_dev, crossings below). | shown |
| R9 TC budget at the plan's values | R2/R1 = 10 from the kit's VBE(T) (cells/pt_core.spice); cascoded mirror. First cut: trim bench tc_ppm without mismatch 25.1 / 24.9 / 26.2 ppm/C; under mismatch at most 64.4 / 74.1 / 61.7 ppm/C over 12 samples a corner (CI). Final circuit (comparator extracted, CI run of 2026-12-25): 23.6 / 23.6 / 25.1 ppm/C without mismatch, at most 49.0 / 52.5 / 45.8 ppm/C over 12 samples a corner; over 100 samples at tt and ss_cold at most 52.3 / 55.3 ppm/C (long Monte Carlo below). The 40 ppm/C stretch at tt is missed by 2 of 12 samples (CI) and 15 of 100 (long Monte Carlo). | shown; stretch missed |
| R10 pMOS pair at a tap of R2 | pt_amp senses at full VBE with stacked nfet_03v3_nvt pairs. `make r10` (benches/amp_cm.sp, input common mode swept 0.45 to 0.90 V): the amplifier regulates over the whole sweep at ss_cold and ff_hot; offset -0.04 / -0.10 mV at 0.51 / 0.81 V at ss_cold, -0.14 / -0.20 mV at ff_hot; across the pair 0.45 / 0.18 V at ss_cold and 1.01 / 0.74 V at ff_hot in the first cut: the 0.25 V that R10 asks was missed at VBE = 0.81 V, 1.62 V, -40 C (design notes 36); with the self-cascoded pair 0.565 / 0.295 V at ss_cold and 1.183 / 0.912 V at ff_hot (R16's row, design notes 46). Loop rows met at all corners. | shown |
| R11 accuracy budget | Comparator offset, offset bench (benches/offset.sp: the search instrument, pt_cmp biased by the core, INP through the trim string's mid-code resistance and 5 pF): first cut (schematic, 1 kohm source) sigma 1.46 / 0.88 / 1.53 mV; final circuit with pt_cmp extracted (CI run of 2026-12-25) sigma 0.91 / 0.91 / 0.93 mV, mean -0.43 / -0.42 / -0.45 mV over 30 samples a corner, and sigma 0.95 mV, mean -0.14 mV over 100 samples at ff_hot (long Monte Carlo): inside the 1.5 mV design target and the row's 2 mV; the 30-sample mean sits within 0.5 mV. Noise estimate 180 uVrms (10 Hz to 100 kHz, tt, .noise, final circuit); the budget's line for noise frozen into the code is re-derived with the model (third stage). Trimmed VREF under mismatch: at most 0.53 / 0.53 / 0.34% over 12 samples a corner (CI) and 0.535 / 0.530% over 100 at tt / ss_cold, inside the 0.75% stretch. | shown; noise line with the model |
| R12 untrimmed VREF off centre | First cut: trim bench without mismatch -0.47 / -0.33 / -0.57%, under mismatch sigma 1.24 / 1.38 / 1.10% over 12 samples a corner (CI). Final circuit (comparator extracted): -0.40 / -0.28 / -0.48% without mismatch; sigma 0.86 / 0.93 / 0.78% over 12 samples a corner (CI), codes 26 to 38, 25 to 38, 27 to 38; over 100 samples (long Monte Carlo) sigma 1.08% at tt and 1.15% at ss_cold, -2.71 to +3.36%: 4 sigma 4.33 / 4.60% against the budget's 4.5% (met at tt, 0.1% over at ss_cold: an open design target, well inside the +-8% range; the trimmed rows hold). | shown; spread at budget |
| R13 CI time | First cut, one run each: trim 38 s, offset 18 s, loop 4 s, psrr 1 s, noise 1 s, iq 4 s, startup 6 s, startup_slow 17 s at tt (signoff sim); `make test` 715 s. Final circuit with the comparator extracted, `bash .ci/run` on a fresh clone with an empty HOME (2026-12-25): pytest 1.6 s, signoff/peltrim.toml's spec check 1008 s and fault 64 s, signoff/pt_cmp.toml about 12 s; make test 1113 s on 8 cores (1134 s one commit earlier), inside the 30 minutes. | shown |
| R14 comparator at half its current | pt_cmp's tail is four core mirror units W=16 L=8, one core branch (cells/pt_cmp.spice; the first repair used two W=16 L=4 units when those were the core's, and the tail followed the core's unit when it grew, design notes 49). The dev benches' stand-in is four diode units at one core branch's current, and benches/dev/cmp_dev.sp runs the core beside it: stand-in / core VPG 1.189 / 1.188, 0.831 / 0.829, 1.591 / 1.591 V, current 4.09 / 4.09, 3.72 / 3.71, 4.47 / 4.47 uA at tt / ss_cold / ff_hot (`signoff sim ... cmp_dev --samples 0`, comparator extracted). Top cell (trim bench, `signoff sim ... trim --samples 0`, comparator extracted, the rest schematic; the trim runs at 27 C and 1.80 V at each corner's process and resistors): preamp common mode 0.682 / 0.677 / 0.687 V, gain 11.4 / 11.5 / 11.3 at the first strobe (first cut: ~0.35 V and ~6). Offset under mismatch: comparator_offset in the README (schematic and extracted, 30 samples a corner) and the long Monte Carlo below (100 samples at ff_hot). | shown |
| R15 offset bench source | benches/offset.sp: the DAC reaches INP through eight res_high_po_1p41 units (146 kohm, R_base + 31.5 Ru at tt) with the 5 pF gate load of benches/include/vref_load.spice, at the trim clock (50 kHz). Without mismatch -0.03 mV at tt (schematic), +0.031 / +0.031 / -0.031 mV at tt / ss_cold / ff_hot (extracted). | shown |
| R16 PSRR at ss_cold lost at DC | pt_amp's pair is a self-cascode (sixteen W=25 L=0.9 natives in series under four W=50 L=0.9 a side; load W=32 L=16): psrr 70.5 / 65.1 / 72.7 dB at 1 kHz, 93.6 / 80.6 / 75.5 dB at 10 Hz at tt / ss_cold / ff_hot (psrr bench, no mismatch, comparator extracted, the rest schematic; first cut 58.9 / 51.6 / 60.6 dB); 70.6 / 65.3 / 73.4 dB at 1 kHz in the final circuit (after design notes 49, same run as the loop figures below). `make psrr-mc` (30 samples at ss_cold): worst 63.3 dB, mean 64.7 dB, sigma 0.66 dB; the first cut read 40.1 to 63.8 dB there, under the locked 50 dB, which the nominal row did not see: now a row of its own (psrr_1k_mismatch, 30 samples at ss_cold). Across the pair (benches/amp_cm.sp, `make r10`) 0.565 / 0.295 V at VCM 0.51 / 0.81 V at ss_cold, 1.183 / 0.912 V at ff_hot, at least 0.294 V over 30 samples; amplifier offset sigma 0.69 mV (30 samples). Loop PM off / on 64.3 / 62.3, 73.5 / 71.7, 57.6 / 55.6 deg; GM off 19.2, 14.8, 23.6 dB (final circuit after design notes 49, loop bench, comparator extracted). | shown |
| R17 comparator logic as kit cells | cells/pt_cmp.spice: ENB inv_1, clock gating nand2_1 + inv_2, SA/SB each into one inv_1 (equal loads), SR latch nand2_1 + nand3_1, OUT nand2_1 + inv_2, tapvpwrvgnd_1; placed as the kit's own cells in layout/pt_cmp.py. `signoff run signoff/pt_cmp.toml`: LVS match, zero DRC errors (Magic full rules, KLayout deck), SIGNOFF PASS. Checked again before drawing (benches/dev/cmp_dev.sp, schematic): EN-low current 0.08 / 0.06 / 9.2 nA; decisions at +-0.3 mV and +-1 mV right at all three corners. Extracted (benches/cmp_decide.sp): SA / SB wiring 9.27 / 8.79 fF, EN-low current 0.105 / 0.078 / 9.30 nA. | shown |
| R18 model constants hold only at tt | model/peltrim_model.py's constants are counts and geometries (N = 8; one R1 and ten R2 units of res_high_po_1p41 L=130.4; eight R_base units L=71.78; Ru one res_high_po_5p73 L=5.27; four mirror units a branch). At each corner the model bench runs one unit of each resistor geometry and the 5p73 unit at twice its length, so that each width's head and body separate, each a quadratic in temperature (tt: 1p41 head tc1 +103 ppm/K, body +507 ppm/K); Q1 and the eight-unit bank at V_T ln 8 / R1(T) through a kit R1 unit (tt: V_BE0 0.6946 V, V_G0 1.1006 V, eta 6.12, fit residual 0.03 mV; dVBE 1.0126 V_T ln 8); the amplifier held at the core's VA and VPG for its offset (-0.012 mV at tt); the .noise estimate. R_base / Ru from those units: 362.21 / 360.71 / 362.96 at tt / ss_cold / ff_hot (-0.41% and +0.21% against tt). tests/test_model.py::test_base_over_ru_is_362_2_at_tt_27c runs the kit's units at tt, 27 C (ngspice) and asserts 362.2 +- 0.2, and that the ratio moves over temperature. In CI model_agreement is met at all three corners (R4). | shown |
| R19 trimmed yield gets no mismatch in CI | model_agreement runs without mismatch. `make yield` (outside CI, run 2026-12-25): the model bench at each corner for the parameter sets, benches/model_blocks.sp under `signoff sim --samples 30` at each corner (resistors, Q1 and the bank, the mirror's three branches at -40, 27 and 125 C, the amplifier's offset), the offset bench under 30 samples (extracted comparator); model/trim_yield.py draws 10^5 fixed-seed parts a corner with the .noise estimate frozen into the decisions. Yield at 1.5%: 100.000% at every corner; at 0.75%: 100.000 / 99.997 / 99.997% at tt / ss_cold / ff_hot (the model's); the section Trimmed yield below has the sigmas and the distributions. | shown |
| R20 logic bench reads another bench's output | benches/logic/run_logic.py calls the model itself (model/peltrim_model.py) for VREF(k) of five parameter sets typed into tests/cases/logic/ (tt; slow with high resistors; fast with low resistors; untrimmed at -8% and +8% by the amplifier's offset), draws comparator offsets (sigma 2 mV) and noise with fixed seeds, and takes each expected code from the model's own search with the same offset and noise; it writes its tables into its own run folder. On the fresh clone of CI (2026-12-25) logic_bench reads 0 failures in 237,935 checks over 1,115 cases; the logic fault logic_decision_inverted (tests/faults/logic_decision_inverted.patch, the decision's sense inverted) is caught with 28,893 failed checks. The reset test (benches/logic/run_reset.py, tb_reset.sv) reads 0 unknown output bits in 262 samples. | shown |
| R21 one-unit stand-in breaks a two-unit tail | The stand-in of benches/dev/cmp_dev.sp, benches/dev/cmp_os_dev.sp and benches/cmp_decide.sp (signoff/pt_cmp.toml) is as many diode units as the tail (four W=16 L=8) at one core branch's current; cmp_dev prints its VPG and current beside the core's (R14's row), cmp_decide prints its own (1.189 / 0.831 / 1.591 V, 4.09 / 3.72 / 4.47 uA, `signoff run signoff/pt_cmp.toml`, extracted): preamp common mode there 0.674 / 0.647 / 0.689 V and gain 11.3 / 12.0 / 10.0, not ~1.4 V; decision at 0.5 mV 6.2 / 11.4 / 4.8 ns (row: at most 200 ns). | shown |

## Crossings of the ranges (`make crossings`)

Each block's shortest bench once at seven crossings (review/crossings.toml, which includes the
sign-off configuration and adds the corners; `make crossings`: `signoff sim review/crossings.toml
trim_dev cmp_dev`, then `startup start_dc loop psrr tc_ends offset trim`, `--corner ... --samples
0`), run 19:09 to 19:23 on 2026-12-25 on the final circuit (the core's mirror of four W=16 L=8
units a branch, design notes 49) with the comparator extracted, the other blocks schematic, no
mismatch. An earlier run on the mirror of two W=16 L=4 units (16:14 to 16:26) met the same rows with
figures within a few tenths of these. Corners: ss_cold_hv ss, 1.98 V, -40 C, R and C high;
ff_hot_lv ff, 1.62 V, 125 C, low; ff_cold_lv ff, 1.62 V, -40 C, R and C low (the start-up's worst,
R6); ss_rlow_cold and ss_rlow_hot ss, 1.62 V, R and C low, at -40 and 125 C; ff_rhigh_cold and
ff_rhigh_hot ff, 1.98 V, R and C high, at -40 and 125 C. Slow process at the low supply (least
headroom), fast at the high supply (most leakage), except where the crossing names the other end.
The trim bench trims at 27 C at every corner (its rows' at) and reads VREF at the corner's supply;
it sweeps -40 to 125 C for TC, so the cold and hot crossings of one process and resistor corner
give the same trim figures.

| bench | result at the seven crossings | status |
|---|---|---|
| trim (main_corners <= 1.5%) | code 33 everywhere; error 0.102 to 0.109% (worst ff_rhigh); untrimmed -0.27% (ss) to -0.49% (ff); TC 23.0 to 26.9 ppm/C | met |
| psrr (>= 50 dB) | 68.9 (ss_cold_hv) to 72.4 dB | met |
| startup (<= 1%), codes 0 and 63 | worst 0.0021% (ss_rlow_hot); the pull-down's gate <= 18 mV in the final state | met |
| start_dc (DC from a zero start) | running at all seven: VREF 0.595 to 0.597 V, VB - QE 42.2 mV at -40 C and 72.3 mV at 125 C; at ff_cold_lv (R6) 42.2 mV with the pull-down's gate at 0.7 mV | met |
| loop (PM >= 45 deg, GM >= 10 dB) | PM 55.0 deg worst (ff_hot_lv, comparator on; 57.0 off) to 74.9; GM 13.9 dB worst (ff_rhigh_cold) to 25.9 | met |
| tc_ends (codes 0 / 31 / 63) | worst 29.7 ppm/C at code 63 (ff_rhigh); 25.4 / 23.4 / 26.3 (ss_cold_hv), 25.9 / 25.2 / 28.2 (ff_*_lv), 26.1 / 23.2 / 24.8 (ss_rlow) | recorded |
| offset (extracted comparator, biased by the core) | code 511 or 512 (-0.03 / +0.03 mV) at all seven: the comparator decides at every crossing on the core's bias | met |
| trim_dev (stand-in current source) | at ff_rhigh_hot, where its current is within 2% of the core's (3.41 / 3.35 uA), the switch-leakage error at 125 C is -0.27 mV at code 0 and -0.30 mV at code 63: at the R8 budget (0.3 mV), above ff_hot's -0.21 / -0.23 mV, because the same junction leakage flows into a ~30% higher string resistance; its TC effect is small (tc_ends 29.7 ppm/C there). Elsewhere the stand-in is 13 to 60% off the core's current and its figures are the stand-in's (at ff_hot_lv its cascode leaves saturation and the run fails: measures t_up and t_m32 out of interval) | recorded; at budget |
| cmp_dev (stand-in bias, valid at the three corners only) | where the stand-in is within ~2% of the core (ss_rlow_cold, ff_rhigh_hot): gain 11.7 / 10.2, all decisions right, delay 12.7 / 4.4 ns at 1 mV, kickback 0.013 / 0.023 mV, EN-low current 0.08 / 9.4 nA. At ff_hot_lv the stand-in's 41% excess current (6.30 against 4.47 uA) puts the preamplifier's outputs at 0.95 V and two of four decisions go wrong: the stand-in's failure, not the comparator's (the core-biased offset bench decides there). Slowest decision 57 ns at ss_cold_hv (stand-in 23% low), inside 200 ns | recorded |

No product block stopped working or missed a row at the crossings, so none became a row of
signoff/peltrim.toml. `make crossings` gates on the product benches and runs the dev benches
apart (their stand-ins hold only at the three corners).

## Long Monte Carlo (`make mc-long`)

`make mc-long`: the trim bench with 100 mismatch samples at tt and at ss_cold, the offset bench with
100 at ff_hot (`signoff sim signoff/peltrim.toml trim|offset --corner C --samples 100`, signoff's
default seed, comparator extracted, the other blocks schematic; review/mc_summary.py tabulates the
logs). The trim bench trims at 27 C and 1.80 V at the corner's process and resistors, reads VREF
there and sweeps -40 to 125 C for TC. Run from about 17:55 to 18:44 on 2026-12-25 on 7 cores, final circuit
(the core's mirror of four W=16 L=8 units a branch, design notes 49); no sample failed to run.

| figure | tt, 100 samples | ss_cold, 100 samples |
|---|---|---|
| trimmed VREF error (main rows <= 1.5%, stretch 0.75%) | worst 0.535%, mean 0.144%, sigma 0.110%; 100 / 100 within 1.5% and within 0.75% | worst 0.530%, mean 0.143%, sigma 0.099%; 100 / 100 within 1.5% and within 0.75% |
| trimmed TC (<= 90 ppm/C; stretch 40 at tt) | worst 52.3, mean 31.2, sigma 7.0 ppm/C; 0 above 90, 15 above 40 | worst 55.3, mean 32.1, sigma 8.1 ppm/C; 0 above 90, 16 above 40 |
| untrimmed VREF (R12) | mean -0.40%, sigma 1.08%, -2.63 to +3.03%; 4 sigma 4.33% | mean -0.28%, sigma 1.15%, -2.71 to +3.36%; 4 sigma 4.60% |
| codes found | 20 to 42 | 19 to 42 |
| TC against untrimmed VREF | r = -0.29 | r = -0.27 |

Comparator offset at ff_hot, 100 samples (offset bench, the search instrument, pt_cmp extracted and
biased by the core): mean -0.14 mV, sigma 0.95 mV (row comparator_offset: sigma <= 2 mV; design
target 1.5 mV), -2.72 to +1.84 mV; 11 of 100 samples beyond 1.5 mV and 4 beyond 2 mV in magnitude.

Before the fix (the core's mirror of two W=16 L=4 units a branch, self-cascoded amplifier, same
bench and seed, tt, 100 samples; only the tt summary of that run was kept): trimmed TC worst
99.5 ppm/C (1 of 100 above 90, 31 above 40), mean 36.3, sigma 12.7 ppm/C; trimmed error worst
0.561%, mean 0.159%; untrimmed mean -0.35%, sigma 1.65%, -5.19 to +2.75%; TC against untrimmed
VREF r = -0.85. The tail crossed 90 ppm/C, so its cause was found by sensitivity runs (design
notes 49): the mirror's threshold mismatch between branches (M2 and M3 against M1), a current-ratio
error that changes with temperature, far ahead of the PNP ratio and the R2 pair. The mirror was
sized down in mismatch (four times the area at the same W/L); the runs above are after it. The
untrimmed spread's 4 sigma is now inside the 4.5% budget at tt and 0.1% over it at ss_cold
(R12: an open design target; the trimmed rows hold with margin).

## The search against a ramp (`make offset-vs-ramp`)

benches/offset_ramp.sp measures one mismatch draw of pt_cmp twice in one ngspice run: first by
the search instrument (ten decisions after two bias clocks), then, after a reset that keeps the
draw, by a ramp that steps the same DAC up one LSB a clock from the span's bottom until the first
decision of 1. Same span (64 mV about 0.600 V), resolution (LSB 62.5 uV), source (the trim
string's mid-code resistance and 5 pF) and 50 kHz clock; the comparator is biased by the core as in
the offset bench. `make offset-vs-ramp` (`signoff sim signoff/peltrim.toml offset_ramp --corner tt
--samples 5 -j 5`, review/offset_vs_ramp.py): five draws at tt, pt_cmp extracted, the other blocks
schematic, final circuit; run 19:09 to 19:34 on 2026-12-25, 1520 s of wall clock for the make
target. CPU and wall time are ngspice's own rusage figures for each phase.

| draw | search mV (code) | ramp mV (code k1) | ramp - search | decisions search / ramp | CPU s search / ramp |
|---|---|---|---|---|---|
| 1 | -0.219 (508) | -0.219 (509) | 0 | 10 / 510 | 49.3 / 1423.0 |
| 2 | +0.344 (517) | +0.344 (518) | 0 | 10 / 519 | 51.5 / 1463.0 |
| 3 | -0.969 (496) | -0.969 (497) | 0 | 10 / 498 | 54.5 / 1407.4 |
| 4 | -1.344 (490) | -1.344 (491) | 0 | 10 / 492 | 48.3 / 1386.9 |
| 5 | +0.469 (519) | +0.469 (520) | 0 | 10 / 521 | 50.0 / 1467.4 |

Agreement: all five draws give the same threshold by both methods (the ramp's first code decided 1
is one above the search's final code, and both report that bin's centre); the bound was one
resolution step plus the ramp's own quantisation, 0.094 mV. Cost: the ramp took 50.8 times the
comparator decisions and 28.2 times the CPU time (28.2 times the wall time) of the search; the
ratio of times is below that of decisions because both phases share the settling of the core and
the two bias clocks. A first run of the same make target on the schematic comparator and the
first-cut amplifier (five draws at tt) also agreed in all five draws, with ratios 50.5 (decisions)
and 25.6 (CPU).

## Trimmed yield (`make yield`)

The model's figures (R19), from `make yield` on 2026-12-25 (final circuit; the offset samples on
the extracted comparator, the other blocks' samples on their schematics): the model bench's
parameter set at each corner (no mismatch), the blocks' sigmas from 30 samples a corner of
benches/model_blocks.sp and of the offset bench, and 10^5 parts a corner drawn by
model/trim_yield.py (numpy default_rng, seeds 7, 8, 9), each trimmed at 27 C by the emulated
search with its comparator offset and the .noise estimate (171 to 187 uVrms) frozen into its six
decisions. Printed to build/yield.txt.

| corner | untrimmed VREF | codes | trimmed error at 27 C, max (99.9th pct) | TC mean / sigma / max | TC above 40 / 90 ppm/C | yield 1.5% / 0.75% at 27 C | yield 0.75% over -40 to 125 C |
|---|---|---|---|---|---|---|---|
| tt | mean -0.39%, sigma 1.05% | 15 to 52 | 0.746% (0.589%) | 32.4 / 6.1 / 91.0 ppm/C | 11.6% / 1 in 10^5 | 100.000% / 100.000% | 80.7% |
| ss_cold | mean -0.27%, sigma 1.08% | 15 to 51 | 0.804% (0.585%) | 33.0 / 7.0 / 87.3 ppm/C | 15.3% / 0 | 100.000% / 99.997% | 79.6% |
| ff_hot | mean -0.47%, sigma 1.01% | 16 to 53 | 0.770% (0.605%) | 32.3 / 5.5 / 64.7 ppm/C | 9.7% / 0 | 100.000% / 99.997% | 79.6% |

Sigmas from the 30 samples at tt (relative unless a voltage): R1 0.168%, R2b 0.046%, R2a 0.042%,
R_base 0.078%, Ru 0.50% a unit (0.089% for a code's mean over about 32 units), Q1's and the bank's
saturation currents 0.32% and 0.16% (from VBE), M2 / M1 0.76%, M3 / M2 0.53% (at -40 and 125 C
they scale as (T0 / T)^0.78), amplifier offset 0.82 mV, comparator offset 0.91 mV with a mean of
-0.43 mV. Against the transistors' long Monte Carlo at tt (`make mc-long`, 100 samples, section
above), the model's untrimmed sigma is 1.05% against 1.08%, its TC mean and sigma 32.4 and 6.1
against 31.2 and 7.0 ppm/C, and 11.6% of parts above 40 ppm/C against 15 of 100. The model's 10^5
parts put one at tt above the 90 ppm/C of row 3 (91.0 ppm/C); the transistors' worst over 100 is
52.3 ppm/C. A trimmed error above 0.75% at 27 C needs a comparator offset beyond about 3.7 sigma
(the search leaves VREF within one LSB below VTST less the offset); over -40 to 125 C one part in
five leaves the 0.75% band somewhere in the range (the stretch accuracy is judged at 27 C only).
