wake_held: en rising after 1 ms in power-down, supply and ibias up all along
.include wake.spice

ireference mirror_gate 0 dc 1u ; up all along
.end
