core_ac: core response from Vx through the bench bridge, Vy at 200 mV DC, loaded by the filter
.include bridge.spice
.include ../circuits/channel.spice
.param vydc=0.2 vxac=1

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save xch.op xch.on
ac dec 40 1k 1g
let gain = abs(v(xch.op) - v(xch.on))
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat gain
.endc
.end
