.subckt peltrim VDD VSS VREF VTST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TC5 TC4 TC3 TC2 TC1 TC0
+ CMP_EN CMP_CLK CMP_OUT
xcore  VDD VSS VPG VA VB QE TOP TC5 TC4 TC3 TC2 TC1 TC0 pt_core
* the amplifier's INP (VPG rises with it) is VB: more current raises VB above VA
xamp   VDD VSS VB VA VPG pt_amp
xstart VDD VSS VPG VA VB QE pt_start
xtrim  VDD VSS TOP VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_trim
* comparator: INP = VREF, INN = VTST; its preamplifier tail hangs on VPG
xcmp   VDD VSS VPG VREF VTST CMP_CLK CMP_EN CMP_OUT pt_cmp
.ends peltrim
