Peltrim amp_cm: the error amplifier across its input common mode (R10)
* Hand-written deck. pt_amp alone. Its inputs sit at the common mode VCM swept from 0.45 to 0.90 V
* (VBE spans 0.51 V at 125 C to 0.81 V at -40 C); the core around it is modelled by the bench (an
* ideal source, outside the IP) as the loop's DC behaviour near its operating point:
*   VB - VA = -1.1 (VPG - VDD + VSG0),  VSG0 = the mirror's VSG at ~1.9 uA a unit (per corner, below)
* so the amplifier settles where the core would, and the DC sweep reads at each VCM:
*   the input offset (VB - VA), the first stage's headroom across the pair (X - T, D - T), and VPG.
* Printed figures (schematic; run by `make r10` at ss_cold and ff_hot, recorded in the project's
* review runs; no row of the limits file uses them):
*   os_mv_lo, os_mv_hi        input offset at VCM = 0.51 and 0.81 V, mV
*   vds_pair_lo, vds_pair_hi  min(X, D) - T at VCM = 0.51 and 0.81 V, V (R10 asks >= 0.25 V)
*   vcm_max_ok                highest VCM (of the sweep, 10 mV steps) with |offset| < 5 mV
.param vcm = 0.6
.param vsg0 = {vdd > 1.9 ? 0.38 : (vdd < 1.7 ? 0.78 : 0.60)}
vsup vdd 0 dc {vdd}
vva va 0 dc {vcm}
bvb vb 0 v = v(va) - 1.1*(v(vpg) - v(vdd) + vsg0)
xamp vdd 0 vb va vpg pt_amp
* the mirror gates the amplifier drives in the core (2 x 3 units, the cascode leg, the comparator tail)
xg1 vdd vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.control
set num_threads=1
dc vva 0.45 0.9 0.01
let os = 1000*(v(vb) - v(va))
let pd = v(xamp.x) - v(xamp.t)
let pdd = v(xamp.d) - v(xamp.t)
let vm = 0.5*(pd + pdd - abs(pd - pdd))
meas dc os_mv_lo find os at=0.51
meas dc os_mv_hi find os at=0.81
meas dc vds_pair_lo find vm at=0.51
meas dc vds_pair_hi find vm at=0.81
let ok = abs(os) lt 5
let k = length(ok) - 1
let vcm_max_ok = 0.45
let i = 0
while i <= k
  if ok[i] = 1
    let vcm_max_ok = 0.45 + 0.01*i
  end
  let i = i + 1
end
echo "os_mv_lo = $&os_mv_lo"
echo "os_mv_hi = $&os_mv_hi"
echo "vds_pair_lo = $&vds_pair_lo"
echo "vds_pair_hi = $&vds_pair_hi"
echo "vcm_max_ok = $&vcm_max_ok"
.endc
.end
