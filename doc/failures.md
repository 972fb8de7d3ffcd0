# Design failures

Each failure below was met while the channel was brought up, the core drawn and then the power-down mode, the noise sizing and the summing network and bias drawings added. We keep the cause and the fix, so that the same slip is not made again.

## Triode loads near saturation expanded k

- Seen in core_dc at tt: k rose with the product, and lin_err_pct was well over the 3% limit.
- Cause: the first R_b left vgt too low, so at full product the loads came close to saturation and their resistance rose with the signal.
- Fix: R_b raised to about 800 kOhm and the loads made narrower, which keeps Vgs - Vt of the loads well above their drain voltage at every corner.

## Mirror loop phase margin of 33 degrees

- Seen in mirror_loop at tt, with peaking in core_ac.
- Cause: the strong-inversion NMOS follower from X put its pole close to the pole at X.
- Fix: a weak-inversion follower, and a series resistor in the compensation at X for a zero near crossover.

## Mirror loop margin overstated by the loop break

- Seen when mirror_loop was moved onto the whole channel. The first bench cut each half's loop at the follower gate, drove the gate from an ideal source and held the other half's gate at AC ground. It read 64 to 75 degrees.
- Cause: the cut dropped the follower gate's load on X, and the other half's loop was open. The follower gate is not a negligible load on X near crossover, so the voltage ratio alone is wrong there.
- Fix of the measurement: the route from X to the follower gate is a 50 Ohm resistor, and the bench injects across it on the closed channel, a voltage (as a current pair across the resistor) and then a current, and combines the two ratios. The resistor exists only in the schematic copy that tools/loop_route.py writes into build/schematic/, since an extraction holds no ideal element. The design as it stood read 49.7 to 63.0 degrees over the four corners, under the 60 degree project goal at tt, ss_cold and ff_cold.
- Attempts on the circuit, mirror_loop and core_ac at the four corners on the schematic (signoff sim):
  1. Compensation resistor 160 squares instead of 108: 42.3 to 53.7 degrees.
  2. Compensation resistor 60 squares: 45.4 to 58.8 degrees, core peaking up to 0.8 dB.
  3. Compensation capacitor 12 um x 12 um instead of 10 um x 10 um: 61.7 to 74.7 degrees, but 4.43 MHz at ss_hot against the 5 MHz bandwidth limit.
  4. Follower at 3 uA instead of 2 uA: 51.5 to 65.3 degrees and 5.17 MHz at ss_hot, for 3.6 uW more at tt.
  5. Mirror units of 5 um x 5 um instead of 7 um x 7 um: 65.0 to 80.6 degrees, but 4.34 MHz at ss_hot. The earlier 5.7 MHz had leaned on the under-damped loop, and the level shifters into the squarer gates set the rest.
- Fix: mirror units of 5.5 um x 5.5 um (30 um^2), which lifts the follower's pole, and level shifters at 2.5 uA instead of 1.5 uA. The loop reads 62.7 to 75.4 degrees and the core 5.63 MHz at ss_hot, for 57.5 uW at tt against 50.4 uW before (signoff run, schematic). The offset sigma stayed at 6.84 mV.
- At ff, 1.98 V, -20 C with high resistors the loop then read 50.1 degrees (make crossings), with its crossover at 17.2 MHz. After the servo redesign below it read 55.5 to 59.7 degrees there. The compensation resistor is now 95 squares instead of 108, which moves the zero down towards the crossover. The loop reads 63.9 to 75.3 degrees at the four locked corners and 65.7 degrees at that crossing, and the core keeps 5.90 MHz at ss_hot with the wire loads (signoff sim of mirror_loop and core_ac, schematic).

## Linearity at low resistors

- Seen in make crossings: lin_err_pct was 3.04 % of FS at tt and 3.63 % at ss, 1.62 V, 85 C, both with low resistors, against the 3 % limit.
- Cause: vctl was a weak-inversion diode plus a res_high_po drop at a fixed current, so it fell with the resistor corner. The VCRs then lifted S, the squarers lost Vov, and the output compressed at the largest inputs.
- Attempts, core_dc and demod on the schematic:
  1. vctl resistor 1400 squares instead of 1200, and R_b 1075 squares instead of 960 to keep k: 0.29 % to 2.65 % of FS everywhere, but 57.6 uW at tt and 90 uW at ff with high resistors.
  2. A second weak-inversion diode in series with a 400-square resistor: k reached 6.2 and lin_err_pct 13.5 % at ff_cold, because both diodes rise at -20 C.
