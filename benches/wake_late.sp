wake_late: en rising after 1 ms in power-down, ibias arriving 30 us after en
.include wake.spice

ireference mirror_gate 0 dc 0 pwl(0 0 {ten+30u} 0 {ten+31u} 1u) ; from 30 us after en rises
.end
