mirror_loop: loop gain of the level-shifted mirror loop in each core half
.include bridge.spice
.include ../circuits/sumnet.spice
.include ../circuits/mult_core.spice
.include ../circuits/filter.spice
.include ../circuits/bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xsum xp xn yp yn sp sn dp dn 0 sumnet
xbias ibias ibc ibf vdd 0 bias
xfilt op on outp outn ibf vdd 0 filter

* CORE, AS IN MULT_CORE
* Each half's loop is opened at its follower gate. The follower's gate
* capacitance leaves node x with the break, which is a few fF against the
* 0.3 pF compensation.
xcbias ibc nbias vctl vdd 0 core_bias
xhalfa sp sn s xa xfa op rep ibc nbias vdd 0 core_half
xhalfb dp dn s xb xfb on rep ibc nbias vdd 0 core_half
xvcra s vctl 0 core_vcr
xvcrb s vctl 0 core_vcr
xload op on rep ibc 0 vdd core_load
cw_s s 0 20f
cw_rep rep 0 10f
cw_xa xa 0 5f
cw_xb xb 0 5f
cw_op op 0 15f
cw_on on 0 15f

* LOOP BREAKS
* closed at DC, open at every frequency of the run
lbreaka xa xfa 1g
lbreakb xb xfb 1g
cinjecta xfa injecta 1
cinjectb xfb injectb 1
vinjecta injecta 0 dc 0 ac 1
vinjectb injectb 0 dc 0 ac 0

.control
save xa xfa xb xfb
set wr_singlescale
set wr_vecnames

ac dec 20 1k 10g
let lg = -v(xa) / v(xfa)
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata mirror_loop_a.dat lg_re lg_im

alter vinjecta ac = 0
alter vinjectb ac = 1
ac dec 20 1k 10g
let lg = -v(xb) / v(xfb)
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata mirror_loop_b.dat lg_re lg_im
.endc
.end
