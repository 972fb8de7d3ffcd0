# Design review results

We keep here, for each finding of the design review, the run that covers it and its result on the present circuit. The findings themselves are told in doc/design_review.rst. Every figure is from the schematic. Unless a line says otherwise it comes from `signoff run signoff/onadem.toml` at the four locked corners (tt, ss_cold, ss_hot, ff_cold).

| Finding | Run | Result now |
|---|---|---|
| R1, sumnet loading of the bridge | core_dc prints k through the bridge (Rs = 10 kOhm, Rr = 1 kOhm), k_rs0 with no source resistance, and their ratio load_ratio | load_ratio is 0.903 at tt and 0.888 to 0.916 over the corners. R/(R+Rs) R/(R+Rr) is 0.90 for R near 98 kOhm. k at the pins (k_pin) is 4.35 at tt. The model_check point is not built yet |
| R2, filter tail headroom | headroom bench (project row, at least 50 mV) and demod at every corner | 65.8 to 105.3 mV at the locked corners and 51.5 to 112.1 mV in make crossings. The least is always in the first integrator's sinks, after their node was raised by 60 mV. The PMOS tails keep over 360 mV. demod is met at ss_cold (83.8 mV) |
| R3, offset | offset, 30 samples at tt, and make offset-split with the same seeds | sigma 6.84 mV in all. Mismatch in mult_core alone gives 5.09 mV and in the filter alone 3.86 mV (runs/offset_mult_core.log, runs/offset_filter.log) |
| R4, k against the resistor corner | core_dc at every corner and make crossings | k is 3.73 to 4.21 over the corners. With low and high resistors at tt it is 3.77 and 3.83 against 3.90 at tt, within 4 % (runs/crossings.log) |
| R5, latched or sign-flipped CMFB | cmfb_loop and startup, and the planted sense swap in both | The clean design reads 79.8 to 81.3 degrees and settles in 88.4 to 100.9 us. The faults check of signoff run holds both entries. On a copy with the sense swapped, signoff sim read -97 to -100 degrees and a start-up that never settles in the 500 us record at every corner |
| R6, core bandwidth | mirror_loop (project row, at least 60 degrees, by double injection on the closed channel) and core_ac at ss_hot | Bandwidth 5.63 MHz at ss_hot. The mirror loop reads 62.7 to 75.4 degrees. Both needed smaller mirror units and level shifters at 2.5 uA, so the power at tt is 57.5 uW (doc/failures.md). In make crossings the loop falls to 50.1 degrees at ff with high resistors, which is on the pending list. core_ac on the extracted core waits for the layout |
| R7, linearity terms | core_dc lin_err_pct at every corner and in make crossings | 0.81 to 1.85 % FS at the locked corners. With low resistors the error is 3.02 % at tt and 3.59 % at ss, 1.62 V, 85 C, over the 3 % limit, and is on the pending list. The run with resistor loads in place of the triode pair is not made yet |
| R8, model_check cost | a whole signoff run in a clean clone | The model is not built yet |
| R9, doubled triode width | the triode-width fault | Not built yet, it lands with the model |
| C1, bandwidth at low resistors | make crossings runs core_dc, core_ac, mirror_loop, cmfb_loop and headroom at tt with low and with high resistors, at ss, 1.62 V, 85 C with low resistors, at ff, 1.98 V, -20 C with high resistors and at ff, 1.62 V, 85 C with typical resistors | Bandwidth 5.27 MHz at ss, 1.62 V, 85 C with low resistors, 6 % below ss_hot and still above 5 MHz, and 6.63 to 11.46 MHz elsewhere. The same run found the linearity miss under R7 and the mirror loop margin under R6 |
| C2, k of the model against other sources | core_dc prints k_pin | k_pin is 4.35 at tt and 4.09 to 4.64 over the corners. The model, with R, Rs and Rr as parameters, and the model_check point at Rs = 1 kOhm are not built yet |
| C3, rows bound to the extracted core | core_dc and core_ac on the extracted mult_core | Not built yet. The three rows run on the schematic until mult_core is drawn |
