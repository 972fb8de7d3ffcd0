demod: whole channel, in-phase 200 mV 100 kHz sines
.include bridge.spice
.include ../circuits/channel.spice
.param vxamp=0.2 vyamp=0.2

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save outp outn vdd vdd#branch
tran 20n 500u

* uniform record for the post script
linearize outp outn vdd vdd#branch
let vout = v(outp) - v(outn)
let ivdd = -i(vdd)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata demod.dat vout ivdd vdd
.endc
.end
