* logic_io: the trim logic (pt_trim_ctrl in d_cosim) and its drivers, for the decks.
* Hand-written. Included by benches that run the logic with the transistors.
* The deck provides: nodes vdd, aclk (50 kHz clock, 0/1 V, real edges), arst (rst_n), astart
* (start), amode1 amode0 (mode), avotes1 avotes0 (votes), aotp5..aotp0 (fused trim code) and
* aotc5..aotc0 (fused TC code), all 0/1 V, and instantiates peltrim with the nodes
*   trim5..trim0 tc5..tc0 cmp_en cmp_clk cmp_out.
* Logic inputs enter through adc_bridges; logic outputs leave through dac_bridges (1 ns edges)
* into sky130_fd_sc_hd__buf_2 cells on VDD, so every analog input sees a kit driver and its edge.
* done, trim_active, tc_active, decision and valid come back as 0/1.62 V nodes; ddecision, dvalid,
* dclk and drst_n are digital nodes for a tester-side d_cosim instance.
* ---- every logic output at 0 for the first 0.5 us of each transient
* The library's shim reports an output only when it differs from the last value it reported, kept
* for the whole ngspice run (resets included), while XSPICE starts every transient with the outputs
* at 0. So the fuses reach the logic as 0 and the TC fuses as 100000 (TC = 0) until 0.5 us, before
* any deck releases rst_n: every output starts at 0 and then moves. A deck's second transient would
* otherwise keep TC at 0 where the logic gives 32.
bzp5 zotp5 0 v = time < 0.5u ? 0 : v(aotp5)
bzp4 zotp4 0 v = time < 0.5u ? 0 : v(aotp4)
bzp3 zotp3 0 v = time < 0.5u ? 0 : v(aotp3)
bzp2 zotp2 0 v = time < 0.5u ? 0 : v(aotp2)
bzp1 zotp1 0 v = time < 0.5u ? 0 : v(aotp1)
bzp0 zotp0 0 v = time < 0.5u ? 0 : v(aotp0)
bzc5 zotc5 0 v = time < 0.5u ? 1 : v(aotc5)
bzc4 zotc4 0 v = time < 0.5u ? 0 : v(aotc4)
bzc3 zotc3 0 v = time < 0.5u ? 0 : v(aotc3)
bzc2 zotc2 0 v = time < 0.5u ? 0 : v(aotc2)
bzc1 zotc1 0 v = time < 0.5u ? 0 : v(aotc1)
bzc0 zotc0 0 v = time < 0.5u ? 0 : v(aotc0)
ain [aclk arst astart amode1 amode0 avotes1 avotes0 zotp5 zotp4 zotp3 zotp2 zotp1 zotp0
+    zotc5 zotc4 zotc3 zotc2 zotc1 zotc0]
+   [dclk drst_n dstart dmode1 dmode0 dvotes1 dvotes0 dotp5 dotp4 dotp3 dotp2 dotp1 dotp0
+    dotc5 dotc4 dotc3 dotc2 dotc1 dotc0] lio_tobits
.model lio_tobits adc_bridge in_low=0.5 in_high=0.5
* CMP_OUT is a full-swing CMOS output on VDD: threshold at 0.7 V (below 1.62/2)
acmpin [cmp_out] [dcmp_out] lio_cmpbits
.model lio_cmpbits adc_bridge in_low=0.7 in_high=0.7
actrl [dclk drst_n dstart dcmp_out dmode1 dmode0 dvotes1 dvotes0
+      dotp5 dotp4 dotp3 dotp2 dotp1 dotp0 dotc5 dotc4 dotc3 dotc2 dotc1 dotc0]
+     [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+      dcmp_en dcmp_clk ddone dtrim_active dtc_active ddecision dvalid] lio_ctrl
.model lio_ctrl d_cosim simulation="$ROOT/build/cosim/pt_trim_ctrl_cosim.so"
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+     dcmp_en dcmp_clk ddone dtrim_active dtc_active ddecision dvalid]
+    [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 ltc5 ltc4 ltc3 ltc2 ltc1 ltc0
+     lcmp_en lcmp_clk done trim_active tc_active decision valid] lio_tovolts
.model lio_tovolts dac_bridge out_low=0 out_high=1.62 t_rise=1n t_fall=1n
* ---- levels held for operating points
* d_cosim outputs read 0 in an operating point, so a deck that needs the codes there sets vlhold to
* 1 V and the levels vlht5..0 (TRIM) and vlhc5..0 (TC) with alter: each TRIM and TC buffer then
* takes its input from them instead of the bridge. The selection is bench logic ahead of the kit
* buffers; by default it passes the bridge.
vlhold lhold 0 dc 0
vlht5 lht5 0 dc 0
vlht4 lht4 0 dc 0
vlht3 lht3 0 dc 0
vlht2 lht2 0 dc 0
vlht1 lht1 0 dc 0
vlht0 lht0 0 dc 0
vlhc5 lhc5 0 dc 1.62
vlhc4 lhc4 0 dc 0
vlhc3 lhc3 0 dc 0
vlhc2 lhc2 0 dc 0
vlhc1 lhc1 0 dc 0
vlhc0 lhc0 0 dc 0
bsel5 lst5 0 v = v(lhold) > 0.5 ? v(lht5) : v(ltrim5)
bsel4 lst4 0 v = v(lhold) > 0.5 ? v(lht4) : v(ltrim4)
bsel3 lst3 0 v = v(lhold) > 0.5 ? v(lht3) : v(ltrim3)
bsel2 lst2 0 v = v(lhold) > 0.5 ? v(lht2) : v(ltrim2)
bsel1 lst1 0 v = v(lhold) > 0.5 ? v(lht1) : v(ltrim1)
bsel0 lst0 0 v = v(lhold) > 0.5 ? v(lht0) : v(ltrim0)
bselt5 lsc5 0 v = v(lhold) > 0.5 ? v(lhc5) : v(ltc5)
bselt4 lsc4 0 v = v(lhold) > 0.5 ? v(lhc4) : v(ltc4)
bselt3 lsc3 0 v = v(lhold) > 0.5 ? v(lhc3) : v(ltc3)
bselt2 lsc2 0 v = v(lhold) > 0.5 ? v(lhc2) : v(ltc2)
bselt1 lsc1 0 v = v(lhold) > 0.5 ? v(lhc1) : v(ltc1)
bselt0 lsc0 0 v = v(lhold) > 0.5 ? v(lhc0) : v(ltc0)
* kit buffers on VDD: the logic's output drivers; the bridge's 1.62 V high level passes their
* threshold (~VDD/2) at every supply from 1.62 to 1.98 V
xb5 lst5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 lst4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 lst3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 lst2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 lst1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 lst0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xben lcmp_en 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbclk lcmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbt5 lsc5 0 0 vdd vdd tc5 sky130_fd_sc_hd__buf_2
xbt4 lsc4 0 0 vdd vdd tc4 sky130_fd_sc_hd__buf_2
xbt3 lsc3 0 0 vdd vdd tc3 sky130_fd_sc_hd__buf_2
xbt2 lsc2 0 0 vdd vdd tc2 sky130_fd_sc_hd__buf_2
xbt1 lsc1 0 0 vdd vdd tc1 sky130_fd_sc_hd__buf_2
xbt0 lsc0 0 0 vdd vdd tc0 sky130_fd_sc_hd__buf_2
