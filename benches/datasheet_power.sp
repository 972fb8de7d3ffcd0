datasheet_power: supply current of each block, in-phase 200 mV 100 kHz sines
.include bridge.spice
.param vxamp=0.2 vyamp=0.2

* SUPPLIES
* one source a block, each at vdd; the bias block draws nothing from vdd
vdd_core vdd_core 0 {vdd}
vdd_filter vdd_filter 0 {vdd}
vdd_reference vdd_reference 0 {vdd}
ibias vdd_reference ibias dc 1u

* CHANNEL BY BLOCK
* The channel's wire loads carry no DC current and are left out.
xsum xp xn yp yn sp sn dp dn 0 sumnet
xcore sp sn dp dn op on ibc enb vdd_core 0 mult_core
xfilt op on outp outn ibf vdd_reference enb vdd_filter 0 filter
xbias ibias ibc ibf vdd_reference enb vdd_reference 0 bias

.control
save vdd_core vdd_core#branch vdd_filter#branch vdd_reference#branch
tran 20n 200u

* last 10 periods of the ripple
meas tran core_a avg vdd_core#branch from=150u to=200u
meas tran filter_a avg vdd_filter#branch from=150u to=200u
meas tran reference_a avg vdd_reference#branch from=150u to=200u
let supply = v(vdd_core)[0]
let core_uw = -core_a * supply * 1e6
let filter_uw = -filter_a * supply * 1e6
let reference_uw = -reference_a * supply * 1e6
let total_uw = core_uw + filter_uw + reference_uw
echo "power_core_uw = $&core_uw"
echo "power_filter_uw = $&filter_uw"
echo "power_reference_uw = $&reference_uw"
echo "power_total_uw = $&total_uw"
.endc
.end
