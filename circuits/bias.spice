.subckt bias ibias ibc ibf vdd vss

* REFERENCE
* long device, WL 80 um2, so the copies match to about 0.3 %
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE, 1 uA
xmcore ibc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FILTER, 0.5 uA
* two reference units in series give half the current
xmfilt_a ibf ibias filt_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfilt_b filt_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_ibias ibias vss 20f
cw_ibc ibc vss 30f
cw_ibf ibf vss 30f
.ends bias
