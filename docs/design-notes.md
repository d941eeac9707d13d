# Peltrim design notes

Each design failure met, with its cause and fix. Figures name the run that showed them, at the
corner named (tt = typical process, 1.80 V, 27 C). Items 1 to 39 are schematic runs, made before
the comparator was drawn; from item 40 on, a run says whether the comparator was simulated as
extracted from its layout (capacitance only) or as its schematic; every other block is schematic.

## Core, amplifier and start-up (hand runs of the core with a 146 kohm stand-in load, then the trim bench)

1. **Cascode bias leg cut the cascodes off during start-up.** A PMOS on VPG into a resistor made
   VCP = I R; with the start-up pulling VPG low the leg's current rose, VCP went to 1.75 V and the
   cascodes turned off, so no current reached the PNPs and the start-up never released (tt).
   Fix: the leg's current goes through an NMOS mirror into a diode-connected PMOS (MCD), so
   VCP = VDD - VSG(MCD) falls when more current flows.
2. **Amplifier biased from VPG latched its own output.** The second stage's sink was fed from a
   PMOS on VPG: VPG low raised the sink, which pulled VPG lower; the open-loop amplifier was
   bistable and the loop-gain run showed -180 deg at DC. A degeneration resistor only bounded the
   latch. Fix: the amplifier's bias comes from VBE (INN) through a native follower over a
   res_high_po (IB ~ VBE / RS), independent of VPG. Loop at tt then: DC gain 68 dB, unity gain
   400 kHz, phase margin 69 deg (hand run, loop broken at VPG, comparator absent).
3. **Loop phase margin 40 deg with the first sizes.** Output pole near 0.8 MHz (1 uA second stage,
   ~2.5 pF of mirror gates on VPG) against a 450 kHz crossover. Fix: second stage 2 uA
   (pfet_01v8_lvt W=32 L=2), tail 0.5 uA, CC 2.5 pF with RZ 60 kohm: 69 deg at tt, 83 deg at
   ss_cold, 66 deg at ff_hot (same hand run).
4. **No headroom for the first stage at ss, -40 C, 1.62 V.** With a strongly inverted load
   (W=2 L=8) D sat 0.8 V below VDD, at the pair's tail node; the pair left saturation and the
   core stuck at high current (VPG 0.06 V). Fix: load W=16 L=8 in moderate inversion (VSG ~0.65 V
   cold), second stage scaled to match.
5. **Start-up threshold too high.** A 2:1 pair tripped at 30 mV at ss, -40 C against 42 mV running
   (DC sweep of VB - QE). Fix: a 3:2 ratio, ~0.6 VT: 19 mV at tt, 16 mV at ss_cold, 24 mV at ff_hot
   (same sweep, before the later changes below).
6. **CMOS inverter after the detector never turned off at ff, 125 C.** The detector output tops out
   at the pair's tail node, ~1.2 V below VDD there, and the inverter's PMOS stayed on, leaving the
   pull-down half on. Fix: an NMOS against an always-on weak load.
7. **Pair body effect at ff, 125 C.** With the pair's well on VDD (1.4 V above its sources) the
   zero state read as running (the pair was in leakage). Fix: the pair's well on its sources.
8. **Pair in triode in the zero state at ff, 125 C.** With VB = QE = 0 V the nfet_01v8 mirror's VGS
   (0.55 V) exceeded the pair's VSG; D sat at the tail node and the zero state read as running.
   Fix: nfet_01v8_lvt W=4 L=1 mirror (VGS ~0.3 V); the same change lifted the trip point to
   29 / 24 / 42 mV at tt / ss_cold / ff_hot (DC sweep), which is above half of VT ln 8 at tt and
   ff_hot: see "Peltrim: second review of the plan", case 1.
9. **The same gain stage's plain nfet_01v8 did not pull S down from D = 0.54 V at ff, 125 C**: the
   VB sink (10) then stayed on and VREF rose 24%. Fix: nfet_01v8_lvt W=1 L=1.
10. **Half-current false state at -40 C (R6).** The trim bench's TC sweep at tt read VREF = 0.38 to
    0.39 V at -40 and -15 C: the PNPs nearly off, VA = VB set by the R2 pair, the amplifier's input
    seeing no real difference and its second stage outpulling the VPG pull-down. Fix: the
    start-up also sinks ~1 uA from VB while engaged, a real VB < VA that turns the amplifier itself
    toward more current. The same run then read 0.5990 V at -40 C and tc_ppm = 23.3.
11. **Relaxation between start-up and amplifier at ss, -40 C.** With only the VPG pull-down the core
    hunted (start-up engaging and releasing every ~40 us). The VB sink of (10) removed it: the core
    settles by 35 us at ss_cold (hand run).
12. **A single nfet_01v8 W=0.42 L=20 stopped every transient at ss, -40 C at its first time point**
    ("timestep too small", reported at Q1). Fix: two L=10 devices in series. The pull-down on VPG
    stays at L=8 for the same reason; a weaker L=20 pull-down also failed at ff, 125 C.
13. **Untrimmed VREF off centre (R12).** With R1, R2 units of L=128 the trim bench read
    vref_untrimmed_pct = +1.85% at tt (code 25). Fix: L=130.4.

## Trim network and gm/ID tables (tools/gmid.py, benches/dev/trim_dev.sp)

