# Peltrim

Peltrim is a trimmed 0.600 V current-mode (Banba) bandgap reference for a power-management chip on
SKY130 (1.62 to 1.98 V, -40 to 125 C). It drives the buck and LDO error amplifiers, unbuffered, into
5 pF of gate load. At its 27 C trim temperature an on-chip successive-approximation loop (a
StrongARM trim comparator and SystemVerilog trim logic) finds the 6-bit trim code in eight 50 kHz
clocks, against the tester's reference pin VTST, and powers the comparator down. The comparator's
offset is measured by the same search, as a Verilator instrument in ngspice's d_cosim.
The core's curvature is corrected by a third PNP group (Q3) on a cascoded copy of the core current,
at Q1's current density at 27 C, whose VBE difference to Q1 feeds both branches through R3a and R3b,
and its mirror units are source-degenerated with poly resistors.

Every analog block is hand-written SPICE on the kit's devices (cells/), sized from gm/ID and
delay tables that the project generates (tools/, tables/). The trim comparator's core is drawn by
one gdstk script (layout/pt_cmp.py), clean in Magic's and KLayout's rules and matched by netgen,
and every whole-circuit figure below is given with the comparator extracted (the datasheet gives
the schematic beside it).
A Python model (model/peltrim_model.py, numpy and scipy) is fitted at each corner to block runs of
the same sign-off run and agrees with the transistors' trimmed VREF within 0.03%; the trim logic
(rtl/pt_trim_ctrl.sv) is checked in Icarus against that model, passes a reset test, and goes
through the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet is docs/datasheet.md.

![pt_cmp layout](docs/pt_cmp_layout.png)

```
 VDD ──┬─────────────────┬──────────────────────────────────────────┬───────────────────┐
       │                 │ pt_core: cascoded PMOS mirror M1 M2 M3 M4Q on VPG,           │
       │                 │          each branch's sources through res_high_po           │
   pt_start         VA: 2×Q1 ‖ R2    VB: R1 ─ QE ─ 16×Q2, ‖ R2       M3 ──► TOP          │
   holds VPG low         │ └─ R3a ─ E3 ─ R3b ─┘ │   E3: 7×Q3 ◄── M4Q   │                 │
   (sinks VB,            └──► pt_amp ◄────┘  (native nMOS pair         ▼                 │
   sources VA)                ──► VPG        at full VBE)   pt_trim: R_base + 63 Ru,     │
   until V(VB-QE)                                           64 taps, 8×8 switch tree     │
   shows PTAT current                                            │                       │
            TRIM[5:0] = trim_active ? sar_code : otp_code ──────►│──► VREF ──► 5 pF gate load
                                                                         │
   pt_trim_ctrl.sv ◄── CMP_OUT ◄── pt_cmp: SR ◄ StrongARM ◄ preamp ◄─ INP = VREF, INN = VTST
        │                               (bias VPG, EN = CMP_EN, CLK = CMP_CLK)
        └──► CMP_EN, CMP_CLK, TRIM
```

## Results

**Headline: the trim comparator's offset is measured by the same successive-approximation search
that trims the part, in 10 decisions; a ramp over the same 64 mV span at the same 62.5 uV
resolution, source and 50 kHz clock needs 492 to 521. On five mismatch draws of the extracted
comparator at tt both found the same threshold, and the search took 28.2 times less CPU time**
(`make offset-vs-ramp`, 2026-12-25: decisions 50.8 times fewer; "Peltrim: review runs", The
search against a ramp).

The figures below are from the CI run of 2026-12-26 (`bash .ci/run` on a fresh clone of commit
5f0b140 with an empty HOME): the sign-off run of `make test`, where signoff/peltrim.toml simulates
pt_cmp as extracted from its layout (capacitance only) and every other block as its schematic.
The datasheet's table gives the same rows on the schematic beside them. tt = typical, 1.80 V,
27 C; ss_cold = slow, 1.62 V, -40 C, high R and C; ff_hot = fast, 1.98 V, 125 C, low R and C. The
trim benches trim at 27 C and 1.80 V at the corner's process and resistors and read VREF at the
corner's supply. What is not met or not built stands in signoff/pending; CI prints it.

