# Peltrim

Peltrim is a trimmed 0.600 V current-mode (Banba) bandgap reference for a power-management chip on
SKY130 (1.62 to 1.98 V, -40 to 125 C). It drives the buck and LDO error amplifiers, unbuffered, into
5 pF of gate load. At its 27 C trim temperature an on-chip successive-approximation loop (a
StrongARM trim comparator and SystemVerilog trim logic) finds the 6-bit trim code in eight 50 kHz
clocks, against the tester's reference pin VTST, and powers the comparator down. An optional second
insertion at T2 = 100 C trims the core's slope with a 6-bit TC code (the logic's TC search mode):
the tester first reads VREF at 27 C through the same comparator in compare mode, so the
comparator's offset cancels between the insertions. The comparator's offset is measured by the
same search, as a Verilator instrument in ngspice's d_cosim.

The core's curvature is corrected by a third PNP group (Q3) on a cascoded copy of the core current,
at Q1's current density at 27 C, whose VBE difference to Q1 feeds both branches through R3a and R3b;
R3a is a tapped ladder on native switches that the TC code sets. The mirror units are
source-degenerated with poly resistors.

Every analog block is hand-written SPICE on the kit's devices (cells/), sized from gm/ID and
delay tables that the project generates (tools/, tables/). The trim comparator's core is drawn by
one gdstk script (layout/pt_cmp.py), clean in Magic's and KLayout's rules and matched by netgen,
and every whole-circuit figure below is given with the comparator extracted (the datasheet gives
the schematic beside it).
A Python model (model/peltrim_model.py, numpy and scipy) is fitted at each corner to block runs of
the same sign-off run and agrees with the transistors' trimmed VREF within 0.006% and with their
VREF(100 C)/VREF(27 C) within 31 ppm; the trim logic (rtl/pt_trim_ctrl.sv) is checked in Icarus
against that model, passes a reset test, and goes through the stock OpenROAD flow on
sky130_fd_sc_hd. The datasheet is docs/datasheet.md.

![pt_cmp layout](docs/pt_cmp_layout.png)

```
 VDD ──┬─────────────────┬──────────────────────────────────────────┬───────────────────┐
       │                 │ pt_core: cascoded PMOS mirror M1 M2 M3 M4Q on VPG,           │
       │                 │          each branch's sources through res_high_po           │
   pt_start         VA: 2×Q1 ‖ R2    VB: R1 ─ QE ─ 16×Q2, ‖ R2       M3 ──► TOP          │
   holds VPG low         │ └─ R3a ─ E3 ─ R3b ─┘ │   E3: 7×Q3 ◄── M4Q   │                 │
   (sinks VB,            │   (ladder on TC5..TC0)                     │                 │
   sources VA)           └──► pt_amp ◄────┘  (native nMOS pair        ▼                 │
   until V(VB-QE)             ──► VPG        at full VBE)   pt_trim: R_base + 63 Ru,     │
   shows PTAT current                                       64 taps, 8×8 switch tree     │
            TRIM[5:0] = (trim_active and mode 0) ? sar_code : otp_code ─►│──► VREF ──► 5 pF
            TC[5:0]   = tc_active ? sar_tc : otp_tc ^ 100000 ──► pt_core │
   pt_trim_ctrl.sv ◄── CMP_OUT ◄── pt_cmp: SR ◄ StrongARM ◄ preamp ◄─ INP = VREF, INN = VTST
        │  (modes: magnitude search, compare, TC search; votes) (bias VPG, EN, CLK)
        └──► CMP_EN, CMP_CLK, TRIM, TC, decision, valid
```

## Results

**Headline: the trim comparator's offset is measured by the same successive-approximation search
that trims the part, in 10 decisions; a ramp over the same 64 mV span at the same 62.5 uV
resolution, source and 50 kHz clock needs 492 to 521. On five mismatch draws of the extracted
comparator at tt both found the same threshold, and the search took 28.2 times less CPU time**
(`make offset-vs-ramp`, 2026-12-25, on the third stage's circuit, with the search at the ramp's
50 kHz clock: decisions 50.8 times fewer; "Peltrim: review runs", The search against a ramp). The
sign-off's offset bench now runs the search at a 12 us clock from the running state.

