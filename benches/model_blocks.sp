Peltrim model blocks: the mismatch of each block that the model's trimmed yield draws from
*   r1_ohm r2a_ohm r2b_ohm r3a_ohm r3b_ohm rbase_ohm ru_ohm   resistances (R3a at TC code 32)
*   dvbe12_uv dvbe13_uv (and _m40, _125)   VBE1 - VBE2 and VBE1 - VBE3, Q1, the bank and Q3 fed
*                                          from one R1 unit (Q3 at 3.5 times, Q1's density)
*   i1_ua i2_ua i3_ua i4_ua (and _m40, _125)   the mirror branches' and Q3's copy's currents
*   vpg_v (and _m40, _125)                 the top cell's VPG, which biases the mirror units
*   vos_amp_mv                             the amplifier's offset, VB - VA
* Separate instances of the cells' own sizes, so that each sample draws the mismatch the circuit
* sees. The whole circuit runs beside them at trim and TC code 32 in the same sample, and its own
* VPG, copied by an ideal buffer of the bench, biases the mirror units and sets the amplifier's
* output at each temperature.
.param vtst=0.6008
.include $ROOT/benches/include/held_code32.spice
vsup vdd 0 dc {vdd}
.nodeset v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.qe)=0.645 v(xdut.vpg)={vdd-0.6}
+ v(xdut.xamp.x)={vdd-0.7} v(xdut.xamp.d)={vdd-0.7} v(xdut.xamp.nb)=0.65 v(xdut.xamp.t)=0.62
+ v(xdut.xcore.vcp)={vdd-1.05} v(xdut.xstart.d)={vdd-0.7}
+ v(xdut.top)=0.65 v(vref)=0.6 v(xdut.xstart.s)=0
evpg vpg 0 xdut.vpg 0 1
vdrn dn 0 dc {vdd-0.25}

* ---- resistors
ir1 0 nr1 dc 1.5u
xr1 nr1 0 0 sky130_fd_pr__res_high_po_1p41 L=152.1
ir2a 0 r2a0 dc 2.6u
xr2a_1 r2a0 r2a1 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_2 r2a1 r2a2 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_3 r2a2 r2a3 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_4 r2a3 r2a4 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_5 r2a4 r2a5 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_6 r2a5 r2a6 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_7 r2a6 r2a7 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_8 r2a7 r2a8 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_9 r2a8 r2a9 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2a_10 r2a9 0 0 sky130_fd_pr__res_high_po_1p41 L=112.8
ir2b 0 r2b0 dc 2.6u
xr2b_1 r2b0 r2b1 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_2 r2b1 r2b2 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_3 r2b2 r2b3 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_4 r2b3 r2b4 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_5 r2b4 r2b5 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_6 r2b5 r2b6 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_7 r2b6 r2b7 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_8 r2b7 r2b8 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_9 r2b8 r2b9 0 sky130_fd_pr__res_high_po_1p41 L=112.8
xr2b_10 r2b9 0 0 sky130_fd_pr__res_high_po_1p41 L=112.8
* R3a at TC code 32 from the ladder's units: the main leg (R_mb, S1..S4) beside the fine leg (R_fb,
* G1..G4), without the switches (0.34% of R3a at most, tc_range)
ir3a 0 r3a0 dc 1u
xr3m_1 r3a0 r3m1 0 sky130_fd_pr__res_high_po_1p41 L=85.74
xr3m_2 r3m1 r3m2 0 sky130_fd_pr__res_high_po_1p41 L=85.74
xr3s_1 r3m2 r3m3 0 sky130_fd_pr__res_high_po_1p41 L=4.68
xr3s_2 r3m3 r3m4 0 sky130_fd_pr__res_high_po_1p41 L=4.9
xr3s_3 r3m4 r3m5 0 sky130_fd_pr__res_high_po_1p41 L=5.12
xr3s_4 r3m5 0 0 sky130_fd_pr__res_high_po_1p41 L=5.36
xr3f_1 r3a0 r3f1 0 sky130_fd_pr__res_high_po_1p41 L=115.97
xr3f_2 r3f1 r3f2 0 sky130_fd_pr__res_high_po_1p41 L=115.97
xr3f_3 r3f2 r3f3 0 sky130_fd_pr__res_high_po_1p41 L=115.97
xr3f_4 r3f3 r3f4 0 sky130_fd_pr__res_high_po_1p41 L=115.97
xr3g_1 r3f4 r3f5 0 sky130_fd_pr__res_high_po_1p41 L=5.8
xr3g_2 r3f5 r3f6 0 sky130_fd_pr__res_high_po_1p41 L=5.9
xr3g_3 r3f6 r3f7 0 sky130_fd_pr__res_high_po_1p41 L=6
xr3g_4 r3f7 0 0 sky130_fd_pr__res_high_po_1p41 L=6.1
ir3b 0 r3b0 dc 1u
xr3b_1 r3b0 r3b1 0 sky130_fd_pr__res_high_po_1p41 L=70
xr3b_2 r3b1 0 0 sky130_fd_pr__res_high_po_1p41 L=70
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

