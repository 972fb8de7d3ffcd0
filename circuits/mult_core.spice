* QUARTER-SQUARE MULTIPLIER CORE

* Both squarer pairs and both VCRs share node s, so the common term of the
* half currents is degenerated while their difference stays K Vx Vy / 2.

* TRIODE VCR
.subckt core_vcr s vctl vss
xmvcr s vctl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=12 ad=0.23 as=0.23 pd=2.18 ps=2.18 ; about 250k at s 0.47 V, 2 uA a half
.ends core_vcr

* ONE HALF
* level shifters, squarer pair, level-shifted mirror with its follower
.subckt core_half inp inn s x xf g gp gn out rep vbp vbn vdd vss

* level shift, 2.5 uA each, whose pole into the squarer gate sets most of the core bandwidth
* WL 64 um2 for the half-to-half gate shift, wide for a low Vsg at 1.62 V
* body on source keeps the gain near 1
xmlsp vss inp gp gp sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmlsn vss inn gn gn sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmlsp_src1 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; five 0.5 uA units
xmlsp_src2 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_src3 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_src4 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_src5 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_src1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_src2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_src3 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_src4 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_src5 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* squarer pair, sources on the shared node
* Vov about 0.14 V at 1 uA; WL 66 um2
xmsqp x gp s vss sky130_fd_pr__nfet_01v8 w=5.5 l=12 ad=1.6 as=1.6 pd=11.58 ps=11.58
xmsqn x gn s vss sky130_fd_pr__nfet_01v8 w=5.5 l=12 ad=1.6 as=1.6 pd=11.58 ps=11.58

* level-shifted mirror
* The follower lifts x by its Vgs above the mirror gate, so the squarer
* drains stay in saturation at 1.62 V.
xmmin x g vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=5.5 ad=1.6 as=1.6 pd=11.58 ps=11.58 ; unit WL 30 um2, small enough to keep the follower pole above the loop crossover, W/L 1 keeps the gate off the follower sinks' floor
xmfol vdd xf g vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion for gm, the second pole of the loop
xmfol_snk1 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four 0.5 uA units
xmfol_snk2 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol_snk3 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol_snk4 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcomp x ncomp vss sky130_fd_pr__res_high_po w=0.35 l=108 ; zero near the follower pole
xccomp ncomp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; dominant pole of the mirror loop

* mirror outputs, m = 2
xmmout1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=5.5 ad=1.6 as=1.6 pd=11.58 ps=11.58
xmmout2 out g vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=5.5 ad=1.6 as=1.6 pd=11.58 ps=11.58
xmmrep rep g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=11 ad=0.8 as=0.8 pd=6.08 ps=6.08 ; quarter unit to the cm replica
.ends core_half

* BIAS
* every core current is a copy of ibc in 0.5 uA PMOS units
.subckt core_bias ibc nbias vctl vdd vss
xmbin1 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbin2 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn_src nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NMOS unit reference

* vctl, weak-inversion diode plus a resistor drop
xmctl_src vctl ibc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrctl vctl nctl vss sky130_fd_pr__res_high_po w=0.35 l=1200 ; about 1.1M
xmctl nctl nctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends core_bias

* TRIODE LOAD PAIR AND CM REPLICA
.subckt core_load op on rep ibc vss vdd
xmtp op vgt vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=9 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; R_T about 80k at Vov - Vds 0.45 V
xmtn on vgt vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=9 ad=0.32 as=0.32 pd=2.78 ps=2.78

* The replica drain sits at the output CM, and vgt = vcm + Vgs(weak inversion) + Iref Rb,
* so the loads' Vov - Vds is set by Iref Rb.
* two devices in series make 3/8 of a load, for I_h/2 + Iref
xmtrep_a rep vgt rep_mid vss sky130_fd_pr__nfet_01v8 w=1.1 l=12 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmtrep_b rep_mid vgt vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=12 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmgt_src vgt ibc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; Iref 0.5 uA
xrb vgt ngt vss sky130_fd_pr__res_high_po w=0.35 l=960 ; about 890k
xmgt ngt ngt rep vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_vgt vgt vss 10f
.ends core_load

* CORE
.subckt mult_core sp sn dp dn op on ibc vdd vss
xbias ibc nbias vctl vdd vss core_bias
xhalfa sp sn s xa xfa ga gpa gna op rep ibc nbias vdd vss core_half
xhalfb dp dn s xb xfb gb gpb gnb on rep ibc nbias vdd vss core_half
xvcra s vctl vss core_vcr
xvcrb s vctl vss core_vcr
xload op on rep ibc vss vdd core_load

* WIRE LOADS
cw_s s vss 20f
cw_rep rep vss 10f
cw_xa xa vss 5f
cw_xb xb vss 5f

* The route from each squarer drain to its follower gate is kept as its own resistor, so the
* mirror loop bench can open the loop there.
rw_xa xa xfa 50
rw_xb xb xfb 50
.ends mult_core
