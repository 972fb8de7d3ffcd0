offset: whole channel at zero input
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save outp outn
op
let vout = v(outp) - v(outn)
set wr_vecnames
wrdata offset.dat vout
.endc
.end
