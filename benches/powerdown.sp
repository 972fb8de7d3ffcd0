powerdown: channel current with en low, ibias from a bench PMOS mirror
.include bridge.spice
.include ../circuits/channel.spice
.param ten=10u tedge=100n

vdd vdd 0 {vdd}
xch xp xn yp yn outp outn ibias en vdd 0 channel

* ENABLE
* en falls once the channel has run with en high, from a source of its own
ven en_drive 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
ren en_drive en 1k

* IBIAS SOURCE
* The pin is fed from a PMOS mirror on its own supply, so that in power-down it rises no higher
* than that supply and the row reads the channel's current, not that of an ideal source.
vdd_bias vdd_bias 0 {vdd}
ireference mirror_gate 0 dc 1u
xmirror_in mirror_gate mirror_gate vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out mirror_drain mirror_gate vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpin mirror_drain ibias 0

.control
save vdd#branch vpin#branch vdd ibias outp outn en
* The core's squarer and mirror branch takes milliseconds after en falls to come down to its
* leakage level, so the record runs 5 ms and the figure is the mean of its last 0.5 ms, which
* reads a few percent above that level. No linearize: the supply current rings from step to
* step, and only the raw time points keep its charge.
tran 1u 5m 0 2u
let ivdd = -i(vdd)
let ipin = i(vpin)
let vpin = v(ibias)
let venable = v(en)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat ivdd ipin vpin outp outn venable vsupply
.endc
.end
