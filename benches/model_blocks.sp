Peltrim model blocks: the mismatch of each block that the model's trimmed yield draws from
*   r1_ohm r2a_ohm r2b_ohm rbase_ohm ru_ohm   resistances
*   vbe1_v vbe2_v                              Q1's and the bank's VBE at the same current
*   i1_ua i2_ua i3_ua (and _m40, _125)          the mirror branches' currents
*   vos_amp_mv                                 the amplifier's offset, VB - VA
* Separate instances of the cells' own sizes, so that each sample draws the mismatch the circuit
* sees. Not here yet: Q3 and its copy, and R3a and R3b; the mirror's VPG comes from the stand-in,
* not from the top cell at each temperature.
.include $ROOT/benches/include/vpg_standin.spice

vsup vdd 0 dc {vdd}
vdrn dn 0 dc {vdd-0.25}

* ---- resistors
ir1 0 nr1 dc 1.5u
xr1 nr1 0 0 sky130_fd_pr__res_high_po_1p41 L=152.1
ir2a 0 a0 dc 2.6u
xr2a1 a0 a1 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a2 a1 a2 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a3 a2 a3 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a4 a3 a4 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a5 a4 a5 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a6 a5 a6 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a7 a6 a7 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a8 a7 a8 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a9 a8 a9 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a10 a9 0 0 sky130_fd_pr__res_high_po_1p41 L=112.8
ir2b 0 b0 dc 2.6u
xr2b1 b0 b1 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b2 b1 b2 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b3 b2 b3 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b4 b3 b4 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b5 b4 b5 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b6 b5 b6 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b7 b6 b7 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b8 b7 b8 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b9 b8 b9 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b10 b9 0 0 sky130_fd_pr__res_high_po_1p41 L=112.8
ibase 0 c0 dc 4.1u
xrb1 c0 c1 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb2 c1 c2 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb3 c2 c3 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb4 c3 c4 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb5 c4 c5 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb6 c5 c6 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb7 c6 c7 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrb8 c7 0 0 sky130_fd_pr__res_high_po_1p41 L=71.78
iru 0 nru dc 4.1u
xru nru 0 0 sky130_fd_pr__res_high_po_5p73 L=5.27

* ---- Q1 and the Q2 bank at V_T ln 8 / R1(T), through an R1 unit of its own
bptat np 0 v = 8.617333262e-5*(temper+273.15)*ln(8)
vsns np np2 dc 0
xr1u np2 0 0 sky130_fd_pr__res_high_po_1p41 L=152.1
fq1 0 eq1 vsns 1
xq1a 0 0 eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b 0 0 eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
fq2 0 eq2 vsns 1
xq2a 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2j 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2k 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2l 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2m 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2n 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2o 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2p 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- the mirror's three branches, four units each on four source resistors, drains held by
* ammeters at VDD - 0.25 V
vm1 dn d1 0
vm2 dn d2 0
vm3 dn d3 0
xm1a d1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b d1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c d1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1d d1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm1a vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1b vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1c vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1d vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xm2a d2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b d2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2c d2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2d d2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm2a vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2b vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2c vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2d vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xm3a d3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b d3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3c d3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3d d3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm3a vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3b vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3c vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3d vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180

* ---- the amplifier: INN on Q1's VBE, INP servoed (1000 V/V on the output's error) to VPG
einp inp eq1 vpg out 1000
xamp vdd 0 inp eq1 out pt_amp
.nodeset v(out)={vdd-0.6}

.control
set num_threads=1
option temp = 27
op
let r1_ohm = v(nr1)/1.5u
let r2a_ohm = v(a0)/2.6u
let r2b_ohm = v(b0)/2.6u
let rbase_ohm = v(c0)/4.1u
let ru_ohm = v(nru)/4.1u
let i1_ua = -1e6*i(vm1)
let i2_ua = -1e6*i(vm2)
let i3_ua = -1e6*i(vm3)
let vos_amp_mv = 1e3*(v(inp) - v(eq1))
let servo_err_mv = 1e3*(v(out) - v(vpg))
echo "r1_ohm = $&r1_ohm"
echo "r2a_ohm = $&r2a_ohm"
echo "r2b_ohm = $&r2b_ohm"
echo "rbase_ohm = $&rbase_ohm"
echo "ru_ohm = $&ru_ohm"
echo "vbe1_v = $&v(eq1)"
echo "vbe2_v = $&v(eq2)"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "vos_amp_mv = $&vos_amp_mv"
echo "servo_err_mv = $&servo_err_mv"
option temp = -40
op
let i1_ua_m40 = -1e6*i(vm1)
let i2_ua_m40 = -1e6*i(vm2)
let i3_ua_m40 = -1e6*i(vm3)
echo "i1_ua_m40 = $&i1_ua_m40"
echo "i2_ua_m40 = $&i2_ua_m40"
echo "i3_ua_m40 = $&i3_ua_m40"
option temp = 125
op
let i1_ua_125 = -1e6*i(vm1)
let i2_ua_125 = -1e6*i(vm2)
let i3_ua_125 = -1e6*i(vm3)
echo "i1_ua_125 = $&i1_ua_125"
echo "i2_ua_125 = $&i2_ua_125"
echo "i3_ua_125 = $&i3_ua_125"
.endc
.end
