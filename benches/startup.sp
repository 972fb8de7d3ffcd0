startup: 10 us supply ramp, inputs at Vicm, ibias arriving 20 us after the ramp
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias dc 0 pwl(0 0 30u 0 31u 1u)
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
* Inside mult_core, bias and filter only nets labelled in their top cells are read, since an extraction
* renumbers devices and keeps no other net.
save xch.xbias.ref xch.ibc xch.ibf
save xch.xcore.gpa xch.xcore.gna xch.xcore.gpb xch.xcore.gnb xch.xcore.ga xch.xcore.gb
save xch.xcore.xa xch.xcore.xb xch.xcore.s xch.xcore.vctl xch.xcore.gcm xch.op xch.on outp outn
save xch.xfilt.midp xch.xfilt.midn xch.xfilt.vcmf xch.xfilt.vcmf_mid
* A run that never settles reads the record's length, so the record outlasts the 300 us limit.
tran 100n 500u
linearize

* bias lines
* the reference diode, and the PMOS unit lines of the core and the filter
let ref = v(xch.xbias.ref)
let ibc = v(xch.ibc)
let ibf = v(xch.ibf)

* core nets
* squarer gates follow the level-shifter current, mirror gates the follower current
let gp_a = v(xch.xcore.gpa)
let gn_a = v(xch.xcore.gna)
let gp_b = v(xch.xcore.gpb)
let gn_b = v(xch.xcore.gnb)
let g_a = v(xch.xcore.ga)
let g_b = v(xch.xcore.gb)
let x_a = v(xch.xcore.xa)
let x_b = v(xch.xcore.xb)
let s = v(xch.xcore.s)
let vctl = v(xch.xcore.vctl)
let gcm = v(xch.xcore.gcm)
let core_cm = (v(xch.op) + v(xch.on)) / 2

* filter common mode against its reference
let mid_cm_error = (v(xch.xfilt.midp) + v(xch.xfilt.midn)) / 2 - v(xch.xfilt.vcmf_mid)
let out_cm_error = (v(outp) + v(outn)) / 2 - v(xch.xfilt.vcmf)

set wr_singlescale
set wr_vecnames
wrdata startup.dat ref ibc ibf gp_a gn_a gp_b gn_b g_a g_b x_a x_b s vctl gcm core_cm mid_cm_error out_cm_error
.endc
.end
