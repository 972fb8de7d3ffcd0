servo_loop: loop gain of the squarer bias servo
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

* LOOP INJECTION
* The loop runs from vctl through the VCRs to s and the replica squarer, back to vctl. It is opened
* at the route resistor from vctl to the VCR gates, with a current pair across the resistor as the
* voltage injection and a current into the gate side as the current injection.
ivoltage xch.xcore.vctl xch.xcore.vctl_gate dc 0 ac 0
icurrent 0 xch.xcore.vctl_gate dc 0 ac 0

.control
save xch.xcore.vctl xch.xcore.vctl_gate
set wr_singlescale
set wr_vecnames

alter ivoltage ac = 1
ac dec 20 100 10g
let tv = -v(xch.xcore.vctl) / v(xch.xcore.vctl_gate)
let route = real(v(xch.xcore.vctl_gate)[0] - v(xch.xcore.vctl)[0])
alter ivoltage ac = 0
alter icurrent ac = 1
ac dec 20 100 10g
let wire = (v(xch.xcore.vctl) - v(xch.xcore.vctl_gate)) / ac1.route
let ti = -wire / (1 + wire)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata servo_loop.dat tv_re tv_im ti_re ti_im
.endc
.end
