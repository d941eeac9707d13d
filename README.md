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
and every whole-circuit figure below is given on the schematic and with the comparator extracted.
A Python model (model/peltrim_model.py, numpy and scipy) is fitted at each corner to block runs of
the same sign-off run and agrees with the transistors' trimmed VREF within 0.07%; the trim logic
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

The figures below are from runs of the final circuit on 2026-12-25. **Extracted**: the
sign-off run of `make test` in `bash .ci/run` on a fresh clone, where signoff/peltrim.toml
simulates pt_cmp as extracted from its layout (capacitance only) and every other block as its
schematic; figures that are no row (untrimmed VREF, unity gain, the preamplifier's operating
point) are from `signoff sim signoff/peltrim.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`
on the same views. **Schematic**: `signoff sim signoff/peltrim.toml trim offset startup
startup_slow psrr iq noise loop --schematic`, every block as its schematic, with the rows' own
sample counts (the model's row: `make datasheet-runs`, the same with the model, logic and flow benches). Each cell reads schematic / extracted. tt = typical, 1.80 V, 27 C; ss_cold = slow,
1.62 V, -40 C, high R and C; ff_hot = fast, 1.98 V, 125 C, low R and C. The trim benches trim at
27 C and 1.80 V at the corner's process and resistors and read VREF at the corner's supply.
What is not met or not built stands in signoff/pending; CI prints it.

Without mismatch (schematic / extracted):

| row (limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| main_tt, main_corners: trimmed VREF error (<= 1.5%) | 0.020 / 0.020% (code 33) | 0.101 / 0.101% (33) | 0.102 / 0.103% (33) | trim |
| untrimmed VREF, R12 (no limit) | -0.40 / -0.40% | -0.28 / -0.28% | -0.48 / -0.48% | trim |
| trimmed TC without mismatch (no row; see trimmed_tc) | 23.6 / 23.6 ppm/C | 23.7 / 23.6 ppm/C | 25.1 / 25.1 ppm/C | trim |
| preamplifier common mode, gain in the top cell (R14) | 0.682 / 0.682 V, 11.4 / 11.4 | 0.677 / 0.677 V, 11.5 / 11.5 | 0.687 / 0.687 V, 11.3 / 11.3 | trim |
| psrr_1k (>= 50 dB) | 71.1 / 70.6 dB | 65.7 / 65.3 dB | 73.5 / 73.4 dB | psrr |
| startup (<= 1%), codes 0 and 63 | 0.0003 / 0.0003% | 0.0003 / 0.0003% | 0.00001 / 0.00009% | startup |
| startup_slow_ramp (<= 1%), codes 0 and 63 | 0.00004 / 0.00017% | 0.00001 / 0.00003% | 0.00001 / 0.00003% | startup_slow |
| supply_current (<= 30 uA, at tt) | 19.5 / 19.5 uA | (17.6 uA extracted) | (21.4 uA extracted) | iq |
| loop_phase_margin (>= 45 deg), comparator off / on | 64.3 / 64.3, 62.3 / 62.3 deg | 73.6 / 73.5, 71.8 / 71.7 deg | 57.6 / 57.6, 55.6 / 55.6 deg | loop |
| loop_gain_margin (>= 10 dB), comparator off / on | 19.2 / 19.2, 20.1 / 20.1 dB | 14.8 / 14.8, 15.5 / 15.5 dB | 23.6 / 23.6, 24.5 / 24.5 dB | loop |
| loop unity gain, DC loop gain (no limit) | 254 kHz, 94.9 dB (both) | 328 kHz, 94.9 dB (both) | 188 kHz, 80.2 dB (both) | loop |
| output_noise, 10 Hz to 100 kHz (estimate from .noise, no limit) | 180.2 / 180.2 uVrms | (158.3 extracted) | (224.4 extracted) | noise |
| comparator offset, no mismatch (extracted) | -0.03 mV | +0.03 mV | -0.03 mV | offset |
| model_agreement (<= 0.5%): the model at the transistors' code against their VREF at the corner's supply and temperature | 0.016% / 0.016% | 0.015% / 0.015% | 0.068% / 0.068% | model |
| the model's own search, untrimmed and TC against the transistors (no limit) | code_diff 0, untrimmed +0.016%, TC +4.0 ppm/C | 0, +0.014%, +2.7 ppm/C | 0, +0.015%, +4.4 ppm/C | model |

With mismatch (the rows' own sample counts; schematic / extracted):

| row (limit) | tt | ss_cold | ff_hot | samples |
|---|---|---|---|---|
| trimmed_accuracy (<= 1.5%; stretch 0.75%) | max 0.37 / 0.53% | max 0.43 / 0.53% | max 0.36 / 0.34% | 12 a corner |
| trimmed_tc (<= 90 ppm/C; stretch 40 at tt) | max 49.2 / 49.0 ppm/C (2 / 2 of 12 above 40) | max 52.7 / 52.5 ppm/C | max 45.9 / 45.8 ppm/C | 12 a corner |
| codes found | 25 to 37 / 26 to 38 | 24 to 37 / 25 to 38 | 26 to 37 / 27 to 38 | 12 a corner |
| untrimmed VREF (R12, no limit) | sigma 0.86 / 0.86% | sigma 0.93 / 0.93% | sigma 0.78 / 0.78% | 12 a corner |
| comparator_offset sigma (<= 2 mV; design target 1.5 mV) | 0.72 / 0.91 mV (mean +0.13 / -0.43) | 0.71 / 0.91 mV (mean +0.14 / -0.42) | 0.74 / 0.93 mV (mean +0.14 / -0.45) | 30 a corner |
| startup_mismatch (<= 1%), codes 0 and 63 | | max 0.00030 / 0.00035% | | 12 |
| psrr_1k_mismatch (>= 50 dB, the project's row) | | min 64.5 / 64.3 dB | | 30 |

Trimmed yield, the model's (`make yield`: sigmas from 30 mismatch samples a corner of the blocks
and of the extracted comparator's offset, 10^5 parts a corner trimmed by the emulated search with
noise frozen into its decisions): 100.000% within 1.5% at 27 C at every corner; 100.000 / 99.997 /
99.997% within 0.75% at tt / ss_cold / ff_hot ("Peltrim: review runs", Trimmed yield).

The trim logic (one run, no analog corner bears on it):

| row (limit) | figure | bench |
|---|---|---|
| logic_bench (0 failures) | 0 failures of 237,935 checks in 1,115 cases: five parameter sets of the model (tt, slow with high resistors, fast with low, untrimmed at -8% and +8%), every code's threshold and both ends, start held high after done, start during a search, reset during a search, the fused-code path | logic (Icarus) |
| logic_reset (0 unknown outputs) | 0 unknown output bits in 262 samples, from all-unknown inputs through reset and a search | reset (Icarus) |
| flow_violations (0) | 0 detailed-routing violations (stock ORFS flow, sky130hd, 60 x 60 um die) | flow |
| flow_derate (>= 5%) | 5.00% early and late, cells and nets (the flow's final SDC) | flow |
| flow_setup_slow / fast (>= 0 ns) | 96.15 / 98.67 ns (ss 1.60 V -40 C / ff 1.95 V -40 C; 100 ns budget for outputs after the rising edge at the 50 kHz clock) | flow |
| flow_hold_slow / fast (>= 0 ns) | 0.59 / 0.12 ns (the start synchroniser) | flow |

The schematic and the extracted netlist draw different mismatch samples (the extraction has other
devices: each pair unit is two W=17.5 fingers), so the two offset columns are two sets of 30
draws, not one draw twice; each set is the same 30 draws at all three corners. Over 100 extracted
samples at ff_hot the offset's sigma is 0.95 mV, mean -0.14 mV (`make mc-long`). Long runs outside
CI, in "Peltrim: review runs": `make mc-long` (100 samples at tt and ss_cold: trimmed TC at most
52.3 / 55.3 ppm/C, trimmed error at most 0.54 / 0.53%, untrimmed sigma 1.08 / 1.15%, extracted
comparator), `make crossings` (seven crossings of the ranges: every product bench meets its rows).

CI (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-25, commit 5ae890a; a first run on
f36791e gave the same figures): pytest 45 passed; signoff/peltrim.toml SIGNOFF PASS:
22 of 22 rows met and the three faults caught (cmp_inputs_swapped: main_tt 8.37%;
q2_seven_units: model_agreement 3.07 / 2.38 / 4.05% at tt / ss_cold / ff_hot;
logic_decision_inverted: 28,893 failed checks of the logic bench); signoff/pt_cmp.toml SIGNOFF
PASS (DRC in Magic and KLayout, LVS, extraction, decision time at 0.5 mV 6.2 / 11.4 / 4.8 ns
against 200 ns, the layout fault caught). make test took 1245 s on 8 cores (1252 s on f36791e). The stretch row
trimmed_tc_stretch (40 ppm/C at tt) is missed and printed as such (signoff/pending lists it).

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
(PSRR over 30 samples at ss_cold), `make r1` (the search with VTST moved, R1), `make r10` (the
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
logic_decision_inverted) and signoff/pt_cmp.toml (kind analog: the drawn comparator's DRC in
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