14. **nfet_03v3_nvt at L = 0.908 um has no model bin in ngspice** ("could not find a valid
    modelname": 0.908 rounds just above the bin's maximum). Fix: the tables and the amplifier stop
    at L = 0.9.
15. **gm/ID generator signs.** Taking magnitudes lost the native device's negative VGS and
    threshold. Fix: signed VGS, threshold as the model reports it.
16. **Switch leakage is the junctions, not the channel.** Fine W=1 / coarse W=2 at L=1 gave -0.27 /
    -0.29 mV of VREF error at codes 0 and 63 at ff_hot, near the 0.3 mV budget (R8); the off gate
    sits >= 0.27 V below its source, so channel leakage is < 0.02 pA. Fix: W=0.7 / 1.5 at L=0.5,
    -0.21 / -0.23 mV (dev bench, ff_hot).
17. **"Ten time constants" in 10 us is not reachable.** R_tap (up to 173 kohm at ss_cold) with
    5.4 pF alone is ~0.93 us; the full-scale step still settles to 0.15 mV in 7.7 us at ss_cold
    (8.6 us with TOP at 0.70 V), the search's 32 -> 16 step in 5.0 us (dev bench).
18. **A dev current source drifted with the corner** (2.9 to 5.5 uA): the dev bench sets its bias
    resistor per corner; the product is judged with the real core in the trim bench.

## Trim logic and search instrument (tests/test_search.py, tests/test_trim_ctrl.py)

19. **-GN=12 silently dropped.** ngspice took Verilator's -GN=12 in `ngspice vlnggen -GN=12 ...` as
    its own option; every library was built with N=10. Fix: `ngspice -- vlnggen ...`, and
    mk/build.mk checks the generated port width.
20. **vlnggen can exit 0 with nothing built.** Fix: mk/build.mk removes the old library first and
    fails if no new one appears.
21. **A start held high through reset started a search.** The synchroniser reset to 0, so an edge
    appeared two clocks after reset. Fix: the synchroniser and edge flops reset to 1.
22. **Vectors in .control named like digital nodes** read the node, not the measure. Fix: measures
    named m_code, m_done, m_fail.
23. **An undriven d_cosim input, a missing library or a port-count mismatch gives no error in
    ngspice.** The instrument's fail flag and the deck's done check make each case fail loudly.

## Benches

24. **`let c = b > x` in ngspice's .control is a redirection**, not a comparison: the first trim
    run wrote a file named after the right-hand side and reported code 45 for a search that had
    ended on 25. Fix: `gt`. The same holds for the ternary form; maxima and minima are written
    0.5 (a + b +- |a - b|).
25. **Vectors made with let belong to the current plot**, so a temperature loop lost its counter
    after the first tran. Fix: foreach over the temperatures and accumulators in the const plot.

## Trim comparator (benches/dev/cmp_dev.sp, benches/dev/cmp_os_dev.sp, VPG from a stand-in)

26. **Kickback 0.62 mV onto INP** (target 0.2 mV): the latch pair's charge kicked the preamplifier
    outputs and the pair's Cgd carried it to INP. Fix: 1 pF MIM on each preamplifier output and a
    current-limited latch tail: 0.004 mV at tt (dev bench).
27. **The latch repeated its last decision** even against 11 mV: the NAND latch loaded the StrongARM
    outputs by its stored state. Fix: one identical inverter on each output.
28. **22 uA with EN low**: the SR latch powered up in its symmetric metastable state. Fix: the latch
    is forced to Q = 0 while EN is low.
29. **Wrong decisions at +-0.3 mV** from ringing of the trapezoidal integration with a fast latch.
    Fix: the current-limited latch tail (W=0.42 L=1).
30. **Random decisions at +-0.1 mV** at ngspice's default tolerance. Fix: reltol = 1e-4 in every
    bench (signoff/peltrim.toml, [spice]).
31. **Gain lost at ff, 125 C** with the pair's body on its source (source below the output common
    mode). Fix: the pair's body on VDD.
32. **1.04 uA with EN low at ff, 125 C** from standard-Vt PMOS leakage in the logic. Fix: hvt PMOS,
    4.5 nA.
33. **Tail current 9% low** through a W=4 enable switch. Fix: W=16.
34. **Enabling the comparator moves VPG** by 55 mV at tt (84 mV at ff_hot) on the stand-in bias: the
    switch in the tail's source carries the tail's gate charge. The architecture asks for that
    switch; a switch in the tail's drain gave 20 mV in a hand run. Open: the loop must absorb it
    within the two bias clocks before the first decision (the trim runs show the search correct at
    all three corners).

## PSRR at 1 kHz (row psrr_1k, >= 50 dB): six attempts, met on the fourth to sixth together

The psrr bench (benches/psrr.sp, schematic, code 32, comparator off) first read 46.9 dB at tt,
37.7 dB at ss_cold and 47.5 dB at ff_hot (rejection at 10 Hz: 56.0, 37.9, 66.6 dB). At ss_cold the
loss was already at DC: VREF moved 12.7 mV/V because the mirror current fell 2.1%/V, and the
amplifier's input (VB - VA) moved 2.3 mV/V. A hand run of the amplifier alone at ss_cold, its output
tied back through an ideal model of the core (VB - VA = -1.1 (VPG - VDD + 0.782 V)), gave 2.0 mV/V
at its input: the error was the amplifier's own.

Attempts, each in a scratch copy of the project, `signoff sim ... psrr loop`, schematic:
1. Bias follower's PMOS diode W=2 L=8 -> W=8 L=2 (the follower had only 41 mV across it at ss_cold):
   psrr 46.8 / 37.3 / 47.4 dB at tt / ss_cold / ff_hot. Not the cause.
2. First-stage load W=16 L=8 -> W=48 L=4 and second stage W=32 L=2 -> W=64 L=1 (0.1 V more across
   the pair at ss_cold): psrr 44.8 / 38.0 / 46.4 dB; DC loop gain fell 68 -> 62 dB at tt. Worse.
3. Bias follower nfet_03v3_nvt L=0.9 -> nfet_01v8_lvt W=2 L=4: psrr 46.8 / 38.4 dB at tt /
   ss_cold. Not the cause.
   Diagnosis then, on the amplifier alone with ideal sinks substituted one at a time: the tail
   (W=1 L=4) and the second-stage sink (W=4 L=4) were copies of different widths; at ss, -40 C
   in weak inversion the narrow tail's higher threshold made the ratio 8 instead of 4, X sat 14 mV
   below D, and with the native pair's gm/gds of ~16 the supply reached the input at 2 mV/V.
4. All bias copies one unit (nfet_01v8 W=2 L=4, later W=4 L=8): psrr 46.3 / 45.3 / 46.7 dB; the
   amplifier alone 0.8 mV/V at ss_cold (from 2.2).
