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

A single trim leaves each part its own slope, about 14 ppm/C sigma under the kit's mismatch. An
optional second insertion at T2 = 100 C sets that slope with a 6-bit TC code, which scales the
conductance of R3a alone. The tester reads VREF at 27 C through the same comparator in compare
mode, and at T2 the TC search aims at that reading times the nominal part's ratio, so the
comparator's offset cancels between the two insertions. The TC code moves the slope by -63 to +61 ppm/C
from mid-scale in steps of 1.95 to 2.02 ppm/C (tc_range at three corners). A blank part sits at mid-scale and behaves as a
single-trim part.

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
2026-12-26, commit 5f0b140 (signoff/peltrim.toml SIGNOFF PASS, 24 of 24 rows, three faults
caught; make test 1314 s). **Schematic** column from `make datasheet-runs` on 2026-12-26 on
commit 5f0b140's circuit and benches. **Model** column from the model bench's lines in the CI run,
and from `make yield` of 2026-12-26 on commit 34c138d's circuit with the block bench of the core's
own sizes (see Trimmed yield for what that bench still lacks). The logic's and the flow's rows do not depend on the analog view:
both runs give the same figures, which signoff labels tt though no analog corner bears on them.

<!-- table: generated by docs/datasheet_table.py (make datasheet); do not edit by hand -->

| Row | Limit | Unit | Schematic (worst, where) | Extracted (worst, where) | Model | CI status |
|---|---|---|---|---|---|---|
| main_tt: trimmed VREF error at 27 C, whole circuit with trim logic, typical | at most 1.5 | % | 0.089217 (tt temp=27) | 0.08905 (tt temp=27) | 0.103 (code 32) | met on the schematic |
| main_corners: trimmed VREF error at 27 C, whole circuit with trim logic, every corner | at most 1.5 | % | 0.089217 (tt temp=27) | 0.08905 (tt temp=27) | 0.103 / 0.015 / 0.011 | met on the schematic |
| trimmed_accuracy: trimmed VREF within 1.5% of 0.600 V at 27 C, with the trim logic, at every corner and mismatch sample | at most 1.5 | % | 0.36425 (tt temp=27 sample 1) | 0.28235 (tt temp=27 sample 4) | max 0.855 over 3 x 10^5 parts; yield at 1.5%: 100.000%, at 0.75%: 99.992% (worst corner ff_hot) | met on the schematic |
| trimmed_accuracy_stretch: stretch: trimmed VREF within 0.75% | at most 0.75 | % | 0.36425 (tt temp=27 sample 1) | 0.28235 (tt temp=27 sample 4) | max 0.855 over 3 x 10^5 parts; yield at 1.5%: 100.000%, at 0.75%: 99.992% (worst corner ff_hot) | met on the schematic (stretch) |
| comparator_offset: comparator input offset sigma before trim, by the successive-approximation search | at most 2 | mV | 1.1427 (ff_hot, sigma of 30 samples) | 0.95046 (ff_hot, sigma of 30 samples) |  | met on the schematic |
| trimmed_tc: trimmed temperature coefficient, box method over -40 to 125 C, under mismatch | at most 90 | ppm/C | 35.43 (ss_cold temp=27 sample 7) | 35.436 (ss_cold temp=27 sample 7) | max 69.7 over 3 x 10^5 parts | met on the schematic |
| trimmed_tc_stretch: stretch: trimmed temperature coefficient at typical | at most 40 | ppm/C | 34.94 (tt temp=27 sample 7) | 34.8 (tt temp=27 sample 7) | tt: 0.4% of 10^5 parts above 40, max 63.5 | met on the schematic (stretch) |
| psrr_1k: supply rejection at 1 kHz into the 5 pF gate load | at least 50 | dB | 64.816 (ss_cold) | 64.558 (ss_cold) |  | met on the schematic |
| startup: VREF within 1% of its final value 50 us after a 10 us supply ramp | at most 1 | % | 0.00025575 (ss_cold) | 0.00076447 (ff_hot) |  | met on the schematic |
| startup_mismatch: start-up under mismatch at the cold, low-supply corner, where the core's restoring signal is weakest | at most 1 | % | 0.00028637 (ss_cold sample 2) | 0.00031254 (ss_cold sample 2) |  | met on the schematic |
| startup_slow_ramp: start-up: VREF within 1% of its final value 50 us after a 1 ms supply ramp | at most 1 | % | 3.4017e-05 (tt) | 0.0001789 (tt) |  | met on the schematic |
| supply_current: supply current with the comparator powered down, from a transient | at most 30 | uA | 24.488 (tt) | 24.488 (tt) |  | met on the schematic |
| model_agreement: the Python model, at the trim code that the transistors found at 27 C, against their trimmed VREF at the corner's supply and temperature | at most 0.5 | % | 0.0224 (ff_hot) | 0.0226 (ff_hot) | 0.014 / 0.009 / 0.023 (tt / ss_cold / ff_hot) | met on the schematic |
| loop_phase_margin: phase margin of the core's loop, broken at the error amplifier's output, comparator off and on | at least 45 | deg | 76.582 (ff_hot) | 76.569 (ff_hot) |  | met on the schematic |
| loop_gain_margin: gain margin of the core's loop, comparator off and on | at least 10 | dB | 29.091 (ss_cold) | 29.118 (ss_cold) |  | met on the schematic |
| output_noise: output noise 10 Hz to 100 kHz, an estimate from .noise | no limit | uVrms | 330.72 (tt) | 330.63 (tt) | 331 / 325 / 331 (its .noise input) | measured on the schematic (stretch) |
| logic_bench: failures of the trim logic's self-checking bench against the model | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| logic_reset: outputs unknown after reset, in Icarus | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| flow_violations: detailed-routing violations after the stock OpenROAD flow | at most 0 |  | 0 (tt) | 0 (tt) |  | met |
| flow_derate: timing derate applied in the flow's sign-off timing | at least 5 | % | 5 (tt) | 5 (tt) |  | met |
| flow_setup_slow: worst setup slack at the slow corner with a 5% derate | at least 0 | ns | 96.154 (tt) | 96.154 (tt) |  | met |
| flow_hold_slow: worst hold slack at the slow corner with a 5% derate | at least 0 | ns | 0.5877 (tt) | 0.5877 (tt) |  | met |
| flow_setup_fast: worst setup slack at the fast corner with a 5% derate | at least 0 | ns | 98.666 (tt) | 98.666 (tt) |  | met |
| flow_hold_fast: worst hold slack at the fast corner with a 5% derate | at least 0 | ns | 0.1218 (tt) | 0.1218 (tt) |  | met |
| q3_density: \|VBE1 - VBE3\| at 27 C after the trim, without mismatch, every corner | at most 0.5 | mV | 0.0321 (ff_hot temp=27) | 0.0321 (ff_hot temp=27) |  | met on the schematic |
| psrr_1k_mismatch: supply rejection at 1 kHz into the 5 pF gate load, over 30 mismatch samples at ss_cold | at least 50 | dB | 58.461 (ss_cold sample 15) | 58.411 (ss_cold sample 15) |  | met on the schematic |
| psrr_vdd: supply rejection at 1 kHz with 1 pF of the 5 pF gate load returned to VDD | at least 50 | dB | 55.466 (ss_cold) | 55.369 (ss_cold) |  | met on the schematic |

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
34c138d's circuit: for each corner the model bench's parameter set (no mismatch, the curvature legs
included), the sigmas of 30 mismatch samples of the blocks (benches/model_blocks.sp: resistors, Q1
and the Q2 bank, the mirror's degenerated branches, the amplifier's offset) and of the comparator's
offset (offset bench, extracted core), and 10^5 parts drawn with a fixed seed, each trimmed at 27 C
by the emulated search with its offset and the .noise estimate frozen into its decisions. Not in
the model yet: Q3, its copy and the R3 legs' mismatch, and the PNPs' XTI mismatch, which the kit
ties to IS and which sets most of the transistors' slope spread; the mirror's VPG is a stand-in's
(R24, the fifth stage).

