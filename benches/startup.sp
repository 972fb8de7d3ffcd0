startup: 10 us supply ramp, inputs at Vicm, ibias arriving 20 us after the ramp
.include bridge.spice
.include ../circuits/channel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias dc 0 pwl(0 0 30u 0 31u 1u)
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
* Inside mult_core only the nets of its top level are read, which keep their names in an extraction.
save @m.xch.xbias.xmcore.msky130_fd_pr__nfet_01v8[id] @m.xch.xbias.xmfilt_b.msky130_fd_pr__nfet_01v8[id]
save @m.xch.xfilt.xbiquad.xgm1.xtail_p.msky130_fd_pr__pfet_01v8[id]
save xch.xcore.gpa xch.xcore.gna xch.xcore.gpb xch.xcore.gnb xch.xcore.ga xch.xcore.gb
save xch.xcore.xa xch.xcore.xb xch.xcore.s xch.xcore.vctl xch.xcore.gcm xch.op xch.on outp outn
save xch.xfilt.midp xch.xfilt.midn xch.xfilt.xbiquad.vcmf xch.xfilt.xbiquad.vcmf_mid
* A run that never settles reads the record's length, so the record outlasts the 300 us limit.
tran 100n 500u
linearize

* bias branch currents in uA
let i_core = @m.xch.xbias.xmcore.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_filter = @m.xch.xbias.xmfilt_b.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_filter_tail = @m.xch.xfilt.xbiquad.xgm1.xtail_p.msky130_fd_pr__pfet_01v8[id] * 1e6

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
let mid_cm_error = (v(xch.xfilt.midp) + v(xch.xfilt.midn)) / 2 - v(xch.xfilt.xbiquad.vcmf_mid)
let out_cm_error = (v(outp) + v(outn)) / 2 - v(xch.xfilt.xbiquad.vcmf)

set wr_singlescale
set wr_vecnames
wrdata startup.dat i_core i_filter i_filter_tail gp_a gn_a gp_b gn_b g_a g_b x_a x_b s vctl gcm core_cm mid_cm_error out_cm_error
.endc
.end
