# Peltrim: second review of the plan

Cases found by reading the plan and the specification (no simulation was part of that review),
entered here as they held for the plan, each with the run that settled it. All figures are from
schematic runs; tt is typical process at 1.80 V, 27 C; ss_cold slow process at 1.62 V, -40 C;
ff_hot fast process at 1.98 V, 125 C.

## Case 1: the start-up's release threshold and a release that no row could see

*Held.* Built as first planned (a 2:1 weak-inversion pair) the start-up released at 30 mV of
VB - QE at ss_cold against 42 mV running; with a 3:2 pair at 53% of VT ln 8 there. A release too
late is invisible to the start-up rows, which compare VREF with an operating point that holds the
same engaged start-up.

*Fixed.* A 4:3 pair and a wider mirror: release at 20.2 / 17.2 / 31.6 mV, 38 / 41 / 44% of VT ln 8
at tt / ss_cold / ff_hot (benches/start_trip.sp, `make start-trip`), sigma 3.6 / 3.7 / 3.4 mV
over 30 mismatch samples a corner, so at -40 C it releases 4 sigma below the running value and
stays 4 sigma above the half-current state. In every sample the zero state pulls and the running
state leaves the pull-down's gate below 25 mV; the startup benches print that gate in the final
state (`startup_pd_gate_v`: 1.8 / 0.6 / 18.3 mV), and `make start-dc` checks that the DC
solution from a zero start is the running state (90 of 90 samples).

## Case 2: start as a level, and a held start that restarts the search

*Held.* The plan did not say whether start is a level or an edge; a controller that samples a
level restarts the search when the tester holds start high after done.

*Fixed.* `pt_trim_ctrl` synchronises start through two flops and acts on its rising edge only,
ignores it while a search runs, and needs it low before another search; its synchroniser resets to
1, so a start already high at reset starts nothing. tests/test_trim_ctrl.py holds start high for 40
clocks after done and checks that the code stays and no strobe follows, and checks a start held
through reset. The logic's self-checking bench around the model (row logic_bench) covers it as
well: start held high after done and start during a search.
