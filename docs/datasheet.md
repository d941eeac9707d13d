# Peltrim datasheet

Peltrim is a trimmed 0.600 V current-mode (Banba) bandgap reference for a power-management chip on
SKY130. It drives the buck and LDO error amplifiers, unbuffered, into 5 pF of gate load, from 1.62
to 1.98 V and -40 to 125 C. A 6-bit trim network spans 8% either way in 0.254% steps; at its 27 C
trim temperature an on-chip successive-approximation loop (a StrongARM trim comparator and the
trim logic pt_trim_ctrl) finds the code against the tester's reference pin in eight clocks of
50 kHz, then powers the comparator down. The code is fused and selected at every later power-up.

The core's curvature is corrected by a third PNP group (Q3, seven units) on a cascoded copy of the
core current at the current density of Q1 at 27 C. Its VBE difference to Q1, close to V_T ln(T/T0),
reaches both branches through R3a and R3b, which leaves a bow of 7 to 14 ppm/C without mismatch
(box method, -40 to 125 C). The mirror's units are source-degenerated with poly resistors so that
their threshold mismatch moves the trimmed slope less.

A single trim leaves each part its own slope, 10 to 14 ppm/C sigma under the kit's mismatch. An
optional second insertion at T2 = 100 C sets that slope with a 6-bit TC code, which scales the
conductance of R3a alone. The tester reads VREF at 27 C through the same comparator in compare mode,
and at T2 the TC search aims at that reading times the nominal part's ratio, so the comparator's
offset cancels between the two insertions. The TC code moves the slope by -63 to +61 ppm/C from
mid-scale in steps of 1.95 to 2.02 ppm/C (tc_range at three corners). A blank part sits at mid-scale
and behaves as a single-trim part.

This sheet gives what was run, on which view: **schematic** (every block its hand-written SPICE),
**extracted** (the trim comparator's core pt_cmp extracted from its layout, capacitance only; the
other blocks are not drawn and run as their schematics) and **model** (model/peltrim_model.py,
fitted at each corner to block runs made in the same sign-off run). Every figure names its run.

## Pins

| Pin | Block | Direction | Function |
|---|---|---|---|
| VDD, VSS | peltrim | supply | 1.62 to 1.98 V; supply current 24.5 uA at tt with the comparator off |
| VREF | peltrim | output | 0.600 V after trim; for MOS gate loads (5 pF), no DC load |
| VTST | peltrim | input | the tester's forced level during trim, into the comparator's input gate (no DC current) |
| clk | pt_trim_ctrl | input | 50 kHz trim clock from the chip |
| rst_n | pt_trim_ctrl | input | power-on reset, asynchronous, active low: TRIM and TC follow the fuses after it |
| start | pt_trim_ctrl | input | the tester's start level (asynchronous; synchronised by two flops, acted on at its rising edge) |
| mode[1:0] | pt_trim_ctrl | input | 0 magnitude search, 1 compare, 2 TC search, 3 idle; sampled at the start edge |
| votes[1:0] | pt_trim_ctrl | input | strobes a decision: 1, 3, 7 or 15, majority; sampled at the start edge |
| otp_code[5:0] | pt_trim_ctrl | input | the fused trim code |
| otp_tc[5:0] | pt_trim_ctrl | input | the fused TC code, stored as s ^ 100000 so that a blank part reads 32 |
| done | pt_trim_ctrl | output | the search or compare mode has ended; CMP_EN is low |
| trim_active | pt_trim_ctrl | output | TRIM follows the magnitude search (1) or otp_code (0) |
| tc_active | pt_trim_ctrl | output | TC follows the TC search (1) or otp_tc ^ 100000 (0) |
| decision, valid | pt_trim_ctrl | output | modes 1 and 2: a window's majority decision (1: VREF above VTST), valid high for one clock with each |
| TRIM[5:0], TC[5:0], CMP_EN, CMP_CLK, CMP_OUT | between the blocks | internal | trim code to pt_trim, TC code to pt_core; comparator enable, strobe and decision |

## Codes and muxes

