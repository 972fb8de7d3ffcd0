# Design failures

Each failure below was met while the first-cut channel was brought up on the schematic. We keep the cause and the fix, so that the same slip is not made again when the core is drawn.

## Triode loads near saturation expanded k

- Seen in core_dc at tt: k rose with the product, and lin_err_pct was well over the 3% limit.
- Cause: the first R_b left vgt too low, so at full product the loads came close to saturation and their resistance rose with the signal.
- Fix: R_b raised to about 800 kOhm and the loads made narrower, which keeps Vgs - Vt of the loads well above their drain voltage at every corner.

## Mirror loop phase margin of 33 degrees

- Seen in mirror_loop at tt, with peaking in core_ac.
- Cause: the strong-inversion NMOS follower from X put its pole close to the pole at X.
- Fix: a weak-inversion follower, and a series resistor in the compensation at X for a zero near crossover. The margin is now 64 to 75 degrees over the four corners.

## Bench offset ignored in the transient

- Seen in offset: every sample read the same output.
- Cause: ngspice takes the DC value of a SIN source only from its own offset term, and ignores a separate dc value in a transient.
- Fix: the bench sets the wire offset through the SIN source's offset parameter.

## Level-shifter source out of saturation at ss_cold

- Seen in headroom at ss, 1.62 V, -20 C.
- Cause: the level-shifter PMOS current source had too little Vsd at the highest gate.
- Fix: the source is built from three parallel units of W = 8 um and L = 2 um, which lowers its Vdsat.

## Follower sink out of saturation

- Seen in headroom at every corner.
- Cause: the follower's NMOS sink mirror had a small W/L and a large Vdsat.
- Fix: the sink is four parallel units at W/L = 1 (W = L = 4 um).

## nfet_01v8 length above the model's bins

- Seen as a model bin error when an nfet was drawn with L above 20 um.
- Cause: the kit's nfet_01v8 bins stop at L = 20 um.
- Fix: long devices are made of devices in series, each within the bins.

## Filter DC gain of 0.94 with bare sinks

- Seen in demod at tt: the output was about 6% low.
- Cause: the output conductance of the bare NMOS sinks at the integrator nodes loaded the transconductors.
- Fix: cascoded sinks in the first integrator, biased from a reference copy.

## Filter start-up slower than 300 us

- Seen in startup: t_settle_us was 299 to 352 us over the four corners, against the 300 us limit.
- Cause: the filter's bias devices were L = 20 um, about 20000 um^2 of gate in all, charged from the 0.475 uA filter reference. The filter CM was the last to settle.
- Fix: every L = 20 um filter device became L = 8 um at the same W/L. t_settle_us is now 95 to 107 us. The pair areas fell to about 300 um^2, and the offset sigma at tt moved from 6.09 mV to 6.30 mV (offset run on the schematic, 30 samples), still within the 10 mV limit.
