Peltrim iq: supply current with the comparator powered down, from a transient
* Hand-written deck. The whole circuit (cells/peltrim.spice) with the trim logic in d_cosim
* (logic_io), VREF with its 5 pF gate load, VTST on the tester-pin model. VDD ramps from 0 V to
* {vdd} in 10 us (tran uic, every node from 0 V); rst_n is released at 11 us and start stays low,
* so the logic holds TRIM at the fused code (otp = 100000, code 32) and CMP_EN low: the comparator
* is powered down, as in use. The current is read from the transient, not from an operating point
* (a failed operating point silently becomes a transient one and can leave latches metastable).
*   idd_ua   mean supply current from 60 to 80 us, in uA: the core, amplifier, start-up, trim
*            decoders and the powered-down comparator, and the logic's output buffers (kit cells
*            on VDD, static)
* The deck checks that the circuit is running at 80 us (VREF 0.5 to 0.7 V, PTAT voltage across
* R1 above 30 mV) and prints no figure otherwise.
* Figures (signoff sim signoff/peltrim.toml iq --corner tt / ss_cold / ff_hot --samples 0 (schematic)):
*   idd_ua 19.3 / 17.4 / 21.2.
.param vtst=0.6008
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/logic_io.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin

vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp_en cmp_clk cmp_out peltrim
* the logic input on CMP_OUT and its wire
cout cmp_out 0 10f
* logic inputs, 0/1 V levels with 100 ns edges: 50 kHz clock from 1 us, rst_n released at 11 us,
* start low, fused code 32
vclk aclk 0 pulse(0 1 1u 100n 100n 9.9u 20u)
vrst arst 0 pwl(0 0 11u 0 11.1u 1)
vstart astart 0 dc 0
votp5 aotp5 0 dc 1
votp4 aotp4 0 dc 0
votp3 aotp3 0 dc 0
votp2 aotp2 0 dc 0
votp1 aotp1 0 dc 0
votp0 aotp0 0 dc 0
* magnitude search, one strobe a decision, blank TC fuses
vmode1 amode1 0 dc 0
vmode0 amode0 0 dc 0
vvotes1 avotes1 0 dc 0
vvotes0 avotes0 0 dc 0
votc5 aotc5 0 dc 0
votc4 aotc4 0 dc 0
votc3 aotc3 0 dc 0
votc2 aotc2 0 dc 0
votc1 aotc1 0 dc 0
votc0 aotc0 0 dc 0

.control
set num_threads=1
save v(vref) v(xdut.vb) v(xdut.qe) v(cmp_en) i(vsup)
tran 50n 81u uic
let m_iavg = 0
let m_vref = 0
let m_vptat = 0
let m_en = 0
meas tran m_iavg avg i(vsup) from=60u to=80u
meas tran m_vref find v(vref) at=80u
let vptat = v(xdut.vb) - v(xdut.qe)
meas tran m_vptat find vptat at=80u
meas tran m_en find v(cmp_en) at=80u
let run_ok = (m_vref gt 0.5) & (m_vref lt 0.7) & (m_vptat gt 0.03) & (m_en lt 0.2)
if run_ok = 0
  echo "iq: ERROR the circuit is not running with the comparator off at 80 us; no figure"
else
  let idd_ua = -1e6*m_iavg
  echo "idd_ua = $&idd_ua"
end
.endc
.end
