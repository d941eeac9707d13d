Peltrim: design review
======================

Peltrim's architecture plan was reviewed before any design work, and again with the circuit built
so far before each later stage. The reviewers worked concrete cases through the plan or the landed
circuit and reported only faults they could show, each with its failing case. Every finding was
answered in the architecture, and no requirement was eased. Findings of later stages are built
with their stage. The findings came in five rounds:

- R1 to R13, the plan, by reading and by hand arithmetic on the kit's model files.
- R14 to R21, the first cut and the plan for the second and third stages. R14 to R16 come from the
  landed cells and the trim bench's waveform at tt, the rest from reading.
- R22 to R25, the built specification, by reading and one psrr run at ss_cold.
- R26 to R30, the plan for the fourth to sixth stages, by hand arithmetic on the kit's Gummel-Poon
  and resistor parameters.
- R31 to R37, the plan for the fifth and sixth stages against the landed fourth stage, by hand
  arithmetic, a copy of the landed model and operating points of the landed circuit.

The second review of the plan added two cases, listed at the end of the table. Its record is
"Peltrim: second review of the plan", and the long runs behind the table are in "Peltrim: review
runs". Corners are tt (typical, 1.80 V, 27 C), ss_cold (slow, 1.62 V, -40 C, high R and C) and
ff_hot (fast, 1.98 V, 125 C, low R and C).

The figures in the failing cases are the review's own. They come from hand arithmetic, from
schematic runs of the first cut (R14, R16) and from runs of the built project with the comparator
extracted (R22, R27).

Severity
--------

We grade each finding by what it would have cost:

- blocks a row: a row of the limits fails at some corner or under mismatch.
- false pass: a row, test or bench passes while the circuit it stands for fails.
- blocks the build: a cell, bench or mode cannot be built, drawn or run as planned.
- design target: a budget or design target of the architecture is missed while the rows hold.
- CI time: the sign-off run would not fit its 30 minutes.
- documentation: a figure or comment misstates the circuit.

Findings
--------

