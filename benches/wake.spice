.include bridge.spice
.include ../circuits/channel.spice
.param ten=1m tedge=100n

* WAKE-UP FROM POWER-DOWN
* The channel powers up with en low and stays in power-down for 1 ms, so its floating nodes
* drift towards their power-down levels before en rises.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
xch xp xn yp yn outp outn ibias en vdd 0 channel

* IBIAS SOURCE
* A PMOS mirror on its own supply, so that with en low the pin rises to that supply and not
* to the volts that an ideal source would drive it to. The deck that includes this file gives
* the mirror's reference current, ireference into mirror_gate.
vdd_bias vdd_bias 0 {vdd}
xmirror_in mirror_gate mirror_gate vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror_gate vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* Inside mult_core, bias and filter only nets labelled in their top cells are read, since an extraction
* renumbers devices and keeps no other net.
save xch.xbias.ref xch.ibc xch.ibf
save xch.xcore.gpa xch.xcore.gna xch.xcore.gpb xch.xcore.gnb xch.xcore.ga xch.xcore.gb
save xch.xcore.xa xch.xcore.xb xch.xcore.s xch.xcore.vctl xch.xcore.gcm xch.op xch.on outp outn
save xch.xfilt.midp xch.xfilt.midn xch.xfilt.vcmf xch.xfilt.vcmf_mid
* The record starts 10 us before en rises and runs 500 us after it, so a wake-up that never
* settles reads 500 us.
tran 100n 1.5m 0.99m 1u
linearize

* bias lines
let ref = v(xch.xbias.ref)
let ibc = v(xch.ibc)
let ibf = v(xch.ibf)

* core nets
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