- Fix: vctl comes from a servo. A replica squarer (two devices in series) sits at the squarer gates' common mode gcm, taken by four equal res_high_po taps, with its source on S, and is held at one 0.5 uA unit. That holds gcm - S, so the squarer current no longer follows the resistor corner. The VCR is linearised by a second device whose gate follows S one NMOS Vgs above it. The worst crossing now reads 1.75 % at ss, 1.62 V, 85 C with low resistors (make crossings, runs/crossings.log, schematic).

## Servo loop without gain at ff, -20 C

- Seen in servo_loop at ff, 1.98 V, -20 C with high resistors, once the squarer current was lowered for power: |lg| was 0.58 at low frequency, so the servo no longer held anything there.
- Cause: the VCR device whose gate follows S carried nearly all of the VCR current at that corner, so vctl fell to 0.66 V. The control device was close to cut-off and the upper replica device left saturation.
- Fix: the following device is 15 um long instead of 11.2 um, so the control device keeps about a quarter of the current and vctl stays at 0.84 V or more. The loop reads 71.9 degrees there (signoff sim of servo_loop, schematic).

## Servo loop phase margin of 56 degrees

- Seen in servo_loop at tt: 55.9 degrees with a 1.7 MHz crossover.
- Cause: vctl had only the VCR gates on it, so the servo's dominant pole sat too close to the pole at S.
- Fix: a 8 um x 8 um MIM capacitor on vctl. The loop reads 66.4 to 74.3 degrees at the four locked corners (signoff sim of servo_loop, schematic), and vctl still settles 4 us after ibias arrives.

## Power of 62.7 uW after the servo

- Seen in demod at tt: 62.7 uW against the 60 uW limit, from 57.5 uW before.
- Cause: the servo holds the squarer Vov against the Vx^2 + Vy^2 term as well, so in demod the squarer current rises with the signal instead of being degenerated by S. The cm replica also took a half mirror unit from each half.
- Fix: the cm replica takes a quarter unit again, and the servo replica is 4.5 um wide instead of 3.9 um, so each squarer carries about 0.9 uA instead of 1.08 uA. Power is 56.5 uW at tt and the offset sigma 7.01 mV (signoff sim of demod and offset, schematic).
- A quarter-unit replica mirror with the replica load of two 12 um devices left the replica drain 16 mV above the output CM: k rose to 5.36 and lin_err_pct to 7.4 % at ss, 1.62 V, 85 C with low resistors. Two 13 um devices bring k to 3.48 to 3.77 at the locked corners.

## Start-up windows left from the old bias

- Seen in startup at ss_hot and ff_cold: t_settle_us read the record's 500 us.
- Cause: vctl now settles at 0.84 V to 1.24 V over the corners, outside the window that the old resistor bias set. Every node had settled by 34 us.
- Fix: the windows were set again by the rule in benches/startup.windows, and gcm is watched as well. t_settle_us reads 88.3 to 101.1 us (signoff sim of startup, schematic).

## Filter cascode headroom at low resistors

- Seen in make crossings: headroom is 38.5 mV at ss, 1.62 V, 85 C with low resistors, against the 50 mV project goal, in the first integrator's trim cascodes (filter_casctrim1p). It was 51.5 mV before the servo. tt with low resistors reads 53.8 mV and the locked corners 67.1 mV or more.
- Cause: the servo holds the squarer current at the low-resistor corners, where the old bias let it fall. k now follows 1/(Iref R_b) alone and reaches 4.23 there against 3.35 before, so the middle nodes swing about 25 % more. Scaling k down cannot close it, since k at ff, 1.98 V, -20 C with high resistors is already 3.01 against the 2.8 floor. The lower sinks had only 1 mV to spare there as well, and every device in the stack is in weak inversion with Vdsat near 52 mV, so resizing does not help.
- Fix: the middle-node tap is 340 squares instead of 170, so the middle nodes sit about 120 mV above vcmf, and the cascode resistor is 520 squares instead of 460 to split the added room between the lower sinks and their cascodes. The crossing now reads 61.0 mV, set by the output sinks at vcmf, with 72.8 mV on the trim cascodes and 65.1 mV on the lower sinks. The other crossings read 77.0 to 131.7 mV, the temperature-scaled corners 93.0 to 129.2 mV, and the locked corners 87.7 to 123.9 mV (make crossings, runs/crossings.log, and runs/filter_corners.log, schematic). The PMOS tails of gm3 and of the first CMFB, whose gates sit at the middle nodes, keep 245 mV or more.
- The locked rows hold at the four corners (runs/filter_corners.log, schematic): demod 69.6 to 75.4 mV, residue 66.2 dB or more, 56.44 uW at tt, cmfb_pm 79.5 to 81.2 degrees, t_settle_us 84.7 to 97.4 us and the offset sigma 7.01 mV. The core bandwidth at ss_hot moved from 6.05 MHz to 6.03 MHz.
- With the filter's res_xhigh_po lengths also scaled for temperature (ss_res_low_tc in make crossings), the output sinks then read 42.6 mV, because vcmf itself falls to 0.187 V there. vcmf was one tail current through res_xhigh_po, which loses about 8.5 % from 27 C to 85 C on top of its low corner.
- Attempts on vcmf's resistor, headroom on the schematic (signoff sim):
  1. 425 squares of res_xhigh_po in series with 581 um of res_high_po (w = 0.35 um), so that res_high_po, whose coefficient is +0.51e-3 /K, sets 40 % of vcmf: 46.2 mV at ss_res_low_tc, with 55.7 mV at ss, 1.62 V, 85 C with low resistors as the next worst. vcmf rose only from 0.187 V to 0.192 V there. The split left vcmf 1.4 % low at tt, and at ss a 0.35 um wide res_high_po loses about 3 % more to the poly width corner, so at ss_res_low_tc it keeps 83 % of its tt value against 76 % for res_xhigh_po, the change of the tail current included.
  2. The same split at 80 %: 142 squares of res_xhigh_po and 1205 um of res_high_po. vcmf stays 0.247 V at tt and reads 0.202 V at ss_res_low_tc.