CI is the sign-off run of ``make test``. Unless a cell says otherwise, its rows and the make targets
simulate the extracted comparator and every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 13 27 11 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1 Comparator strobe races the trim logic
     - CMP_CLK on the capturing edge gives each bit the previous decision, so the code never goes
       below 32. Every die that needs a lower code fails by 13 LSB or more.
     - blocks a row (trimmed_accuracy)
     - CMP_CLK high in the second half of each compare period, CMP_OUT read at the next rising
       edge, 50 kHz clock.
     - tests/test_trim_ctrl.py (strobe timing, codes 0 to 63), ``make r1`` (VTST moved to need
       codes below 16 and above 48)
   * - R2 pt_cmp has no bias port
     - The tail is fed from VPG, which the port list lacked, so neither the top cell nor the offset
       bench could be built without an ideal bias.
     - blocks the build
     - Port VPG, tail gate always on VPG, EN as a series switch in the tail's source.
     - offset bench (pt_cmp biased by pt_core, pt_amp and pt_start), loop bench with the comparator
       off and on
   * - R3 Resistor TC differs between short and long res_high_po
     - The head carries no TC and a one-square Ru is about 25% head, so the trimmed TC shifts with
       the code by up to ~20 ppm/C.
     - design target
     - R1, R2 and R_base long, Ru at W = 5.73 um, R2/R1 nulls the slope at mid-code, the rest
       budgeted.
     - ``make tc-ends`` (codes 0, 31 and 63 at tt and ff_hot)
   * - R4 The model-agreement row cannot fail
     - Model and transistors each run their own search toward the same VTST, so both land within
       1 LSB and a model 5% wrong passes.
     - false pass (model_agreement)
     - The model is evaluated at the transistors' code. code_diff, untrimmed error and TC
       difference are printed too.
     - model bench (model_agreement), fault q2_seven_units caught at three corners in CI
   * - R5 Search tests miss a factor of 2
     - A 0.49 mV tolerance passes an 11-step search and a result half an LSB off.
     - false pass (search instrument)
     - The search starts at the span's centre and reports the bin centre. Tests assert the exact
       code and an error within LSB/2.
     - tests/test_search.py (three thresholds, and an N - 1 build that must fail)
   * - R6 False start-up state at -40 C
     - Near half current the PNPs carry ~0.2 nA and VA - VB is below the core's offset, so parts
       with mismatch settle near 0.3 V while the settle error reads 0%.
     - blocks a row (startup), unseen by it
     - Release on the PTAT voltage across R1. Settle error against the started operating point.
     - startup and startup_slow at three corners, startup_mismatch (12 samples, ss_cold),
       ``make start-dc``, ``make crossings`` (ff_cold_lv)
   * - R7 Fused code reaches the switches unbounded
     - A late OTP load steps VREF by up to 8% inside the start-up window, and a controller that
       powers up trimming searches a floating VTST.
     - blocks a row (startup)
     - TRIM = trim_active ? sar_code : otp_code, combinational. Only start sets trim_active, rst_n
       clears it.
     - tests/test_trim_ctrl.py (reset, held start), startup benches with the fused code at 0 and 63
   * - R8 Switch leakage at 125 C unmeasured
     - At code 0 every off switch leaks one way into ~150 kohm, several mV with short switches,
       and the TC rows see only the codes the samples trim to.
     - design target
     - Long-channel switches, leakage error budget 0.3 mV.
     - trim_dev at ff_hot, ``make tc-ends`` at ff_hot and at ff, 1.62 V, 125 C, ``make crossings``
   * - R9 TC budget fails at the plan's values
     - R2/R1 from an assumed VBE of 0.6 V gives ~99 ppm/C, and M3's drain against M1's adds
       ~18 ppm/C per 0.01/V of lambda.
     - blocks a row (trimmed_tc)
     - R2/R1 ~ 10 from the kit's VBE(T), cascoded mirror, TC budget rewritten.
     - trim bench tc_ppm (trimmed_tc at three corners), ``make mc-long``. The 40 ppm/C stretch at
       tt stays with R27.
   * - R10 pMOS pair at a tap of R2
     - Meeting the offset line needs ~930 um^2 a device, whose gate on ~77 kohm puts a pole at the
       loop's crossover (~30 deg of margin).
     - blocks a row (comparator_offset, loop_phase_margin)
     - nfet_03v3_nvt pair at full VBE, width by fingers, later self-cascoded (R16).
     - ``make r10`` (input common mode swept at ss_cold and ff_hot), loop rows
   * - R11 Accuracy budget leaves 0.19 mV
     - With the comparator at its row limit, one LSB at code 0 is 1.66 mV, and the offset's mean
       and the noise frozen into the code were not counted.
     - design target
     - Comparator sigma 1.5 mV as a binding target, mean 0.5 mV, a noise line, and VTST half an
       LSB above 0.600 V.
     - offset bench (comparator_offset and mean), noise bench, trimmed_accuracy, ``make yield``
       (noise frozen into the decisions)
   * - R12 Untrimmed VREF off centre
     - VREF at mid-code was +5.7%, leaving 2.9% of range on one side, and M3 against M1 enters
       VREF 1:1.
     - design target
     - Centre at code 31.5, M3 mismatch budgeted.
     - trim bench vref_untrimmed_pct, ``make mc-long``. The 4 sigma spread is 0.1% over budget at
       ss_cold, listed in signoff/pending.
   * - R13 CI time undercounted
     - The trim runs alone take 39 core-minutes, and extracted offset runs, model runs and the
       model fault were left out.
     - CI time
     - Run times measured per bench, model block samples outside CI, faults on short benches.
     - timing line per bench in the CI log, ``make test`` wall time
   * - R14 Comparator at half its current
     - The tail was one mirror unit, half a core branch, so the preamplifier sat at ~0.35 V with a
       gain of ~6 (trim bench, tt) and the latch's offset counted twice.
     - design target
     - Tail of four core mirror units (one branch), stand-ins as the core's, comments from the top
       cell.
     - trim bench (preamplifier common mode and gain), cmp_dev (stand-in beside the core),
       comparator_offset
   * - R15 Offset bench drives INP through 1 kohm
     - In the product INP sees ~146 kohm and 5 pF, so kickback shifts the threshold there and not
       in the bench.
     - false pass (comparator_offset)
     - DAC through the string's mid-code resistance and the 5 pF load.
     - offset bench (comparator_offset)
   * - R16 PSRR at ss_cold without margin
     - The psrr bench read 51.6 dB at 1 kHz with ~0.15 V across the amplifier's pair at -40 C,
       and mismatch was not sampled.
     - blocks a row (psrr_1k under mismatch)
     - Self-cascoded native pair with 0.25 V of headroom, target 56 dB, row psrr_1k_mismatch.
     - psrr bench at three corners, psrr_1k_mismatch (30 samples, ss_cold), ``make psrr-mc``
   * - R17 Comparator logic fails LVS
     - The schematic's hand-sized logic devices differ by 23 to 35% from the kit's cells, and the
       kit's hd cells have no well taps.
     - blocks the build (pt_cmp LVS)
     - Logic as kit cell instances with the kit's tap cell.
     - signoff/pt_cmp.toml (DRC, LVS), cmp_dev (EN-low current)
   * - R18 Model constants hold only at tt, 27 C
     - R_base/Ru and the resistor TCs move with corner, so the model misses by 0.85 to 0.97% at
       -40 and 125 C.
     - blocks a row (model_agreement)
     - Constants are counts and geometries, head and body from block runs at each corner, VBE(T)
       at Q1's own current.
     - model_agreement at three corners,
       tests/test_model.py::test_base_over_ru_is_362_2_at_tt_27c
   * - R19 Trimmed yield without mismatch
     - model_agreement runs without samples, so its block runs draw no mismatch.
     - false pass (yield)
     - Model row nominal, yield as a recorded make target over 30-sample block runs at each corner.
     - ``make yield``
   * - R20 Logic bench reads another bench's output
     - The model's tables exist only in its own run folder, so the logic bench finds none or a
       stale copy.
     - blocks a row (logic_bench)
     - The logic bench calls the model itself for parameter sets in tests/cases.
     - logic_bench in CI on a fresh clone, fault logic_decision_inverted
   * - R21 One-unit stand-in breaks a two-unit tail
     - The dev benches' stand-in would drive the larger tail at twice its current and put the
       output common mode above the pair's source.
     - false pass (pt_cmp rows)
     - Stand-in of as many diode units as the tail at one branch's current, printed beside the
       core's.
     - cmp_dev, cmp_decide (signoff/pt_cmp.toml)
   * - R22 PSRR holds only with the load on ground
     - VREF is a ~146 kohm tap. With 2.5 pF of the gate load on VDD the psrr bench read 54.3 dB at
       ss_cold instead of 65.3 dB, and the full 5 pF gives ~47 dB.
     - blocks a row (psrr_1k), documentation
     - The datasheet states the load's reference and gives PSRR against the share returned to
       VDD. A bounding row returns 1 pF to VDD at ss_cold (>= 50 dB).
     - psrr_vdd in CI at ss_cold, 55.4 dB (comparator extracted). ``make psrr-load``: the datasheet's
       curve of PSRR against the VDD-returned share (0 to 5 pF).
   * - R23 No check sees the layout's matching
     - The kit's mismatch ignores position and extraction is capacitance only, so an unmatched
       pair row passes every check.
     - false pass (layout checks)
     - A pytest checks each matched group's centroid and end dummies in the GDS, with a planted
       centroid fault.
     - not yet (sixth stage, the core drawn)
   * - R24 Yield's mirror and PNP sigmas from a stand-in
     - The mirror units are biased by a stand-in outside its range, and Q1 and the Q2 bank, which
       share an R1 unit, are drawn as independent.
     - false pass (yield)
     - Mirror units biased from the top cell's own VPG at each temperature, PNP sigma from
       VBE1 - VBE2.
     - ``make yield``: benches/model_blocks.sp biases the mirror units from a copy of the top
       cell's own VPG at each temperature (0.969 / 1.078 / 1.240 V at -40 / 27 / 125 C, tt), draws
       Q3, its copy and the legs, and each PNP's VBE error as an offset and a V_T ln(T/T0) part
       from the samples' VBE differences (design notes 82); "Peltrim: review runs", Trimmed yield
   * - R25 Preamplifier figures under the wrong corners
     - The trim bench trims at 27 C and 1.80 V, yet its preamplifier figures were given as ss_cold
       and ff_hot. pt_core's comment gave M4 ~1 uA for half a unit's W/L.
     - documentation
     - The offset bench prints the preamplifier's common mode and gain at each corner's own
       supply and temperature. M4's comment corrected.
     - offset bench in CI (30 samples a corner, comparator extracted): common mode 0.698 / 0.686 /
       0.705 V, gain 11.6 / 12.6 / 10.0 at tt / ss_cold / ff_hot. The README's table.
   * - R26 Q3's legs compress the curvature correction
     - The legs' current flows in Q3, so VBE1 - VBE3 is 6.3 mV at 125 C, not 9.7 mV. The best TC
       is 14.1 ppm/C and an ideal-formula model misses by 1.15%.
     - design target, blocks a row (model_agreement)
     - Q3 seven units on a cascoded mirror copy (1.3125 branches) at the density of Q1's two units at
       27 C, legs R3a from VA and R3b from VB (two units each), under 8% of Q3's current at 125 C.
       The model solves VBE3 at Q3's own current.
     - trim bench without mismatch in CI: tc_ppm 8.20 / 7.27 / 13.78 ppm/C at tt / ss_cold /
       ff_hot, Q3's current 5.28 / 5.39 / 5.49 uA and VBE1 - VBE3 -4.10 / +0.02 / +7.17 mV at -40
       / 27 / 125 C at tt. Row q3_density (at most 0.5 mV at 27 C): 0.032 mV worst. model_agreement
       0.023% worst (tc_err_ppm +2.3 / +1.3 / +0.8).
   * - R27 Slope spread too wide for the TC code
     - ``make mc-long`` puts 15 of 100 parts above 40 ppm/C. The mirror's threshold mismatch gives
       a slope sigma of ~19 ppm/C, which one trim leaves in place.
     - blocks a row (trimmed_tc_stretch)
     - Mirror units source-degenerated with res_high_po (87 mV). Monte Carlo by device family then
       showed the PNPs ahead of the mirror, because the kit ties each unit's XTI mismatch to its IS
       mismatch, so Q1 became two units and the bank sixteen. The 8 ppm/C budget is still missed
       (signoff/pending, slope-spread). Six TC bits follow in the fifth stage.
     - Trim bench, tt, schematic: 1 mV at M2's gates -11.4 ppm/C (was -28), at M3's +4.4 (was
       +19), mirror share 6.8 ppm/C sigma by the kit's threshold mismatch. Slope sigma 14.0 /
       14.2 ppm/C over 100 samples at tt / ss_cold (``make mc-long``), 1 and 1 of 100 above
       40 ppm/C. trimmed_tc_stretch at tt in CI: 34.8 ppm/C worst of 12 (met).
   * - R28 Two-temperature budget does not close
     - Flicker below the vote window is not averaged, VTST at T2 lacks a half-step offset and b
       carries the model's TC error, so a worst slope ends at 12 to 19 ppm/C.
     - blocks a row (two-temperature TC)
     - VTST with half a TC step, b from the transistor-level trim, frozen noise from the .noise
       spectrum, budget rewritten.
     - trim bench's second insertion in CI (12 samples a corner, comparator extracted): row tc2
       (15 ppm/C) met, worst 12.29 / 11.93 / 14.94 ppm/C at tt / ss_cold / ff_hot, over the 10 / 10
       / 12 targets for one draw (signoff/pending, tc2-target). ``make yield`` with the .noise
       spectrum frozen into the decisions
   * - R29 Modes 1 and 2 cannot run
     - Only start sets trim_active, which also loads sar_code, so at the second insertion the
       comparator is off or TRIM leaves the fused code.
     - blocks the build (second trim)
     - CMP_EN from any active mode, TRIM from sar_code only in mode 0, and modes 1 and 2 never load
       sar_code. The tester's search reads the decision inverted.
     - logic_bench (insertion 2 from power-up with M != 32, TC read back after fusing), the trim
       bench's compare mode and TC search in CI, fault logic_tc_without_xor caught
   * - R30 Core's PNP array and R3 ladder cannot be drawn
     - Shared collector rings break n-well spacing and the cell's own pitch breaks tap spacing.
       One R1 unit cannot make 1% conductance steps.
     - blocks the build (pt_core DRC)
     - 6.44 um pitch with the rings abutting, R3 ladders as their own segments with matched
       dummies.
     - the R3a ladder as its own segments (1.2 to 2.1 kohm, fitted lengths, end dummies) in the
       schematic: tc_range in CI. The array and pt_core.toml's DRC and LVS: not yet (sixth stage,
       the core drawn)
   * - R31 The TC code moves VREF at 27 C through the amplifier's offset
     - With both legs scaled, the offset across R3b reaches the level through the conductance
       change: 0.14% sigma at the range's end, and the TC search pins the wrong ratio, so about one
       part in five would fail the two-temperature rows.
     - blocks a row (two-temperature TC)
     - The TC code scales R3a alone, whose voltage VA - E3 is VBE1 - VBE3; R3b stays fixed.
     - tc_range in CI: VREF(27 C) from code 0 to 63 with 1 mV at the amplifier's INP 0.087 / 0.090 /
       0.086% (row tc_shift_1mv, 0.10%); the trim bench's shift27 over 12 samples a corner, at most
       0.024% (row 0.05%)
   * - R32 TC range misses its own sizing rule
     - 3 sigma of the landed 13.8 ppm/C slope spread plus ff_hot's offset of b is 46.7 ppm/C
       against a range of +-45.
     - blocks a row (two-temperature TC)
     - Range at least +-55 ppm/C and step at most 2.2 ppm/C at every corner; the ladder's taps in
       equal steps of ln R3a.
     - tc_range in CI: +61.1 / -62.9 ppm/C and steps of at most 2.005 / 2.005 / 2.016 ppm/C at tt /
       ss_cold / ff_hot; TC codes 18 to 41 over 36 samples (row tc_code_inside)
   * - R33 10 ppm/C unreachable at ff_hot; the noise doubled
     - The landed nominal curves tilted to tt's b box at 8.2 / 7.8 / 11.9 ppm/C, and VREF's noise is
       331 uVrms, ~5 ppm/C sigma at T2.
     - design target
     - Targets 10 ppm/C at tt and ss_cold and 12 at ff_hot; the row stays 15 at every corner; the
       yield carries the measured noise.
     - trim bench without mismatch in CI: tc2 8.16 / 7.21 / 11.73 ppm/C. ``make yield``
   * - R34 The model cannot judge the two-temperature yield
     - The model's VREF(100 C)/VREF(27 C) is 650 / 489 / 845 ppm below the transistors', 8.9 / 6.7 /
       11.6 ppm/C of the slope that the TC search pins.
     - false pass (yield)
     - The PNPs' emission coefficient in every log term, and four smaller terms from block runs
       (design notes 80, 81); row ratio_err, at most 100 ppm.
     - model bench in CI: ratio_err 20.5 / 11.4 / 30.4 ppm, model_agreement 0.001 / 0.000 / 0.005%
   * - R35 The second insertion would double CI
     - A trim run was ~980 us of transients; the second insertion adds ~1.2 ms, so two cores would
       need hours.
     - CI time
     - Temperature points as checked operating points, larger time steps between the edges, the
       offset search at a 12 us clock from the running state, XSPICE's time-step rule relaxed, the
       offset bench's core loaded by the string's resistance alone (design notes 62 to 69).
     - per-bench CPU time, old against new on one machine: offset 0.16, the whole sign-off's
       simulation 0.42 of the fourth stage's; ``make test``'s wall and CPU time in README
   * - R36 CMP_EN stays on after every search
     - trim_active stays high after a magnitude search, so a CMP_EN that includes it never powers
       the comparator down.
     - blocks a row (supply_current)
     - CMP_EN high only while a search or compare mode runs; done clears it in every mode.
     - logic_bench (cmp_en after done in each mode); trim bench row cmp_off_after_done at three
       corners; iq
   * - R37 The tester's search reads stale decisions
     - pt_search steps at every clock, while compare mode gives one decision every V + 1 periods.
     - blocks a row (two-temperature TC)
     - A one-clock valid with each decision; pt_search steps only on valid.
     - tests/test_search.py (valid gating), logic_bench (tester's search with votes 3 and 15), the
       trim bench's compare mode in CI
   * - Second review, case 1: start-up release threshold
     - The first-planned pair released at 30 mV of VB - QE at ss_cold against 42 mV running, and a
       late release is invisible to the startup rows.
     - false pass (startup)
     - A 4:3 pair and a wider mirror, releasing 4 sigma from both the running and the half-current
       state at -40 C.
     - ``make start-trip`` (30 samples a corner), startup_pd_gate_v in the startup benches,
       ``make start-dc``
   * - Second review, case 2: start as a level
     - A controller that samples start as a level restarts the search when the tester holds start
       high after done.
     - blocks a row (trimmed_accuracy)
     - start synchronised by two flops and taken on its rising edge only, ignored during a search.
     - tests/test_trim_ctrl.py (start held after done and through reset), logic_bench
