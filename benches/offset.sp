Peltrim offset: the trim comparator's input offset, found by the successive-approximation search instrument
*   offset_mv     threshold - INN, in mV (the input offset referred to INP)
*   code          the final code
*   preamp_cm_v   common mode of OA and OB at the first decision (INP = INN)
*   preamp_gain   change of OB - OA over the change of INP between decisions 4 and 5 (INP 4 and
*                 2 mV from INN), so the comparator's own offset drops out
* The search follows "Closed-loop Simulation Method for Evaluation of Static Offset in
* Discrete-Time Comparators" (section III). The result is the final bin's centre,
* v(c) + span/2^(N+1). A code at either end is a failed search, and the deck then prints no
* figure and exits with an error.
* INP is driven through VREF's own source and gate load, so that kickback and its settling belong
* in the offset. The 6 us half period is 8.2 time constants of that source (0.73 us), which settles
* a 32 mV step to 9 uV. The transient starts from the running state's operating point; the search
* starts at the second clock edge (14 us) and is done twelve clocks later (158 us).
.param tclk = 12u t_clk0 = 2u t_rst = 1u t_start = 3u ns = 1 tmax = 1u
.param t_stop = {t_clk0 + 13*tclk + 4u}
.csparam t_stop = {t_stop}
.csparam t_end = {t_stop - 1u}
.csparam t_run = {t_start}
.csparam tmax = {tmax}
.param n_bits = 10 span = 0.064 l_ideal = 0.6 vtst = 0.6
.param lsb = {span / 2**n_bits}
.csparam lsb = {lsb}
.csparam span = {span}
.csparam l_ideal = {l_ideal}
.param start_on = 1
.include $ROOT/benches/include/offset_setup.spice
* the instrument's strobe and enable reach the comparator through kit buffers on VDD
xbclk lcmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xben lcmp_en 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
* the bench's DAC (outside the IP): its code from the instrument
bcode vcode 0 v = (512*v(v9) + 256*v(v8) + 128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4) + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0)) / 1.62
bdac vdac 0 v = l_ideal - span/2 + v(vcode) * lsb

.control
set num_threads=1
* XSPICE devices make ngspice tighten trtol from 7 to 1 for the whole circuit; xtrtol keeps 7.
* Decisions and figures are those of trtol 1 (design notes).
set xtrtol=7
save vref vrefc vcode vdone vfail cmp_clk vtst xcmp.oa xcmp.ob
tran 20n $&t_stop 0 $&tmax
meas tran m_code find v(vcode) at=$&t_end
meas tran m_done find v(vdone) at=$&t_end
meas tran m_fail find v(vfail) at=$&t_end
meas tran m_vref find v(vrefc) at=$&t_run
if m_done lt 0.81
  echo "offset: ERROR: no result: the search's done is low at the end of the run"
  quit 2
end
if m_fail gt 0.81
  echo "offset: ERROR: failed search: code $&m_code is at an end of the span"
  quit 2
end
if m_vref lt 0.5
  echo "offset: ERROR: the core is not running (VREF at code 32 = $&m_vref V)"
  quit 2
end
* preamplifier at the corner's own supply and temperature
meas tran oa1 find v(xcmp.oa) when v(cmp_clk)=0.8 rise=1
meas tran ob1 find v(xcmp.ob) when v(cmp_clk)=0.8 rise=1
meas tran oa4 find v(xcmp.oa) when v(cmp_clk)=0.8 rise=4
meas tran ob4 find v(xcmp.ob) when v(cmp_clk)=0.8 rise=4
meas tran oa5 find v(xcmp.oa) when v(cmp_clk)=0.8 rise=5
meas tran ob5 find v(xcmp.ob) when v(cmp_clk)=0.8 rise=5
meas tran in4 find v(vref) when v(cmp_clk)=0.8 rise=4
meas tran in5 find v(vref) when v(cmp_clk)=0.8 rise=5
let preamp_cm_v = (oa1 + ob1)/2
let preamp_gain = ((ob5 - oa5) - (ob4 - oa4))/(in5 - in4)
let code = m_code
let offset_mv = 1000 * (l_ideal - span/2 + m_code * lsb + lsb/2 - l_ideal)
echo "code = $&code"
echo "offset_mv = $&offset_mv"
echo "preamp_cm_v = $&preamp_cm_v"
echo "preamp_gain = $&preamp_gain"
.endc
.end
