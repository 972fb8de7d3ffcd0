.subckt channel xp xn yp yn outp outn ibias en vdd vss
xsum xp xn yp yn sp sn dp dn vss sumnet
xcore sp sn dp dn op on ibc enb vdd vss mult_core
xfilt op on outp outn ibf en enb vdd vss filter
xbias ibias ibc ibf en enb vdd vss bias

* WIRE LOADS
* block-to-block routes, about 100 um of metal each
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_dp dp vss 10f
cw_dn dn vss 10f
cw_op op vss 15f
cw_on on vss 15f
.ends channel