5. The native pair as stacks of two L=0.9 devices (gates common): DC loop gain 68 -> 77 dB at tt,
   rejection at 10 Hz 59.5 / 52.5 / 61.0 dB, but still 47.1 / 48.2 / 47.3 dB at 1 kHz; moving the
   loop's unity gain from 430 to 610 kHz changed nothing at 1 kHz, so the 1 kHz loss was not the
   loop's gain.
6. The cause at 1 kHz was the bench's load: ten pfet_01v8 gates with source, drain and body on VDD
   put 5 pF between VREF and the supply; through the trim string's ~146 kohm that alone is
   2 pi 1 kHz 146 kohm 5 pF = -47 dB. The load is now ten nfet_01v8_lvt gates with their channel
   on VSS (5.0 pF at 0.6 V, hand .ac): an error amplifier's input gate couples to its tail node,
   not to the supply. With the original amplifier that load alone gave 55.9 / 37.9 / 65.8 dB; with
   attempts 4 and 5 and the second stage at 4 uA (phase margin back to 71 deg): 58.9 / 51.6 /
   60.6 dB (psrr bench, all three corners, no mismatch). A load whose channel does follow VDD
   (a PMOS-input error amplifier with its tail tied to VDD) would see ~47 dB at 1 kHz: the
   datasheet states the load as ground-referenced.

## Found by the first whole sign-off run

35. **The core stayed at zero in one mismatch sample at ss, -40 C** (offset bench, sample 13 of 30:
    VREF 31 mV, the search then ended at code 1023, a failed search). The start-up's detector sat
    at mid-rail: with VB and QE near 0 V the pair's tail node was only ~0.1 V above the NMOS
    mirror's diode (nfet_01v8_lvt W=4 L=1, VGS ~0.45 V cold), PA was in triode and mismatch did
    the rest; the amplifier, unbiased near zero, held VPG high. Fix: the mirror W=20 L=1 (deep weak
    inversion, VGS lower by ~70 mV, four times the area). The same sample then starts (VREF
    0.6026 V by 40 us), and the offset bench's 30 samples and the startup bench's 12 at ss_cold all
    pass (signoff sim, ss_cold). The trip points moved to 31 / 26 / 44 mV at tt / ss_cold / ff_hot
    (DC sweep of VB - QE).
36. **The amplifier's first stage has 0.15 V across its pair at VBE = 0.81 V, 1.62 V, ss, -40 C**
    (benches/amp_cm.sp, `make r10`), against the 0.25 V that R10 asks: the input offset there is
    0.93 mV (0.59 mV at 0.51 V) and the amplifier still regulates to 0.90 V of common mode, but the
    native pair's gain is low there, which is also the supply-rejection loss above. At ff_hot the
    pair keeps 0.70 to 0.97 V and the offset is < 0.1 mV.
37. **Start-up release above half of VT ln 8** (second review, case 1). With the 3:2 pair the
    release (S through VDD/2, at the corner's running QE) came at 25 / 22 / 35 mV at tt / ss_cold /
    ff_hot, 47 / 53 / 50% of VT ln 8. Fix: a 4:3 pair (PA four units, PB three) and the mirror at
    W=40: 20.2 / 17.2 / 31.6 mV, 38 / 41 / 44% (benches/start_trip.sp, no mismatch), sigma 3.6 /
    3.7 / 3.4 mV over 30 samples a corner; in every sample the zero state pulls (S at VDD) and the
    running state releases (S < 25 mV).
38. **A zero-current DC state with the start-up fully on** (second whole sign-off run: the startup
    bench's operating point at ss_cold found it in 1 of 12 samples, and in 2 of 12 with the added
    nodesets): VA = VB ~ 0, the pull-down gate at VDD, VPG held 0.07 V below VDD by the amplifier,
    whose native follower still biases it at VA = 0 and whose output offset then decides. The
    transient from power-up still started in those samples (VREF 0.57 V by 20 us), but the state is
    a real equilibrium. Tried: (a) the pull-down at L=4 (twice as strong): DC clean in 90 samples
    (benches/start_dc.sp) but the start-up and the half-current state then hunted in 4 of 12 startup
    samples at ss_cold; (b) an nfet_01v8_lvt follower (no bias at VA = 0): the 1 ms ramp then stuck
    at tt with X floating low; (c) a VB sink that fades with the pair's current, at 1x and 10x: 20 of
    24 startup values failed, or the running state kept a sink (VREF +60% at ff_hot); (d) a larger
    detector pair (sigma 1.8 mV) with the L=4 pull-down: the DC lock came back. Fix kept: a release
    clamp in pt_amp (X pulled to VDD while VPG is within ~0.3 V of VDD) with the L=8 pull-down:
    start_dc running in 90 of 90 samples (30 a corner), startup at ss_cold in 24 of 24 values
    (signoff sim, 12 samples), and the rows at the three corners unchanged.
39. **Two timing slips in the trim benches.** The search's start is seen at the 110 us clock edge
    (two synchronising flops after start rises at 60 us), so done comes at 270 us; the trim bench
    moved VDD to the corner's supply from 260 us, during the last decision, and the R1 bench read
    the code at 259 us, before bit 0 was decided (it reported codes 11 and 59, VREF 0.8 to 1.1 mV
    above VTST). Fix: VDD moves from 280 us and VREF is read at 339 us; the R1 bench reads at 299 us
    (codes 10 and 58, 0.38 and 0.73 mV below VTST, `make r1`, tt).
40. **The comparator ran at half its designed current** (Peltrim design review, R14). pt_cmp's tail
    was one core mirror unit (W=16 L=4 on VPG); in pt_core a branch is two such units for ~4.1 uA,
    so the tail carried ~2.05 uA, and in the trim bench the preamplifier's outputs sat at ~0.35 V
    with a gain of ~6. The dev bench hid it: its stand-in drove 4.1 uA through a single diode unit,
    which gives a lower VPG than the core, so its one-unit tail carried a whole branch's current.
    Fix: a tail of two units; the dev benches' stand-in is two diode units at one core branch's
    current, and benches/dev/cmp_dev.sp runs the core beside it and prints both (stand-in / core VPG
    1.201 / 1.199, 0.842 / 0.839, 1.604 / 1.604 V and 4.09 / 4.09, 3.72 / 3.71, 4.47 / 4.47 uA at
    tt / ss_cold / ff_hot, schematic). In the top cell (trim bench, schematic) the preamplifier's
    common mode is now 0.690 / 0.685 / 0.695 V and its gain 11.5 / 11.6 / 11.4 at the first strobe.
41. **The offset bench drove INP through 1 kohm** (R15), where the product's INP is VREF behind the
    trim string (~146 kohm at mid-code) and 5 pF of gate load, so kickback and its settling were
    not in the figure. Fix: the bench's DAC reaches INP through eight res_high_po_1p41 units of
    146 kohm in all with the VREF load of benches/include/vref_load.spice, and the search runs at
    the trim logic's 50 kHz (half a period is ~12 time constants of that source; at the former
    100 kHz it was ~6, and a 16 mV step of the search would have left ~30 uV, half an LSB). A run
    now takes ~52 s instead of ~18 s (tt, signoff sim). Without mismatch the offset is -0.03 mV at
    tt (schematic).