The figures below are from the CI run of 2026-12-26 (`bash .ci/run` on a fresh clone of commit
e99bce4 with an empty HOME): the sign-off run of `make test`, where signoff/peltrim.toml simulates
pt_cmp as extracted from its layout (capacitance only) and every other block as its schematic.
The datasheet's table gives the same rows on the schematic beside them. tt = typical, 1.80 V,
27 C; ss_cold = slow, 1.62 V, -40 C, high R and C; ff_hot = fast, 1.98 V, 125 C, low R and C. The
trim bench trims at 27 C and 1.80 V at the corner's process and resistors and reads VREF at the
corner's supply; its second insertion reads V27 at 27 C and trims the TC code at 100 C, both at
1.80 V. What is not met or not built stands in signoff/pending; CI prints it.

Without mismatch (comparator extracted):

| row (limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| main_tt, main_corners: trimmed VREF error (<= 1.5%) | 0.089% (code 32) | 0.032% (31) | 0.012% (32) | trim |
| untrimmed VREF, R12 (no limit) | -0.04% | +0.10% | -0.14% | trim |
| single-trim TC, TC code 32 (no row; see trimmed_tc) | 8.16 ppm/C | 7.21 ppm/C | 13.62 ppm/C | trim |
| tc2_nominal: TC after both insertions (<= 15 ppm/C, the project's row) | 8.16 ppm/C (TC code 32) | 7.21 ppm/C (32) | 11.73 ppm/C (34) | trim |
| V27, the tester's reading of VREF(27 C) in compare mode (no limit) | 0.600523 V | 0.599820 V | 0.599914 V | trim |
| cmp_off_after_done: insertions leaving CMP_EN high (0, the project's row) | 0 | 0 | 0 | trim |
| q3_density: VBE1 - VBE3 at 27 C (<= 0.5 mV, the project's row) | 0.022 mV | 0.011 mV | 0.032 mV | trim |
| Q3's current at -40 / 27 / 125 C (no limit) | 5.28 / 5.39 / 5.49 uA | 4.68 / 4.77 / 4.86 uA | 6.13 / 6.26 / 6.37 uA | trim |
| tc_range_up, tc_range_down: the TC code's slope range from code 32 (>= 55 ppm/C) | +61.1 / -62.9 ppm/C | +60.8 / -62.7 ppm/C | +61.4 / -63.3 ppm/C | tc_range |
| tc_step: largest TC step measured (<= 2.2 ppm/C) | 2.005 ppm/C | 2.005 ppm/C | 2.016 ppm/C | tc_range |
| tc_shift_1mv: VREF(27 C), code 63 against 0, 1 mV at the amplifier's INP (<= 0.10%) | 0.087% | 0.090% | 0.086% | tc_range |
| tc_switch_ron: the TC switches' share of R3a (<= 0.5%) | 0.33% | 0.34% | 0.34% | tc_range |
| preamplifier common mode, gain at the first strobe of the trim, 27 C and 1.80 V (R14) | 0.693 V, 11.6 | 0.688 V, 11.6 | 0.698 V, 11.4 | trim |
| preamplifier common mode, gain at the corner's own supply and temperature (R25), mean of 30 samples | 0.693 V, 11.5 | 0.680 V, 12.5 | 0.700 V, 10.0 | offset |
| psrr_1k (>= 50 dB) | 74.1 dB | 64.3 dB | 70.1 dB | psrr |
| psrr_vdd: 1 pF of the load on VDD (>= 50 dB, the project's row) | | 55.4 dB | | psrr_vdd |
| startup (<= 1%), codes 0 and 63 | 0.0002% | 0.0003% | 0.0007% | startup |
| startup_slow_ramp (<= 1%), codes 0 and 63 | 0.0002% | 0.00003% | 0.00002% | startup_slow |
| supply_current (<= 30 uA, at tt) | 24.5 uA | | | iq |
| loop_phase_margin (>= 45 deg), comparator off / on | 79.8 / 79.6 deg | 83.6 / 83.4 deg | 76.8 / 76.6 deg | loop |
| loop_gain_margin (>= 10 dB), comparator off / on | 32.5 / 33.1 dB | 29.0 / 29.4 dB | 36.9 / 37.6 dB | loop |
| loop unity gain, DC loop gain (no limit) | 62 kHz, 80.5 dB | 65 kHz, 79.1 dB | 53 kHz, 67.8 dB | loop |
| output_noise, 10 Hz to 100 kHz (estimate from .noise, no limit) | 330.6 uVrms | | | noise |
| model_agreement (<= 0.5%): the model at the transistors' code against their VREF at the corner's supply and temperature | 0.001% | 0.000% | 0.005% | model |
| ratio_err: the model's VREF(100 C)/VREF(27 C) against the transistors' (<= 100 ppm, the project's row) | 20.5 ppm | 11.4 ppm | 30.4 ppm | model |
| the model's own search, untrimmed and TC against the transistors (no limit) | code_diff 0, untrimmed +0.001%, TC +0.15 ppm/C | 0, -0.001%, +0.15 ppm/C | 0, +0.003%, +0.22 ppm/C | model |

With mismatch (the rows' own sample counts, comparator extracted):

| row (limit) | tt | ss_cold | ff_hot | samples |
|---|---|---|---|---|
| trimmed_accuracy (<= 1.5%; stretch 0.75%) | max 0.35% | max 0.26% | max 0.39% | 12 a corner |
| trimmed_tc, single trim (<= 90 ppm/C; stretch 40 at tt) | max 33.0 ppm/C (0 of 12 above 40) | max 34.3 ppm/C | max 30.3 ppm/C | 12 a corner |
| tc2: TC after both insertions (<= 15 ppm/C, the project's row; design targets 10 / 10 / 12) | max 12.29, mean 8.72 ppm/C | max 11.93, mean 8.13 ppm/C | max 14.94, mean 12.19 ppm/C | 12 a corner |
| shift27: VREF(27 C) moved by the TC trim (within +-0.05%, the project's row) | max 0.022% | max 0.024% | max 0.016% | 12 a corner |
| acc_temp: worst error over -40 to 125 C after both insertions (<= 0.75%, the project's row) | max 0.51% | max 0.42% | max 0.59% | 12 a corner |
| tc_code_inside: TC codes found (off both ends, the project's row) | 19 to 39 | 18 to 39 | 22 to 41 | 12 a corner |
| single-trim slope (end to end), sigma (no row; budget 8 ppm/C) | 10.7 ppm/C | 11.1 ppm/C | 10.4 ppm/C | 12 a corner |
| codes found | 26 to 43 | 26 to 43 | 26 to 43 | 12 a corner |
| untrimmed VREF (R12, no limit) | sigma 1.31% | sigma 1.34% | sigma 1.29% | 12 a corner |
| comparator_offset sigma (<= 2 mV; design target 1.5 mV) | 0.82 mV (mean -0.30) | 0.82 mV (mean -0.28) | 0.83 mV (mean -0.30) | 30 a corner |
| startup_mismatch (<= 1%), codes 0 and 63 | | max 0.0004% | | 12 |
| psrr_1k_mismatch (>= 50 dB, the project's row) | | min 60.1 dB | | 30 |

The trim logic (one run, no analog corner bears on it):

| row (limit) | figure | bench |
|---|---|---|
| logic_bench (0 failures) | 0 failures of 889,892 checks in 1,730 cases: five parameter sets of the model (tt, slow with high resistors, fast with low, untrimmed at -8% and +8%), every code's threshold and both ends, start held high after done, start during a search, reset during a search, the fused-code path; compare mode with its valid strobe, the TC search at every target and both ends, 1, 3, 7 and 15 votes against the model's noise (flicker held through a window), mode and votes changed during a search, insertion 2 from power-up with the fused code, the TC code read back after fusing, CMP_EN low after done in every mode, the tester's search of VTST with 3 and 15 votes | logic (Icarus) |
| logic_reset (0 unknown outputs) | 0 unknown output bits in 685 samples, from all-unknown inputs through reset, a magnitude search, a TC search and compare mode | reset (Icarus) |
| flow_violations (0) | 0 detailed-routing violations (stock ORFS flow, sky130hd, 80 x 80 um die) | flow |
| flow_derate (>= 5%) | 5.00% early and late, cells and nets (the flow's final SDC) | flow |
| flow_setup_slow / fast (>= 0 ns) | 94.54 / 98.22 ns (ss 1.60 V -40 C / ff 1.95 V -40 C; 100 ns budget for outputs after the rising edge at the 50 kHz clock) | flow |
| flow_hold_slow / fast (>= 0 ns) | 0.58 / 0.12 ns (the start synchroniser) | flow |

Long runs outside CI, in "Peltrim: review runs". The model's yield (`make yield`, 2026-12-26,
commit e99bce4's circuit, 10^5 parts a corner, the .noise estimate frozen into the decisions):
within 15 ppm/C after both insertions 98.2 / 98.8 / 87.2% of parts at tt / ss_cold / ff_hot
(single trim 55.2 / 56.8 / 34.0%), within 10 ppm/C 62.1 / 70.8 / 2.2%, within 0.75% over -40 to
125 C 99.97 / 99.97 / 99.93% (single trim 99.46 / 99.54 / 98.79%), 100.000% within 1.5% at 27 C,
7 to 21 parts in 10^5 at a TC end code. `make crossings` ran on the fifth-stage circuit (2026-12-26,
commit 5e540dc): every row met at the seven crossings, TC after both insertions 7.1 to 13.0 ppm/C.
`make mc-long` was last run on the fourth stage's circuit; its record carries its date.

CI (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-26, commit e99bce4): pytest 135 passed;
signoff/peltrim.toml SIGNOFF PASS: 36 of 36 rows met and the four faults caught
(cmp_inputs_swapped: main_tt 8.04%; q2_seven_units: model_agreement 2.55 to 4.14%;
logic_decision_inverted: 70,716 failed checks of the logic bench; logic_tc_without_xor: 47,417);
signoff/pt_cmp.toml SIGNOFF PASS (DRC in Magic and KLayout, LVS, extraction, decision time at
0.5 mV against 200 ns, the layout fault caught). `.ci/run` took 752 s wall on 8 cores, 4,796 s user
and 81 s system CPU time (`/usr/bin/time`), the sign-off's spec check 631 s. The stretch rows
trimmed_tc_stretch (40 ppm/C at tt) and trimmed_accuracy_stretch (0.75%) are met; the slope-spread,
nominal-TC, untrimmed-spread and two-temperature design targets are missed and printed in
signoff/pending.

CI's cost, bench by bench, against the fourth stage on the same machine (one signoff sim run of
each bench at tt, both circuits side by side, times each bench's count of runs in the sign-off):
the offset bench 10.9 s against 69.0 s a run (0.16), the trim bench with the second insertion
63.7 s against 76.2 s, the model bench 34.1 s against 79.8 s; the whole sign-off's simulation
4,295 against 10,291 CPU-seconds (0.42), design notes 62 to 69. On two cores (`taskset -c 0,1`, a
second fresh clone of e99bce4) `.ci/run` took 2,173 s wall (36 minutes) and 4,159 s user and 66 s
system CPU time, SIGNOFF PASS on both configurations. Repeated on 8 cores on a fresh clone of commit 22ac9d7
(documents and one unused measure of the trim deck changed since e99bce4): the same table of
figures, `.ci/run` 750 s wall, 4,768 s user and 77 s system CPU time. On commit eaf21e4 (the logic
outputs' zero start moved into the shared logic set-up, the tc_ends and trim_r1 decks mended,
review runs; 2026-12-26, fresh clone, empty HOME, 8 cores): the figures read against those above
and in signoff/pending were equal; `.ci/run` 629 s wall, 4,112 s user and 77 s system CPU time.
On commit 9873e0b (documents only since eaf21e4, besides one equal expression in the trim deck
and one unused import; 2026-12-27, fresh clone, empty HOME, 8 cores of a 2.0 GHz Xeon): SIGNOFF PASS on
both configurations; `.ci/run` 1,719 s wall, 11,828 s user and 107 s system CPU time, 2.9 times
eaf21e4's CPU time. An earlier run of the same commit on the same machine gave the same spec table
and signoff/pending.

The loads: VREF drives 5 pF of MOS gates whose channel is on ground (benches/include/vref_load.spice);
VTST reaches the comparator through a tester-pin model (benches/include/tester_pin.spice), which
the trim bench's tester forces from its own search of VTST.

## Set-up and commands

On a machine with the tools (ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
Yosys and OpenROAD with the OpenROAD flow scripts in FLOW_HOME, the SKY130 kit under PDK_ROOT,
`signoff`; `make layout`, which `make trim` and `make test` call, installs gdstk by pip where it is
missing, `.ci/run` pytest, numpy and scipy, and `make plots` matplotlib):

    make trim     # the main job: the whole circuit trims itself at typical; prints code and VREF,
                  # then its second insertion's TC code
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
copied to tests/cases/model/), `make yield` (the trimmed yield of both insertions, R19, R24, R33; YIELD_J cores), `make logic` (the logic's
bench and reset test), `make flow` (the stock OpenROAD flow on the trim logic, build/flow/),
`make datasheet-runs` (the row benches with every block as its schematic), `make datasheet` (the
datasheet's table from the last `make test`, those runs and `make yield`), `make plots` (its
curves). `.ci/run` is what CI runs.

## Sign-off

The project needs `signoff`, the machine's sign-off tool, and `make test` runs it on each
configuration in signoff/: signoff/peltrim.toml (kind models: every row of the specification, on
the schematic blocks and the extracted comparator; it includes the locked limits,
signoff/peltrim.limits.toml; the faults cmp_inputs_swapped, q2_seven_units,
logic_decision_inverted and logic_tc_without_xor; the rows include the project's psrr_1k_mismatch,
psrr_vdd, q3_density, the two-temperature rows, the TC code's range rows and ratio_err)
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
