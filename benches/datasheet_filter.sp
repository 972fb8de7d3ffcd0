datasheet_filter: filter response driven by the core, Vx through the bench bridge, Vy at 200 mV DC
.include bridge.spice
.include ../circuits/channel.spice
.param vydc=0.2 vxac=1

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

.control
save xch.op xch.on outp outn
ac dec 20 10 10meg

* filter alone, its output over the core's output that drives it
let core = v(xch.op) - v(xch.on)
let channel = v(outp) - v(outn)
let filter = channel / core
let filter_db = db(filter)
let filter_deg = 180 / pi * cph(filter)
let channel_db = db(channel)
let filter_dc_db = filter_db[0]
echo "filter_dc_db = $&filter_dc_db"
set wr_singlescale
set wr_vecnames
wrdata datasheet_filter.dat filter_db filter_deg channel_db
.endc
.end
