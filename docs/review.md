# Peltrim: review runs

These are the records of the runs outside CI and of the runs that settled the design review's
findings. The findings themselves, each with its failing case, severity, fix and covering test, are
in "Peltrim: design review", and the cases of the second review of the plan in "Peltrim: second
review of the plan".

Figures of the first cut are from its schematic unless they say otherwise. Figures of the final
circuit simulate the extracted comparator (pt_cmp drawn by layout/pt_cmp.py, extracted by signoff
with capacitance only) and every other block as its schematic. Corners: tt is typical process at
1.80 V, 27 C; ss_cold slow process at 1.62 V, -40 C, high R and C; ff_hot fast process at 1.98 V,
125 C, low R and C. "signoff sim" runs are `signoff sim signoff/peltrim.toml BENCH --corner C
--samples 0` unless samples are named. "CI" is the sign-off run of `make test`, and the final
circuit's CI figures are from the fresh-clone run of 2026-12-25.

## Crossings of the ranges (`make crossings`)

Each block's shortest bench once at seven crossings (review/crossings.toml, which includes the
sign-off configuration and adds the corners; `make crossings`: `signoff sim review/crossings.toml
trim_dev cmp_dev`, then `startup start_dc loop psrr tc_ends offset trim`, `--corner ... --samples
0`), run 13:41 to 13:50 on 2026-12-26 on the fifth-stage circuit (commit 5e540dc: degenerated
mirror, curvature correction, the TC ladder on R3a, both insertions in the trim bench) with the
comparator extracted, the other blocks schematic, no mismatch, REVIEW_J=5. The run of 2026-12-25 on
the circuit before curvature correction (mirror of four W=16 L=8 units a branch) met its rows.
Corners: ss_cold_hv ss, 1.98 V, -40 C, R and C high;
ff_hot_lv ff, 1.62 V, 125 C, low; ff_cold_lv ff, 1.62 V, -40 C, R and C low (the start-up's worst,
R6); ss_rlow_cold and ss_rlow_hot ss, 1.62 V, R and C low, at -40 and 125 C; ff_rhigh_cold and
ff_rhigh_hot ff, 1.98 V, R and C high, at -40 and 125 C. Slow process at the low supply (least
headroom), fast at the high supply (most leakage), except where the crossing names the other end.
The trim bench trims at 27 C at every corner (its rows' at), inserts again at 100 C and reads VREF
at the corner's supply; it sweeps -40 to 125 C for TC, and tc_ends sweeps its own temperatures, so
the cold and hot crossings of one process and resistor corner give the same trim and tc_ends
figures.

| bench | result at the seven crossings | status |
|---|---|---|
| trim (main_corners <= 1.5%, tc2_nominal <= 15 ppm/C) | code 31 (ss) or 32 (ff); error 0.014 to 0.059% (worst ss_rlow); untrimmed -0.14% (ff_*_lv) to +0.10% (ss_cold_hv); single-trim TC 7.2 to 15.8 ppm/C; TC code 31 to 35, TC after both insertions 7.1 to 13.0 ppm/C (worst ff_rhigh), shift at 27 C at most 0.0002%, accuracy over temperature at most 0.20%; CMP_EN low after every done | met |
| psrr (>= 50 dB) | 68.1 (ff_rhigh_hot) to 80.1 dB | met |
| startup (<= 1%), codes 0 and 63 | worst 0.0011% (ff_rhigh_hot); the pull-down's gate <= 25 mV in the final state | met |
| start_dc (DC from a zero start) | running at all seven: VREF 0.5986 to 0.6007 V, VB - QE 42.2 to 42.3 mV at -40 C and 72.1 to 72.3 mV at 125 C; at ff_cold_lv (R6) 42.2 mV with the pull-down's gate at 0.75 mV | met |
| loop (PM >= 45 deg, GM >= 10 dB) | PM 76.4 deg worst (ff_hot_lv) to 84.0; GM 29.0 dB worst (ff_rhigh_cold) to 37.9; unity gain 35 (ff_rhigh_hot) to 98 kHz | met |
| tc_ends (codes 0 / 31 / 63, TC fuses blank) | worst 18.5 ppm/C at code 63 (ff_rhigh); 10.6 / 7.2 / 9.8 (ss_cold_hv), 11.3 / 14.2 / 16.9 (ff_*_lv), 12.2 / 8.2 / 8.6 (ss_rlow), 12.7 / 15.7 / 18.5 (ff_rhigh) | recorded |
| offset (extracted comparator, biased by the core) | code 511 or 512 (-0.03 / +0.03 mV) at all seven: the comparator decides at every crossing on the core's bias | met |
| trim_dev (stand-in current source) | at ff_rhigh_hot, where its current is within 2% of the core's (3.41 / 3.37 uA), the switch-leakage error at 125 C is -0.27 mV at code 0 and -0.30 mV at code 63: at the R8 budget (0.3 mV), above ff_hot's -0.21 / -0.23 mV, because the same junction leakage flows into a ~30% higher string resistance. Elsewhere the stand-in is off the core's current and its figures are the stand-in's (at ff_hot_lv its cascode leaves saturation and the run fails: measures t_up and t_m32 found nothing) | recorded; at budget |
| cmp_dev (stand-in bias, valid at the three corners only) | where the stand-in is within ~2% of the core (ss_rlow_cold, ff_rhigh_hot): gain 12.2 / 10.2, all decisions right, delay 9.9 / 4.3 ns at 1 mV, kickback 0.014 / 0.023 mV, EN-low current 0.08 / 9.4 nA. At ff_hot_lv the stand-in's 42% excess current (6.39 against 4.49 uA) puts the preamplifier's outputs at 0.98 V and two of four decisions go wrong: the stand-in's failure, not the comparator's (the core-biased offset bench decides there). Slowest decision 48 ns at ss_cold_hv, inside 200 ns | recorded |

No product block stopped working or missed a row at the crossings, so none became a row of
signoff/peltrim.toml. `make crossings` gates on the product benches and runs the dev benches
apart (their stand-ins hold only at the three corners).

## Long Monte Carlo (`make mc-long`)

`make mc-long`: the trim bench with 100 mismatch samples at tt and at ss_cold, the offset bench with
100 at ff_hot (`signoff sim signoff/peltrim.toml trim|offset --corner C --samples 100`, signoff's
default seed, comparator extracted, the other blocks schematic; review/mc_summary.py tabulates the
logs). The trim bench trims at 27 C and 1.80 V at the corner's process and resistors, reads VREF
there and sweeps -40 to 125 C for TC. Run from about 02:03 to 03:11 on 2026-12-26 on 7 cores, on the
fourth-stage circuit (commit 688cd83: degenerated mirror, curvature correction, Q1 two units); no
sample failed to run. The slope is (VREF(125 C) - VREF(-40 C)) / (165 K VREF(27 C)) of each sample,
read from the same logs.

| figure | tt, 100 samples | ss_cold, 100 samples |
|---|---|---|
| trimmed VREF error (main rows <= 1.5%, stretch 0.75%) | worst 0.426%, mean 0.151%, sigma 0.097%; 100 / 100 within 1.5% and within 0.75% | worst 0.456%, mean 0.125%, sigma 0.098%; 100 / 100 within 1.5% and within 0.75% |
| trimmed TC (<= 90 ppm/C; stretch 40 at tt) | worst 42.9, mean 15.1, sigma 7.2 ppm/C; 0 above 90, 1 above 40, 3 above 35 | worst 43.2, mean 14.9, sigma 7.5 ppm/C; 0 above 90, 1 above 40, 4 above 35 |
| trimmed slope | mean -0.7, sigma 14.0 ppm/C | mean +0.1, sigma 14.2 ppm/C |
| untrimmed VREF (R12) | mean -0.04%, sigma 1.90%, -4.15 to +4.78%; 4 sigma 7.6% | mean +0.10%, sigma 1.92%, -4.04 to +4.93%; 4 sigma 7.7% |
| codes found | 13 to 48 | 12 to 48 |
| without mismatch | code 32, TC 8.2 ppm/C | code 31, TC 7.3 ppm/C |

The worst sample is the same draw at both corners (sample 97: code 41 and 40, untrimmed -2.5%), so
the tail is the draw's own slope, not a corner effect. The stretch's share is 1 in 100 at each corner
(15 and 16 in 100 before the fourth stage). The untrimmed spread grew from 1.08% to 1.90% because the
curvature legs carry the amplifier's offset to the level (design notes 55); the trim's +-8% range
covers about 4 sigma.

Comparator offset at ff_hot, 100 samples (offset bench, the search instrument, pt_cmp extracted and
biased by the core): mean +0.07 mV, sigma 0.91 mV (row comparator_offset: sigma <= 2 mV; design
target 1.5 mV), -1.97 to +1.91 mV.

Third-stage circuit (mirror of four W=16 L=8 units a branch without degeneration, no curvature
correction; same bench and seed, run on 2026-12-25): trimmed TC worst 52.3 / 55.3 ppm/C at tt /
ss_cold, mean 31.2 / 32.1, sigma 7.0 / 8.1 ppm/C, 15 / 16 above 40; trimmed error worst 0.535 /
0.530%; untrimmed sigma 1.08 / 1.15%; offset at ff_hot mean -0.14 mV, sigma 0.95 mV. Before that,
with two W=16 L=4 units a branch (tt, 100 samples): trimmed TC worst 99.5 ppm/C, 31 above 40,
untrimmed sigma 1.65% (design notes 49).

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

The model's figures (R19, R24, R33), from `make yield` on 2026-12-26 on the fifth-stage circuit
(commit e99bce4: the TC ladder on R3a, the offset samples on the extracted comparator, the other
blocks' samples on their schematics), run with YIELD_J=6. The model bench's parameter set at each
corner (no mismatch), the blocks' sigmas from 30 samples a corner of benches/model_blocks.sp
(resistors, the three PNP groups as pairs of an offset and a V_T ln(T/T0) part from the samples'
VBE differences at -40, 27 and 125 C, the mirror's branches and Q3's copy biased from a copy of the
top cell's own VPG at each temperature, the amplifier's offset), the comparator's offset at 27 C
and at 100 C, 1.80 V, paired by sample (offset bench, 30 samples a corner), and 10^5 parts a corner
drawn by model/trim_yield.py. Each part is trimmed at 27 C, read in compare mode by the tester's
10-step search of VTST, and TC-trimmed at T2 = 100 C against V27 (1 + b) plus half a TC step (b
and the step the model's nominal tt part's: -280.3 ppm, 44.69 uV), with 15 votes a decision; the
.noise spectrum (325 to 331 uVrms) gives 107 uV frozen into a decision (flicker below the vote
window) and 313 uV a strobe that the votes average. Printed to build/yield.txt.

| corner | single trim: TC mean / sigma / max, above 40 ppm/C | both trims: TC mean, 99.9th pct, max | within 10 ppm/C, single / both | within 15 ppm/C, single / both | within 0.75% over -40 to 125 C, single / both | parts at a TC end code |
|---|---|---|---|---|---|---|
| tt | 16.2 / 7.7 / 82.9 ppm/C, 1.29% | 9.7, 19.1, 27.0 ppm/C | 20.6 / 62.1% | 55.2 / 98.2% | 99.461 / 99.974% | 10 of 10^5 (all at 0) |
| ss_cold | 16.0 / 8.0 / 84.6 ppm/C, 1.38% | 9.2, 18.9, 27.8 ppm/C | 25.0 / 70.8% | 56.8 / 98.8% | 99.535 / 99.974% | 21 (all at 0) |
| ff_hot | 19.0 / 7.1 / 78.9 ppm/C, 1.64% | 12.9, 22.2, 31.3 ppm/C | 0.5 / 2.2% | 34.0 / 87.2% | 98.786 / 99.928% | 7 (4 at 0, 3 at 63) |

Within 1.5% at 27 C: 100.000% at every corner; within 0.75% at 27 C: 99.998% at the worst corner
(ff_hot). The comparator's offset: sigma 0.82 / 0.83 / 0.82 mV at 27 C and 0.82 / 0.84 / 0.82 mV at
100 C, drift sigma 0.045 to 0.051 mV. The tester's V27 error sigma is 103 to 105 uV, most of it the
frozen noise. VREF(27 C) moves by more than 0.05% in 0.4 to 0.9% of parts (the model's; at most
0.024% over the 36 transistor samples of CI). b's spread from tt's: +1.28 ppm/C of slope at ss_cold,
-4.02 at ff_hot.

T2 study (the same draws, the offset's drift taken linear from its runs at 27 and 100 C, the noise
at 27 C's): within 10 / 15 ppm/C after both trims.

| T2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 85 C | 55.5 / 96.4% | 64.2 / 97.3% | 1.9 / 79.8% |
| 100 C | 62.1 / 98.2% | 70.8 / 98.8% | 2.2 / 87.2% |
| 110 C | 65.3 / 98.5% | 73.7 / 99.2% | 3.9 / 83.5% |
| 125 C | 68.4 / 98.5% | 76.8 / 99.4% | 5.9 / 68.5% |

The worst corner, ff_hot, is best at 100 C, so T2 stays there; tt and ss_cold would gain 3 to 6
points at 10 ppm/C at 125 C. ff_hot's nominal curve boxes at 11.7 ppm/C after its own TC trim
(transistors), so few of its parts reach 10 ppm/C. Noise is the largest loss at the other corners:
the earlier run of the same emulation without noise (provisional ladder) gave 81% within 10 ppm/C
at tt. The transistors (CI, 12 samples a corner, no noise): tc2 at most 12.29 / 11.93 / 14.94 ppm/C.

### Fourth stage

The model's figures (R19), from `make yield` on 2026-12-26 on the fourth-stage circuit (commit
34c138d's circuit, with benches/model_blocks.sp brought to the core's own sizes: R1 one L=152.1
unit, R2a and R2b ten L=112.8 units, Q1 two units and the bank sixteen, each mirror branch four
units on four res_high_po_0p69 L=180; the offset samples on the extracted comparator, the other
blocks' samples on their schematics): the model bench's parameter set at each corner (no
mismatch, curvature legs included), the blocks' sigmas from 30 samples a corner of that bench
(resistors, Q1 and the bank, the mirror's three branches at -40, 27 and 125 C, the amplifier's
offset) and of the offset bench, and 10^5 parts a corner drawn by model/trim_yield.py (numpy
default_rng, seeds 7, 8, 9), each trimmed at 27 C by the emulated search with its comparator offset
and the .noise estimate (325 to 331 uVrms) frozen into its six decisions. Printed to
build/yield.txt. Not in the model yet (R24, the fifth stage): Q3, its copy and the R3 legs'
mismatch, the PNPs' XTI mismatch (the kit ties it to IS), and the mirror biased from the top
cell's own VPG at each temperature rather than the stand-in's.

| corner | untrimmed VREF | codes | trimmed error at 27 C, max (99.9th pct) | TC mean / sigma / max | TC above 40 / 90 ppm/C | yield 1.5% / 0.75% at 27 C | yield 0.75% over -40 to 125 C |
|---|---|---|---|---|---|---|---|
| tt | mean -0.04%, sigma 1.71% | 4 to 63 (2 in 10^5 at an end) | 0.806% (0.591%) | 15.4 / 6.4 / 63.5 ppm/C | 0.43% / 0 | 100.000% / 99.997% | 99.836% |
| ss_cold | mean +0.10%, sigma 1.71% | 5 to 63 (1 in 10^5) | 0.731% (0.572%) | 15.5 / 7.0 / 69.7 ppm/C | 0.77% / 0 | 100.000% / 100.000% | 99.836% |
| ff_hot | mean -0.15%, sigma 1.70% | 5 to 63 (2 in 10^5) | 0.855% (0.607%) | 17.4 / 7.0 / 56.9 ppm/C | 0.84% / 0 | 100.000% / 99.992% | 99.608% |

Sigmas from the 30 samples at tt (relative unless a voltage): R1 0.139%, R2b 0.064%, R2a 0.045%,
R_base 0.077%, Ru 0.082% for a code's mean, Q1's and the bank's saturation currents 0.24% and
0.21% (from VBE), M2 / M1 0.26%, M3 / M2 0.30% (m_tc 0.80), amplifier offset 0.70 mV, comparator
offset 0.90 mV with a mean of -0.22 mV. Against the transistors' long Monte Carlo (section above)
the model's untrimmed sigma is 1.71% against 1.90%, its TC mean 15.4 against 15.1 ppm/C, its TC
sigma 6.4 against 7.2 ppm/C, and 0.43% of parts above 40 ppm/C against 1 of 100.

The same target on the same circuit with the block bench still at the third stage's sizes (R1 and
R2 units L=130.4, mirror units without source resistors, biased by the degenerated stand-in's VPG)
had given M2 / M1 0.32%, M3 / M2 0.33%, untrimmed sigma 1.70%, TC mean 16.4 / 16.9 / 18.0 ppm/C,
1.1 / 1.9 / 1.5% above 40 and 99.761 / 99.749 / 99.514% within 0.75% over temperature (design
notes). The curvature correction had moved the model's TC mean from 32.4 to 16.4 ppm/C.

Third-stage circuit (`make yield` of 2026-12-25): untrimmed sigma 1.05 / 1.08 / 1.01%, TC mean
32.4 / 33.0 / 32.3 ppm/C, 11.6 / 15.3 / 9.7% above 40, one part at tt above 90 ppm/C (91.0), yield
within 0.75% over -40 to 125 C 80.7 / 79.6 / 79.6%.

## Runs behind the findings

### Trim bench (R9, R11, R12, R14)

The trim bench trims at 27 C and 1.80 V at each corner's process and resistors and reads VREF at
the corner's supply. The figures under mismatch are from CI (12 samples a corner), the others from
runs without mismatch on the same views.

| figure | first cut, tt / ss_cold / ff_hot | third stage, tt / ss_cold / ff_hot | fourth stage (CI 2026-12-26), tt / ss_cold / ff_hot |
|---|---|---|---|
| tc_ppm without mismatch | 25.1 / 24.9 / 26.2 ppm/C | 23.6 / 23.6 / 25.1 ppm/C | 8.20 / 7.27 / 13.78 ppm/C |
| tc_ppm, worst of 12 samples a corner | 64.4 / 74.1 / 61.7 ppm/C | 49.0 / 52.5 / 45.8 ppm/C; 2 of 12 above the 40 ppm/C stretch at tt | 34.8 / 35.4 / 32.8 ppm/C; none above 40 |
| untrimmed VREF without mismatch (R12) | -0.47 / -0.33 / -0.57% | -0.40 / -0.28 / -0.48% | -0.04 / +0.10 / -0.14% |
| untrimmed VREF sigma over 12 samples a corner | 1.24 / 1.38 / 1.10% | 0.86 / 0.93 / 0.78% | 1.93 / 1.95 / 1.89% |
| codes found over 12 samples a corner | not recorded | 26 to 38 / 25 to 38 / 27 to 38 | 17 to 39 / 17 to 38 / 18 to 39 |
| trimmed VREF error, worst of 12 samples a corner | not recorded | 0.53 / 0.53 / 0.34% | 0.28 / 0.27 / 0.27% |
| preamplifier common mode and gain at the first strobe (R14) | ~0.35 V, ~6 | 0.682 / 0.677 / 0.687 V, 11.4 / 11.5 / 11.3 | 0.693 / 0.688 / 0.698 V, 11.5 / 11.6 / 11.4 |

Over 100 samples (Long Monte Carlo above) the fourth stage's trimmed TC is at most 42.9 / 43.2
ppm/C at tt / ss_cold, 1 of 100 misses the stretch at tt (15 in the third stage), the trimmed
error is at most 0.43 / 0.46%, and the untrimmed sigma is 1.90 / 1.92% (1.08 / 1.15% in the third
stage), so its 4 sigma of 7.6% misses the budget's 4.5% (signoff/pending). The preamplifier's
figures at each corner's own supply and temperature come from the offset bench (R25): common mode
0.698 / 0.686 / 0.705 V, gain 11.6 / 12.6 / 10.0, means of 30 samples a corner in CI.

### The search with VTST moved (`make r1`, R1)

benches/trim_r1.sp at tt, first cut: with VTST at VREF(8.5) and VREF(56.5) of the nominal design
the search found codes 10 and 58, with VREF at the code 0.38 and 0.73 mV below VTST. Each is the
largest code with VREF <= VTST, within one LSB. The untrimmed VREF sits 0.47% low, hence 10 and 58
rather than 8 and 56. Rerun on the fifth-stage circuit (commit 5e540dc, the deck's ns = 0 of
design notes 84; `make r1`, 2026-12-26): codes 8 and 56, VREF at the code 0.98 and 1.01 mV below
VTST, the untrimmed VREF now close enough to the design's centre that each search ends at k.

tests/test_trim_ctrl.py checks six strobes, each rising at a falling clock edge and falling at the
next rising edge, and finds codes 0, 1, 15, 31, 32, 48, 62 and 63 exactly against a behavioural
comparator. It also checks that rst_n clears trim_active, after which TRIM equals otp_code
(combinational in rtl/pt_trim_ctrl.sv), and that start held high 40 clocks after done keeps the
code (R7).

### Search instrument tests (R5)

tests/test_search.py: the N = 12 instrument in d_cosim finds codes 1012, 2275 and 3025 for
thresholds of -505.7, 111.2 and 477.3 mV, with errors of +0.085, -0.116 and -0.005 mV, within
LSB/2 = 0.244 mV. The N = 11 build misses LSB/2 on all three (0.329, 0.360 and 0.249 mV). A
missing comparator input and a garbled setting each fail with an error.

### TC at the code ends (`make tc-ends`, R3, R8)

The string alone (hand run at tt) gives R_tap a TC of +500.8 / +495.0 / +489.9 ppm/K at codes 0 /
31 / 63. The whole circuit (benches/tc_ends.sp), TC at codes 0 / 31 / 63:

| corner | first cut | before curvature correction | fifth stage, TC code 32 |
|---|---|---|---|
| tt | 22.9 / 25.0 / 28.4 ppm/C | 25.5 / 23.4 / 26.4 ppm/C | 10.8 / 8.0 / 10.7 ppm/C |
| ff_hot | 23.6 / 25.9 / 29.4 ppm/C | 26.1 / 24.9 / 27.9 ppm/C | 10.7 / 13.5 / 16.3 ppm/C |
| ff, 1.62 V, 125 C | 24.0 / not recorded / 29.3 ppm/C | 25.9 / 25.2 / 28.2 ppm/C | 11.3 / 14.2 / 16.9 ppm/C |

The fifth-stage column is `make tc-ends` on commit 5e540dc (2026-12-26), the TC fuses blank (code
32), so it is the single trim's box TC at each magnitude code; between the fourth stage and this
run the deck stopped at parsing (design notes 84). VREF at 125 C is 0.5515 / 0.6466 V at codes 0 /
63 at tt and 0.5505 / 0.6453 V at ff_hot.

### Switch leakage (R8)

The pt_trim dev bench at ff_hot, against ideal switches, reads -0.21 mV at code 0 and -0.23 mV at
code 63 (budget 0.3 mV). At the crossing ff, 1.98 V, high R, 125 C the error reaches -0.30 mV at
code 63 (Crossings of the ranges above).

### Amplifier across its input common mode (`make r10`, R10, R16)

benches/amp_cm.sp sweeps the input common mode from 0.45 to 0.90 V. The amplifier regulates over
the whole sweep at ss_cold and ff_hot. In the first cut the offset was -0.04 / -0.10 mV at 0.51 /
0.81 V at ss_cold and -0.14 / -0.20 mV at ff_hot, and the voltage across the pair was 0.45 / 0.18 V
at ss_cold and 1.01 / 0.74 V at ff_hot, so the 0.25 V asked for was missed at VBE = 0.81 V,
1.62 V, -40 C (design notes 36). With the self-cascoded pair it is 0.565 / 0.295 V at ss_cold and
1.183 / 0.912 V at ff_hot, at least 0.294 V over 30 samples, and the amplifier's offset sigma is
0.69 mV over 30 samples (design notes 46).

### Comparator offset and noise (R11, R15)

The offset bench (benches/offset.sp) runs the search instrument on pt_cmp biased by the core. The
DAC reaches INP through eight res_high_po_1p41 units (146 kohm, R_base + 31.5 Ru at tt) with the
5 pF gate load of benches/include/vref_load.spice, at the trim clock (50 kHz).

- First cut, 1 kohm source: sigma 1.46 / 0.88 / 1.53 mV at tt / ss_cold / ff_hot.
- Without mismatch: -0.03 mV at tt (schematic), +0.031 / +0.031 / -0.031 mV (extracted).
- Final circuit (CI): sigma 0.91 / 0.91 / 0.93 mV and mean -0.43 / -0.42 / -0.45 mV over 30
  samples a corner. Over 100 samples at ff_hot (Long Monte Carlo) sigma 0.95 mV and mean
  -0.14 mV. Both are inside the 1.5 mV design target and the row's 2 mV.

The noise bench's estimate is 180 uVrms from 10 Hz to 100 kHz at tt (.noise, final circuit). The
noise frozen into the code is counted by the model's yield.

### Start-up (R6, R7)

The start-up releases on the PTAT voltage across R1 (cells/pt_start.spice), with a sink on VB while
engaged and the amplifier's release clamp. Three false states were found and fixed: the
half-current state at -40 C (trim bench TC sweep, design notes 10), a zero state in one mismatch
sample (design notes 35) and a zero-current DC state (design notes 38). The startup benches run
with the trim logic present and the fused code at 0 and at 63.

| run | first cut | final circuit |
|---|---|---|
| startup, startup_slow, settle error without mismatch | <= 0.0005% at three corners (CI) | <= 0.00034% (CI) |
| startup_mismatch, 12 samples at ss_cold, codes 0 and 63 (24 values) | <= 0.00025% (CI) | <= 0.00035% (CI) |
| `make start-dc` (benches/start_dc.sp, DC from a zero start, 30 samples a corner) | running in 90 of 90 (an earlier run) | running in 90 of 90; VB - QE 52.2 to 55.5 / 39.9 to 43.4 / 70.2 to 73.4 mV at tt / ss_cold / ff_hot; the pull-down's gate at most 21 mV |

At the crossing ff, 1.62 V, low R and C, -40 C (ff_cold_lv, `make crossings`) start_dc is running
with VB - QE at 42.2 mV and the pull-down's gate at 0.7 mV, and startup reads 0.0002%.

### Supply rejection and loop (R2, R16)

pt_amp's pair is a self-cascode (sixteen W=25 L=0.9 natives in series under four W=50 L=0.9 a
side, load W=32 L=16).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr at 1 kHz, first cut | 58.9 dB | 51.6 dB | 60.6 dB |
| psrr at 1 kHz, self-cascoded pair (comparator extracted) | 70.5 dB | 65.1 dB | 72.7 dB |
| psrr at 10 Hz, self-cascoded pair (comparator extracted) | 93.6 dB | 80.6 dB | 75.5 dB |
| psrr at 1 kHz, third stage (after design notes 49) | 70.6 dB | 65.3 dB | 73.4 dB |
| loop phase margin, comparator off / on, first cut | 71.2 / 70.7 deg | 78.4 / 78.0 deg | 67.3 / 66.8 deg |
| loop phase margin, comparator off / on, third stage (CI) | 64.3 / 62.3 deg | 73.5 / 71.7 deg | 57.6 / 55.6 deg |
| loop gain margin, comparator off, third stage | 19.2 dB | 14.8 dB | 23.6 dB |
| psrr at 1 kHz, fourth stage (CI 2026-12-26) | 73.2 dB | 64.6 dB | 69.1 dB |
| psrr at 1 kHz with 1 pF of the load on VDD (psrr_vdd), fourth stage | 58.1 dB (schematic) | 55.4 dB (CI) | 60.0 dB (schematic) |
| loop phase margin, comparator off / on, fourth stage (CI) | 79.9 / 79.6 deg | 83.6 / 83.4 deg | 76.9 / 76.6 deg |
| loop gain margin, comparator off, fourth stage (CI) | 32.7 dB | 29.1 dB | 37.0 dB |
| loop unity gain, fourth stage (CI) | 62 kHz | 65 kHz | 53 kHz |

`make psrr-mc` (30 samples at ss_cold): worst 63.3 dB, mean 64.7 dB, sigma 0.66 dB. The first cut
read 40.1 to 63.8 dB there, under the locked 50 dB, which the nominal row did not see, so it is now
a row of its own (psrr_1k_mismatch, 30 samples at ss_cold). Enabling the comparator moves VPG by
tens of mV (design notes 34), and the trim searches are correct at all three corners. In the
fourth stage psrr_1k_mismatch reads 58.4 dB worst of 30 samples in CI (the degenerated mirror's
lower loop gain, design notes 60).

### Comparator bias, logic cells and stand-ins (R14, R17, R21)

pt_cmp's tail is four core mirror units W=16 L=8, one core branch (cells/pt_cmp.spice). The first
repair used two W=16 L=4 units when those were the core's, and the tail followed the core's unit
when it grew (design notes 49). The stand-in of benches/dev/cmp_dev.sp, benches/dev/cmp_os_dev.sp
and benches/cmp_decide.sp is as many diode units as the tail at one core branch's current.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmp_dev, stand-in / core VPG | 1.189 / 1.188 V | 0.831 / 0.829 V | 1.591 / 1.591 V |
| cmp_dev, stand-in / core current | 4.09 / 4.09 uA | 3.72 / 3.71 uA | 4.47 / 4.47 uA |
| cmp_decide, stand-in VPG and current | 1.189 V, 4.09 uA | 0.831 V, 3.72 uA | 1.591 V, 4.47 uA |
| cmp_decide, preamplifier common mode | 0.674 V | 0.647 V | 0.689 V |
| cmp_decide, preamplifier gain | 11.3 | 12.0 | 10.0 |
| cmp_decide, decision at 0.5 mV (row: at most 200 ns) | 6.2 ns | 11.4 ns | 4.8 ns |
| EN-low current, cmp_dev (schematic) | 0.08 nA | 0.06 nA | 9.2 nA |
| EN-low current, cmp_decide (extracted) | 0.105 nA | 0.078 nA | 9.30 nA |

cmp_dev runs with the comparator extracted (`signoff sim ... cmp_dev --samples 0`), and cmp_decide
on the extraction in `signoff run signoff/pt_cmp.toml`. The schematic's decisions at +-0.3 mV and
+-1 mV are right at all three corners (cmp_dev, checked again before drawing). The extracted SA /
SB wiring is 9.27 / 8.79 fF.

The logic of cells/pt_cmp.spice is kit cells: ENB inv_1, clock gating nand2_1 + inv_2, SA and SB
each into one inv_1 (equal loads), SR latch nand2_1 + nand3_1, OUT nand2_1 + inv_2, and
tapvpwrvgnd_1, placed as the kit's own cells in layout/pt_cmp.py. `signoff run
signoff/pt_cmp.toml`: LVS match, zero DRC errors (Magic full rules, KLayout deck), SIGNOFF PASS.

### Model bench (R4, R18)

The model's bench (model/model_bench.py, bench model) trims the whole circuit at 27 C and evaluates
the model at the code the transistors found, against their VREF at the corner's supply and
temperature (vref_err_pct, the figure of model_agreement). The figures are from CI, and R_base / Ru
from the bench's unit runs at each corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_agreement | 0.016% | 0.015% | 0.068% |
| code_diff (the model's own search minus the transistors' code) | 0 | 0 | 0 |
| untrimmed_err_pct | +0.016% | +0.014% | +0.015% |
| tc_err_ppm | +4.0 | +2.7 | +4.4 |
| fault q2_seven_units: model_agreement | 3.07% | 2.38% | 4.05% |
| fault q2_seven_units: code_diff | -12 | -12 | -13 |
| R_base / Ru from the model's unit runs | 362.21 | 360.71 (-0.41%) | 362.96 (+0.21%) |

The planted fault q2_seven_units (tests/faults/q2_seven_units.patch) wires the Q2 bank as seven
units, aimed at the untrimmed VREF, while the model keeps its own N = 8. It moves the transistors'
code from 33 to 45 and fails model_agreement against the 0.5% limit. In a patched copy at tt
(signoff sim, with the model's first branch equation) it read 3.04%, code_diff -12,
untrimmed_err_pct +3.04% and tc_err_ppm -75.9. In CI the untrimmed error is +3.07% and tc_err_ppm
-76 to -78.

The model's constants (model/peltrim_model.py) are counts and geometries: N = 8, one R1 and ten R2
units of res_high_po_1p41 L=130.4, eight R_base units L=71.78, Ru one res_high_po_5p73 L=5.27, and
four mirror units a branch. At each corner the model bench runs one unit of each resistor geometry
and the 5p73 unit at twice its length, so that each width's head and body separate, each a
quadratic in temperature. Q1 and the eight-unit bank run at V_T ln 8 / R1 through a kit R1 unit.
The amplifier is held at the core's VA and VPG for its offset. At tt:

- 1p41 head tc1 +103 ppm/K, body +507 ppm/K.
- V_BE0 0.6946 V, V_G0 1.1006 V, eta 6.12, fit residual 0.03 mV, dVBE 1.0126 V_T ln 8.
- amplifier offset -0.012 mV.

tests/test_model.py::test_base_over_ru_is_362_2_at_tt_27c runs the kit's units at tt, 27 C in
ngspice, asserts 362.2 +- 0.2 and checks that the ratio moves over temperature.

### Logic bench (R20)

benches/logic/run_logic.py calls the model itself for VREF(k) of five parameter sets typed into
tests/cases/logic/: tt, slow with high resistors, fast with low resistors, and untrimmed at -8% and
+8% by the amplifier's offset. It draws comparator offsets (sigma 2 mV) and noise with fixed seeds,
takes each expected code from the model's own search with the same offset and noise, and writes its
tables into its own run folder. On the fresh clone of CI logic_bench reads 0 failures in 237,935
checks over 1,115 cases, and the fault logic_decision_inverted
(tests/faults/logic_decision_inverted.patch, the decision's sense inverted) is caught with 28,893
failed checks. The reset test (benches/logic/run_reset.py, tb_reset.sv) reads 0 unknown output
bits in 262 samples.

### CI time (R13)

| run | figures |
|---|---|
| first cut, one run each at tt (signoff sim) | trim 38 s, offset 18 s, loop 4 s, psrr 1 s, noise 1 s, iq 4 s, startup 6 s, startup_slow 17 s; `make test` 715 s |
| third stage, `bash .ci/run` on a fresh clone with an empty HOME (2026-12-25) | pytest 1.6 s, signoff/peltrim.toml's spec check 1008 s and fault 64 s, signoff/pt_cmp.toml about 12 s; `make test` 1113 s on 8 cores (1134 s one commit earlier), inside the 30 minutes |
| fourth stage, `bash .ci/run` on a fresh clone with an empty HOME (2026-12-26, commit 5f0b140) | pytest 5.6 s, signoff/peltrim.toml's spec check 1165 s and faults 103 s, signoff/pt_cmp.toml about 10 s; `make test` 1314 s on 8 cores, inside the 30 minutes |
| fourth stage, the same on commit 34c138d (documents only since 5f0b140; 2026-12-26) | pytest 7.6 s, signoff/peltrim.toml's spec check 1342 s and faults 158 s, signoff/pt_cmp.toml about 16 s; `make test` 1564 s on 8 cores of another machine, inside the 30 minutes; every figure as on 5f0b140 |
| fifth stage, `bash .ci/run` on a fresh clone with an empty HOME (2026-12-26, commit e99bce4) | pytest 17.7 s, signoff/peltrim.toml's spec check 631 s and faults 50 s; `.ci/run` 752 s wall on 8 cores, 4,796 s user and 81 s system CPU; on two cores (`taskset -c 0,1`) 2,173 s wall, spec check 2,034 s, faults 77 s; per-bench cost against the fourth stage 0.42 (offset bench 0.16), design notes 62 to 69 |
| fifth stage, the same on commit 22ac9d7 (documents and one unused measure since e99bce4; 2026-12-26) | pytest 15.8 s, signoff/peltrim.toml's spec check 618 s and faults 70 s; `.ci/run` 750 s wall on 8 cores, 4,768 s user and 77 s system CPU; every figure as on e99bce4 |
| fifth stage, the same on commit eaf21e4 (logic outputs' zero start in the shared logic set-up, two review decks mended, documents; 2026-12-26) | pytest 9.6 s, signoff/peltrim.toml's spec check 546 s and faults 35 s; `.ci/run` 629 s wall on 8 cores, 4,112 s user and 77 s system CPU; the figures read against README's and signoff/pending's were equal |
