* tester_pin: the tester's reference pin VTST as the comparator's INN sees it.
* Hand-written. The tester's force source (the deck's own, on node FORCE) through its 50 ohm
* channel and 1 m of cable (100 pF), the package (2 nH, 1 pF), the pad's ESD resistor (200 ohm) and
* 0.5 pF of pad capacitance. A deck forces a level with
*   vforce tp_f 0 dc {vtst}
*   xpin tp_f vtst tester_pin
.subckt tester_pin FORCE VTST
rch FORCE c 50
cch c 0 100p
lpkg c p 2n
cpkg p 0 1p
resd p VTST 200
cpad VTST 0 0.5p
.ends tester_pin
