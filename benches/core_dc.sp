core_dc: DC grid of Vx, Vy through the bench bridge, core loaded by the filter
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save xch.op xch.on xp xn yp yn vx_in vy_in
set wr_singlescale
set wr_vecnames

* THROUGH THE BRIDGE SOURCE
dc vx -0.2 0.2 0.05 vy -0.2 0.2 0.05
let vout = v(xch.op) - v(xch.on)
let vxpin = v(xp) - v(xn)
let vypin = v(yp) - v(yn)
let vx = v(vx_in)
let vy = v(vy_in)
wrdata core_dc.dat vx vy vout vxpin vypin

* SOURCE RESISTANCE REMOVED
* 1 mOhm stands in for zero, so the deck stays the same circuit
alterparam rs=1m
alterparam rr=1m
reset
dc vx -0.2 0.2 0.05 vy -0.2 0.2 0.05
let vout = v(xch.op) - v(xch.on)
let vxpin = v(xp) - v(xn)
let vypin = v(yp) - v(yn)
let vx = v(vx_in)
let vy = v(vy_in)
wrdata core_dc_rs0.dat vx vy vout vxpin vypin
.endc
.end
