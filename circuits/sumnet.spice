* sumnet: s = (Vx+Vy)/2 on sp,sn and d = (Vx-Vy)/2 on dp,dn
.subckt sumnet xp xn yp yn sp sn dp dn vss
* 8 x 100k res_high_po, w = 1 um, l = 300 um ~ 325 ohm/sq x 300 sq ~ 97.5k
xrsxp xp sp vss sky130_fd_pr__res_high_po w=1 l=300
xrsyp yp sp vss sky130_fd_pr__res_high_po w=1 l=300
xrsxn xn sn vss sky130_fd_pr__res_high_po w=1 l=300
xrsyn yn sn vss sky130_fd_pr__res_high_po w=1 l=300
xrdxp xp dp vss sky130_fd_pr__res_high_po w=1 l=300
xrdyn yn dp vss sky130_fd_pr__res_high_po w=1 l=300
xrdxn xn dn vss sky130_fd_pr__res_high_po w=1 l=300
xrdyp yp dn vss sky130_fd_pr__res_high_po w=1 l=300
.ends