* ---- Q1, the Q2 bank and Q3 at V_T ln 8 / R1(T) through one R1 unit of their own, Q3 at 3.5 times
bptat np 0 v = 8.617333262e-5*(temper+273.15)*ln(8)
vsns np np2 dc 0
xr1u np2 0 0 sky130_fd_pr__res_high_po_1p41 L=152.1
fq1 0 eq1 vsns 1
fq2 0 eq2 vsns 1
fq3 0 eq3 vsns 3.5
xq1a 0 0 eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b 0 0 eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40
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
xq3a 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3c 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3d 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3e 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3f 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3g 0 0 eq3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- the mirror's three branches and Q3's copy on the top cell's VPG, drains held by ammeters at
* VDD - 0.25 V; four units a branch on four source resistors, the copy five W=16.8 on five
vm1 dn dm1 0
xm1a dm1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b dm1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c dm1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1d dm1 vpg sm1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm1a vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1b vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1c vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm1d vdd sm1 0 sky130_fd_pr__res_high_po_0p69 L=180
vm2 dn dm2 0
xm2a dm2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b dm2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2c dm2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2d dm2 vpg sm2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm2a vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2b vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2c vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm2d vdd sm2 0 sky130_fd_pr__res_high_po_0p69 L=180
vm3 dn dm3 0
xm3a dm3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b dm3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3c dm3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3d dm3 vpg sm3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsm3a vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3b vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3c vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
xrsm3d vdd sm3 0 sky130_fd_pr__res_high_po_0p69 L=180
vm4 dn dm4 0
xm4a dm4 vpg sm4 vdd sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
xm4b dm4 vpg sm4 vdd sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
xm4c dm4 vpg sm4 vdd sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
xm4d dm4 vpg sm4 vdd sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
xm4e dm4 vpg sm4 vdd sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
xrsm4a vdd sm4 0 sky130_fd_pr__res_high_po_0p69 L=171.4
xrsm4b vdd sm4 0 sky130_fd_pr__res_high_po_0p69 L=171.4
xrsm4c vdd sm4 0 sky130_fd_pr__res_high_po_0p69 L=171.4
xrsm4d vdd sm4 0 sky130_fd_pr__res_high_po_0p69 L=171.4
xrsm4e vdd sm4 0 sky130_fd_pr__res_high_po_0p69 L=171.4

* ---- the amplifier: INN on Q1's VBE, INP servoed (1000 V/V on the output's error) to the top cell's VPG
einp inp eq1 vpg out 1000
xamp vdd 0 inp eq1 out pt_amp
.nodeset v(out)={vdd-0.6}

.control
set num_threads=1
option temp = 27
op
let running = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (v(xdut.vb) - v(xdut.qe) gt 0.03)
if running = 0
  echo "model_blocks: ERROR the whole circuit is not in its running state at 27 C"
  quit 2
