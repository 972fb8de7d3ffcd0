cmfb_loop: loop gain of both filter CMFB loops, broken at the sense inputs
.include ../circuits/filter.spice

vdd vdd 0 {vdd}
vcm cm 0 0.25

* FIRST INTEGRATOR LOOP
ibf1 ibf1 0 dc 0.475u
x1 cm cm out1p out1n ibf1 vdd 0 mid1p mid1n forward1p forward1n out1p out1n biquad
cload1p out1p 0 1p
cload1n out1n 0 1p

* The inductors close the loop at DC, so the operating point is the closed-loop one.
lbreak1p mid1p forward1p 1t
lbreak1n mid1n forward1n 1t
cinject1p forward1p drive1 1
cinject1n forward1n drive1 1
vdrive1 drive1 0 dc 0 ac 1

* SECOND INTEGRATOR LOOP
ibf2 ibf2 0 dc 0.475u
x2 cm cm out2p out2n ibf2 vdd 0 mid2p mid2n mid2p mid2n forward2p forward2n biquad
cload2p out2p 0 1p
cload2n out2n 0 1p
lbreak2p out2p forward2p 1t
lbreak2n out2n forward2n 1t
cinject2p forward2p drive2 1
cinject2n forward2n drive2 1
vdrive2 drive2 0 dc 0 ac 1

* DC SERVOS
* Each servo holds one section's common mode at its reference through its control diode, only below
* 1e-13 Hz. A loop of the wrong sign then sits on its balanced point and is measured, rather
* than latching to a rail where its gain is gone. The servo's sign is set by the sinks, not
* by the CMFB sense, so it is the same for both signs of the loop.
.subckt servo wirep wiren reference control
eerror error 0 vol='(v(wirep) + v(wiren)) / 2 - v(reference)'
rfilter error slow 1t
cfilter slow 0 1
gservo 0 control slow 0 1m
.ends servo
xservo1a mid1p mid1n x1.vcmf_mid x1.control1 servo
xservo1b out1p out1n x1.vcmf x1.control2 servo
xservo2a mid2p mid2n x2.vcmf_mid x2.control1 servo
xservo2b out2p out2n x2.vcmf x2.control2 servo

* CLOSED FILTER
* The filter itself, to compare its output common mode with the broken loops.
ibf0 ibf0 0 dc 0.475u
x0 cm cm out0p out0n ibf0 vdd enb0 vdd 0 filter
venb0 enb0 0 0
cload0p out0p 0 1p
cload0n out0n 0 1p

.control
op
let cm_filter = (v(out0p) + v(out0n)) / 2
let cm_loop1 = (v(out1p) + v(out1n)) / 2
let cm_loop2 = (v(out2p) + v(out2n)) / 2
echo "cm_filter = $&cm_filter"
echo "cm_loop1 = $&cm_loop1"
echo "cm_loop2 = $&cm_loop2"

save mid1p mid1n forward1p forward1n out2p out2n forward2p forward2n
ac dec 20 1 1e9
set wr_singlescale
set wr_vecnames

* returned common mode over injected common mode, sign set for negative feedback
let lg = -(v(mid1p) + v(mid1n)) / (v(forward1p) + v(forward1n))
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata cmfb_loop1.dat lg_re lg_im

let lg = -(v(out2p) + v(out2n)) / (v(forward2p) + v(forward2n))
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata cmfb_loop2.dat lg_re lg_im
.endc
.end
