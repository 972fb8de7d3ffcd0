* QUARTER-SQUARE MULTIPLIER CORE

* Devices are written finger by finger as they are drawn, since the models bin on finger width.

* Both squarer pairs and both VCRs share node s. The difference of the half currents stays
* K Vx Vy / 2 whatever s does, and the servo in core_bias holds the squarers' Vov through s.

* LINEARISED TRIODE VCR
* One gate sits at vctl and the other rides vfs, which follows s, so the Vds^2 term of
* the follower device cancels most of that of the control device.
.subckt core_vcr s vctl vfs vss
xmvcr s vctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; control device, wide enough that vctl keeps its source in saturation at ss, 1.62 V, 85 C
xmvcr_f s vfs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate follows s, long enough that the control device keeps a quarter of the current at ff, -20 C
.ends core_vcr

* ONE HALF
* level shifters, squarer pair, level-shifted mirror with its follower
.subckt core_half inp inn s x xf g gp gn out rep vbp vbn vdd vss

* level shift, 2 uA each, whose pole into the squarer gate sets most of the core bandwidth
* WL 64 um2 for the half-to-half gate shift, wide for a low Vsg at 1.62 V
* body on source keeps the gain near 1
xmlsp_1 vss inp gp gp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_2 vss inp gp gp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_3 vss inp gp gp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_4 vss inp gp gp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_1 vss inn gn gn sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_2 vss inn gn gn sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_3 vss inn gn gn sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsn_4 vss inn gn gn sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlsp_src1_1 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four 0.5 uA units
xmlsp_src1_2 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src2_1 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src2_2 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src3_1 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src3_2 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src4_1 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsp_src4_2 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src1_1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src1_2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src2_1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src2_2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src3_1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src3_2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src4_1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsn_src4_2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* squarer pair, sources on the shared node
* WL 33 um2, about 0.9 uA each at rest
xmsqp_1 x gp s vss sky130_fd_pr__nfet_01v8 w=1.95 l=8.5 ad=0.57 as=0.57 pd=4.48 ps=4.48
xmsqp_2 x gp s vss sky130_fd_pr__nfet_01v8 w=1.95 l=8.5 ad=0.57 as=0.57 pd=4.48 ps=4.48
xmsqn_1 x gn s vss sky130_fd_pr__nfet_01v8 w=1.95 l=8.5 ad=0.57 as=0.57 pd=4.48 ps=4.48
xmsqn_2 x gn s vss sky130_fd_pr__nfet_01v8 w=1.95 l=8.5 ad=0.57 as=0.57 pd=4.48 ps=4.48

* level-shifted mirror
* The follower lifts x by its Vgs above the mirror gate, so the squarer
* drains stay in saturation at 1.62 V.
xmmin_1 x g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08 ; unit WL 30 um2, small enough to keep the follower pole above the loop crossover, W/L 1 keeps the gate off the follower sinks' floor
xmmin_2 x g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
xmfol_1 vdd xf g vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion for gm, the second pole of the loop
xmfol_2 vdd xf g vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol_snk1 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four 0.5 uA units
xmfol_snk2 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol_snk3 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol_snk4 g vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcomp x ncomp vss sky130_fd_pr__res_high_po w=0.35 l=110 ; zero near the follower pole, between the low and high resistor corners
xccomp ncomp vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 ; dominant pole of the mirror loop, with about 10f of plate wiring

* mirror outputs, m = 2
xmmout1_1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
xmmout1_2 out g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
xmmout2_1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
xmmout2_2 out g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=5.5 ad=0.8 as=0.8 pd=6.08 ps=6.08
xmmrep rep g vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=11 ad=0.8 as=0.8 pd=6.08 ps=6.08 ; quarter unit to the cm replica
.ends core_half

* BIAS
* every core current is a copy of ibc in 0.5 uA PMOS units
.subckt core_bias ibc nbias vctl gcm s vfs vdd vss
xmbin1_1 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbin1_2 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbin2_1 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbin2_2 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn_src_1 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn_src_2 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NMOS unit reference

