core_thd: core output THD, Vx 400 mVpp at 100 kHz, Vy 200 mV DC
.include bridge.spice
.include ../circuits/channel.spice
.param vxamp=0.2 vydc=0.2

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save xch.op xch.on
* the first 20 us let the core settle, the last 5 periods are kept
tran 5n 70u 20u
linearize xch.op xch.on
let vout = v(xch.op) - v(xch.on)
set wr_singlescale
set wr_vecnames
wrdata core_thd.dat vout
.endc
.end
