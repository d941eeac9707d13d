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

| row (limit) | figure | run (bench, corner), schematic |
|---|---|---|
| main_tt: trimmed VREF error <= 1.5% | 0.078% (code 32, VREF 0.60047 V) | trim, tt |
| main_corners | 0.078% / 0.379% / 0.025% (codes 32 / 31 / 33) | trim, tt / ss_cold / ff_hot |
| untrimmed VREF (R12, no limit) | -0.05% / +0.37% / -0.41% | trim, tt / ss_cold / ff_hot |
| trimmed_tc <= 90 ppm/C (stretch 40 at tt) | 25.0 / 28.4 / 25.2 ppm/C | trim, tt / ss_cold / ff_hot, no mismatch |
| comparator_offset sigma <= 2 mV | 0.57 mV (8 samples); +0.03 mV without mismatch | offset, tt |
| psrr_1k >= 50 dB | 46.9 dB: not met (signoff/pending) | psrr, tt |
| startup <= 1% | 0.0002% (fused code 0 and 63) | startup, tt |
| startup_slow_ramp <= 1% | 0.00004% | startup_slow, tt |
| supply_current <= 30 uA | 17.8 uA | iq, tt |
| loop_phase_margin >= 45 deg | 66.5 deg (comparator off), 67.1 deg (on) | loop, tt |
| loop_gain_margin >= 10 dB | 23.1 dB; unity gain 382 kHz, DC loop gain 68.5 dB | loop, tt |
| output_noise (estimate, no limit) | 209 uVrms, 10 Hz to 100 kHz; 1005 nV/rtHz at 1 kHz | noise, tt (.noise estimate) |

The trimmed rows under mismatch (12 samples a corner), the comparator's offset at 30 samples a
corner and every row at ss_cold and ff_hot are run by CI (`make test`); their figures are in
build/signoff/peltrim/ after a run, and what misses stands in signoff/pending.

## Set-up and commands

On a machine with the tools (ngspice 45, Verilator, the SKY130 kit under PDK_ROOT, `signoff`):

    make trim     # the main job: the whole circuit trims itself at typical; prints code and VREF
    make test     # the tests: pytest, then `signoff run` on each configuration in signoff/

`make build` makes the d_cosim libraries (build/cosim); `make bench B=name C=corner` runs one bench
at one corner; `make r1` runs the trim search with VTST moved (review finding R1); `make tables`
regenerates the gm/ID and StrongARM delay tables. `.ci/run` is what CI runs.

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
