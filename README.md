# Peltrim

Peltrim is a trimmed 0.600 V current-mode (Banba) bandgap reference for a power-management chip on
SKY130 (1.62 to 1.98 V, -40 to 125 C). It drives the buck and LDO error amplifiers, unbuffered, into
5 pF of gate load. At its 27 C trim temperature an on-chip successive-approximation loop (a
StrongARM trim comparator and SystemVerilog trim logic) finds the 6-bit trim code in eight 50 kHz
clocks, against the tester's reference pin VTST, and powers the comparator down. The comparator's
offset is measured by the same search, as a Verilator instrument in ngspice's d_cosim.

Every analog block is hand-written SPICE on the kit's devices (cells/), sized from gm/ID and
delay tables that the project generates (tools/, tables/).

```
 VDD ──┬─────────────────┬──────────────────────────────────────────┬───────────────────┐
       │                 │ pt_core: cascoded PMOS mirror M1 M2 M3 on VPG                 │
   pt_start         VA: Q1 ‖ R2      VB: R1 ─ QE ─ 8×Q2, ‖ R2        M3 ──► TOP          │
   holds VPG low         │                │                            │                 │
   (and sinks VB)        └──► pt_amp ◄────┘  (native nMOS pair         ▼                 │
   until V(VB-QE)             ──► VPG        at full VBE)   pt_trim: R_base + 63 Ru,     │
   shows PTAT current                                       64 taps, 8×8 switch tree     │
                                                                 │                       │
            TRIM[5:0] = trim_active ? sar_code : otp_code ──────►│──► VREF ──► 5 pF gate load
                                                                         │
   pt_trim_ctrl.sv ◄── CMP_OUT ◄── pt_cmp: SR ◄ StrongARM ◄ preamp ◄─ INP = VREF, INN = VTST
        │                               (bias VPG, EN = CMP_EN, CLK = CMP_CLK)
        └──► CMP_EN, CMP_CLK, TRIM
```

## Results

All figures are from the schematic (no block is drawn yet), from `signoff sim` runs of the bench
named, without mismatch unless a row says so. tt = typical, 1.80 V, 27 C; ss_cold = slow, 1.62 V,
-40 C, high R and C; ff_hot = fast, 1.98 V, 125 C, low R and C. The trim runs trim at 27 C and
1.80 V and read VREF at the corner's supply. The full list of what is not met yet is
signoff/pending; CI prints it.

Without mismatch (`signoff sim signoff/peltrim.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`,
schematic):