## The drawn comparator core (layout/pt_cmp.py; `signoff run signoff/pt_cmp.toml`, extracted C only)

42. **Rule slips met while drawing, each fixed in the script** (Magic's full rules and the kit's
    KLayout deck, one thread): li.5 (an li strip as wide as its licon column: li now 0.08 um over
    each side); licon.2 and ct.1/ct.2 where the pair's and the resistors' tap rings shared a bar
    with two offset contact arrays (the pair's ring leaves out its bottom bar; arrays stop 0.5 um
    from bar ends); LU.3, p-diffusion more than 15 um from an n-tap in the 17.5 um pair fingers (an
    n-tap bar across the well between the pair and tail rows); licon.9/psdm.5a, gate contacts
    0.23 um from p-diffusion against 0.235 (0.25 um); nsdm.1/psdm.1 between separate implant
    rectangles in the StrongARM (one implant a type); via.4a/via.5a/m1.6 at the kit cells' pins
    (the met1 pad spans mcon and via1); m1.2/m2.2/m3.6 notches, risers and small met3 islands.
43. **LVS: CLKI shorted to OB** (first extraction, 31 nets against 32): the met2 riser from the
    latch tail's gate landed with a via1 whose met1 pad touched the input pair's OB gate bar, which
    crosses that track on met1. Fix: the riser stays on met2 into the met2 track.
44. **The tail drawn as four W=8 fingers moved the preamplifier's common mode** by -10 mV at
    ss_cold (extracted 0.670 / 0.629 / 0.697 V against the schematic's 0.674 / 0.639 / 0.697 V at
    tt / ss_cold / ff_hot, benches/cmp_decide.sp): W=8 fingers are not the core's W=16 L=4 mirror
    unit, and in weak inversion at -40 C a small threshold difference moves the copied current.
    Fix: two W=16 fingers, each a core unit (extracted equal to the schematic).
45. **Latch outputs loaded unequally by wiring**: SA 9.59 fF against SB 8.26 fF (extraction) with
    their inverters far apart in the cell row. Fix: the two inverters side by side and SB's track
    lengthened to SA's length: 9.27 / 8.79 fF. The offset bench on the extraction without mismatch
    gives +0.031 / +0.031 / -0.031 mV at tt / ss_cold / ff_hot (codes 512 / 512 / 511, one LSB
    62.5 uV), as on the schematic.

## Supply rejection at the cold, low-supply corner (Peltrim design review, R16; R10)

Schematic of the analog blocks (the comparator extracted where named), `signoff sim` at the corner
named, or hand runs of the psrr deck with an .op print and an .ac from VDD to inner nodes.

46. **PSRR at ss_cold was lost in the amplifier's first stage, and failed the row under mismatch.**
    psrr 58.9 / 51.6 / 60.6 dB at 1 kHz (tt / ss_cold / ff_hot) and, over 30 mismatch samples at
    ss_cold, 40.1 to 63.8 dB (sigma 7.6 dB): the locked 50 dB row, judged without mismatch, did
    not see it. Hand run at ss_cold, 10 Hz: VREF moved 2.54 mV/V, of which VB - VA (0.47 mV/V)
    times R_tap/R1 (~4.9) made 2.3; M3 tracked M1 (27 against 28 mV/V), the start-up was off (its
    pull-down gate 0.6 mV). Cause: each pair side was stacks of two equal W=50 L=0.9 natives; the
    lower device sat in triode (VDS 20 mV), the stack's gm/gds was ~20, and the X - D difference
    that the second stage needs as VPG follows VDD reached the input nearly whole.
    Tried: (a) the bias follower given headroom: no change (the bias current's supply dependence
    cancels between tail, load and second stage); (b) a wider load alone: X 65 mV below D and
    29.5 mV/V at VREF (the load and MP2 must keep one current density). Fix: a self-cascoded pair,
    a lower stack of sixteen W=25 L=0.9 in series under four W=50 L=0.9 in parallel, all gates on
    the input; the upper part, ~128 times the stack's W/L, holds the stack saturated without a bias
    line. 0.015 mV/V at the input; psrr 70.5 / 65.1 / 72.7 dB at 1 kHz; 63.3 to 65.6 dB over 30
    samples at ss_cold (`make psrr-mc`); the denser stack's higher VGS gives 0.29 V across the pair
    at VBE = 0.81 V, 1.62 V, -40 C (benches/amp_cm.sp; the first cut 0.18 V).
47. **The self-cascoded pair raised the amplifier's offset by 35%** (benches/amp_cm.sp, 30 samples:
    1.07 / 1.08 mV sigma at VCM 0.51 / 0.81 V at ss_cold, against 0.78 / 0.76 before): with less
    gm in the pair the load's mismatch, referred by gm_load / gm_pair, grew. Fix: load W=16 L=8 ->
    W=32 L=16 (same W/L, so the same VSG, headroom and MP2 ratio): 0.69 mV. Its gate area lowers
    the mirror pole: phase margin at tt 66.5 -> 62.0 deg (loop bench, comparator on).
