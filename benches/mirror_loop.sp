mirror_loop: loop gain of the level-shifted mirror loop in each core half
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

* LOOP INJECTION
* Each loop is opened at the route resistor from x to the follower gate, with the other half's
* loop left closed. A current pair across the resistor is a voltage source in series with it,
* and a current into the gate side is the current injection, so both halves of the double
* injection need no cut in mult_core.
ivoltagea xch.xcore.xa xch.xcore.xfa dc 0 ac 0
icurrenta 0 xch.xcore.xfa dc 0 ac 0
ivoltageb xch.xcore.xb xch.xcore.xfb dc 0 ac 0
icurrentb 0 xch.xcore.xfb dc 0 ac 0

.control
save xch.xcore.xa xch.xcore.xfa xch.xcore.xb xch.xcore.xfb
set wr_singlescale
set wr_vecnames

* HALF A
alter ivoltagea ac = 1
ac dec 20 1k 10g
let tv = -v(xch.xcore.xa) / v(xch.xcore.xfa)
let route = real(v(xch.xcore.xfa)[0] - v(xch.xcore.xa)[0])
alter ivoltagea ac = 0
alter icurrenta ac = 1
ac dec 20 1k 10g
let wire = (v(xch.xcore.xa) - v(xch.xcore.xfa)) / ac1.route
let ti = -wire / (1 + wire)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata mirror_loop_a.dat tv_re tv_im ti_re ti_im
alter icurrenta ac = 0

* HALF B
alter ivoltageb ac = 1
ac dec 20 1k 10g
let tv = -v(xch.xcore.xb) / v(xch.xcore.xfb)
let route = real(v(xch.xcore.xfb)[0] - v(xch.xcore.xb)[0])
alter ivoltageb ac = 0
alter icurrentb ac = 1
ac dec 20 1k 10g
let wire = (v(xch.xcore.xb) - v(xch.xcore.xfb)) / ac3.route
let ti = -wire / (1 + wire)
let tv_re = real(ac3.tv)
let tv_im = imag(ac3.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata mirror_loop_b.dat tv_re tv_im ti_re ti_im
.endc
.end
