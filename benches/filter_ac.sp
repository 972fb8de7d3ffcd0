filter_ac: filter alone, differential AC at the core's output common mode, 1 pF loads
.include ../circuits/filter.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibf ibf 0 dc 0.47u
vinp inp 0 dc 0.25 ac 0.5
vinn inn 0 dc 0.25 ac 0.5 180
xdut inp inn outp outn ibf en enb vdd 0 filter
cloadp outp 0 1p
cloadn outn 0 1p

.control
save inp inn outp outn
op
ac dec 50 10 1meg
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(response)
let phase_deg = 180 / pi * cph(response)
set wr_singlescale
set wr_vecnames
wrdata filter_ac.dat gain_db phase_deg
.endc
.end
