* trim_setup: the whole circuit with the trim logic, as the trim-family decks run it.
* Hand-written. Included by benches/trim.sp, trim_r1.sp and tc_ends.sp, which set the parameters
*   otp5..otp0 (fused code bits, 0/1), start_on (1: start rises at 60 us), t_sw (VDD moves from
*   1.80 V to {vdd} between t_sw and t_sw + 10 us) and vtst (the tester's forced level).
* VDD ramps 0 -> 1.80 V in 10 us; rst_n releases at 40 us; the 50 kHz clock rises at 10 us + k 20 us.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/logic_io.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
* the TC pins held at code 32 by kit buffers, until the logic drives tc5..tc0
.include $ROOT/benches/include/tc_held.spice
vsup vdd 0 pwl(0 0 10u 1.8 {t_sw} 1.8 {t_sw + 10u} {vdd})
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp_en cmp_clk cmp_out peltrim
* chip clock and power-on reset, 0/1 V logic levels with 100 ns edges into the logic's bridges
vclk aclk 0 pulse(0 1 10u 100n 100n 9.9u 20u)
vrst arst 0 pwl(0 0 40u 0 40.1u 1)
vstart astart 0 pwl(0 0 60u 0 60.1u {start_on})
votp5 aotp5 0 dc {otp5}
votp4 aotp4 0 dc {otp4}
votp3 aotp3 0 dc {otp3}
votp2 aotp2 0 dc {otp2}
votp1 aotp1 0 dc {otp1}
votp0 aotp0 0 dc {otp0}