| row (limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| main_tt, main_corners: trimmed VREF error (<= 1.5%) | 0.091% (code 33) | 0.007% (code 33) | 0.091% (code 34) | trim |
| untrimmed VREF, R12 (no limit) | -0.47% | -0.33% | -0.57% | trim |
| trimmed_tc (<= 90 ppm/C; stretch 40 at tt) | 25.1 ppm/C | 24.9 ppm/C | 26.2 ppm/C | trim |
| psrr_1k (>= 50 dB) | 58.9 dB | 51.6 dB | 60.6 dB | psrr |
| startup (<= 1%), codes 0 and 63 | 0.0002% | 0.0002% | 0.0005% | startup |
| startup_slow_ramp (<= 1%), codes 0 and 63 | 0.00003% | 0.00003% | 0.000005% | startup_slow |
| supply_current (<= 30 uA, at tt) | 19.3 uA | 17.4 uA | 21.2 uA | iq |
| loop_phase_margin (>= 45 deg), comparator off / on | 71.2 / 70.7 deg | 78.4 / 78.0 deg | 67.3 / 66.8 deg | loop |
| loop_gain_margin (>= 10 dB), comparator off / on | 17.8 / 18.1 dB | 13.0 / 13.3 dB | 22.5 / 22.9 dB | loop |
| loop unity gain, DC loop gain (no limit) | 435 kHz, 77.5 dB | 571 kHz, 73.0 dB | 309 kHz, 74.0 dB | loop |
| output_noise, 10 Hz to 100 kHz (estimate from .noise, no limit) | 172 uVrms | 151 uVrms | 216 uVrms | noise |
| comparator offset, no mismatch | +0.03 mV | +0.03 mV | +0.03 mV | offset |
| start-up release, share of VT ln 8 (second review, case 1) | 20.2 mV, 38% | 17.2 mV, 41% | 31.6 mV, 44% | start_trip |
| TC at codes 0 / 31 / 63 (R3, R8) | 22.9 / 25.0 / 28.4 ppm/C | | 23.6 / 25.9 / 29.4 ppm/C (24.0 / 26.0 / 29.3 at 1.62 V) | tc_ends |

With mismatch (the rows' own sample counts, from the sign-off run of `make test`, schematic):

| row (limit) | tt | ss_cold | ff_hot | samples |
|---|---|---|---|---|
| trimmed_accuracy (<= 1.5%; stretch 0.75%) | max 0.36% | max 0.54% | max 0.31% | 12 a corner |
| trimmed_tc (<= 90 ppm/C; stretch 40 at tt) | max 64.4 ppm/C (5 of 12 above 40) | max 74.1 ppm/C | max 61.7 ppm/C | 12 a corner |
| codes found | 23 to 43 | 21 to 43 | 25 to 42 | 12 a corner |
| untrimmed VREF (R12, no limit) | sigma 1.24%, -2.7 to +1.9% | sigma 1.38%, -2.8 to +2.4% | sigma 1.10%, -2.6 to +1.5% | 12 a corner |
| comparator_offset sigma (<= 2 mV) | 1.46 mV (mean -0.59 mV) | 0.88 mV (mean -0.25 mV) | 1.53 mV (mean -0.62 mV) | 30 a corner |
| startup_mismatch (<= 1%), codes 0 and 63 | | max 0.00025% | | 12 |

(`make test`'s sign-off run on a fresh clone: SIGNOFF OPEN, 12 of 21 rows met, the other 9 rows are
the model's, the logic bench's, the reset test's and the flow's, which are not built yet; 715 s in
all on 8 cores.)

The loads: VREF drives 5 pF of MOS gates whose channel is on ground (benches/include/vref_load.spice);
VTST reaches the comparator through a tester-pin model (benches/include/tester_pin.spice). What
misses stands in signoff/pending, with its reason.

## Set-up and commands

On a machine with the tools (ngspice 45, Verilator, the SKY130 kit under PDK_ROOT, `signoff`):

    make trim     # the main job: the whole circuit trims itself at typical; prints code and VREF
    make test     # the tests: pytest, then `signoff run` on each configuration in signoff/

`make build` makes the d_cosim libraries (build/cosim); `make bench B=name C=corner` runs one bench
at one corner without mismatch; `make tables` regenerates the gm/ID and StrongARM delay tables.
Longer or review runs, outside CI, their results recorded in "Peltrim: review table": `make r1` (the search
with VTST moved, R1), `make r10` (the amplifier across its input common mode), `make start-trip`
(the start-up's release threshold, with 30 mismatch samples a corner), `make start-dc` (the DC
solution from a zero start, 30 samples a corner), `make tc-ends` (TC with the code fused at 0, 31
and 63). `.ci/run` is what CI runs.

## Sign-off

The project needs `signoff`, the machine's sign-off tool, and `make test` runs it on each
configuration in signoff/ (signoff/peltrim.toml includes the locked limits,
signoff/peltrim.limits.toml). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its measured figure
and reason; that list also names every part of the specification not built yet.

## Layout of the repository

cells/ (one block a file; peltrim.spice is the top cell's wiring) · rtl/ (trim logic, search
instrument, d_cosim wrappers) · benches/ (plain ngspice decks; benches/include/ the shared logic,
load and tester-pin pieces; benches/dev/ block benches used while sizing) · mk/ (the d_cosim
build) · tools/ and tables/ (generators and their generated tables) · tests/ (pytest; cases/,
faults/) · signoff/ · docs/ (design notes, review table).