- Fix: attempt 2. Headroom reads 54.7 mV at ss_res_low_tc, still on the output sinks, and the other temperature-scaled corners 93.1 to 133.5 mV. The other crossings read 58.4 to 131.7 mV and the locked corners 87.8 to 123.9 mV (signoff sim, schematic).
- The locked rows hold at the four corners (signoff sim, extracted mult_core): demod 64.8 to 74.8 mV, residue 66.2 dB or more, 56.07 uW at tt, cmfb_pm 79.5 to 81.2 degrees, t_settle_us 84.8 to 97.1 us, and the offset sigma 6.11 mV over 30 samples at tt.
- The output common mode is 0.245 V at tt as before. Over the crossings without the temperature scaling it spans 0.208 V to 0.285 V (0.207 V to 0.284 V before), and over the temperature-scaled corners 0.204 V to 0.272 V instead of 0.190 V to 0.294 V. At the locked corners it reads 0.214 V to 0.276 V against 0.212 V to 0.279 V before (cmfb_loop, cm_filter). The start-up windows are unchanged, since the filter's are taken from vcmf.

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
- Fix: every L = 20 um filter device became L = 8 um at the same W/L. t_settle_us fell to 95 to 107 us (signoff sim of startup at the four corners, schematic), and is 88.4 to 100.9 us in the present signoff run. The pair areas fell to about 300 um^2, and the offset sigma at tt moved from 6.09 mV to 6.30 mV (signoff sim of offset, 30 samples, schematic), still within the 10 mV limit.

## First integrator sinks short of headroom

- Seen in headroom at ff_cold: 38.4 mV against the 50 mV project goal, in the cascoded sinks under the middle nodes.
- Cause: the middle nodes sit at vcmf, which is a current times a res_xhigh_po resistor and so falls to 0.21 V with low resistors. Two stacked sinks and the signal swing left about 166 mV, and the cascode reference gave the lower sinks only about 0.1 V.
- Fix: the first section's CMFB reference is a tap 170 squares above vcmf, so the middle nodes sit about 60 mV higher, and the cascode resistor went from 355 to 460 squares to share the room. The least headroom is now 65.8 mV at ff_cold (signoff run, schematic), and 51.5 mV in the crossings at ss, 1.62 V, 85 C with low resistors (make crossings, schematic). The PMOS tails, which then see a higher gate, still keep over 360 mV (headroom bench, schematic).

## CMFB fault not caught at ss_cold

- Seen in the faults check: with the sense swapped, the cmfb_loop bench latched to the rail at ss_cold and printed no figure, and the start-up bench printed none either, so neither row went from pass to fail.
- Cause: the loop bench relied on node sets to find the balanced point, and gmin stepping pulled the wrong-sign loop to a rail. The start-up measurement failed outright for a signal that never entered its window.
- Fix: the loop bench holds each section's common mode at its reference with a servo that acts only below 1e-13 Hz, whose sign comes from the sinks and not from the sense, so both loop signs are measured at the balanced point. A start-up that has not settled reads the record's length (500 us). The faults check now holds both entries.


## Core bandwidth lost on the extraction