* SQUARER BIAS SERVO
* A replica squarer at the squarer gates' common mode, with its source on s, is held at one
* unit by vctl. That holds gcm - s, so the squarers keep their Vov against the resistor
* corner, temperature and the Vx^2 + Vy^2 term of their sum.
xmctl_src_1 vctl ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmctl_src_2 vctl ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsq_rep_a_1 vctl gcm sq_rep_mid vss sky130_fd_pr__nfet_01v8 w=2.25 l=8.5 ad=0.65 as=0.65 pd=5.08 ps=5.08 ; two in series, 0.58 of a squarer, so a squarer carries about 0.9 uA
xmsq_rep_a_2 vctl gcm sq_rep_mid vss sky130_fd_pr__nfet_01v8 w=2.25 l=8.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmsq_rep_b_1 sq_rep_mid gcm s vss sky130_fd_pr__nfet_01v8 w=2.25 l=8.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmsq_rep_b_2 sq_rep_mid gcm s vss sky130_fd_pr__nfet_01v8 w=2.25 l=8.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
xcservo vctl vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; dominant pole of the servo loop

* VCR follower, vfs one NMOS Vgs above s
xmfs_src_a_1 vfs_mid ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units in series, 0.25 uA
xmfs_src_a_2 vfs_mid ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs_src_b_1 vfs ibc vfs_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs_src_b_2 vfs ibc vfs_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs vfs vfs s vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends core_bias

* TRIODE LOAD PAIR AND CM REPLICA
.subckt core_load op on rep vgt ibc vss vdd
xmtp op vgt vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=6.6 ad=0.21 as=0.21 pd=2.06 ps=2.06 ; narrow and short, so that their channel charge loads op and on little
xmtn on vgt vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=6.6 ad=0.21 as=0.21 pd=2.06 ps=2.06

* The replica drain sits at the output CM, and vgt = vcm + Vgs(weak inversion) + Iref Rb,
* so the loads' Vov - Vds is set by Iref Rb.
* two devices in series make 0.34 of a load, for I_h/2 + Iref
* They share the loads' length, so the replica follows the loads' threshold over temperature
* and the output CM over the signal, which removes most of the loads' expansion.
xmtrep_a rep vgt rep_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.6 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmtrep_b rep_mid vgt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.6 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmgt_src_1 vgt ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Iref 0.5 uA
xmgt_src_2 vgt ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb vgt ngt vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 930k, between k at ff, high resistors and linearity at ss, low resistors
xmgt_1 ngt ngt rep vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgt_2 ngt ngt rep vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgt_3 ngt ngt rep vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgt_4 ngt ngt rep vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends core_load

* CORE
.subckt mult_core sp sn dp dn op on ibc enb vdd vss
xbias ibc nbias vctl gcm s vfs vdd vss core_bias
xhalfa sp sn s xa xa ga gpa gna op rep ibc nbias vdd vss core_half
xhalfb dp dn s xb xb gb gpb gnb on rep ibc nbias vdd vss core_half
xvcra s vctl vfs vss core_vcr
xvcrb s vctl vfs vss core_vcr
xload op on rep vgt ibc vss vdd core_load

* SQUARER GATE COMMON MODE
* Equal taps, so each gate sees the same linear load and k loses about 5 %.
xrcm_pa gpa gcm vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrcm_na gna gcm vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrcm_pb gpb gcm vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrcm_nb gnb gcm vss sky130_fd_pr__res_high_po w=0.35 l=1200

* POWER-DOWN
* Parking ibc turns off every PMOS unit but leaves the squarer gates floating near 0.7 V, where the
* squarers, mirrors and loads stay weakly on. Pulling the gates to vss turns them off, and gcm and the
* servo replica with them.
xpd_pa gpa enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, the least load on the gate, and long enough to part the drawn columns
xpd_na gna enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd_pb gpb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd_nb gnb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mult_core
