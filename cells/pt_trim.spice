* pt_trim: Peltrim 6-bit trim network. Partly generated: the lines between the GENERATED markers are typed out by tools/gen_pt_trim.py; the rest is hand-written.
*
* VREF(k) = I_out (R_base + k Ru), k = TRIM[5:0]; R_base = 362.2 Ru, so
* VREF(31.5) = 0.600 V at I_out = 4.105 uA, one step 0.254%, ends -8.0% and
* +8.0% (architecture, Trim sequence). The core's cascoded M3 feeds I_out into
* TOP = T63; R_base runs from VSS to T0, then 63 Ru units up to TOP.
* A 3-to-8 coarse decode (TRIM5..3) and a 3-to-8 fine decode (TRIM2..0), kit
* standard cells on VDD, drive an 8 x 8 nMOS tree: fine switch (g, f) puts tap
* T(8g+f) on group bus Bg, coarse switch g puts Bg on VREF. The switches carry
* no DC current: VREF drives 5 pF of MOS gates and the comparator input.
*
* Sizes and their reasons
* - Ru: sky130_fd_pr__res_high_po_5p73, L = 5.27: 371.26 ohm at 27 C, tt
*   (head 345.8/(5.729+0.156) = 58.8 ohm, 15.8%; body 312.5 ohm). Wide so the
*   head share, which has no TC in the kit's model while the body has
*   tc1 = +514 ppm/K, stays ~16% (architecture, Budgets: Core, resistors and
*   current); each unit is its own instance (string matching).
* - R_base: 8 series units of sky130_fd_pr__res_high_po_1p41, L = 71.78:
*   16.809 kohm each, 134.47 kohm = 362.2 Ru at 27 C, tt; head 221 ohm a unit,
*   1.3% (< 2%). W = 1.41 rather than 0.69: half the body's sensitivity to the
*   poly width bias of the ss/ff corners (0.8% against 1.6%), head share 1.3%
*   against 2.4% at the same unit count, and 2.06%um/sqrt(WL) mismatch of
*   0.07% for the whole R_base (0.15% at W = 0.69). The core's R1 and R2
*   (pt_core) are long res_high_po_1p41 units too, so that R_base/R1 and
*   R_base/R2 keep the width bias out of VREF.
*   R_tap TC, string alone from -40 to 125 C at tt (hand run, dc temp sweep):
*   Ru +427 ppm/K and R_base +501 ppm/K at 27 C; R_tap +500.8, +495.0 and
*   +489.9 ppm/K at codes 0, 31 and 63, so R_tap's TC moves by 10.9 ppm/K
*   across the codes (+-5.5 about mid; budget <= 13); (R_base + 63 Ru)/R_base
*   changes by 11.4 ppm/K box over -40 to 125 C.
* - Fine switches nfet_01v8 W = 0.7 L = 0.5, coarse switches nfet_01v8
*   W = 1.5 L = 0.5, body at VSS, gates at VDD or VSS from the decoders.
*   On: at ss, -40 C, 1.62 V with the tap at 0.70 V, the highest TOP the
*   architecture allows, the threshold with body bias leaves ~0.1 V of
*   overdrive (gmid_nfet_01v8.csv, ss_cold, L = 0.5: vth 0.71 V at VSB = 0);
*   Ron is 30.2 k (fine) + 13.2 k (coarse), 18.1 k + 7.7 k at a 0.65 V tap
*   (hand run: op of one switch, ss_cold models, VG = 1.62 V). R_tap, up to
*   173 k there, sets most of the time constant with the 5.4 pF on VREF:
*   the full-scale step 0 -> 63 settles to 0.15 mV in 7.7 us at ss_cold
*   (8.6 us with TOP at 0.70 V), inside the 10 us half period (trim_dev,
*   signoff sim, ss_cold).
*   Off: the off gate sits 0.27 to 0.70 V below its source, so the channel
*   leaks < 0.02 pA a switch at ff, 125 C (hand run, ff_hot models, source
*   at 0.27 V; table gmid_nfet_01v8.csv, ff_hot, L = 0.5, vgs = 0: 1.8e-11
*   A/um without that bias). What leaks is the drain
*   and source junctions to VSS, 10.6 pA a side (fine) and 19.1 pA (coarse)
*   at ff, 125 C, 0.6 V (hand run, ff_hot models), ~1.7 nA from the string
*   and tree in all, nearly the same at every code. W is therefore kept
*   small and L short enough for Ron, not long: a first cut at L = 1 with
*   W = 1 and 2 had the same Ron sum and 30% more error (-0.27 and -0.29 mV,
*   trim_dev hand run, ff_hot). The error against the ideal-switch value
*   is -0.21 mV at code 0 and -0.22 mV at code 63 (trim_dev, ff_hot), inside
*   the 0.3 mV budget (architecture, Budgets: Temperature coefficient).
* - Decoders: sky130_fd_sc_hd__inv_1 and __and3_1 on VDD; a fine-decode
*   output drives eight W = 0.7 L = 0.5 gates (~40 fF with its wire), a
*   coarse one a single switch; exactly one fine and one coarse line is high
*   at any code, so VREF never floats.
* - Estimated wire loads: string laid out as 8 rows of 8 units (~55 um a row)
*   beside its switch row: ~4 fF a tap strap, ~30 fF a group bus (row and
*   run to its coarse switch), 20 fF a fine-decode line across the rows,
*   200 fF for the VREF run to the loads. The run from M3 to TOP is
*   counted in pt_core.

