* vref_load: VREF's specified load, 5 pF of kit MOS gates (the buck and LDO error amplifiers).
* Hand-written. Ten nfet_01v8_lvt W=10 L=7.2 (720 um^2 in all) with source, drain and body on
* VSS: at VREF ~0.6 V each is inverted, 0.347 pF per W=10 L=5 at tt, ss_cold and ff_hot alike
* (hand .ac at 1 kHz, 0.6 V), so ~5.0 pF. The load's channel sits on ground: an error amplifier's
* input gate couples to its tail node, not to VDD. A first load of pfet_01v8 gates with source,
* drain and body on VDD put 5 pF between VREF and the supply, which alone limited supply rejection
* to ~47 dB at 1 kHz through the trim string's ~146 kohm (design notes). Nodes: vref, vdd.
* (vdd is unused here; the deck's include list is unchanged.)
xl1 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl4 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl5 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl6 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl7 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl8 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl9 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl10 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=7.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
