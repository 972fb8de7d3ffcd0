sumnet_weights: pin voltages onto s and d, through the bench bridge, sumnet loaded by the core
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save xp xn yp yn xch.sp xch.sn xch.dp xch.dn
set wr_singlescale
set wr_vecnames

* VX ALONE
dc vx -0.2 0.2 0.05
let vxpin = v(xp) - v(xn)
let vypin = v(yp) - v(yn)
let sdiff = v(xch.sp) - v(xch.sn)
let ddiff = v(xch.dp) - v(xch.dn)
wrdata sumnet_vx.dat vxpin vypin sdiff ddiff

* VY ALONE
dc vy -0.2 0.2 0.05
let vxpin = v(xp) - v(xn)
let vypin = v(yp) - v(yn)
let sdiff = v(xch.sp) - v(xch.sn)
let ddiff = v(xch.dp) - v(xch.dn)
wrdata sumnet_vy.dat vxpin vypin sdiff ddiff
.endc
.end
