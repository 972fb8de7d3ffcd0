cmfb_loop: loop gain of both filter CMFB loops, broken in common mode at their sense resistors
.include ../circuits/filter.spice

vdd vdd 0 {vdd}
vcm cm 0 0.25

* FILTER UNDER TEST
ibf1 ibf1 0 dc 0.475u
x1 cm cm out1p out1n ibf1 vdd 0 vdd 0 filter ; en high, enb low
cload1p out1p 0 1p
cload1n out1n 0 1p

* LOOP INJECTION
* Each loop is opened at the 10k sense resistors from its wires to the CMFB gates, both wires
* at once, with the other loop left closed. A current pair across a resistor is a voltage source
* in series with it, and a current into the gate side is the current injection, so the loops
* need no cut in the filter. The source lies between the resistor and the gate, so the voltage
* returned to it is the gate's less the resistor's drop of 1 A. Reading the wire instead would put
* the resistor on opposite sides of the break in the two ratios, and above 1 MHz the capacitive
* divider would then read as a false loop gain of up to 0.5.
ivoltage1p x1.midp x1.sense1p dc 0 ac 0
ivoltage1n x1.midn x1.sense1n dc 0 ac 0
icurrent1p 0 x1.sense1p dc 0 ac 0
icurrent1n 0 x1.sense1n dc 0 ac 0
ivoltage2p out1p x1.sense2p dc 0 ac 0
ivoltage2n out1n x1.sense2n dc 0 ac 0
icurrent2p 0 x1.sense2p dc 0 ac 0
icurrent2n 0 x1.sense2n dc 0 ac 0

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
xservo1 x1.midp x1.midn x1.vcmf_mid x1.control1 servo
xservo2 out1p out1n x1.vcmf x1.control2 servo

* CLOSED FILTER
* The filter without servos, whose common modes show how far the servos move the operating point.
ibf0 ibf0 0 dc 0.475u
x0 cm cm out0p out0n ibf0 vdd 0 vdd 0 filter ; en high, enb low
cload0p out0p 0 1p
cload0n out0n 0 1p

.control
op
let cm_filter = (v(out0p) + v(out0n)) / 2
let cm_servo = (v(out1p) + v(out1n)) / 2
let cm_mid_filter = (v(x0.midp) + v(x0.midn)) / 2
let cm_mid_servo = (v(x1.midp) + v(x1.midn)) / 2
echo "cm_filter = $&cm_filter"
echo "cm_servo = $&cm_servo"
echo "cm_mid_filter = $&cm_mid_filter"
echo "cm_mid_servo = $&cm_mid_servo"

save x1.midp x1.midn x1.sense1p x1.sense1n out1p out1n x1.sense2p x1.sense2n
set wr_singlescale
set wr_vecnames

* FIRST INTEGRATOR LOOP
* returned common mode over injected common mode, sign set for negative feedback
alter ivoltage1p ac = 1
alter ivoltage1n ac = 1
ac dec 20 1 1e9
let gate = (v(x1.sense1p) + v(x1.sense1n)) / 2
let route = real(gate[0] - (v(x1.midp)[0] + v(x1.midn)[0]) / 2)
let tv = (route - gate) / gate
alter ivoltage1p ac = 0
alter ivoltage1n ac = 0
alter icurrent1p ac = 1
alter icurrent1n ac = 1
ac dec 20 1 1e9
let wire = (v(x1.midp) + v(x1.midn) - v(x1.sense1p) - v(x1.sense1n)) / 2 / ac1.route
let ti = -wire / (1 + wire)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata cmfb_loop1.dat tv_re tv_im ti_re ti_im
alter icurrent1p ac = 0
alter icurrent1n ac = 0

* SECOND INTEGRATOR LOOP
alter ivoltage2p ac = 1
alter ivoltage2n ac = 1
ac dec 20 1 1e9
let gate = (v(x1.sense2p) + v(x1.sense2n)) / 2
let route = real(gate[0] - (v(out1p)[0] + v(out1n)[0]) / 2)
let tv = (route - gate) / gate
alter ivoltage2p ac = 0
alter ivoltage2n ac = 0
alter icurrent2p ac = 1
alter icurrent2n ac = 1
ac dec 20 1 1e9
let wire = (v(out1p) + v(out1n) - v(x1.sense2p) - v(x1.sense2n)) / 2 / ac3.route
let ti = -wire / (1 + wire)
let tv_re = real(ac3.tv)
let tv_im = imag(ac3.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata cmfb_loop2.dat tv_re tv_im ti_re ti_im
.endc
.end
