quad: output with in-phase, quadrature and zero input
.include bridge.spice
.include ../circuits/channel.spice
.param vxamp=0.2 vyamp=0.2

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save outp outn
set wr_singlescale
set wr_vecnames

* in phase
tran 20n 500u
linearize outp outn
let vout = v(outp) - v(outn)
wrdata quad_i.dat vout

* quadrature reference
alterparam yphase=90
reset
tran 20n 500u
linearize outp outn
let vout = v(outp) - v(outn)
wrdata quad_q.dat vout

* zero input
alterparam yphase=0
alterparam vxamp=0
reset
tran 20n 500u
linearize outp outn
let vout = v(outp) - v(outn)
wrdata quad_0.dat vout
.endc
.end
