* RESISTOR TEMPERATURE SCALE
* ngspice drops the temperature coefficient of res_xhigh_po, so runs outside CI scale
* every length here by 1 + tc (T - 27) through a corner parameter. It stays 1 in CI.
.param filter_res_scale=1

* TRANSCONDUCTOR
* Current into outp rises with inp - inn. G = 1/(R + 2/gm), about 0.3 uS.
.subckt transconductor inp inn outp outn bias vdd vss
xtail_p source_p bias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; weak inversion, 576 um2 for flicker noise, small enough to charge within the start-up window
xtail_n source_n bias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinput_p outn inp source_p source_p sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; weak inversion, Vsg near 0.9 V at ss, -20 C, and narrow enough that its overlap capacitance leaves the core bandwidth alone
xinput_n outp inn source_n source_n sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xdegeneration source_p source_n vss sky130_fd_pr__res_xhigh_po w=1 l={1274*filter_res_scale} ; 2.7 MOhm, the input pair adds 2/gm
.ends transconductor

* COMMON-MODE FEEDBACK AMPLIFIER
* Two pairs compare each sensed wire with the reference. The reference sides feed the
* control diode, so a rising common mode raises the sink current.
.subckt cmfb sensep sensen reference control bias vdd vss
xtail_a tail_a bias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; half a tail unit
xtail_b tail_b bias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsense_a spill sensep tail_a tail_a sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, high-impedance sense
xref_a control reference tail_a tail_a sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsense_b spill sensen tail_b tail_b sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref_b control reference tail_b tail_b sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdiode_control control control vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; the trims copy it, 288 um2 against their flicker noise, its pole still above the loop's crossover
xdiode_spill spill spill vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; keeps the pairs balanced
.ends cmfb

* FILTER
* A biquad of two integrators. G1 = G2 = G3 = G and G4 = G/2, so Q = 0.707 needs C2 = C1/8 and
* the DC gain is G1/G2. It is drawn flat, so every net that a bench reads is at this level.
.subckt filter inp inn outp outn ibf en enb vdd vss

* BIAS
xdiode ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=12 ad=41.76 as=41.76 pd=288.58 ps=288.58 ; three tail units, 0.475 uA
xcopy_cm vcmf_mid ibf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; one tail unit
xres_mid vcmf_mid vcmf vss sky130_fd_pr__res_xhigh_po w=1 l={340*filter_res_scale} ; middle nodes 120 mV higher, so the stacked sinks keep 50 mV at low resistors and the largest core output swing
xres_cm vcmf vcmf_low vss sky130_fd_pr__res_xhigh_po w=1 l={142*filter_res_scale} ; a fifth of vcmf, 0.25 V at one tail current
xres_cm_high vcmf_low vss vss sky130_fd_pr__res_high_po w=0.35 l=1205 ; 1.13 MOhm, rises with temperature where res_xhigh_po falls, so the output sinks keep room when hot
xcopy_sink ncasc ibf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; one tail unit
xres_casc ncasc nbias vss sky130_fd_pr__res_xhigh_po w=1 l={520*filter_res_scale} ; splits the middle node's room about evenly between the lower sinks and their cascodes
xcasc_ref nbias ncasc xref vss sky130_fd_pr__nfet_01v8 w=25.6 l=8 ad=7.42 as=7.42 pd=51.78 ps=51.78 ; reference copy of a cascoded sink
xsink_ref xref nbias vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=12 ad=11.14 as=11.14 pd=77.38 ps=77.38

* FIRST INTEGRATOR
xgm1 inp inn midp midn ibf vdd vss transconductor
xgm2 outn outp midp midn ibf vdd vss transconductor
xsink1p low1p nbias vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=12 ad=16.70 as=16.70 pd=115.78 ps=115.78 ; 1.5 units, 691 um2 against their flicker noise, the largest of the filter
xsink1n low1n nbias vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=12 ad=16.70 as=16.70 pd=115.78 ps=115.78
xcasc1p midp ncasc low1p vss sky130_fd_pr__nfet_01v8 w=38.4 l=8 ad=11.14 as=11.14 pd=77.38 ps=77.38 ; a bare sink's output conductance would cut the DC gain by 6 %
xcasc1n midn ncasc low1n vss sky130_fd_pr__nfet_01v8 w=38.4 l=8 ad=11.14 as=11.14 pd=77.38 ps=77.38
xcmfb1 sense1p sense1n vcmf_mid control1 ibf vdd vss cmfb
xsense1p midp sense1p vss sky130_fd_pr__res_xhigh_po w=1 l=5 ; 10k in the sense path, where the loop bench breaks the CMFB loop
xsense1n midn sense1n vss sky130_fd_pr__res_xhigh_po w=1 l=5
xtrim1p lowtrim1p control1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; last half unit, a copy of the control diode
xtrim1n lowtrim1n control1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcasctrim1p midp ncasc lowtrim1p vss sky130_fd_pr__nfet_01v8 w=12.8 l=8 ad=3.71 as=3.71 pd=26.18 ps=26.18 ; same density as the sink cascodes
xcasctrim1n midn ncasc lowtrim1n vss sky130_fd_pr__nfet_01v8 w=12.8 l=8 ad=3.71 as=3.71 pd=26.18 ps=26.18
xcap1a midp midn sky130_fd_pr__cap_mim_m3_1 w=53.5 l=107 ; half of 27 pF differential with the grounded pair, plates crossed with xcap1b so that midp and midn carry equal bottom-plate parasitics
xcap1b midn midp sky130_fd_pr__cap_mim_m3_1 w=53.5 l=107
xcap1p midp vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; grounded part sets the CMFB crossover
xcap1n midn vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* SECOND INTEGRATOR
* The damping transconductor G4 is a resistor across the outputs, which carries no common-mode current.
xgm3 midp midn outp outn ibf vdd vss transconductor
xdamping outp outn vss sky130_fd_pr__res_xhigh_po w=1 l={3116*filter_res_scale} ; 2/G, so the middle nodes swing half the output
xsink2p outp nbias vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=12 ad=5.57 as=5.57 pd=38.98 ps=38.98 ; half unit, a mismatch here only moves the middle nodes
xsink2n outn nbias vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=12 ad=5.57 as=5.57 pd=38.98 ps=38.98
xcmfb2 sense2p sense2n vcmf control2 ibf vdd vss cmfb
xsense2p outp sense2p vss sky130_fd_pr__res_xhigh_po w=1 l=5
xsense2n outn sense2n vss sky130_fd_pr__res_xhigh_po w=1 l=5
xtrim2p outp control2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtrim2n outn control2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcap2p outp vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54 ; 3.4 pF differential with the 1 pF loads, grounded for the CMFB
xcap2n outn vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* POWER-DOWN
xpark ibf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; every PMOS copy off
xclamp_p outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; outputs held at vss
xclamp_n outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends filter
