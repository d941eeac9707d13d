* Ten 0.5 pF units, unit i on VDD when 2 cvdd_pf + 0.5 >= i, so the share on VDD is cvdd_pf
* rounded to 0.5 pF. A unit on VDD is a pfet_01v8_lvt W=10 L=7.2 with source, drain and body on
* VDD (a PMOS input pair's gate-to-well share), sized at ss_cold, where the row is judged.
* The unused device shrinks to the kit's smallest size because a zero-width device is invalid
* (0.5 to 1.2 fF each).

.subckt vref_load_unit vref vdd vss on_vdd=0
.param n_width={on_vdd ? 0.42 : 10} n_length={on_vdd ? 0.15 : 7.2}
.param p_width={on_vdd ? 10 : 0.42} p_length={on_vdd ? 7.2 : 0.35}
xn vss vref vss vss sky130_fd_pr__nfet_01v8_lvt W={n_width} L={n_length} ad={0.29*n_width} as={0.29*n_width} pd={2*n_width+0.58} ps={2*n_width+0.58}
xp vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt W={p_width} L={p_length} ad={0.29*p_width} as={0.29*p_width} pd={2*p_width+0.58} ps={2*p_width+0.58}
.ends vref_load_unit

xl1 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 1}
xl2 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 2}
xl3 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 3}
xl4 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 4}
xl5 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 5}
xl6 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 6}
xl7 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 7}
xl8 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 8}
xl9 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 9}
xl10 vref vdd 0 vref_load_unit on_vdd={2*cvdd_pf+0.5 >= 10}
