* quarter-square multiplier core

* BIAS
* Every current is a copy of the 1 uA taken on ib, in 0.5 uA PMOS units.
.subckt core_bias ib vbp vbn vctl vdd vss
xmpin_1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, low vdsat for the level-shift sources
xmpin_2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends core_bias

.end
