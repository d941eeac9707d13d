* vref_load: VREF's specified load, 5 pF of kit MOS gates (the buck and LDO error amplifiers).
* Hand-written. Ten pfet_01v8 W=10 L=6.25 (625 um^2) with source, drain and body on VDD: at
* VREF ~0.6 V each is inverted (VSG ~1.2 V), so the gate capacitance is ~Cox WL, with
* Cox = 8.4 fF/um^2 from the model's tox (4.1 nm): ~5.2 pF. Nodes: vref, vdd.
xl1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl4 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl5 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl6 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl7 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl8 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl9 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl10 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=6.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
