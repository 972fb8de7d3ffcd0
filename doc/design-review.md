# Design review

The plan was reviewed before any circuit was designed, by reading and hand calculation against the specification and the device look-ups (R1 to R9). A second reading of the same plan added C1 to C3. After the first channel landed, the plan to close the corners, draw the core and build the model was reviewed against the landed files (D1 to D5). A third reading, of the plan for the power-down mode, the noise, k and the drawing of the other blocks, added E1 to E5, and a reading of the landed documents added F1. Each case below held for the plan, or for F1 the documents, as it stood, and each now carries its fix.

All four blocks are drawn. The E3 row gives its figures from `signoff run signoff/onadem.toml` with the four extractions. The other rows give their figures from the run before the filter was drawn, which simulated the extractions of sumnet, mult_core and bias with the filter from its schematic, at the four locked corners (tt, ss_cold, ss_hot, ff_cold) unless a row says otherwise. The README's results table gives every locked row again from the run with all four extractions. The rows headroom, mirror_pm, servo_pm, output_noise and noise_10hz come from `signoff/schematic.toml` at the same corners, on the schematic copy with the core's extracted wiring as wire loads.

| Case | Failing case | Severity | Fix | Covering run | Result now |
|---|---|---|---|---|---|
| R1 | Each x pin sees the sumnet's R to the y CM, so 10 kOhm per wire keeps only R/(R+Rs) = 0.91 of Vx, and a k taken without the source is 4.5 % of FS high. | serious | k is defined through the bench bridge (Rs = 10 kOhm, Rr = 1 kOhm) and centred near 4.4 at the pins. | core_dc prints k, k_rs0 and load_ratio; later model_check at 200 mV with the source | load_ratio 0.897 at tt and 0.876 to 0.911 over the locked corners and crossings, sumnet, mult_core and bias extracted (signoff run, make crossings). model_check at 200 mV through the bridge differs from the transistors by at most 0.22 mV |
| R2 | The filter's PMOS inputs left their tails in triode at ss, 1.62 V, -20 C, which shunts the degeneration and rectifies the 200 kHz ripple. | serious | vcmf = 0.25 V and wide weak-inversion PMOS inputs with body tied to source. | headroom (project row, at least 50 mV), demod at ss_cold, and make crossings with the filter's resistor temperature coefficient | 63.7 to 121.8 mV at the locked corners and 56.7 mV or more at the crossings (signoff/schematic.toml, make crossings). With the filter lengths scaled for temperature, 63.7 to 132.7 mV at ss_cold, ss_hot and ff_cold and 53.0 mV at ss, 1.62 V, 85 C with low resistors, least in the filter's output sinks, after vcmf's resistor took a res_high_po part (doc/failures.md) |
| R3 | Filter tail and sink mismatch reaches the output as dI/G, and the core's gate shifts see a gain of 8 k Vov, so the offset sigma reached 9 to 17 mV. | serious | Large long tail and sink pairs, squarer and level-shifter areas of at least 64 um^2. | offset (30 samples at tt), make offset-split | sigma 5.95 mV with sumnet, mult_core and bias extracted (signoff run). On the schematic, 6.48 mV with mismatch in mult_core alone and 2.97 mV in the filter alone (make offset-split, runs/offset_mult_core.log, runs/offset_filter.log) |
| R4 | The loads' resistance followed Vov_T - V_cm while the replica set Vov_T alone, so k moved twice as much as budgeted over the resistor corners. | serious | A cm replica sets vgt on the output CM, so k depends on one resistor drop. | core_dc at every corner, make crossings | k 3.56 to 4.11 at the locked corners, and 3.19 to 4.40 at the crossings, sumnet, mult_core and bias extracted (signoff run, make crossings) |
| R5 | A swapped CMFB sense can sit on the balanced point of a latched loop and read about 90 degrees, and a settling time taken against the final value passes a railed output. | serious | pm_deg is read against the negative-feedback phase and is negative for positive feedback. t_settle_us uses fixed windows. | cmfb_loop, startup, and the planted sense swap in both | Clean: 73.1 to 76.2 degrees, start-up 140 to 159 us with windows on labelled top-level nets of mult_core and bias only, three blocks extracted. The planted sense swap fails both rows at every corner, cmfb_pm at -104 to -107 degrees and start-up at 500 us (faults check, 2 of 2) |
| R6 | The level shifters, mirror loop and output node left the core at 4.9 to 5.4 MHz against 5 MHz. | serious | m = 2, level shifters at 2 uA, mirror followers at 2 uA, every node budgeted. | mirror_loop (project row, at least 60 degrees), core_ac at ss_hot | 6.65 MHz at ss_hot on the extracted core, 7.02 MHz on the schematic copy (runs/extract.log). Mirror loop 62.6 to 72.3 degrees at the locked corners and 62.9 degrees or more at the crossings (signoff/schematic.toml, make crossings) |
| R7 | The linearity budget relied on the squarer compression cancelling the triode expansion. | minor | Both terms are budgeted at each corner. | core_dc lin_err_pct at every corner, make crossings, and make linearity-resistor-loads | 0.29 to 2.05 % FS at the locked corners and at most 2.01 % at the crossings, three blocks extracted. With res_high_po loads in place of the triode pair, 2.10 to 3.26 % FS on the schematic before the servo redesign (runs/linearity_resistor_loads.log, not rerun since) |
| R8 | model_check costs about 8 CPU-minutes a corner, so a fault aimed at it would rerun it everywhere. | minor | The triode-width fault fails the row k, which runs core_dc. | a whole signoff run in a clean clone on eight cores | model_check costs about 3.3 CPU-minutes a corner, nearly all in six transistor transients. A whole .ci/run in a clean clone took 8 min 38 s on eight cores. The triode-width fault fails k, which runs core_dc (faults check) |
| R9 | Doubling the triode-load width cuts k to about 0.4, not 0.5, because the load's CM falls too. | minor | No test expects exactly one half. | the triode-width fault | The triode-width fault cuts k from 3.79 to 1.25 at tt (about a third), and the row k fails at every corner (faults check). No test expects one half |
| C1 | Bandwidth is judged only at ss_hot with high resistors. With low resistors R_T rises by about a third, and a core at 5.5 MHz falls to about 4.8 MHz. | serious | The crossings run each block's shortest bench at ss, 1.62 V, 85 C with low resistors, at ff with high resistors, and at ff, 1.62 V, 85 C. | make crossings | 6.80 MHz at ss, 1.62 V, 85 C with low resistors and 7.54 to 12.03 MHz at the other crossings, three blocks extracted (runs/crossings.log) |
| C2 | k through the bench source carries its R/(R+Rs) loading, so a model given that k is 5.5 % of FS off for a source driving the pins directly. | serious | core_dc also prints k_pin. The model takes k_pin with R, Rs and Rr as parameters, and model_check repeats one point at Rs = 1 kOhm. | core_dc (k_pin), model_check | k_pin 4.22 at tt and 3.50 to 4.97 over the locked corners and crossings, three blocks extracted. model_check at 200 mV with Rs = 1 kOhm differs from the transistors by at most 0.26 mV |
| C3 | The k, linearity and bandwidth rows bind on the extracted core, but core_dc and core_ac run on the schematic, so 150 fF of wiring per output could halve the output pole unseen. | serious | Once mult_core is drawn, its layout key in signoff/onadem.toml makes every bench simulate the extraction. Until then the rows stay on the pending list. | core_dc and core_ac on the extracted mult_core | mult_core, sumnet and bias have their layout keys, so core_dc and core_ac simulate their extractions at every locked corner in CI: k 3.56 to 4.11, linearity at most 2.05 % FS, 6.65 MHz at ss_hot. signoff/mult_core.toml ends SIGNOFF PASS with core_k 3.74 to 4.10 |
| D1 | startup read device currents inside the core, headroom about 20 core devices and mirror_loop injected across ideal route resistors, so on the extraction the locked startup row fails and the sense-swap fault crashes. | serious | startup watches the squarer and mirror gates, x, s, vctl and the core output CM, plus bias and filter currents. headroom and mirror_pm run in signoff/schematic.toml, on copies of the circuits that tools/loop_route.py writes with the route resistors. | startup and the sense swap on the extraction. A unit test keeps device probes into mult_core out of the startup bench | startup passes at 140 to 159 us with sumnet, mult_core and bias extracted, reading only their labelled nets, and the sense swap reads 500 us at every corner. headroom, mirror_pm and servo_pm pass in signoff/schematic.toml. The route resistors live only in the schematic copy, and a unit test keeps device probes out of the start-up and wake-up benches |
| D2 | The level shifter's n-well and the route across the squarer array add 9 to 14 % to the squarer gate node, against 5 % of bandwidth margin at the low-resistor crossing. | serious | The schematic carries the estimated well and route capacitance on the squarer gates and holds at least 5.5 MHz at ss_hot and at the low-resistor crossing. | core_ac at ss_hot and at the low-resistor crossing, with the estimate and then on the extraction | With the extracted wiring as wire loads, 7.02 MHz at ss_hot and 7.22 MHz at the low-resistor crossing on the schematic copy, and 6.65 and 6.80 MHz on the extraction (runs/extract.log). The wire loads are now read from the extraction by make schematic. The extraction first read 4.85 MHz, and the fix is in doc/failures.md |
| D3 | make sim, make crossings and the records would keep simulating the bare schematic after the core is drawn, about 10 % optimistic in bandwidth. | minor | tools/sim_config.py takes the blocks and their layout keys from signoff/onadem.toml (or signoff/schematic.toml for benches that read device internals) and prints which blocks come from an extraction. | make sim prints that mult_core comes from its extraction | make sim, make crossings, make extract, make k-ibias and the records print that sumnet, mult_core and bias come from their extractions, with the filter from its schematic. make linearity-resistor-loads and make offset-split edit the schematic and say so |
| D4 | A model that is k Vx Vy with poles shows zero linearity error and zero THD, so the long records on the model would say nothing. | minor | The model carries the core's compression and expansion terms, fitted at each corner from the core_dc grid. | make sweep-linearity and make thd, each with transistor check points | The model carries Vx^3 Vy, Vx Vy^3 and Vx^3 Vy^3 terms fitted within 0.11 % FS. make sweep-linearity gives 0.34 to 2.63 % FS on the model's 10 mV grid, and on the 81 core_dc points the model is within 0.13 % FS of the extracted core. make thd gives 0.47 % at 400 mVpp against 0.59 % on the transistors, so the model misses a dynamic part (doc/failures.md) |
| D5 | At the .noise operating point the reference is zero, so the noise referred to Vx is infinite or meaningless. | minor | A .noise run with Vy held at 200 mV DC, labelled an estimate of what the lock-in mixes down. | the datasheet's noise figure, with a check that the poly resistors make noise | benches/noise.sp: 123 to 160 uV rms at the output over 1 Hz to 5 kHz, 2.2 to 3.6 uV/rtHz referred to Vx, an estimate (runs/noise.log, signoff/schematic.toml). res_xhigh_po bodies are silent in ngspice's .noise, so the bench puts their noise back and checks it |
| E1 | The noise lever cut the filter tail current, but each tail carries 0.158 uA and its I R is already what the input swing needs, so no current is there to cut, and 86 to 110 uV of the output noise sits outside the sinks. | serious | No current cut and no 70 uV row. benches/noise.sp prints each device group's share, a project row holds the in-band noise at most 170 uV rms, and the flicker band is lowered by tail and sink area within a start-up of at most 200 us. | the noise bench in signoff/schematic.toml at the four corners, before and after the sizing (runs/noise.log, doc/failures.md) | The split names the filter's sinks and trims (81 to 111 uV rms) and the core (67 to 96 uV rms) first, then the tails, res_xhigh_po and the input pairs, with CMFB below 0.1 uV. The output noise reads 123 to 160 uV rms, from 128 to 166 before. At 10 Hz it reads 9.31 uV/rtHz at tt, from 9.81, against the 6 uV/rtHz goal: not met, since the core alone gives 8.2, and open in signoff/pending. Start-up reads 140 to 159 us |
| E2 | Raising k through V_r = I_ref R_b breaks linearity at the low-resistor corners, and the crossings cap k at tt near 4.0. | serious | k rises through the loads' K_T alone, with the replica at the loads' length so that the loads' expansion is gone, and V_r untouched. The filter's input pairs went from 200 to 120 um to give back the bandwidth. The core was redrawn once. | core_dc at the locked corners and make crossings on the extraction, headroom at the temperature-scaled low-resistor corner (runs/crossings.log, doc/failures.md) | k reads 3.79 at tt and 3.56 to 4.11 at the locked corners, 3.19 to 4.40 at the crossings. Linearity is at most 2.05 % FS at the locked corners and 2.01 % FS at the crossings, bandwidth 6.65 MHz at ss_hot, headroom 53.0 mV at the temperature-scaled low-resistor corner. signoff/mult_core.toml ends SIGNOFF PASS. Seven attempts are recorded |
| E3 | A drawn filter reaches the benches as one flat cell, so cmfb_loop, which servos nodes inside the biquad, and both sense-swap faults stop working. | serious | The filter is drawn with each CMFB loop break brought out, cmfb_loop reads only ports and labelled nets, the sense-swap patch edits the layout script too, and the noise bench runs on the schematic configuration. | cmfb_pm at the four corners on the extraction, and both fault entries caught with a figure | Closed. The filter is drawn flat, with each CMFB loop's sense path through a drawn 10k res_xhigh_po whose ends are labelled (sense1p, sense1n, sense2p, sense2n), and control1, control2, vcmf and vcmf_mid labelled for the loop bench's DC servos. cmfb_loop injects across those resistors and reads only ports and labelled nets, and startup, wake and power-down read only labelled nets. With all four blocks extracted (`signoff run signoff/onadem.toml`, SIGNOFF PASS) cmfb_pm reads 73.3 to 76.2 degrees over the four corners (the second loop 75.8 to 78.8), against 73.2 to 76.2 with the filter from its schematic (runs/filter_schematic.log, runs/filter_extracted.log). The sense-swap patch edits circuits/filter.spice and layout/filter_mos.py, is built with make layout, and both entries are caught with a figure at every corner: cmfb_pm -106.6 to -103.8 degrees and start-up 500 us. The noise bench runs in signoff/schematic.toml alone |
| E4 | Power-down devices added after drawing would break LVS of every drawn block and fail every locked row until each block is redrawn. | serious | en and its switches went into the schematics first, sumnet and bias were drawn once after that, and the core was redrawn once with its squarer-gate pull-downs and the k lever together. | the power-down and wake-up benches at the four corners on the schematic, then on the three extractions (runs/powerdown.log) | bias and sumnet were each drawn once, and the core redrawn once, all three at SIGNOFF PASS. On the extractions the power-down current reads 0.19 to 0.39 nA and the wake-up 110 to 160 us |
| E5 | A 20 nA power-down row cannot be measured with the benches' ideal 1 uA ibias, which either keeps sinking 1 uA or forces the copy gates over gmin. | serious | The powerdown bench feeds ibias from a PMOS mirror on its own supply and takes the vdd current from a transient, printing the pin's current and voltage. Wake-up runs with ibias held and with ibias 30 us after en. A planted fault that turns the filter's bias copy on with en low must fail the row. | powerdown, wake_held and wake_late at the four corners, and the fault entry | The vdd current reads 0.19 nA at tt (0.19 to 0.39 nA at the four corners) with the pin at its own supply and carrying 0.002 to 0.005 nA. wake_held reads 110 to 129 us and wake_late 141 to 160 us. The planted fault draws 15.4 uA at tt on the extraction and is caught |
| F1 | Start-up and wake-up figures read as time to usable output, but watch no differential output, inputs at rest. | minor | Documents say what is watched, and that signals settle later. | datasheet unit test; make datasheet | Stated; datasheet regenerates unchanged |

The second reading also noted three lesser points. The layout fault needs a build step, or the copy keeps the old GDS. The filter's temperature-scaled runs need the headroom bench too, because vcmf is a current times res_xhigh_po. It is run in make crossings, where ngspice's missing temperature coefficient of res_xhigh_po is put back by scaling the filter's resistor lengths by 1 + tc (T - 27) with tc = -1.47e-3 /K. The drawn core's own configuration must drive it through the bench bridge and the sumnet and load it with the filter.