.subckt pt_trim VDD VSS TOP VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* fine decode: DFf = (TRIM[2:0] == f)
XIF0 TRIM0 VSS VSS VDD VDD NF0 sky130_fd_sc_hd__inv_1
XIF1 TRIM1 VSS VSS VDD VDD NF1 sky130_fd_sc_hd__inv_1
XIF2 TRIM2 VSS VSS VDD VDD NF2 sky130_fd_sc_hd__inv_1
XAF0 NF2 NF1 NF0 VSS VSS VDD VDD DF0 sky130_fd_sc_hd__and3_1
XAF1 NF2 NF1 TRIM0 VSS VSS VDD VDD DF1 sky130_fd_sc_hd__and3_1
XAF2 NF2 TRIM1 NF0 VSS VSS VDD VDD DF2 sky130_fd_sc_hd__and3_1
XAF3 NF2 TRIM1 TRIM0 VSS VSS VDD VDD DF3 sky130_fd_sc_hd__and3_1
XAF4 TRIM2 NF1 NF0 VSS VSS VDD VDD DF4 sky130_fd_sc_hd__and3_1
XAF5 TRIM2 NF1 TRIM0 VSS VSS VDD VDD DF5 sky130_fd_sc_hd__and3_1
XAF6 TRIM2 TRIM1 NF0 VSS VSS VDD VDD DF6 sky130_fd_sc_hd__and3_1
XAF7 TRIM2 TRIM1 TRIM0 VSS VSS VDD VDD DF7 sky130_fd_sc_hd__and3_1

* coarse decode: DCg = (TRIM[5:3] == g)
XIC0 TRIM3 VSS VSS VDD VDD NC0 sky130_fd_sc_hd__inv_1
XIC1 TRIM4 VSS VSS VDD VDD NC1 sky130_fd_sc_hd__inv_1
XIC2 TRIM5 VSS VSS VDD VDD NC2 sky130_fd_sc_hd__inv_1
XAC0 NC2 NC1 NC0 VSS VSS VDD VDD DC0 sky130_fd_sc_hd__and3_1
XAC1 NC2 NC1 TRIM3 VSS VSS VDD VDD DC1 sky130_fd_sc_hd__and3_1
XAC2 NC2 TRIM4 NC0 VSS VSS VDD VDD DC2 sky130_fd_sc_hd__and3_1
XAC3 NC2 TRIM4 TRIM3 VSS VSS VDD VDD DC3 sky130_fd_sc_hd__and3_1
XAC4 TRIM5 NC1 NC0 VSS VSS VDD VDD DC4 sky130_fd_sc_hd__and3_1
XAC5 TRIM5 NC1 TRIM3 VSS VSS VDD VDD DC5 sky130_fd_sc_hd__and3_1
XAC6 TRIM5 TRIM4 NC0 VSS VSS VDD VDD DC6 sky130_fd_sc_hd__and3_1
XAC7 TRIM5 TRIM4 TRIM3 VSS VSS VDD VDD DC7 sky130_fd_sc_hd__and3_1