| corner | yield within 1.5% at 27 C | within 0.75% at 27 C | within 0.75% from -40 to 125 C | untrimmed sigma | trimmed TC mean / sigma / max | above 40 ppm/C |
|---|---|---|---|---|---|---|
| tt | 100.000% | 99.997% | 99.836% | 1.71% | 15.4 / 6.4 / 63.5 ppm/C | 0.43% |
| ss_cold | 100.000% | 100.000% | 99.836% | 1.71% | 15.5 / 7.0 / 69.7 ppm/C | 0.77% |
| ff_hot | 100.000% | 99.992% | 99.608% | 1.70% | 17.4 / 7.0 / 56.9 ppm/C | 0.84% |

Two parts in 10^5 at tt need an end code (codes 4 to 63). Over 100 transistor samples (`make
mc-long`, extracted comparator) the worst TC was 42.9 / 43.2 ppm/C at tt / ss_cold with 1 of 100
above 40 ppm/C, TC mean 15.1 / 14.9 ppm/C, TC sigma 7.2 / 7.5 ppm/C and untrimmed sigma 1.90 /
1.92%, against the model's 15.4 / 15.5 ppm/C, 6.4 / 7.0 ppm/C, 0.43 / 0.77% above 40 ppm/C and
1.71%: "Peltrim: review runs", Trimmed yield.

## Curves

Made by docs/plots.py (`make plots`) from the runs named under each.

![trimmed VREF against temperature](vref_temp.png)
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
- A single trim at 27 C leaves each part's own slope: the trimmed slope's sigma is about 14 ppm/C
  under the kit's mismatch (CI, 12 samples a corner; `make mc-long`, 100 at tt and ss_cold), above
  the 8 ppm/C budget. The PNPs' mismatch leads it, because the kit ties each unit's XTI mismatch to
  its IS mismatch. The stretch of 40 ppm/C at tt held in CI (34.8 ppm/C worst of 12) and in 99 of
  100 samples.
- The curvature legs raise the amplifier's offset and noise at the output: the untrimmed spread is
  1.9% sigma (the trim's range covers about 4 sigma) and the .noise estimate is 331 uVrms.
- What is not met stands in signoff/pending, which CI prints.