Without mismatch (comparator extracted):

| row (limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| main_tt, main_corners: trimmed VREF error (<= 1.5%) | 0.089% (code 32) | 0.032% (31) | 0.012% (32) | trim |
| untrimmed VREF, R12 (no limit) | -0.04% | +0.10% | -0.14% | trim |
| trimmed TC without mismatch (no row; see trimmed_tc) | 8.20 ppm/C | 7.27 ppm/C | 13.78 ppm/C | trim |
| q3_density: VBE1 - VBE3 at 27 C (<= 0.5 mV, the project's row) | 0.022 mV | 0.011 mV | 0.032 mV | trim |
| Q3's current at -40 / 27 / 125 C (no limit) | 5.28 / 5.39 / 5.49 uA | 4.68 / 4.77 / 4.87 uA | 6.13 / 6.26 / 6.38 uA | trim |
| VBE1 - VBE3 at -40 / 125 C (no limit) | -4.10 / +7.17 mV | -4.11 / +7.15 mV | -4.10 / +7.18 mV | trim |
| preamplifier common mode, gain at the first strobe of the trim, 27 C and 1.80 V (R14) | 0.693 V, 11.5 | 0.688 V, 11.6 | 0.698 V, 11.4 | trim |
| preamplifier common mode, gain at the corner's own supply and temperature (R25), mean of 30 samples | 0.698 V, 11.6 | 0.686 V, 12.6 | 0.705 V, 10.0 | offset |
| psrr_1k (>= 50 dB) | 73.2 dB | 64.6 dB | 69.1 dB | psrr |
| psrr_vdd: 1 pF of the load on VDD (>= 50 dB, the project's row) | | 55.4 dB | | psrr_vdd |
| startup (<= 1%), codes 0 and 63 | 0.0002% | 0.0003% | 0.0008% | startup |
| startup_slow_ramp (<= 1%), codes 0 and 63 | 0.0002% | 0.00002% | 0.00002% | startup_slow |
| supply_current (<= 30 uA, at tt) | 24.5 uA | | | iq |
| loop_phase_margin (>= 45 deg), comparator off / on | 79.9 / 79.6 deg | 83.6 / 83.4 deg | 76.9 / 76.6 deg | loop |
| loop_gain_margin (>= 10 dB), comparator off / on | 32.7 / 33.2 dB | 29.1 / 29.5 dB | 37.0 / 37.7 dB | loop |
| loop unity gain, DC loop gain (no limit) | 62 kHz, 80.5 dB | 65 kHz, 79.1 dB | 53 kHz, 67.8 dB | loop |
| output_noise, 10 Hz to 100 kHz (estimate from .noise, no limit) | 330.6 uVrms | | | noise |
| model_agreement (<= 0.5%): the model at the transistors' code against their VREF at the corner's supply and temperature | 0.014% | 0.009% | 0.023% | model |
| the model's own search, untrimmed and TC against the transistors (no limit) | code_diff 0, untrimmed +0.014%, TC +2.3 ppm/C | 0, +0.013%, +1.3 ppm/C | 0, +0.005%, +0.8 ppm/C | model |

With mismatch (the rows' own sample counts, comparator extracted):

| row (limit) | tt | ss_cold | ff_hot | samples |
|---|---|---|---|---|
| trimmed_accuracy (<= 1.5%; stretch 0.75%) | max 0.28% | max 0.27% | max 0.27% | 12 a corner |
| trimmed_tc (<= 90 ppm/C; stretch 40 at tt) | max 34.8 ppm/C (0 of 12 above 40) | max 35.4 ppm/C | max 32.8 ppm/C | 12 a corner |
| trimmed slope (end to end), sigma (no row; budget 8 ppm/C) | 13.8 ppm/C | 14.0 ppm/C | 13.7 ppm/C | 12 a corner |
| codes found | 17 to 39 | 17 to 38 | 18 to 39 | 12 a corner |
| untrimmed VREF (R12, no limit) | sigma 1.93% | sigma 1.95% | sigma 1.89% | 12 a corner |
| comparator_offset sigma (<= 2 mV; design target 1.5 mV) | 0.90 mV (mean +0.22) | 0.87 mV (mean +0.22) | 0.95 mV (mean +0.23) | 30 a corner |
| startup_mismatch (<= 1%), codes 0 and 63 | | max 0.0003% | | 12 |
| psrr_1k_mismatch (>= 50 dB, the project's row) | | min 58.4 dB | | 30 |

The trim logic (one run, no analog corner bears on it):

| row (limit) | figure | bench |
|---|---|---|
| logic_bench (0 failures) | 0 failures of 237,935 checks in 1,115 cases: five parameter sets of the model (tt, slow with high resistors, fast with low, untrimmed at -8% and +8%), every code's threshold and both ends, start held high after done, start during a search, reset during a search, the fused-code path | logic (Icarus) |
| logic_reset (0 unknown outputs) | 0 unknown output bits in 262 samples, from all-unknown inputs through reset and a search | reset (Icarus) |
| flow_violations (0) | 0 detailed-routing violations (stock ORFS flow, sky130hd, 60 x 60 um die) | flow |
| flow_derate (>= 5%) | 5.00% early and late, cells and nets (the flow's final SDC) | flow |
| flow_setup_slow / fast (>= 0 ns) | 96.15 / 98.67 ns (ss 1.60 V -40 C / ff 1.95 V -40 C; 100 ns budget for outputs after the rising edge at the 50 kHz clock) | flow |
| flow_hold_slow / fast (>= 0 ns) | 0.59 / 0.12 ns (the start synchroniser) | flow |

Long runs outside CI, in "Peltrim: review runs": `make mc-long` (100 samples at tt and ss_cold:
trimmed TC at most 42.9 / 43.2 ppm/C, 1 of 100 above 40 at each, trimmed error at most 0.43 /
0.46%, slope sigma 14.0 / 14.2 ppm/C, untrimmed sigma 1.90 / 1.92%; offset at ff_hot sigma 0.91 mV,
extracted comparator). The model's trimmed yield (`make yield`, 2026-12-26, commit 34c138d's
circuit): 100.000% within 1.5% at 27 C at every corner, 99.992% within 0.75% at 27 C and 99.608%
over -40 to 125 C at the worst corner (ff_hot), 0.43 to 0.84% of parts above 40 ppm/C; the model
does not yet draw Q3's, the legs' or the PNPs' XTI mismatch (R24, the fifth stage). `make crossings` was last run on the third-stage circuit; "Peltrim:
review runs" keeps its record with its date.

CI (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-26, commit 5f0b140): pytest 50 passed;
signoff/peltrim.toml SIGNOFF PASS: 24 of 24 rows met and the three faults caught
(cmp_inputs_swapped: main_tt 8.04%; q2_seven_units: model_agreement 2.56 to 4.12%;
logic_decision_inverted: 28,893 failed checks of the logic bench); signoff/pt_cmp.toml SIGNOFF
PASS (DRC in Magic and KLayout, LVS, extraction, decision time at 0.5 mV 5.9 / 9.2 / 4.7 ns against
200 ns, the layout fault caught). make test took 1314 s on 8 cores; the same run on commit
34c138d (documents only since) gave the same figures in 1564 s on another 8-core machine. The stretch row
trimmed_tc_stretch (40 ppm/C at tt) is met; the slope-spread, nominal-TC and untrimmed-spread
budgets are missed and printed in signoff/pending.

The loads: VREF drives 5 pF of MOS gates whose channel is on ground (benches/include/vref_load.spice);
VTST reaches the comparator through a tester-pin model (benches/include/tester_pin.spice).

## Set-up and commands

On a machine with the tools (ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
Yosys and OpenROAD with the OpenROAD flow scripts in FLOW_HOME, the SKY130 kit under PDK_ROOT,
`signoff`; `make layout`, which `make trim` and `make test` call, installs gdstk by pip where it is
missing, `.ci/run` pytest, numpy and scipy, and `make plots` matplotlib):

    make trim     # the main job: the whole circuit trims itself at typical; prints code and VREF
    make test     # the tests: pytest, then `signoff run` on each configuration in signoff/

`make build` makes the d_cosim libraries (build/cosim); `make layout` draws the comparator core
(build/gds/pt_cmp.gds; `make layout-png` the picture above); `make bench B=name C=corner` runs one
bench at one corner without mismatch; `make tables` regenerates the gm/ID and StrongARM delay
tables. Longer or review runs, outside CI, their results recorded in "Peltrim: review runs"
(docs/review.md): `make offset-vs-ramp` (the search against a ramp, five draws), `make crossings`
(each block's shortest bench at seven crossings of the ranges), `make mc-long` (100 mismatch
samples of the trim bench at tt and ss_cold and of the offset bench at ff_hot), `make psrr-mc`
(PSRR over 30 samples at ss_cold), `make psrr-load` (PSRR against the share of the gate load
returned to VDD, docs/psrr_load.png), `make r1` (the search with VTST moved, R1), `make r10` (the
amplifier across its input common mode), `make start-trip` (the start-up's release threshold,
with 30 mismatch samples a corner), `make start-dc` (the DC solution from a zero start, 30
samples a corner), `make tc-ends` (TC with the code fused at 0, 31 and 63). The model, the logic and the datasheet:
`make model` (the model's bench at the three corners), `make model-cases` (its parameter sets
copied to tests/cases/model/), `make yield` (the trimmed yield, R19), `make logic` (the logic's
bench and reset test), `make flow` (the stock OpenROAD flow on the trim logic, build/flow/),
`make datasheet-runs` (the row benches with every block as its schematic), `make datasheet` (the
datasheet's table from the last `make test`, those runs and `make yield`), `make plots` (its
curves). `.ci/run` is what CI runs.

## Sign-off

The project needs `signoff`, the machine's sign-off tool, and `make test` runs it on each
configuration in signoff/: signoff/peltrim.toml (kind models: every row of the specification, on
the schematic blocks and the extracted comparator; it includes the locked limits,
signoff/peltrim.limits.toml; the faults cmp_inputs_swapped, q2_seven_units and
logic_decision_inverted; the rows include the project's psrr_1k_mismatch, psrr_vdd and q3_density)
and signoff/pt_cmp.toml (kind analog: the drawn comparator's DRC in
Magic and KLayout, LVS, extraction, its decision time on a stand-in bias, and the layout fault
layout_pair_gate_swapped). Each fault is a patch in tests/faults/ that signoff applies to a copy.
Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its measured figure
and reason; that list also names every part of the specification not built yet.

## Layout of the repository

cells/ (one block a file; peltrim.spice is the top cell's wiring) · layout/ (pt_cmp.py, the
drawn comparator core) · rtl/ (trim logic, search instrument, d_cosim wrappers) · benches/ (plain
ngspice decks; benches/include/ the shared logic, load, tester-pin and offset pieces and the
comparator's VPG stand-in; benches/dev/ block benches used while sizing; benches/logic/ the trim
logic's Icarus bench and reset test) · model/ (the model, its command bench and the yield) ·
flow/ (the stock OpenROAD flow script, configuration and SDC) · mk/ (the d_cosim build, the
layout, the model, the logic, the flow, the datasheet, the review runs) · review/ (configurations
and summaries of the runs outside CI) · tools/ and tables/ (generators and their generated
tables) · tests/ (pytest; cases/, faults/) · signoff/ · docs/ (datasheet, its table's generator
and its curves' script, design notes, review runs, findings table, second review of the plan, layout picture and
its script).
