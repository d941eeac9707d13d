pt_search: offset search instrument against a behavioural discrete-time comparator
* Deck template of the pt_search tests (tests/test_search.py), which replaces each field written
* between at-signs and runs ngspice -b:
*   SO      instrument library (build/cosim/pt_search_nN/pt_search_cosim.so)
*   N       search steps, as the library was built
*   SPAN    DAC span, V
*   LIDEAL  ideal threshold, V (the DAC's centre)
*   THR     the behavioural comparator's threshold, V
*   CODE_NODES, CODE_VOLTS, CODE_SUM  the N code bits (digital, as volts, weighted sum), top first
*   VALID_PWL   the instrument's valid input as a 0/1 V PWL list (tied high: "0 1")
*   DITHER_PWL  a PWL list added to the comparator's threshold, V ("0 0": none)
*   CLOCKS      clocks simulated (N + 8 with valid tied high)
* Prints code, result_mv (the final bin's centre), error_mv (result - threshold), or a line
* starting "pt_search: ERROR" and exit status 2.

.param n_bits = @N@
.param span = @SPAN@
.param l_ideal = @LIDEAL@
.param thr = @THR@
.param tclk = 1u
.param lsb = {span / 2**n_bits}
* with valid tied high, N + 8 clocks stop two clocks after done: start at 3.2 clocks, edge at 3.5,
* 2 bias clocks, N decisions
.param tstop = {@CLOCKS@ * tclk}
.csparam n_bits = {n_bits}
.csparam span = {span}
.csparam l_ideal = {l_ideal}
.csparam thr = {thr}
.csparam lsb = {lsb}
.csparam tstop = {tstop}
.csparam tmeas = {tstop - 0.25 * tclk}

* clock (rising edges at 0.5, 1.5, ... clocks), reset released at 1.2 clocks, start at 3.2 clocks
vclk aclk 0 pulse(0 1 {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
vrst arst 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk + 1n} 1)
vstart astart 0 pwl(0 0 {3.2*tclk} 0 {3.2*tclk + 1n} 1)
vvalid avalid 0 pwl(@VALID_PWL@)
ain [aclk arst astart avalid] [clk rst_n start valid] tobits
.model tobits adc_bridge in_low=0.5 in_high=0.5

* the instrument: one input vector [clk rst_n start cmp valid], one output vector [code cmp_clk
* cmp_en done fail], top bit first
asearch [clk rst_n start cmp valid] [@CODE_NODES@ cmp_clk cmp_en done fail] search
.model search d_cosim simulation="@SO@"

* the bench's ideal DAC: v(c) = l_ideal - span/2 + c span/2^N
aout [@CODE_NODES@ done fail] [@CODE_VOLTS@ vdone vfail] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bcode vcode 0 v = @CODE_SUM@
bdac vdac 0 v = l_ideal - span/2 + v(vcode) * lsb

* behavioural comparator under test: decides 1 above thr when cmp_clk rises, holds the decision
* until the next strobe, reads 0 while cmp_en is low
vdither dither 0 pwl(@DITHER_PWL@)
bthr vthr 0 v = thr + v(dither)
acmp_decide [%vd(vdac vthr)] [above] decide
.model decide adc_bridge in_low=0 in_high=0
acmp_latch above cmp_clk null null held nheld latch
.model latch d_dff
acmp_out [held cmp_en] cmp gate
.model gate d_and

.control
set num_threads=1
tran 10n $&tstop
* measure names differ from the digital nodes, whose vectors share the plot
meas tran m_code find v(vcode) at=$&tmeas
meas tran m_done find v(vdone) at=$&tmeas
meas tran m_fail find v(vfail) at=$&tmeas
if m_done < 0.5
  echo "pt_search: ERROR: no result: done is low at the end of the run"
  quit 2
end
if m_fail > 0.5
  echo "pt_search: ERROR: failed search: code $&m_code is at an end of the span (threshold outside the span, or no comparator answering on cmp)"
  quit 2
end
let result_mv = 1000 * (l_ideal - span/2 + m_code * lsb + lsb/2)
let error_mv = result_mv - 1000 * thr
echo "code = $&m_code"
echo "result_mv = $&result_mv"
echo "error_mv = $&error_mv"
quit 0
.endc
.end