| Signal | Value |
|---|---|
| TRIM | sar_code while trim_active is set and the held mode is 0, else otp_code |
| TC | sar_tc while tc_active is set, else otp_tc ^ 100000 |
| CMP_EN | high from a start to done in modes 0, 1 and 2; low after done in every mode and after reset |
| sar_code, trim_active | loaded by a mode-0 start only; held after done until reset |
| sar_tc, tc_active | loaded by a mode-2 start only; held after done until reset |

## Trim and fuse

Insertion 1 at 27 C, VDD 1.80 V (the product's default flow):

1. Power up; hold rst_n low until VDD is up, then release it. TRIM = otp_code (all zeros on a blank
   part: VREF is then 8% low until fused) and TC = 32.
2. Set mode 0 and votes 0. Force VTST = 0.6008 V (0.600 V + 1/2 LSB). Raise start (it must have
   been low for two clocks since reset).
3. Two clocks bias the comparator, then six compare periods set bits 5 to 0: in each, VREF settles
   for the first half period and the comparator decides on the strobe in the second. done rises
   eight clocks (160 us) after the start edge; CMP_EN is then low and TRIM holds the code, which is
   the largest code with VREF at or below VTST.
4. Fuse TRIM[5:0] into otp_code. A start held high after done does nothing; lower it and raise it
   again to search again.

Still at 27 C, 1.80 V, the tester reads the part's VREF through the comparator:

5. Pulse rst_n (TRIM = otp_code = M from now on). Set mode 1 and raise start. After the two bias
   clocks the logic gives one decision every two periods (a settling period, then the strobe),
   each with valid. Run the tester's successive approximation on VTST over 0.592 to 0.608 V in 10
   steps of 15.6 uV, stepping at each valid and reading decision inverted (VTST is on INN):
   V27 = VTST's final step + 7.8 uV is VREF(27 C) plus the comparator's offset. Lower start: done
   follows and CMP_EN falls.

Insertion 2 at T2 = 100 C, VDD 1.80 V:

6. Pulse rst_n. Force VTST = V27 (1 + b + h/2) with the datasheet constants b = -260 ppm (VREF(T2)
   / VREF(27 C) - 1 of the nominal part) and h = 149 ppm (VREF(T2) a TC code, over VREF(27 C)).
   Set mode 2 and raise start. After the two bias clocks each TC bit takes one window; a decision
   of 1 clears the bit. done rises fourteen clocks (280 us) after the start edge with votes 0.
7. Fuse the found TC code s as s ^ 100000 into otp_tc.

At every later power-up rst_n clears trim_active and tc_active, and TRIM = otp_code and TC =
otp_tc ^ 100000, combinationally: the fused codes reach the switches with the supply, with no load
event. With votes V a decision takes V strobes (a window of V + 1 periods in modes 1 and 2). The
transistor runs use one strobe a decision, since a transient has no noise; the votes average the
white part of VREF's noise and leave its flicker below the window (logic bench, and `make yield`
with the noise frozen into the decisions). b's spread over the corners is the nominal parts' own:
-260 / -175 / -543 ppm at tt / ss_cold / ff_hot (model bench, transistors), 1.2 and 3.9 ppm/C of
slope from tt's over the 73 K to T2.

## Specification table

Each row of the specification, at its corners (tt: typical, 1.80 V, 27 C; ss_cold: slow, 1.62 V,
-40 C, high R and C; ff_hot: fast, 1.98 V, 125 C, low R and C), worst figure and where it was
found. **Extracted**: the sign-off run of `make test` (signoff run signoff/peltrim.toml) in the
CI run named below. **Schematic**: `make datasheet-runs` (signoff sim of the same benches with
--schematic; the rows' own samples, which are other draws than the extraction's, as the extracted
comparator has other devices). **Model**: the model bench's figures in the extracted run
(no mismatch), and `make yield` for the rows under mismatch (10^5 parts a corner; the model's,
from the block runs of that target). The status column is signoff's, from the extracted run; a
"met on the schematic" there means the run had blocks without a layout.

Runs: **extracted** column and status from `bash .ci/run` on a fresh clone with an empty HOME,
2026-12-26, commit e99bce4 (signoff/peltrim.toml SIGNOFF PASS, 36 of 36 rows, four faults caught;
`.ci/run` 752 s). **Schematic** column from `make datasheet-runs` on 2026-12-26 on the same
circuit and benches. **Model** column from the model bench's lines in the extracted run, and from
`make yield` of 2026-12-26 on the same circuit. The logic's and the flow's rows do not depend on
the analog view: both runs give the same figures, which signoff labels tt though no analog corner
bears on them.

