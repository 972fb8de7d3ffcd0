.subckt sumnet xp xn yp yn sp sn dp dn vss

* SUM (Vx+Vy)/2
* 300 squares at 325 ohm/sq, about 97.5k; 1 um wide for matching
xrsxp xp sp vss sky130_fd_pr__res_high_po w=1 l=300
xrsyp yp sp vss sky130_fd_pr__res_high_po w=1 l=300
xrsxn xn sn vss sky130_fd_pr__res_high_po w=1 l=300
xrsyn yn sn vss sky130_fd_pr__res_high_po w=1 l=300

* DIFFERENCE (Vx-Vy)/2
xrdxp xp dp vss sky130_fd_pr__res_high_po w=1 l=300
xrdyn yn dp vss sky130_fd_pr__res_high_po w=1 l=300
xrdxn xn dn vss sky130_fd_pr__res_high_po w=1 l=300
xrdyp yp dn vss sky130_fd_pr__res_high_po w=1 l=300
.ends sumnet
