* BENCH BRIDGE AND REFERENCE SOURCE
.param vicm=0.2 rs=10k rr=1k fref=100k
.param vxdc=0 vydc=0 vxac=0 vyac=0 vxamp=0 vyamp=0 yphase=0

* differential commands
vx vx_in 0 dc {vxdc} ac {vxac} sin({vxdc} {vxamp} {fref} 0 0 0)
vy vy_in 0 dc {vydc} ac {vyac} sin({vydc} {vyamp} {fref} 0 0 {yphase})

* one source per wire about vicm
vcm bridge_cm 0 {vicm}
exp bridge_xp bridge_cm vx_in 0 0.5
exn bridge_xn bridge_cm vx_in 0 -0.5
eyp bridge_yp bridge_cm vy_in 0 0.5
eyn bridge_yn bridge_cm vy_in 0 -0.5

* source resistance per wire
rsxp bridge_xp xp {rs}
rsxn bridge_xn xn {rs}
rryp bridge_yp yp {rr}
rryn bridge_yn yn {rr}

* output load
cloadp outp 0 1p
cloadn outn 0 1p