* decode lines: estimated wire load (a fine line runs past all eight groups)
CDF0 DF0 VSS 20f
CDF1 DF1 VSS 20f
CDF2 DF2 VSS 20f
CDF3 DF3 VSS 20f
CDF4 DF4 VSS 20f
CDF5 DF5 VSS 20f
CDF6 DF6 VSS 20f
CDF7 DF7 VSS 20f
CDC0 DC0 VSS 5f
CDC1 DC1 VSS 5f
CDC2 DC2 VSS 5f
CDC3 DC3 VSS 5f
CDC4 DC4 VSS 5f
CDC5 DC5 VSS 5f
CDC6 DC6 VSS 5f
CDC7 DC7 VSS 5f
* VREF: estimated wire load of the output run to the loads
CVREF VREF VSS 200f

* BEGIN GENERATED by tools/gen_pt_trim.py (do not edit between the markers: rerun it)
* R_base: 8 series units of sky130_fd_pr__res_high_po_1p41 L = 71.78 from VSS up to T0
XRB0 VSS RB1 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB1 RB1 RB2 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB2 RB2 RB3 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB3 RB3 RB4 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB4 RB4 RB5 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB5 RB5 RB6 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB6 RB6 RB7 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
XRB7 RB7 T0 VSS sky130_fd_pr__res_high_po_1p41 L=71.78
* Ru: 63 units of sky130_fd_pr__res_high_po_5p73 L = 5.27, T(k-1) to T(k), T63 = TOP
XRU1 T0 T1 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU2 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU3 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU4 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU5 T4 T5 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU6 T5 T6 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU7 T6 T7 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU8 T7 T8 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU9 T8 T9 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU10 T9 T10 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU11 T10 T11 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU12 T11 T12 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU13 T12 T13 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU14 T13 T14 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU15 T14 T15 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU16 T15 T16 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU17 T16 T17 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU18 T17 T18 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU19 T18 T19 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU20 T19 T20 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU21 T20 T21 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU22 T21 T22 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU23 T22 T23 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU24 T23 T24 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU25 T24 T25 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU26 T25 T26 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU27 T26 T27 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU28 T27 T28 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU29 T28 T29 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU30 T29 T30 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU31 T30 T31 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU32 T31 T32 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU33 T32 T33 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU34 T33 T34 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU35 T34 T35 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU36 T35 T36 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU37 T36 T37 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU38 T37 T38 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU39 T38 T39 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU40 T39 T40 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU41 T40 T41 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU42 T41 T42 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU43 T42 T43 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU44 T43 T44 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU45 T44 T45 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU46 T45 T46 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU47 T46 T47 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU48 T47 T48 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU49 T48 T49 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU50 T49 T50 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU51 T50 T51 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU52 T51 T52 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU53 T52 T53 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU54 T53 T54 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU55 T54 T55 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU56 T55 T56 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU57 T56 T57 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU58 T57 T58 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU59 T58 T59 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU60 T59 T60 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU61 T60 T61 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU62 T61 T62 VSS sky130_fd_pr__res_high_po_5p73 L=5.27
XRU63 T62 TOP VSS sky130_fd_pr__res_high_po_5p73 L=5.27
* taps: estimated wire load
CT0 T0 VSS 4f
CT1 T1 VSS 4f
CT2 T2 VSS 4f
CT3 T3 VSS 4f
CT4 T4 VSS 4f
CT5 T5 VSS 4f
CT6 T6 VSS 4f
CT7 T7 VSS 4f
CT8 T8 VSS 4f
CT9 T9 VSS 4f
CT10 T10 VSS 4f
CT11 T11 VSS 4f
CT12 T12 VSS 4f
CT13 T13 VSS 4f
CT14 T14 VSS 4f
CT15 T15 VSS 4f
CT16 T16 VSS 4f
CT17 T17 VSS 4f
CT18 T18 VSS 4f
CT19 T19 VSS 4f
CT20 T20 VSS 4f
CT21 T21 VSS 4f
CT22 T22 VSS 4f
CT23 T23 VSS 4f
CT24 T24 VSS 4f
CT25 T25 VSS 4f
CT26 T26 VSS 4f
CT27 T27 VSS 4f
CT28 T28 VSS 4f
CT29 T29 VSS 4f
CT30 T30 VSS 4f
CT31 T31 VSS 4f
CT32 T32 VSS 4f
CT33 T33 VSS 4f
CT34 T34 VSS 4f
CT35 T35 VSS 4f
CT36 T36 VSS 4f
CT37 T37 VSS 4f
CT38 T38 VSS 4f
CT39 T39 VSS 4f
CT40 T40 VSS 4f
CT41 T41 VSS 4f
CT42 T42 VSS 4f
CT43 T43 VSS 4f
CT44 T44 VSS 4f
CT45 T45 VSS 4f
CT46 T46 VSS 4f
CT47 T47 VSS 4f
CT48 T48 VSS 4f
CT49 T49 VSS 4f
CT50 T50 VSS 4f
CT51 T51 VSS 4f
CT52 T52 VSS 4f
CT53 T53 VSS 4f
CT54 T54 VSS 4f
CT55 T55 VSS 4f
CT56 T56 VSS 4f
CT57 T57 VSS 4f
CT58 T58 VSS 4f
CT59 T59 VSS 4f
CT60 T60 VSS 4f
CT61 T61 VSS 4f
CT62 T62 VSS 4f
CT63 TOP VSS 4f
* fine switches: tap T(8g+f) onto group bus Bg, gate on fine decode DFf
XMF0 B0 DF0 T0 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF1 B0 DF1 T1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF2 B0 DF2 T2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF3 B0 DF3 T3 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF4 B0 DF4 T4 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF5 B0 DF5 T5 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF6 B0 DF6 T6 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF7 B0 DF7 T7 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF8 B1 DF0 T8 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF9 B1 DF1 T9 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF10 B1 DF2 T10 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF11 B1 DF3 T11 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF12 B1 DF4 T12 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF13 B1 DF5 T13 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF14 B1 DF6 T14 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF15 B1 DF7 T15 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF16 B2 DF0 T16 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF17 B2 DF1 T17 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF18 B2 DF2 T18 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF19 B2 DF3 T19 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF20 B2 DF4 T20 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF21 B2 DF5 T21 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF22 B2 DF6 T22 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF23 B2 DF7 T23 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF24 B3 DF0 T24 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF25 B3 DF1 T25 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF26 B3 DF2 T26 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF27 B3 DF3 T27 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF28 B3 DF4 T28 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF29 B3 DF5 T29 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF30 B3 DF6 T30 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF31 B3 DF7 T31 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF32 B4 DF0 T32 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF33 B4 DF1 T33 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF34 B4 DF2 T34 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF35 B4 DF3 T35 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF36 B4 DF4 T36 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF37 B4 DF5 T37 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF38 B4 DF6 T38 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF39 B4 DF7 T39 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF40 B5 DF0 T40 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF41 B5 DF1 T41 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF42 B5 DF2 T42 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF43 B5 DF3 T43 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF44 B5 DF4 T44 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF45 B5 DF5 T45 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF46 B5 DF6 T46 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF47 B5 DF7 T47 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF48 B6 DF0 T48 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF49 B6 DF1 T49 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF50 B6 DF2 T50 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF51 B6 DF3 T51 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF52 B6 DF4 T52 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF53 B6 DF5 T53 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF54 B6 DF6 T54 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF55 B6 DF7 T55 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF56 B7 DF0 T56 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF57 B7 DF1 T57 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF58 B7 DF2 T58 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF59 B7 DF3 T59 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF60 B7 DF4 T60 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF61 B7 DF5 T61 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF62 B7 DF6 T62 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMF63 B7 DF7 TOP VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* coarse switches: group bus Bg onto VREF, gate on coarse decode DCg
XMC0 VREF DC0 B0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC1 VREF DC1 B1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC2 VREF DC2 B2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC3 VREF DC3 B3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC4 VREF DC4 B4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC5 VREF DC5 B5 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC6 VREF DC6 B6 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC7 VREF DC7 B7 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* group buses: estimated wire load
CB0 B0 VSS 30f
CB1 B1 VSS 30f
CB2 B2 VSS 30f
CB3 B3 VSS 30f
CB4 B4 VSS 30f
CB5 B5 VSS 30f
CB6 B6 VSS 30f
CB7 B7 VSS 30f
* END GENERATED by tools/gen_pt_trim.py
.ends pt_trim