- Seen in make extract: core_ac gave 4.85 MHz at ss_hot (limit 5 MHz) and 4.98 MHz at ss, 1.62 V, 85 C with low resistors, against 5.52 and 5.78 MHz on the schematic copy with its wire loads. Linearity read 3.15 % FS at the low-resistor crossing on the extraction and 3.29 % on the schematic copy.
- Cause: the models bin on finger width, so the drawn fingers did not behave as the single wide devices of the schematic. The bias units were drawn as 4 um fingers and the level-shifter sources as 8 um fingers, so the sources copied about a quarter less current than designed. The MIM top plate (ncomp) carried 24 fF of track that added to the mirror loop's dominant pole, and the mirror nodes carried their own wiring. Splitting the mirror units into 2.75 um fingers also raised k at low resistors, through their ratio to the 2.75/11 replica unit.
- Fix: the schematic is written finger by finger as drawn, and every 0.5 uA PMOS unit is two 4/2 fingers, level-shifter sources included. rcomp and ccomp now sit beside their follower, which took ncomp from 24 fF to 10 fF and xa and xb from 46 fF to 31 fF. ccomp went from 10 x 10 um to 9.5 x 9.5 um, rcomp from 95 um to 110 um and Rb from 960 um to 1000 um. The extraction reads 5.66 MHz at ss_hot and 5.69 MHz at the low-resistor crossing, and linearity is at most 2.56 % FS with k from 2.87 to 4.31 over the locked corners and crossings (make extract, make crossings, signoff run). The least mirror_pm is 62.4 degrees at ff_cold (signoff/schematic.toml).
- Attempts that were dropped: ccomp 8 to 8.5 um with rcomp 95 to 155 um kept 5.8 to 6.1 MHz but lost the mirror_pm to 56 to 59 degrees at ff_cold. ccomp 9 x 9 um read 59.4 degrees at ff_cold once the plate wiring fell to 10 fF. A fifth follower sink per half gave back 2.4 degrees for 1.8 uW. Rb 1050 um gave 1.99 % FS but k 2.73 at ff, -20 C with high resistors (runs/core_tune.log, on an edited copy of the extraction).

## Model check a thousand times too large

- Seen in the first model_check run at tt: err_pct_fs read 116.7.
- Cause: the settled outputs were in mV and the full scale in V.
- Fix: both in V, with a test that a known 1.6 mV difference reads 1 % of FS. The row reads 0.019 to 0.117 % FS at the four corners (signoff sim of model_check, extracted core).

## Silent res_xhigh_po bodies in .noise

