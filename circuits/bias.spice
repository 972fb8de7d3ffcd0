.subckt bias ibias ibc ibf en enb vdd vss

* ENABLE
* long devices, so the inverter leaks nothing that counts in power-down
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE SWITCH
* A transmission gate, because the reference diode sits near 0.9 V, where an NMOS alone is
* barely on at ss, 1.62 V, -20 C. Open, it leaves the pin to its source.
xsw_n ibias en ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_p ibias enb ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_ref ref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies off in power-down

* REFERENCE
* Long devices, WL 80 um2, so the copies match to about 0.3 %. Each is drawn as two 2/20 fingers,
* interdigitated with the copies, which LVS merges into one 4/20 instance.
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE, 1 uA
xmcore ibc ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_core ibc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the core's PMOS units off in power-down

* FILTER, ABOUT 0.47 uA
* Two reference units in series give 0.46 to 0.48 of the reference over the corners, not one half,
* because the upper unit's source sits above the substrate. The filter's tail units are sized for it.
xmfilt_a ibf ref filt_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfilt_b filt_mid ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