<!-- table: generated by docs/datasheet_table.py (make datasheet); do not edit by hand -->

| Row | Limit | Unit | Schematic (worst, where) | Extracted (worst, where) | Model | CI status |
|---|---|---|---|---|---|---|
| main_tt: trimmed VREF error at 27 C, whole circuit with trim logic, typical | at most 1.5 | % | 0.089267 (tt temp=27) | 0.089117 (tt temp=27) | 0.091 (code 32) | met on the schematic |
| main_corners: trimmed VREF error at 27 C, whole circuit with trim logic, every corner | at most 1.5 | % | 0.089267 (tt temp=27) | 0.089117 (tt temp=27) | 0.091 / 0.029 / 0.013 | met on the schematic |
| trimmed_accuracy: trimmed VREF within 1.5% of 0.600 V at 27 C, with the trim logic, at every corner and mismatch sample | at most 1.5 | % | 0.47675 (tt temp=27 sample 2) | 0.39133 (ff_hot temp=27 sample 12) | max 0.890 over 3 x 10^5 parts; yield at 1.5%: 100.000%, at 0.75%: 99.998% (worst corner ff_hot) | met on the schematic |
| trimmed_accuracy_stretch: stretch: trimmed VREF within 0.75% | at most 0.75 | % | 0.47675 (tt temp=27 sample 2) | 0.39133 (ff_hot temp=27 sample 12) | max 0.890 over 3 x 10^5 parts; yield at 1.5%: 100.000%, at 0.75%: 99.998% (worst corner ff_hot) | met on the schematic (stretch) |
| comparator_offset: comparator input offset sigma before trim, by the successive-approximation search | at most 2 | mV | 0.84711 (ff_hot, sigma of 30 samples) | 0.83264 (ff_hot, sigma of 30 samples) |  | met on the schematic |
| trimmed_tc: trimmed temperature coefficient, box method over -40 to 125 C, under mismatch | at most 90 | ppm/C | 34.154 (ss_cold temp=27 sample 12) | 34.292 (ss_cold temp=27 sample 12) | max 84.7 over 3 x 10^5 parts | met on the schematic |
| trimmed_tc_stretch: stretch: trimmed temperature coefficient at typical | at most 40 | ppm/C | 32.862 (tt temp=27 sample 12) | 33.002 (tt temp=27 sample 12) | tt: 1.3% of 10^5 parts above 40, max 82.9 | met on the schematic (stretch) |
| psrr_1k: supply rejection at 1 kHz into the 5 pF gate load | at least 50 | dB | 64.561 (ss_cold) | 64.332 (ss_cold) |  | met on the schematic |
| startup: VREF within 1% of its final value 50 us after a 10 us supply ramp | at most 1 | % | 0.0002487 (ss_cold) | 0.00072814 (ff_hot) |  | met on the schematic |
| startup_mismatch: start-up under mismatch at the cold, low-supply corner, where the core's restoring signal is weakest | at most 1 | % | 0.00032303 (ss_cold sample 10) | 0.00035513 (ss_cold sample 10) |  | met on the schematic |
| startup_slow_ramp: start-up: VREF within 1% of its final value 50 us after a 1 ms supply ramp | at most 1 | % | 3.8853e-05 (tt) | 0.00018347 (tt) |  | met on the schematic |
| supply_current: supply current with the comparator powered down, from a transient | at most 30 | uA | 24.488 (tt) | 24.488 (tt) |  | met on the schematic |
| model_agreement: the Python model, at the trim code that the transistors found at 27 C, against their trimmed VREF at the corner's supply and temperature | at most 0.5 | % | 0.0051 (ff_hot) | 0.0051 (ff_hot) | 0.001 / 0.000 / 0.005 (tt / ss_cold / ff_hot) | met on the schematic |
| loop_phase_margin: phase margin of the core's loop, broken at the error amplifier's output, comparator off and on | at least 45 | deg | 76.564 (ff_hot) | 76.551 (ff_hot) |  | met on the schematic |
| loop_gain_margin: gain margin of the core's loop, comparator off and on | at least 10 | dB | 28.927 (ss_cold) | 28.954 (ss_cold) |  | met on the schematic |
| output_noise: output noise 10 Hz to 100 kHz, an estimate from .noise | no limit | uVrms | 330.74 (tt) | 330.64 (tt) | 331 / 325 / 331 (its .noise input, at 27 C) | measured on the schematic (stretch) |
| logic_bench: failures of the trim logic's self-checking bench against the model | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| logic_reset: outputs unknown after reset, in Icarus | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| flow_violations: detailed-routing violations after the stock OpenROAD flow | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| flow_derate: timing derate applied in the flow's sign-off timing | at least 5 | % | 5 (tt) | 5 (tt) |  | met |
| flow_setup_slow: worst setup slack at the slow corner with a 5% derate | at least 0 | ns | 94.541 (tt) | 94.541 (tt) |  | met |
| flow_hold_slow: worst hold slack at the slow corner with a 5% derate | at least 0 | ns | 0.5755 (tt) | 0.5755 (tt) |  | met |
| flow_setup_fast: worst setup slack at the fast corner with a 5% derate | at least 0 | ns | 98.215 (tt) | 98.215 (tt) |  | met |
| flow_hold_fast: worst hold slack at the fast corner with a 5% derate | at least 0 | ns | 0.1174 (tt) | 0.1174 (tt) |  | met |
| q3_density: \|VBE1 - VBE3\| at 27 C after the trim, without mismatch, every corner | at most 0.5 | mV | 0.032168 (ff_hot temp=27) | 0.032168 (ff_hot temp=27) |  | met on the schematic |
| tc2: box TC over -40 to 125 C after both insertions (TC code found at T2 = 100 C), under mismatch; design target 10 at tt and ss_cold, 12 at ff_hot | at most 15 | ppm/C | 14.862 (ff_hot temp=27 sample 12) | 14.945 (ff_hot temp=27 sample 12) | within 15 ppm/C: 98.2 / 98.8 / 87.2%, within 10: 62.1 / 70.8 / 2.2% of 10^5 parts (tt / ss_cold / ff_hot, noise frozen in) | met on the schematic |
| tc2_nominal: box TC after both insertions, without mismatch | at most 15 | ppm/C | 11.727 (ff_hot temp=27) | 11.727 (ff_hot temp=27) | 8.3 / 7.4 / 13.8 (single trim, TC code 32) | met on the schematic |
| shift27: VREF at 27 C moved by the TC trim (after against before), under mismatch | at least -0.05, at most 0.05 | % | 0.024132 (ss_cold temp=27 sample 12) | 0.023989 (ss_cold temp=27 sample 12) | beyond 0.05%: 0.70 / 0.91 / 0.43% of 10^5 parts | met on the schematic |
| acc_temp: worst \|VREF - 0.600 V\| over -40 to 125 C at the corner's supply after both insertions, under mismatch | at most 0.75 | % | 0.49962 (ss_cold temp=27 sample 1) | 0.58935 (ff_hot temp=27 sample 12) | within 0.75%: 99.97 / 99.97 / 99.93% of 10^5 parts | met on the schematic |
| tc_code_inside: the TC code found at T2 stays off both end codes (distance from the nearer end) | at least 1 |  | 18 (ss_cold temp=27 sample 12) | 18 (ss_cold temp=27 sample 12) | at an end code: 10 / 21 / 7 of 10^5 parts | met on the schematic |
| cmp_off_after_done: insertions whose done left CMP_EN high (magnitude search, compare mode, TC search), read in the trim deck | at most 0 |  | 0 (tt temp=27) | 0 (tt temp=27) |  | met on the schematic |
| psrr_1k_mismatch: supply rejection at 1 kHz into the 5 pF gate load, over 30 mismatch samples at ss_cold | at least 50 | dB | 60.168 (ss_cold sample 2) | 60.096 (ss_cold sample 2) |  | met on the schematic |
| psrr_vdd: supply rejection at 1 kHz with 1 pF of the 5 pF gate load returned to VDD | at least 50 | dB | 55.507 (ss_cold) | 55.41 (ss_cold) |  | met on the schematic |
| tc_range_up: slope(63) - slope(32) of end-to-end trimmed slope over -40 to 125 C at the corner's supply, trim code 32 | at least 55 | ppm/C | 60.833 (ss_cold) | 60.833 (ss_cold) |  | met on the schematic |
| tc_range_down: slope(32) - slope(0) of end-to-end trimmed slope over -40 to 125 C at the corner's supply, trim code 32 | at least 55 | ppm/C | 62.672 (ss_cold) | 62.672 (ss_cold) |  | met on the schematic |
| tc_step: largest single TC step measured (every coarse carry, the bottom and top groups' steps) | at most 2.2 | ppm/C | 2.0164 (ff_hot) | 2.0163 (ff_hot) |  | met on the schematic |
| tc_shift_1mv: \|VREF(27 C) at TC code 63 against code 0\| with 1 mV in series with the amplifier's INP | at most 0.1 | % | 0.089505 (ss_cold) | 0.089504 (ss_cold) |  | met on the schematic |
| tc_switch_ron: share of R3a in the TC switches' on-resistance at codes 0, 32 and 63, -40 to 125 C at the corner's supply | at most 0.5 | % | 0.34276 (ss_cold) | 0.34276 (ss_cold) |  | met on the schematic |
| ratio_err: the Python model's VREF(100 C) / VREF(27 C) against the transistors', at the trim code that they found at 27 C, without mismatch | at most 100 | ppm | 30.4 (ff_hot) | 30.4 (ff_hot) | 20.5 / 11.4 / 30.4 (tt / ss_cold / ff_hot) | met on the schematic |

<!-- end of generated table -->

## Supply rejection and the load's reference

VREF is a tap of the trim string with about 146 kohm behind it, so any capacitance from VREF to VDD
carries supply ripple straight to the output. That path alone limits the rejection at 1 kHz to
60.7 dB for 1 pF and to 46.7 dB for 5 pF.

Every bench of the specification table, psrr_1k and psrr_1k_mismatch included, ties the 5 pF gate
load to VSS: ten nfet_01v8_lvt gates (W=10 L=7.2) with their channel on ground, as an NMOS input
pair's gate couples to its tail node. A PMOS input pair returns its gate-to-well capacitance to VDD
instead. We model that share in the bench psrr_vdd, which moves 0.5 pF units of the load to VDD,
each a pfet_01v8_lvt gate (W=10 L=7.2) with source, drain and body on VDD. At VREF = 0.6 V a unit
is 0.50 pF at ss_cold and 0.54 to 0.55 pF at tt and ff_hot (hand .ac at 1 kHz), so the share is
never understated. The row psrr_vdd holds the rejection at ss_cold to at least 50 dB with 1 pF of
the load on VDD.

The table gives the rejection at 1 kHz against the share on VDD at ss_cold, code 32, comparator
off. The figures come from `make psrr-load` (signoff sim signoff/peltrim.toml psrr_vdd --corner
ss_cold --schematic --samples 0 --at cvdd_pf=0,1,2,3,4,5) on the circuit of commit 1b56c22, with
every block as its schematic and no mismatch. With 1 pF on VDD the same bench gives 58.1 dB at tt
and 60.0 dB at ff_hot.

| Load on VDD (pF of 5) | PSRR at 1 kHz, ss_cold (dB) |
|---|---|
| 0 | 64.6 |
| 1 | 55.5 |
| 2 | 51.1 |
| 3 | 48.1 |
| 4 | 45.9 |
| 5 | 44.2 |

The 50 dB limit holds up to 2 pF on VDD, and a load that returns more of its gate capacitance to
the supply misses it at ss_cold. At 0 pF the figure is within 0.1 dB of psrr_1k's, although the bench's unused
minimum-size pfets still place 12 fF on VDD.

![PSRR against the load on VDD](psrr_load.png)

## Trimmed yield (the model's)

These figures are the model's (model/peltrim_model.py), from `make yield` on 2026-12-26 on commit
e99bce4's circuit: for each corner the model bench's parameter set (no mismatch), the sigmas of 30
mismatch samples of the blocks (benches/model_blocks.sp: resistors, the PNP groups from their VBE
differences at three temperatures, the mirror's branches and Q3's copy on a copy of the top cell's
own VPG, the amplifier's offset), the comparator's offset at 27 C and at 100 C (offset bench,
extracted core), and 10^5 parts drawn with a fixed seed. Each part is trimmed at 27 C by the
emulated search with its offset and the .noise estimate frozen into its decisions, read by the
tester's search of VTST in compare mode and TC-trimmed at 100 C with 15 votes a decision.

| corner | within 0.75% at 27 C | TC single trim: mean / max, within 15 ppm/C | TC both insertions: mean / max, within 15 / 10 ppm/C | within 0.75% over -40 to 125 C, single / both | parts at a TC end code |
|---|---|---|---|---|---|
| tt | 99.999% | 16.2 / 82.9 ppm/C, 55.2% | 9.7 / 27.0 ppm/C, 98.2 / 62.1% | 99.46 / 99.97% | 10 in 10^5 |
| ss_cold | 100.000% | 16.0 / 84.6 ppm/C, 56.8% | 9.2 / 27.8 ppm/C, 98.8 / 70.8% | 99.54 / 99.97% | 21 |
| ff_hot | 99.998% | 19.0 / 78.9 ppm/C, 34.0% | 12.9 / 31.3 ppm/C, 87.2 / 2.2% | 98.79 / 99.93% | 7 |

Every part is within 1.5% at 27 C. The noise frozen into the decisions is the largest loss at tt
and ss_cold; at ff_hot the nominal curve itself boxes at 11.7 ppm/C after its TC trim. Over the
transistors' 12 samples a corner in CI (no noise in a transient) the worst parts read 12.29 /
11.93 / 14.94 ppm/C after both insertions. A T2 of 85, 110 or 125 C does worse at ff_hot ("Peltrim:
review runs", Trimmed yield).

## Curves

Made by docs/plots.py (`make plots`) from the runs named under each.

![trimmed VREF against temperature](vref_temp.png)
![VREF before and after the second insertion](vref_two_temp.png)
![trim codes under mismatch](trim_codes.png)
![comparator offset](offset_hist.png)
![PSRR](psrr.png)
![start-up](startup.png)
![pt_cmp layout](pt_cmp_layout.png)

## Limits of what was run

- Noise is an estimate from .noise (small-signal, at the operating point); ngspice has no periodic
  noise analysis and its devices are silent in transient.
- Only the comparator core is drawn; the core, amplifier, start-up and trim network run as their
  schematics with estimated wire loads.
- The trim logic's figures are from Icarus (its bench and reset test) and the stock OpenROAD flow
  on sky130_fd_sc_hd (slow and fast corners, 5% derate); in the analog benches it runs in
  Verilator through ngspice's d_cosim.
- A single trim at 27 C leaves each part its own slope: the trimmed slope's sigma is 10 to 14 ppm/C
  under the kit's mismatch (CI, 12 samples a corner; `make mc-long`, 100 at tt and ss_cold on the
  fourth stage's circuit), above the 8 ppm/C budget, led by the PNPs, whose XTI mismatch the kit
  ties to their IS mismatch. The second insertion takes most of it out.
- The transistor runs decide with one strobe, since a transient is noiseless; the votes and the
  noise frozen into the decisions are the logic bench's and the model's.
- The TC code's step is judged without mismatch (row tc_step). Under the kit's mismatch its gain
  moves with each part's VA - E3 offset: over 5 samples at tt (tc_range) the average step was 1.90
  to 2.29 ppm/C and the largest 2.04 to 2.62, and one part's VREF(27 C) moved by 0.112% from code 0
  to 63 with 1 mV at the amplifier's input.
- The curvature legs raise the amplifier's offset and noise at the output: the untrimmed spread is
  1.9% sigma (the trim's range covers about 4 sigma) and the .noise estimate is 331 uVrms.
- Skewed process corners are outside the specification's corners. At the fs corner near 125 C
  the start-up circuit does not release the core, and VREF sits far above 0.600 V. The start-up
  detector's output rises only to the tail of its PMOS pair, which sits low when that pair is fast,
  and the slow NMOS inverter after it then stays below its threshold, so the pull-down stays on.
- What is not met stands in signoff/pending, which CI prints.
