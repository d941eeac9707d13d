* tester_pin: the tester's reference pin VTST as the comparator's INN sees it.
* Hand-written. Force source through the tester's 50 ohm channel and 1 m of cable (100 pF),
* the package (2 nH, 1 pF), the pad's ESD resistor (200 ohm) and 0.5 pF of pad capacitance.
* The deck sets .param vtst (the forced level). Node: vtst.
vforce tp_f 0 dc {vtst}
rch tp_f tp_c 50
cch tp_c 0 100p
lpkg tp_c tp_p 2n
cpkg tp_p 0 1p
resd tp_p vtst 200
cpad vtst 0 0.5p
