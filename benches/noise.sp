noise: output noise of the channel with Vy at 200 mV DC, an estimate of what the lock-in mixes down
.include bridge.spice
.include ../circuits/channel.spice
.param vydc=0.2 vxac=1

vdd vdd 0 {vdd}
ibias vdd ibias dc 1u
xch xp xn yp yn outp outn ibias vdd vdd 0 channel

* RES_XHIGH_PO BODY NOISE
* The kit writes the res_xhigh_po body as a voltage-dependent resistor, which ngspice turns into a
* silent behavioural source. Each body gets back its thermal noise from an open resistor of the
* body's value, whose voltage drives a current of 1/R across the body. This adds no DC current
* and no load.
.param xhigh_sheet={sw_sky130_fd_pr__res_xhigh_po_rs}
.param xhigh_width={1 - 0.056 + 2*sw_polycd}
.param r_degeneration={xhigh_sheet*(1274*filter_res_scale - 0.0592)/xhigh_width}
.param r_damping={xhigh_sheet*(3116*filter_res_scale - 0.0592)/xhigh_width}
.param r_mid={xhigh_sheet*(340*filter_res_scale - 0.0592)/xhigh_width}
.param r_cm={xhigh_sheet*(142*filter_res_scale - 0.0592)/xhigh_width}
.param r_casc={xhigh_sheet*(520*filter_res_scale - 0.0592)/xhigh_width}
.param r_sense={xhigh_sheet*(5 - 0.0592)/xhigh_width}

rnoise_gm1 noise_gm1 0 {r_degeneration}
gnoise_gm1 xch.xfilt.xgm1.xdegeneration.t1 xch.xfilt.xgm1.xdegeneration.t2 noise_gm1 0 {1/r_degeneration}
rnoise_gm2 noise_gm2 0 {r_degeneration}
gnoise_gm2 xch.xfilt.xgm2.xdegeneration.t1 xch.xfilt.xgm2.xdegeneration.t2 noise_gm2 0 {1/r_degeneration}
rnoise_gm3 noise_gm3 0 {r_degeneration}
gnoise_gm3 xch.xfilt.xgm3.xdegeneration.t1 xch.xfilt.xgm3.xdegeneration.t2 noise_gm3 0 {1/r_degeneration}
rnoise_damping noise_damping 0 {r_damping}
gnoise_damping xch.xfilt.xdamping.t1 xch.xfilt.xdamping.t2 noise_damping 0 {1/r_damping}
rnoise_mid noise_mid 0 {r_mid}
gnoise_mid xch.xfilt.xres_mid.t1 xch.xfilt.xres_mid.t2 noise_mid 0 {1/r_mid}
rnoise_cm noise_cm 0 {r_cm}
gnoise_cm xch.xfilt.xres_cm.t1 xch.xfilt.xres_cm.t2 noise_cm 0 {1/r_cm}
rnoise_casc noise_casc 0 {r_casc}
gnoise_casc xch.xfilt.xres_casc.t1 xch.xfilt.xres_casc.t2 noise_casc 0 {1/r_casc}
rnoise_sense1p noise_sense1p 0 {r_sense}
gnoise_sense1p xch.xfilt.xsense1p.t1 xch.xfilt.xsense1p.t2 noise_sense1p 0 {1/r_sense}
rnoise_sense1n noise_sense1n 0 {r_sense}
gnoise_sense1n xch.xfilt.xsense1n.t1 xch.xfilt.xsense1n.t2 noise_sense1n 0 {1/r_sense}
rnoise_sense2p noise_sense2p 0 {r_sense}
gnoise_sense2p xch.xfilt.xsense2p.t1 xch.xfilt.xsense2p.t2 noise_sense2p 0 {1/r_sense}
rnoise_sense2n noise_sense2n 0 {r_sense}
gnoise_sense2n xch.xfilt.xsense2n.t1 xch.xfilt.xsense2n.t2 noise_sense2n 0 {1/r_sense}

.control
* KLU gives wrong .noise results, so this run uses the Sparse solver.
option sparse

* res_xhigh_po can settle on a false operating point, so the common modes are printed
op
let core_cm = (v(xch.op) + v(xch.on)) / 2
let output_cm = (v(outp) + v(outn)) / 2
echo "core_cm = $&core_cm"
echo "output_cm = $&output_cm"

* One point a summary keeps every device's own spectrum, and its flicker part, in noise1.
* tools/figures.py groups them, so every device of the channel is written out.
noise v(outp, outn) vx dec 20 1 100k 1
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise inoise
wrdata noise_devices.dat all
.endc
.end