- Seen in the noise bench: the filter's degeneration, damping and bias resistors gave no thermal noise.
- Cause: the kit writes the res_xhigh_po body as a voltage-dependent resistor, which ngspice turns into a noiseless behavioural source. Only its head resistors make noise.
- Fix: benches/noise.sp puts a noise-only source of 4kT/R across each body (an open resistor of the body's value driving its current across it, with no DC current and no load), and the bench prints no noise figure if a sumnet resistor or those bodies read zero.

## Model THD low at 100 kHz

- Seen in make thd: the model reads 0.51 % THD at 400 mVpp against 0.77 % from core_thd on the transistors.
- Cause: the model carries the core's DC curve behind one pole. The transistors' own DC curve at Vy = 200 mV gives 0.52 % for the same sine, so about a quarter of a percent of third harmonic appears only at 100 kHz. It is not traced yet; the servo loop, which follows the input at DC but not at 100 kHz, is a candidate.
- Not fixed. The THD record on the model reads low by that amount, and runs/thd.csv keeps the transistor point beside it.

## Summing-network implants too close

- Seen in KLayout's DRC of sumnet: 9 errors each of rpm.2 (0.84 um) and psdm.1 (0.38 um) between neighbouring resistors.
- Cause: each serpentine carries its own rpm, psdm and npc, 0.2 um and 0.11 um about its poly, so two resistors 0.48 um apart left slivers of 0.08 um between their implants.
- Fix: one rpm, psdm and npc over the whole row, dummies included. Both decks and LVS pass.

## Bias columns 5 nm too close

- Seen in the DRC of bias: m2.2 (0.14 um) between the strip columns and the gate column of every 0.5 um switch, 12 in KLayout and 160 in Magic, and off-grid vias where a bulk column stood halfway between a strip and a gate head.
- Cause: a via 0.13 um from the strip's edge put the 0.28 um met2 column 0.135 um from the gate's column. The halfway point was not rounded to the 5 nm grid.
- Fix: the via stands 0.125 um from the strip's edge. The reference units now stand upright with their taps beside them, so each bulk column stands on its tap.

## Filter copy at 0.47 of the reference

- Seen in bias_copies on the schematic and the extraction: ibf/ibias is 0.470 at tt, 0.462 at ss_hot and 0.478 at ff_cold, where the schematic's comment promised one half.
- Cause: the upper unit of the series pair has its source at filt_mid and its bulk at vss, so its threshold rises. With the upper unit's bulk on its own source the same bench reads 0.513.
- Fix: none in the circuit, since the filter's tail units are sized for about 0.47 uA (its "three tail units, 0.475 uA"). The comment now gives the ratio, and the bias_copies row holds ibf/ibias within 3 % of 0.47 at tt, ss_hot and ff_cold (0.08, 1.69 and 1.66 %).

## Uneven wiring on the summing network's pairs

- Seen in make extract: the outer track of each channel carried about 3 fF less than the inner ones, 11.4 against 14.8 fF on xp and xn, and 11.6 against 14.8 fF on sp and sn.
- Cause: an outer track has a neighbour on one side only, and coupling to a neighbour counts in full.
- Fix: a vss track closes each channel at both ends, tied to the dummies' bars. Every port now reads 14.8 to 15.3 fF.

## Filter park fault not caught by the power-down row

- Seen in powerdown at tt with the filter's park device wired so that it never parks (its gate on vdd): the channel drew 8.97 nA with en low against 8.89 nA without the fault, so that fault could not fail the 20 nA row.
- Cause: with en low the bias copy of the filter is off, so nothing draws current through the filter's diode, and the diode and its PMOS copies carry only leakage whether ibf is parked or not. The park device holds ibf at vdd, which sets the state that the wake-up starts from, but saves almost no current.
- Fix: the planted fault tests/faults/filter_copy_on_pin.patch takes the gates of the filter's reference copy in bias from the ibias pin instead of the diode. With en high the transmission gate joins the two and the channel draws 28.78 uA against 28.71 uA, and with en low the copy turns on against the park device and the channel draws 16.1 uA (signoff sim of powerdown at tt, extracted core).

## Power-down current at the cold corners

- Seen in powerdown: with en low the channel drew 8.89 nA at tt, within the 20 nA row, but 28.9 nA at ss_cold and 55.6 nA at ff_cold (2.04 nA at ss_hot), so the stretch row powerdown_corners was not met at the cold corners.
- Cause: the core drew nearly all of it. Its squarer gates, whose level-shifter sources are parked, floated at 0.69 V at tt and 0.81 V at ff_cold while the level shifters' gates sat at 0.2 V, so the squarers stayed weakly on, and the mirrors and triode loads carried their current. The level held: a diagnostic copy of the bench with the core's schematic read 8.10 to 8.13 nA at tt and 52.5 to 52.6 nA at ff_cold from 9 ms to 100 ms after en fell, and 8.5 nA and 54.3 nA over the bench's own window (runs/powerdown.log). The filter and bias drew 0.024 nA and 0.007 nA of it at ff_cold. Parking ibc already turned off every PMOS unit of the core, and a clamp on op and on would have left the squarers and the mirror inputs on.
- Fix: mult_core takes enb, and four NMOS pull-downs of 0.42/1 um, one on each squarer gate, tie the gates to vss in power-down. gcm follows them through its taps, so the servo replica turns off too. The squarers then carry no current, x rises to vdd and the mirrors and loads turn off with them. The pull-downs stand beside the bottom squarer row, so each gate's wiring grew by only 1.5 to 4 fF. The extracted core draws 0.18 nA at tt and at most 0.39 nA (ss_hot) over the four corners, and its en-high figures (k, linearity, bandwidth, start-up, wake-up and both loop margins) moved by less than 0.5 % (runs/powerdown.log).

## Output flicker density above its 10 Hz goal

- Seen in the noise bench of signoff/schematic.toml at tt: 9.81 uV/rtHz at 10 Hz against the project goal of 6 uV/rtHz, with every filter tail, PMOS copy and sink at L = 8 um.
- Cause: the core alone gives 7.44 uV/rtHz at 10 Hz, mostly the flicker noise of the squarers and the mirror inputs, so no filter sizing reaches 6 uV/rtHz. In the filter only the first integrator's sinks and trims and the tails of gm1 and gm2 count at 10 Hz. Once k was raised (next note), the core's share rose with the output to 8.20 uV/rtHz, while the noise referred to Vx did not.
- Attempts, each run with the noise bench of signoff/schematic.toml and the startup and cmfb_loop benches of signoff/onadem.toml at the four locked corners. The first row's start-up ran on the extracted core, the others on the schematic copy of the core:

| Attempt | 10 Hz at tt (uV/rtHz) | Output noise (uV rms) | Start-up (us) | Result |
|---|---|---|---|---|
| Tails, PMOS copies and sinks from L = 8 to L = 12 um at 1.5 times the width, first core | 8.80 | 119.0 to 157.7 | 137.4 to 159.9 | kept as a step |
| The same with a raised core (loads 0.68/6.6 um) and the filter input pairs at 120 um | 9.49 | 124.7 to 164.9 | 137.4 to 160.4 | kept as a step |
| Also the sinks at L = 16 um and the trims and CMFB diodes at 24/12 | 9.04 | 119.8 to 160.0 | 189.3 to 216.3 | dropped, start-up over 200 us |
| Also the trims and CMFB diodes at 24/12, the sinks at L = 12 um | 9.32 | 122.6 to 162.5 | 140.6 to 159.7 | kept, cmfb_pm 73.1 deg at least |

- With the kept core (next note), `signoff run signoff/schematic.toml` reads 9.31 uV/rtHz at 10 Hz at tt and 122.8 to 160.5 uV rms (runs/noise.log). Not met. noise_10hz stands in signoff/pending. Its lever is now the area of the core's squarers and mirror inputs, whose gates sit on the level shifters' pole.

## k under 3.7 at tt

- Seen in core_dc: k through the bench bridge was 3.50 at tt on the extracted core, 12.5 % under the specification's 4 1/V.
- Cause: k follows 1/(K_T u), where u is the loads' Vov - Vds. The replica, two devices of 1.1/13 um against loads of 1.1/9 um, took a smaller share of the signal's common mode than the loads, so u fell as the signal rose and the loads expanded. Raising k through K_T alone made that worse.
- Attempts, core_dc and core_ac on the schematic copy at tt, ss_hot and the low-resistor crossings unless the row says otherwise:

| Change | k at tt | Worst linearity (% FS) | Bandwidth at ss_hot (MHz) | Result |
|---|---|---|---|---|
| Loads 1.1/9.6, replica 1.1/13.9 | 3.76 | 3.19, ss, 1.62 V, 85 C, low R | 5.60 | failed linearity and bandwidth |
| Loads 1.1/10.5, replica 1.1/18 | 3.51 | 0.57 | 5.70 | k short, the longer loads put more channel charge on op and on |
| Loads 0.7/6.8 or 0.6/5.8, replica 1.1/18 | 3.94, 4.04 | 2.31, 3.33 | 5.54, 5.44 | k rose with temperature, spread and bandwidth lost |
| Loads 0.68/6.6, replica 0.42/6.6, on the extraction | 3.79 | 1.34 | 5.45 | failed bandwidth, and the core CM rose 37 mV at ss_hot, leaving the vgt source 9.7 mV of headroom |
| The same with the filter input pairs at W = 120 um, on the extraction | 3.79 | 1.34 | 6.59 | headroom still failed |
| Loads 0.68/6.6 or 0.8/6.6, replica 0.6/6.6 | 6.24, 3.90 | 174.8, 4.54 | 5.50, 7.00 | u near zero at low resistors |
| Loads 0.74/6.6, replica 0.5/6.6, filter input pairs 120 um | 3.81 | 1.83 | 7.04 | kept |

- Fix: the loads are 0.74/6.6 um and the replica two 0.5/6.6 um devices in series, at the loads' length, so it follows their threshold over temperature and the output CM over the signal. The filter's input pairs went from W = 200 um to 120 um, since their overlap capacitance was the largest load on op and on. V_r = I_ref R_b is unchanged. On the extraction, make crossings gives k from 3.18 to 4.39 and linearity at most 1.99 % FS, bandwidth at least 6.83 MHz, mirror loop margin at least 62.9 degrees and headroom at least 56.7 mV, and 53.0 mV with the filter's temperature coefficient at ss, 1.62 V, 85 C with low resistors. `make k-ibias` gives k of 4.18, 3.78 and 3.46 at 0.9, 1.0 and 1.1 uA. In `signoff run signoff/onadem.toml` k is 3.55 to 4.10 over the locked corners, bandwidth 6.71 MHz at ss_hot, power 56.0 uW at tt and start-up 140.8 to 159.8 us. The offset sigma at tt rose from 6.11 mV to 9.08 mV, within the 10 mV limit but with little room; its split by block is not yet run.

## Pull-down columns too close at L = 0.5 um

- Seen in `signoff run signoff/mult_core.toml`: KLayout and Magic both reported met2 spacing (m2.2) at the squarer gates' pull-downs, first drawn at 0.42/0.5 um.
- Cause: a gate's met2 column drops from the middle of its first finger, which at 0.5 um lies only 0.415 um from the strip columns beside it, and a column is 0.37 um wide.
- Fix: the pull-downs are 1 um long, which parts the columns by 0.295 um. The longer gate also leaks less while en is high.

## Planted faults that stopped applying

- Seen in the faults check of `signoff run signoff/onadem.toml` after the filter's flicker sizing: both sense-swap entries ended in an error (1 out of 1 hunk failed), not in a catch. The power-down fault's patch likewise no longer applied once bias lost its wire loads.
- Cause: a patch carries the lines around its change as context, and the resizing and the new comments moved them. The power-down fault also edited only circuits/bias.spice, while the drawn bias reaches the benches through its extraction.
- Fix: each patch was written again against the present files, and the power-down fault now edits layout/bias.py as well, with `build = "make layout"`. Every patch is dry-run with `patch -p1 --dry-run` before a sign-off run, and the faults check catches all four (15.4 uA with the power-down fault, 500 us and -104 to -107 degrees with the sense swap, k 1.25 with the triode width).

## Bias copy bench with a stale filter load

- Seen in benches/bias_copies.sp: the filter line was loaded by the filter's old 96/8 diode after the filter grew it to 144/12 for flicker noise.
- Cause: the bench copies the diode's size from circuits/filter.spice by hand.
- Fix: the bench's load is the 144/12 diode, and signoff/bias.toml still ends SIGNOFF PASS with a copy error of at most 1.69 %.

## CMFB loop gain of 0.5 above 1 MHz from the sense-resistor break

- Seen in the first cmfb_loop run at tt with the double injection across the 10k sense resistors: above 1 MHz, where every path is capacitive, the loop gain rose to 0.49 at 1 GHz near -170 degrees.
- Cause: a current pair across a resistor is a voltage source in series with it. The voltage ratio took the wire as the returned voltage, which puts the resistor on the gate side of the source, while the current ratio, injected at the gate, has it on the wire side. The two ratios then describe two different breaks. With the mirror loop's 50 Ohm this is invisible, but 10k is larger than the sense gate's impedance at 1 GHz.
- Fix: the returned voltage is the gate's less the resistor's drop of the 1 A pair, taken at 1 Hz, so both ratios put the resistor on the wire side. The loop gain now stays below 2e-3 from 1 MHz to 1 GHz, and the margins at 15.7 kHz did not move (pm1 73.35 and pm2 76.73 degrees at tt, runs/flat_filter.log).

## Filter PMOS fingers too tall for one tap

- Seen in Magic's DRC of the filter's MOS part alone (signoff's drc check on a configuration of that part): 68 errors of LU.3, p diffusion 15 um or more from an n tap, when the 12 um PMOS were drawn as 24/12 fingers.
- Cause: a finger's only well tap runs below its gate heads, so the far end of a 24 um diffusion stands about 25 um from it.
- Fix: every 12 um PMOS (tails, the bias diode and its copies, the CMFB tails) is drawn as 12/12 fingers, whose far end stands about 13 um from the tap. The tails and the bias devices take two rows each, with their orders mirrored so that each pair keeps one centroid.

## Crossed halves of the filter's differential cap

- Seen in `signoff extract` of a two-cap test cell: two cap_mim_m3_1 halves between midp and midn, one with its top plate on midp and the other with its top plate on midn, did not match the schematic's single 107 x 107 um xcap1 (2 devices in the layout, 1 in the schematic). Two halves drawn the same way round did merge.
- Cause: netgen merges parallel MIM caps only with their terminals in the same order, and does not permute a MIM's plates.
- Fix: circuits/filter.spice gives xcap1 as two instances, xcap1a midp midn and xcap1b midn midp, each 53.5 x 107 um, so each half matches its own device. Their area is the old one, and their extra perimeter moves the schematic's f0 at tt from 4.963 kHz to 4.960 kHz (`signoff sim signoff/filter.toml filter_ac --corner tt --schematic`).

## Filter floorplan too large with the resistors beside the caps

- Seen in `signoff run signoff/filter.toml`: with the res_xhigh_po row between the bus and the caps, the filter measured 103,140 um^2, over the 90,000 um^2 aimed for, as the MOS part alone takes about 45,000 um^2.
- Cause: the row and the caps each needed the filter's full width, one above the other.
- Fix: the row lies under the caps, with 70.8 um segments in place of 56.6 um ones so that it fits their 119 um height. Under the crossed halves there are only the damping resistor, the sense pairs and dummies, mirrored about the axis, and every other resistor lies under the grounded caps' vss plates. The filter measures 84,323 um^2 with the MOS part of its branch at that time.

## Extracted filter f0 5 % under its schematic

- Seen in `signoff run signoff/filter.toml`: the extracted filter's f0 at tt was 4.69 kHz against 4.96 kHz on the schematic, with 1047 fF of wiring between midp and midn and 264 fF from outp to vss.
- Cause: Magic's extraction counts met3 to met4 overlap (84 aF/um^2) and fringe across the whole area of each MIM, between the met4 sheet over the top plate and the bottom plate, although the capm plate lies between them. Over the 11,449 um^2 of xcap1a and xcap1b that is 962 fF.
- Fix: the filter's caps take a met4 top plate of strips over a row of via3 every 10 um, joined at both sides (cap_mim's strips argument, whose default leaves the other blocks' caps as they were). A 2 um pitch left 933 fF, since the strips' fringe counts as well. At 10 um the wiring between midp and midn is 320 fF, and f0 at tt is 4.82 kHz.

## Core bandwidth lost to the first transconductor's source wiring

- Seen in `signoff sim signoff/onadem.toml core_ac --corner ss_hot` with all four blocks extracted: 5.40 MHz against 6.65 MHz with the filter from its schematic. Deleting every wiring capacitor on xgm1_source_p and xgm1_source_n in a scratch copy of the extraction gave 6.89 MHz.
- Cause: gm1's input pair hangs on the core's output, in weak inversion with its bulk on its source. Its source follows the gate only while gm/C of the source node is well above the core's pole. Magic gave each source net 178 to 193 fF of wiring, from bus tracks across the whole filter (one beside the other), long tail and pair tracks from gm1 at the end of its rows, and trunks one slot from their neighbours.
- Fix: the source tracks in the bus run only between their own verticals, apart and between static nets. gm1's tails and input pairs stand in the middle of their rows over its trunks, which keep free slots on each side, and its channel tracks lie nearest its devices. The source nets carry 102 and 95 fF, 35 and 29 fF of it their own n-wells, and the core reads 6.13 MHz at ss_hot (runs/filter_layout.log).

## Core bandwidth of 3.73 MHz with the filter's inputs on the bus

- Seen in the first `signoff run signoff/onadem.toml` with the filter's layout key: the core's bandwidth at ss_hot read 3.73 MHz against the 5 MHz limit (6.65 MHz with the filter from its schematic).
- Cause: inp and inn each came down a met4 trunk into a track of the bus, side by side along the filter's whole width, so each carried about 120 fF, 44 fF of it between the two. The core's outputs swing in antiphase, so that coupling counts twice, and their pole sets the bandwidth.
- Fix: inp and inn stay on their short tracks under gm1's input pairs, labelled there, with no trunk and no bus track. That left 27 and 20 fF and 5.40 MHz, and the source wiring above took it to 6.13 MHz.

## Channel benches five times slower on the extracted filter

- Seen in the first `signoff run signoff/onadem.toml` with the filter's layout key: demod at tt took 8 minutes against about 90 s before, and model_check passed 15 of its 20 minutes with its channel runs unfinished, with every core busy.
- Cause: Magic extracts each res_xhigh_po serpentine segment by segment (161 segments against 8 resistors in the schematic), and the kit's model gives every segment a voltage-dependent body that ngspice evaluates at every step. The wiring capacitors cost nothing measurable (start-up at tt took the same time without them), while linear resistors in place of the segments halved it.
- Tried: merging the segments of each serpentine into one resistor in a copy of Magic's netlist, given to the benches through the extracted key of the filter's cell. Start-up at tt took 17 s against 32 s, and core_dc 87 s against 333 s, but the merged resistors overflowed in ngspice's Newton steps ("out of range for ^" in the kit's body expression) in model_check's DC grid at tt, and, with the end segments kept apart, in core_dc at every corner and in one offset sample. Magic's own netlist ran the same decks with no error. Every point of those DC sweeps starts over with gmin stepping under the kit's HSPICE compatibility (162 points in core_dc at tt with the filter from its schematic as well), which is where the wild Newton steps come from.
- Fix: the channel's benches simulate Magic's netlist as extracted, and the longer runs are accepted. model_check's time-out is 60 minutes, since it took 32 minutes with every core busy, 30 of them in six channel runs (runs/filter_extracted.log gives the full run's time).
- Still open: accepting the longer runs broke CI's bound. .ci/run in a fresh clone took 452.7 CPU-minutes against 120, and 79.9 wall minutes on 8 cores (runs/ci_time.log). It stands in signoff/pending as ci:cpu_minutes until CI runs a smaller set and the full run becomes a make target with a committed record.