48. **The comparator's input pair couples VREF to VDD** (hand run of the psrr deck at ss_cold with
    pt_cmp taken out of a copy of the top cell, schematic comparator): 0.855 mV/V at 1 kHz with it,
    0.370 mV/V without, ~7 dB of the 1 kHz figure. The PMOS pair's gates (4 x W=35 L=2 on INP, EN
    low) see their n-well on VDD through ~0.5 pF, and VREF's source is the string's ~146 kohm.
    Kept: the figure has 15 dB of margin to the row; a well on the tail node instead would cost the
    pair its saturation at ff_hot (pt_cmp's comments).

## Trimmed temperature coefficient under mismatch (long Monte Carlo)

49. **One sample in 100 at tt trimmed to 99.5 ppm/C** (trim bench, 100 mismatch samples at tt,
    `make mc-long`, comparator extracted, the rest schematic; the CI rows' 12 samples a corner
    all passed, at most 61 ppm/C). That sample's untrimmed VREF was -5.2%; over the 100 samples
    the untrimmed sigma was 1.65% (the plan's budget: 4 sigma <= 4.5%), and the end-to-end slope
    after trim correlated with the untrimmed error (r = -0.85, -14.5 ppm/C per % untrimmed).
    Cause, by sensitivity runs of the trim bench at tt (schematic, one deliberate error at a time
    in a scratch copy of the cells): 1 mV of threshold between M2 and M1 (a source in series with
    M2's gates) moved the untrimmed VREF by +1.65% and the trimmed slope by -28 ppm/C; 1 mV between
    M3 and M1 by -1.06% and +19 ppm/C. A current-ratio error gm/ID dVth changes with temperature
    (gm/ID goes as 1/T in moderate inversion), so it is a slope error that a trim at one
    temperature cannot take out. Against that, 1 mV of amplifier offset moved the untrimmed VREF by
    -0.97% and the slope by < 1 ppm/C; a 1% W error in M2 -1.53% and < 1 ppm/C; R2b 1% longer -0.85%
    and +22 ppm/C (its mismatch is ~0.07% for ten 184 um^2 units); one more Q2 unit (3 mV of
    delta-VBE) +2.59% and +87 ppm/C (the PNP's Is mismatch is ~0.2% a unit in the kit). The mirror's
    dVth sigma implied by the 100 samples is ~0.77 mV between branches, which gives both the
    1.5% of untrimmed spread beyond the amplifier's and the 26 ppm/C sigma of slope.
    Fix: the mirror's unit becomes W=16 L=8, four a branch (four times the area at the same W/L:
    half the dVth sigma); the comparator's tail becomes four of the same unit, so it still copies one
    branch. The fourfold gate area on VPG lowered the loop's output pole: phase margin 53.2 / 57.7 /
    50.6 deg at tt / ss_cold / ff_hot (loop bench, W=32 L=8 units, same area) from 62.0 / 66.3 / 59.1;
    the compensation resistor RZ is then 120 kohm (four units, from two), which moves the left-half
    plane zero from ~1.4 MHz to ~0.6 MHz, against the lowered pole: 65.0 / 74.5 / 58.1 deg, gain
    margin 18.6 / 14.1 / 23.2 dB (same runs). A first try of W=32 L=8 units also raised the
    comparator's preamplifier common mode from 0.69 to 0.77 V in the top cell, as its W=16 L=4 tail
    no longer matched the core's unit; with the tail made of the core's own unit it is unchanged.
    The final circuit (four W=16 L=8 units a branch, RZ of four units; `signoff sim ... trim startup
    startup_slow psrr iq noise start_dc offset loop --samples 0` at tt / ss_cold / ff_hot, comparator
    extracted): phase margin 64.3 / 73.5 / 57.6 deg with the comparator off, 62.3 / 71.7 / 55.6 on,
    gain margin >= 14.8 dB; trim code 33, error 0.020 / 0.101 / 0.103%, TC 23.6 / 23.6 / 25.1 ppm/C;
    preamplifier common mode 0.682 / 0.677 / 0.687 V, gain 11.4 / 11.5 / 11.3 in the top cell;
    psrr 70.6 / 65.3 / 73.4 dB; supply current 19.5 / 17.6 / 21.4 uA. After the fix, `make mc-long`
    (100 samples, comparator extracted): trimmed TC worst 52.3 / 55.3 ppm/C at tt / ss_cold (none
    above 90, 15 / 16 above 40), untrimmed sigma 1.08 / 1.15%, TC against untrimmed r = -0.29 /
    -0.27; the distributions are in "Peltrim: review runs" (Long Monte Carlo).

## The model, its benches and the trim logic's benches (model/, benches/model_blocks.sp, benches/logic/, flow/)

50. **The model's first branch equation left out the current that the amplifier's offset moves
    between Q1 and the bank.** I = (dVBE + Vos)/R1 + (VBE + Vos)/R2 takes Q1 and the bank at equal
    currents, and Q1 at the current that the block run forces (V_T ln 8 / R1). The hand-set pytest
    of 1 mV of offset (tests/test_model.py, both branch equations solved by scipy's fsolve) read
    1.012% against the simple form's 0.926%: Q1 carries Vos/R2 more than the bank, which adds
    Vos/(10 ln 8) to dVBE, and the in-circuit PTAT current is n_dvbe = 1.0126 times the forced one,
    which raises VA by 0.32 mV. Fix: the two branch equations solved by fixed-point iteration
    (model/peltrim_model.py), which is also what mismatch between the branches needs. The model
    bench's untrimmed agreement at tt moved from -0.009% to +0.016% (signoff sim ... model
    --corner tt); the trimmed agreement stayed within 0.02%.
51. **A parameter set written by the model bench could not be read back.** Its resistor values
    were written as np.float64(...) from numpy's repr. Fix: plain floats; a pytest writes a set
    and reads it again.
52. **The startup bench's curve file, named startup_curve_$f.txt, voided the run**: ngspice took
    "f.txt" as the variable's name. Fix: two literal file names.
53. **The logic bench's sample at E + 3T/4 fell on the falling clock edge** (two T/4 delays), where
    cmp_clk had not risen yet in zero-delay order, and every search failed 12 cmp_clk checks. Fix:
    samples at E + T/4 and E + T/4 + T/2. The logic bench and the reset test found no failure of
    pt_trim_ctrl itself.


## Curvature correction and the slope spread (Peltrim design review, R26, R27)

54. **Degenerating the mirror did not cut the slope spread.** We returned each mirror branch's
    sources to VDD through four res_high_po_0p69 L=180 (87 mV at 27 C), with Q1 one unit and Q3
    four. 1 mV in series with M2's gates then moved the trimmed slope by -12.4 ppm/C and M3's by
    +4.7 ppm/C (dev deck at code 32 over -40 to 125 C, tt, schematic), against -28 and +19 before,
    yet 30 samples at tt still gave a slope sigma of 19.1 ppm/C. Cause, by Monte Carlo runs with
    the kit's mismatch switched off for all but one device family at a time (same deck, 30 samples):
    the PNPs alone gave 17.5 ppm/C with almost no level spread (0.09%). The kit ties XTI's mismatch
    to IS's (xti = 5 (1 + mm_is)), so each PNP unit's VBE(T) tilts on its own, and the curvature
    legs carry VBE1 - VBE3 with a gain of R2/R3. The same run on the previous core (no legs) gave
    11.1 ppm/C from the PNPs, so design notes 49 had charged the mirror with part of the PNPs'
    spread. Fix: Q1 two units, the Q2 bank sixteen, Q3 seven (5 x 5 array in the drawn core), the
    PNPs alone 10.0 ppm/C. On the final core (trim bench, tt, schematic) 1 mV at M2's gates moves the trimmed
    slope by -11.4 ppm/C and the untrimmed VREF by +0.94%, at M3's by +4.4 ppm/C and -0.50%. With
    the kit's threshold mismatch (0.48 mV a branch of four units) that is 6.8 ppm/C sigma from the
    mirror; the samples give 13.8 / 14.0 / 13.7 ppm/C (CI, 12 a corner) and 14.0 / 14.2 ppm/C
    (`make mc-long`, 100 at tt and ss_cold), the PNPs, the amplifier and the resistors adding theirs
    (signoff/pending, slope-spread).
55. **The amplifier's offset now reaches the slope through the legs.** R3a and R3b join VA and VB
    at E3, so an offset drives Vos/R3 between the branches where it drove Vos/R2 before: 1 mV of
    offset moved the untrimmed VREF by -2.4% (was -0.97%) and the slope by +13 ppm/C (was < 1),
    dev deck, tt, R3 of two L=70 units. The amplifier's systematic offset drift shows the same way:
    with an ideal amplifier in a scratch copy the slope at ff_hot and tt differed by 1.2 ppm/C,
    with pt_amp by 5.9, which is most of ff_hot's box TC above tt's. The level spread grew with it
    (untrimmed sigma 1.93% over CI's 12 samples at tt, codes 17 to 39). Kept, and written down in
    signoff/pending: a larger R3 (two L=100 units) cut the slope sigma only to 12.3 ppm/C (30
    samples) and raised the bow to 8.9 ppm/C.
56. **The core did not start at ss_cold** (startup bench, 100% settle error at every sample):
    with VA and VB near 0 V the amplifier has no bias (its follower hangs from VA), the start-up's
    pull-down and the amplifier's release clamp park VPG where the clamp lets go, ~0.6 V below VDD,
    and there the degenerated mirror gives ~0.14 uA a branch, too little to lift VA. Fix: pt_start
    also sources ~1 uA into VA while S is high (two nfet_01v8 W=0.42 L=10 from VDD, as the VB sink),
    which biases the amplifier and makes VA > VB, so the amplifier itself pulls VPG down. pt_start
    gained the port VA. settle_err_pct <= 0.0009% at all three corners, 12 samples at tt and ff_hot.
57. **Phase 2 of the trim bench read VREF before the core had started** at -40 C in 3 of 12
    samples (tc_ppm up to 573 ppm/C): the same start-up fault, which the 80 us window at each
    temperature hid as a high reading (0.645 V at 79 us, settling 10 us later). Fixed by 56.
58. **Q3's copy cannot be whole units.** Q3 at Q1's density at 27 C needs IQ3 = 3.5 IQ1, 1.3125
    times a branch (5.25 units) in the final core, and 5.73 units with Q1 one unit and Q3 four,
    because the legs' PTAT-like current lowers Q1's share of the branch. The copy is five units of W=16.8 with their
    resistors at L=171.4 (the same current density as a branch unit): |VBE1 - VBE3| 0.022 / 0.011 /
    0.032 mV at 27 C at tt / ss_cold / ff_hot (trim bench, schematic).
59. **The comparator's tail fell to half a branch's current** once the core was degenerated and
    the tail was not (cmp_dev: preamplifier common mode 0.35 V, gain 6.6): the tail gained four
    res_high_po_0p69 L=180 from TS to its sources (drawn as four more strips of the load array,
    signoff/pt_cmp.toml PASS), and the VPG stand-in the same four resistors and a new VSG fit.
60. **What the fourth stage moved, checked again** (CI run of 2026-12-26 on commit 5f0b140,
    comparator extracted, the rest schematic). The degenerated mirror's lower gm lowered the loop's
    unity gain from 254 / 328 / 188 kHz to 62 / 65 / 53 kHz at tt / ss_cold / ff_hot; phase margin
    79.9 / 83.6 / 76.9 deg with the comparator off and 79.6 / 83.4 / 76.6 on, gain margin >= 29.1 dB.
    The lower loop gain at 1 kHz cost supply rejection: psrr 73.2 / 64.6 / 69.1 dB (was 70.6 / 65.3
    / 73.4), 58.4 dB worst of 30 samples at ss_cold (was 64.3), psrr_vdd 55.4 dB. Start-up at
    ss_cold with 12 samples settles within 0.0003%. Headroom at 1.62 V, -40 C (dev deck, ss_cold,
    schematic): VA 0.795 V, mirror source 87 mV below VDD, mirror VSD 0.216 V, cascode VSD 0.52 V.
    The comparator's tail still copies one branch: preamplifier common mode 0.693 / 0.688 / 0.698 V
    and gain 11.5 / 11.6 / 11.4 at the first strobe in the trim bench. Supply current 24.5 uA at tt
    (was 19.5; Q3's copy adds 5.4 uA). The legs also carry the amplifier's noise: 331 uVrms from
    10 Hz to 100 kHz at tt (.noise), was 180.
61. **The yield's block bench kept the third stage's sizes** (benches/model_blocks.sp, read against
    cells/pt_core.spice): R1 and R2 units at L=130.4 where the core has 152.1 and 112.8, and the
    mirror units' sources on VDD while the stand-in's VPG is set for degenerated units, so each
    unit ran with 87 mV more VSG than in the core. Cause: the core's sizes were changed in the cell
    and the model's constants, and the bench's own instance list was not. Fix: the bench's
    resistors at the core's lengths and in-circuit currents (1.5 and 2.6 uA), and each mirror branch
    on four res_high_po_0p69 L=180 as in the core (4.01 uA a branch at tt, 27 C). `make yield`
    again: M2 / M1 0.26% (was 0.32%), TC above 40 ppm/C 0.43 / 0.77 / 0.84% (was 1.1 / 1.9 /
    1.5%), within 0.75% over temperature 99.836 / 99.836 / 99.608% (was 99.761 / 99.749 / 99.514%)
    at tt / ss_cold / ff_hot (the model's).

## The sign-off run made cheaper (Peltrim design review, R35)

Each change below was shown on the three nominal runs and five mismatch samples a corner, the
same draws both ways (one scratch deck running the old and the new form in one run, or the same
deck twice with one setting changed), comparator extracted, the rest schematic. Per-run costs
are signoff sim runs at tt on this machine, old and new side by side.

62. **The trim deck's temperature points were 80 us transients from zero.** Fix: each is an
    operating point from a .nodeset on the running state, checked to be that state (VREF 0.5 to
    0.7 V, PTAT voltage across R1 above 30 mV, start-up pull-down off, the held codes on the pins)
    or the deck quits with an error. Codes equal in 18 of 18 runs; tc_ppm moved by -0.005 to
    +0.054 ppm/C (8.205 / 7.270 / 13.784 by transient, 8.254 / 7.322 / 13.788 by operating point at
    tt / ss_cold / ff_hot, fourth-stage circuit); the transients had not quite settled at 79 us at
    the hot and cold ends. The d_cosim outputs read 0 in an operating point, so the codes are held
    there as levels ahead of the logic's kit buffers (logic_io).
63. **The search transient ran at 50 ns steps.** tran with no maximum step caps every step at
    tstep. Fix: steps up to 2 us between the edges. Codes and VREF at the end equal in 18 of 18
    runs, VREF at the six strobes within 3 uV of the 50 ns run (within 1 uV at 500 ns).
64. **An operating point at reltol 1e-4 can stop 50 uV short.** Two sets of nodesets gave VREF at
    50 C 52 uV apart at tt (box TC 8.156 against 7.832 ppm/C), both inside Newton's tolerance of
    0.6 V x 1e-4. Fix: the trim deck's temperature points run at reltol 1e-5 (three nodeset sets
    then agree to 0.1 uV); the transients keep the sign-off's 1e-4.
65. **The offset search ran for 330 us at 20 ns steps.** Fix: the clock at 12 us (a 6 us half
    period is 8.2 time constants of VREF's 146 kohm and 5 pF, 9 uV left of a 32 mV step), the
    transient from the running state's operating point (search done at 158 us), steps up to 1 us.
    Codes equal in 18 of 18 runs, preamplifier common mode equal, gain within 0.07%. One run at tt
    took 19.4 s against 50.4 s.
66. **XSPICE devices tighten the whole circuit's time step.** With any 'A' device ngspice lowers
    trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"). Fix: `set xtrtol=7` in the
    trim and offset decks. Offset: one run at tt 22.8 -> 15.4 s, codes equal in 14 of 15 samples and
    all nominal runs, one sample (ss_cold) one LSB (62.5 uV) apart. Trim: magnitude codes, tc_ppm
    and untrimmed VREF equal in 18 of 18 runs; the tester's V27 one of its LSB (15.6 uV) apart in 1
    of 18 and the TC code one step apart in 2 of 18 (ss_cold samples 1 and 4, tc2_ppm 8.02 / 7.75
    and 6.54 / 7.33). Those decisions lie within the transient's own tolerance of their threshold
    (reltol 1e-4 is 60 uV at VREF); a step at T2 is 89 uV. One trim run at tt took 69 s against 95 s.
67. **The ladder raised the offset bench's cost by a third.** The offset bench's core carried the
    whole trim network as its load, 254 of the deck's ~900 elements, and the ladder added 112 more
    to pt_core. Fix: the core's load is the trim string's resistance at code 32 (R_base's eight
    units and two res_high_po_5p73 units for the 32 and 31 Ru above, with the missing heads as
    body); the string's switches carry no DC current. Nominal offset, preamplifier common mode
    and gain equal at the three corners (0.03125 / 0.03125 / -0.03125 mV). This changes the
    comparator's mismatch draws (instance order), as the ladder had already.
68. **tc_range solved the circuit twice.** Its 1 mV case was a second copy of the top wiring in the
    same netlist, so every one of its 84 operating points solved both. Fix: one bench copy of the
    top wiring with a source at the amplifier's INP, 0 V except for the 1 mV points at 27 C.
    Every figure equal at tt; 30 s a corner, was 65 s.
69. **Start-up transients at 50 and 200 ns steps.** Fix: up to 0.5 and 2 us. settle_err_pct and
    vref_final_v equal to six digits at three corners and five samples at ss_cold, but for one
    sample at 0.000287 against 0.000272%.

## The second trim temperature (Peltrim design review, R31 to R37)

70. **The TC ladder's first cut had uneven steps.** With the fine leg alone across R3a in equal
    conductance steps, the slope steps ran 1.72 to 2.10 ppm/C, and at ss_cold range_down was 56.8
    and step_max 2.09 (tc_range). Cause: the slope follows ln R3a (~560 ppm/C a unit), not its
    conductance. Fix: the coarse code moves a tap in both legs, with segment lengths fitted for equal
    steps of ln R3a (tools/gen_tc_ladder.py): steps 1.95 to 2.00 ppm/C.
71. **One-hot fine decoding was expensive.** With and3 decoders the trim bench's first transient
    went from 22.5 to 35.0 s (446 -> 638 transistors). Fix: a fine tree switched by TC0..TC2 and
    nor3 cells for the coarse one-hot (572 transistors).
72. **Carries were 5% large at 125 C.** Carry steps read 2.06 to 2.08 ppm/C against 1.95 for fine
    steps, and with junction areas zeroed they were flat. Cause: the fine leg's eight coarse-switch
    drains sat at the head of its fine string, so part of their leakage came from VA. Fix: those
    switches moved to the E3 end; carries 1.99 to 2.00 ppm/C.
73. **Cold operating points in tc_range needed gmin stepping** (933 to 1375 iterations from 27 C
    nodesets at -40 C). Fix: nodesets that follow the temperature (alterparam tnode, reset); ~45
    iterations each.
74. **Two d_cosim libraries in one deck crashed ngspice.** The trim deck runs the trim logic and the
    tester's search of VTST (pt_search), each in its own Verilator library. With both at the
    default irreversible = 1, ngspice 45 warned "Duplicate value 1 in cm_irreversible()" and ended
    on a segmentation fault. Fix: irreversible = 2 on the tester's instance.
75. **The second library ran the first one's model.** The tester's search then stepped through
    codes 192, 224 and 96 before it had started. Cause: vlnggen names every model class Vlng, and
    d_cosim opens each library with RTLD_GLOBAL, so the second library's shim bound to the first
    one's symbols. Fix: mk/build.mk links each library again from vlnggen's objects with
    -Wl,-Bsymbolic.
76. **Logic outputs stuck at 0 in a deck's later transients.** In the trim deck's compare-mode
    transient VREF sat at code 0 (0.5518 V) with the fuses at 32, and in the start-up decks the
    code-63 run settled 0.39% (ss_cold) and 0.66% (ff_hot) away from its operating point, since
    the TC pins sat at 0, not 32. Cause: the Verilator shim reports an output only when it differs
    from the value it last reported, kept in static storage for the whole ngspice run (resets
    included), while XSPICE starts every transient with the outputs at 0. Fix: the logic's
    inputs (benches/include/logic_io.spice, which every deck with the logic includes) read the
    fuses as 0 and the TC fuses as 100000 for the first 0.5 us of each transient, so every output
    starts at 0; the start-up runs then settle within 0.0003% at both codes. (A first fix did the
    same with each deck's fuse sources, written out in three places.)
77. **The logic's die was too small for the new modes.** Over 200 cells (Yosys on the typical
    library) would have filled the 60 um die to ~90%. Fix: an 80 um die, routed at 64% with every
    flow row met.
78. **Icarus refused an enum assigned from a conditional expression** in the controller's bias
    state, which Verilator and the flow had accepted. Fix: written as if/else.
79. **The reset test counted 6 unknown bits**, its sampler running on TRIM's change before TC had
    settled in the same time step. Fix: the codes are sampled 1 ns after the fuses are set.
80. **The model's VREF(100 C)/VREF(27 C) was 650 / 490 / 845 ppm low** at tt / ss_cold / ff_hot.
    Cause, from node-by-node comparison with operating points of the transistors at eight
    temperatures: the PNPs' emission coefficient (the kit's VAR of 4.3 V and ISE with NE = 1.64),
    n = 1.0118 at 27 C and 1.0127 at 100 C for one unit, where the model took 1 in every
    V_T ln of a current ratio; the legs' current came out 1% low at 100 C. Fix: n(T) from the
    Q1/bank block run in every log term (+299 and +491 ppm at tt for n and its rise), and from the
    same comparison R1's TC in the VBE fit, the amplifier's offset drift as measured, M3's drain
    conductance at TOP and the trim switches' junction leakage.
81. **The model's provisional ladder had no switches.** With 0 ohm switches the ratio error was
    -151 / -147 / -163 ppm, because the on switches make 0.34% of R3a. Fix: the model's ladder is
    the drawn geometry with the switches' on-resistance from a block run at the corner and
    temperature: ratio_err_ppm -20.5 / -11.4 / -30.4 (model bench, three corners). The remaining
    20 ppm is not explained; the off switches' channel is one candidate.
82. **The yield drew each PNP's VBE mismatch as one number scaled with temperature.** Each sample's
    VBE difference at 27 C correlates only 0.45 to 0.73 with the same difference at -40 and 125 C.
    Fix: an offset and a V_T ln(T/T0) part a PNP, from the three pairwise differences; the model's
    single-trim TC sigma went from 6.4 to 8.3 ppm/C at tt.
83. **The logic bench's parameter sets were stale.** Typed for an older model, tt gave VREF(31.5)
    at +1.79% and the untrimmed pair -20.4 / +20.9%, set by an amplifier offset of -8 / +8 mV that
    the legs now make worth 2.4% a mV. Fix: the sets copied from the model bench's own and the
    untrimmed pair set by R_base's error (-8.00 / +8.00%).
84. **The trim_r1 and tc_ends decks stopped at parsing** ("Undefined parameter [ns]") from the
    fourth stage on, when the shared trim set-up gained nodesets scaled by ns and only the trim
    deck set it; `make r1`, `make tc-ends` and the crossings' tc_ends runs had no result. Fix: both
    decks set ns = 0 (their transients run from 0 V with uic); rerun at tt, r1 finds codes 8 and
    56 and tc_ends gives 10.8 / 8.0 / 10.7 ppm/C at codes 0 / 31 / 63 (review runs).