end
let r1_ohm = v(nr1)/1.5u
let r2a_ohm = v(r2a0)/2.6u
let r2b_ohm = v(r2b0)/2.6u
let r3a_ohm = v(r3a0)/1u
let r3b_ohm = v(r3b0)/1u
let rbase_ohm = v(c0)/4.1u
let ru_ohm = v(nru)/4.1u
let vos_amp_mv = 1e3*(v(inp) - v(eq1))
let servo_err_mv = 1e3*(v(out) - v(vpg))
echo "r1_ohm = $&r1_ohm"
echo "r2a_ohm = $&r2a_ohm"
echo "r2b_ohm = $&r2b_ohm"
echo "r3a_ohm = $&r3a_ohm"
echo "r3b_ohm = $&r3b_ohm"
echo "rbase_ohm = $&rbase_ohm"
echo "ru_ohm = $&ru_ohm"
echo "vos_amp_mv = $&vos_amp_mv"
echo "servo_err_mv = $&servo_err_mv"
let dvbe12_uv = 1e6*(v(eq1) - v(eq2))
let dvbe13_uv = 1e6*(v(eq1) - v(eq3))
let i1_ua = -1e6*i(vm1)
let i2_ua = -1e6*i(vm2)
let i3_ua = -1e6*i(vm3)
let i4_ua = -1e6*i(vm4)
let vpg_v = v(vpg)
echo "dvbe12_uv = $&dvbe12_uv"
echo "dvbe13_uv = $&dvbe13_uv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"
echo "vpg_v = $&vpg_v"
option temp = -40
op
let running = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (v(xdut.vb) - v(xdut.qe) gt 0.03)
if running = 0
  echo "model_blocks: ERROR the whole circuit is not in its running state at -40 C"
  quit 2
end
let dvbe12_uv_m40 = 1e6*(v(eq1) - v(eq2))
let dvbe13_uv_m40 = 1e6*(v(eq1) - v(eq3))
let i1_ua_m40 = -1e6*i(vm1)
let i2_ua_m40 = -1e6*i(vm2)
let i3_ua_m40 = -1e6*i(vm3)
let i4_ua_m40 = -1e6*i(vm4)
let vpg_v_m40 = v(vpg)
echo "dvbe12_uv_m40 = $&dvbe12_uv_m40"
echo "dvbe13_uv_m40 = $&dvbe13_uv_m40"
echo "i1_ua_m40 = $&i1_ua_m40"
echo "i2_ua_m40 = $&i2_ua_m40"
echo "i3_ua_m40 = $&i3_ua_m40"
echo "i4_ua_m40 = $&i4_ua_m40"
echo "vpg_v_m40 = $&vpg_v_m40"
option temp = 125
op
let running = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (v(xdut.vb) - v(xdut.qe) gt 0.03)
if running = 0
  echo "model_blocks: ERROR the whole circuit is not in its running state at 125 C"
  quit 2
end
let dvbe12_uv_125 = 1e6*(v(eq1) - v(eq2))
let dvbe13_uv_125 = 1e6*(v(eq1) - v(eq3))
let i1_ua_125 = -1e6*i(vm1)
let i2_ua_125 = -1e6*i(vm2)
let i3_ua_125 = -1e6*i(vm3)
let i4_ua_125 = -1e6*i(vm4)
let vpg_v_125 = v(vpg)
echo "dvbe12_uv_125 = $&dvbe12_uv_125"
echo "dvbe13_uv_125 = $&dvbe13_uv_125"
echo "i1_ua_125 = $&i1_ua_125"
echo "i2_ua_125 = $&i2_ua_125"
echo "i3_ua_125 = $&i3_ua_125"
echo "i4_ua_125 = $&i4_ua_125"
echo "vpg_v_125 = $&vpg_v_125"
.endc
.end
