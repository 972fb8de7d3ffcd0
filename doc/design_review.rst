Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and the device look-ups (R1 to R9). A second reading of the same plan added C1 to C3.
After the first channel landed, the plan to close the corners, draw the core and build the model was
reviewed against the landed files (D1 to D5). Each case below held for the plan as it stood, and the
plan now carries its fix.

mult_core is drawn, and unless a row says otherwise each figure comes from ``signoff run
signoff/onadem.toml`` at the four locked corners (tt, ss_cold, ss_hot, ff_cold), which simulates the
extracted core with the other blocks from their schematics. The rows headroom, mirror_pm and
servo_pm come from ``signoff/schematic.toml`` at the same corners, on the schematic copy with the
extracted wiring as wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 20 18 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Result now
   * - R1
     - Each x pin sees the sumnet's R to the y CM, so 10 kOhm per wire keeps only R/(R+Rs) = 0.91 of
       Vx, and a k taken without the source is 4.5 % of FS high.
     - serious
     - k is defined through the bench bridge (Rs = 10 kOhm, Rr = 1 kOhm) and centred near 4.4 at the
       pins.
     - core_dc prints k, k_rs0 and load_ratio; later model_check at 200 mV with the source
     - load_ratio 0.895 at tt and 0.875 to 0.910 over the locked corners and crossings, extracted
       core (signoff run, make crossings). model_check at 200 mV through the bridge differs from the
       transistors by at most 0.15 mV
   * - R2
     - The filter's PMOS inputs left their tails in triode at ss, 1.62 V, -20 C, which shunts the
       degeneration and rectifies the 200 kHz ripple.
     - serious
     - vcmf = 0.25 V and wide weak-inversion PMOS inputs with body tied to source.
     - headroom (project row, at least 50 mV), demod at ss_cold, and make crossings with the filter's
       resistor temperature coefficient
     - 87.8 to 123.9 mV at the locked corners and 58.4 mV or more at the crossings
       (signoff/schematic.toml, make crossings). With the filter lengths scaled for temperature,
       93.1 to 133.5 mV at the locked corners and 54.7 mV at ss, 1.62 V, 85 C with low resistors,
       least in the filter's output sinks, after vcmf's resistor took a res_high_po part
       (doc/failures.md)
   * - R3
     - Filter tail and sink mismatch reaches the output as dI/G, and the core's gate shifts see a gain
       of 8 k Vov, so the offset sigma reached 9 to 17 mV.
     - serious
     - Large long tail and sink pairs, squarer and level-shifter areas of at least 64 um^2.
     - offset (30 samples at tt), make offset-split
     - sigma 6.11 mV with the core extracted (signoff run). On the schematic, 5.86 mV with mismatch
       in mult_core alone and 3.65 mV in the filter alone (runs/offset_mult_core.log,
       runs/offset_filter.log)
   * - R4
     - The loads' resistance followed Vov_T - V_cm while the replica set Vov_T alone, so k moved twice
       as much as budgeted over the resistor corners.
     - serious
     - A cm replica sets vgt on the output CM, so k depends on one resistor drop.
     - core_dc at every corner, make crossings
     - k 3.24 to 3.74 at the locked corners, and 2.87 to 4.31 at the crossings, extracted core
       (signoff run, make crossings)
   * - R5
     - A swapped CMFB sense can sit on the balanced point of a latched loop and read about 90 degrees,
       and a settling time taken against the final value passes a railed output.
     - serious
     - pm_deg is read against the negative-feedback phase and is negative for positive feedback.
       t_settle_us uses fixed windows.
     - cmfb_loop, startup, and the planted sense swap in both
     - Clean: 79.5 to 81.2 degrees, start-up 84.8 to 97.1 us with windows on core top-level nets
       only, core extracted. The planted sense swap fails both rows at every corner (faults check, 2
       of 2)
   * - R6
     - The level shifters, mirror loop and output node left the core at 4.9 to 5.4 MHz against 5 MHz.
     - serious
     - m = 2, level shifters at 2.5 uA, mirror followers at 2 uA, every node budgeted.
     - mirror_loop (project row, at least 60 degrees), core_ac at ss_hot
     - 5.66 MHz at ss_hot on the extracted core, 5.95 MHz on the schematic copy. Mirror loop 62.4 to
       72.2 degrees at the locked corners and 62.8 degrees or more at the crossings
       (signoff/schematic.toml, make crossings)
   * - R7
     - The linearity budget relied on the squarer compression cancelling the triode expansion.
     - minor
     - Both terms are budgeted at each corner.
     - core_dc lin_err_pct at every corner, make crossings, and make linearity-resistor-loads
     - 0.41 to 1.70 % FS at the locked corners and at most 2.56 % at the crossings, extracted core.
       With res_high_po loads in place of the triode pair, 2.10 to 3.26 % FS on the schematic before
       the servo redesign (runs/linearity_resistor_loads.log, not rerun since)
   * - R8
     - model_check costs about 8 CPU-minutes a corner, so a fault aimed at it would rerun it
       everywhere.
     - minor
     - The triode-width fault fails the row k, which runs core_dc.
     - a whole signoff run in a clean clone on eight cores
     - model_check costs about 4.5 CPU-minutes a corner, nearly all in six transistor transients.
       The triode-width fault fails k, which runs core_dc (faults check)
   * - R9
     - Doubling the triode-load width cuts k to about 0.4, not 0.5, because the load's CM falls too.
     - minor
     - No test expects exactly one half.
     - the triode-width fault
     - The triode-width fault cuts k from 3.50 to 1.16 at tt (about a third), and the row k fails at
       every corner (faults check). No test expects one half
   * - C1
     - Bandwidth is judged only at ss_hot with high resistors. With low resistors R_T rises by about a
       third, and a core at 5.5 MHz falls to about 4.8 MHz.
     - serious
     - The crossings run each block's shortest bench at ss, 1.62 V, 85 C with low resistors, at ff
       with high resistors, and at ff, 1.62 V, 85 C.
     - make crossings
     - 5.69 MHz at ss, 1.62 V, 85 C with low resistors and 6.58 to 11.62 MHz at the other crossings,
       extracted core (runs/crossings.log)
   * - C2
     - k through the bench source carries its R/(R+Rs) loading, so a model given that k is 5.5 % of FS
       off for a source driving the pins directly.
     - serious
     - core_dc also prints k_pin. The model takes k_pin with R, Rs and Rr as parameters, and
       model_check repeats one point at Rs = 1 kOhm.
     - core_dc (k_pin), model_check
     - k_pin 3.90 at tt and 3.16 to 4.88 over the locked corners and crossings, extracted core.
       model_check at 200 mV with Rs = 1 kOhm differs from the transistors by at most 0.19 mV
   * - C3
     - The k, linearity and bandwidth rows bind on the extracted core, but core_dc and core_ac run on
       the schematic, so 150 fF of wiring per output could halve the output pole unseen.
     - serious
     - Once mult_core is drawn, its layout key in signoff/onadem.toml makes every bench simulate the
       extraction. Until then the rows stay on the pending list.
     - core_dc and core_ac on the extracted mult_core
     - mult_core has its layout key, so core_dc and core_ac simulate its extraction at every locked
       corner in CI: k 3.24 to 3.74, linearity at most 1.70 % FS, 5.66 MHz at ss_hot.
       signoff/mult_core.toml ends SIGNOFF PASS
   * - D1
     - startup read device currents inside the core, headroom about 20 core devices and mirror_loop
       injected across ideal route resistors, so on the extraction the locked startup row fails and
       the sense-swap fault crashes.
     - serious
     - startup watches the squarer and mirror gates, x, s, vctl and the core output CM, plus bias and
       filter currents. headroom and mirror_pm run in signoff/schematic.toml, on copies of the
       circuits that tools/loop_route.py writes with the route resistors.
     - startup and the sense swap on the extraction. A unit test keeps device probes into mult_core
       out of the startup bench
     - startup passes at 84.8 to 97.1 us on the extraction, and the sense swap reads 500 us at every
       corner. headroom, mirror_pm and servo_pm pass in signoff/schematic.toml. The route resistors
       live only in the schematic copy
   * - D2
     - The level shifter's n-well and the route across the squarer array add 9 to 14 % to the squarer
       gate node, against 5 % of bandwidth margin at the low-resistor crossing.
     - serious
     - The schematic carries the estimated well and route capacitance on the squarer gates and holds
       at least 5.5 MHz at ss_hot and at the low-resistor crossing.
     - core_ac at ss_hot and at the low-resistor crossing, with the estimate and then on the
       extraction
     - With the extracted wiring as wire loads, 5.95 MHz at ss_hot and 6.05 MHz at the low-resistor
       crossing on the schematic copy, and 5.66 and 5.69 MHz on the extraction (runs/extract.log).
       The extraction first read 4.85 MHz, and the fix is in doc/failures.md
   * - D3
     - make sim, make crossings and the records would keep simulating the bare schematic after the
       core is drawn, about 10 % optimistic in bandwidth.
     - minor
     - tools/sim_config.py takes the blocks and their layout keys from signoff/onadem.toml (or
       signoff/schematic.toml for benches that read device internals) and prints which blocks come
       from an extraction.
     - make sim prints that mult_core comes from its extraction
     - make sim, make crossings and make extract print that mult_core comes from the extraction of
       build/gds/mult_core.gds. make linearity-resistor-loads and make offset-split edit the
       schematic and say so
   * - D4
     - A model that is k Vx Vy with poles shows zero linearity error and zero THD, so the long
       records on the model would say nothing.
     - minor
     - The model carries the core's compression and expansion terms, fitted at each corner from the
       core_dc grid.
     - make sweep-linearity and make thd, each with transistor check points
     - The model carries Vx^3 Vy, Vx Vy^3 and Vx^3 Vy^3 terms fitted within 0.08 % FS. make sweep-
       linearity gives 0.51 to 2.19 % FS on the model, within 0.10 % FS of the extracted core at 81
       check points. make thd gives 0.51 % at 400 mVpp against 0.77 % on the transistors, so the
       model misses a dynamic part (doc/failures.md)
   * - D5
     - At the .noise operating point the reference is zero, so the noise referred to Vx is infinite
       or meaningless.
     - minor
     - A .noise run with Vy held at 200 mV DC, labelled an estimate of what the lock-in mixes down.
     - the datasheet's noise figure, with a check that the poly resistors make noise
     - benches/noise.sp: 128 to 166 uV rms at the output over 1 Hz to 5 kHz, 2.6 to 4.0 uV/rtHz
       referred to Vx, an estimate (runs/noise.log, extracted core). res_xhigh_po bodies are silent
       in ngspice's .noise, so the bench puts their noise back and checks it

The second reading also noted three lesser points. The layout fault needs a build step, or the
copy keeps the old GDS. The filter's temperature-scaled runs need the headroom bench too, because
vcmf is a current times res_xhigh_po. It is run in make crossings, where ngspice's missing
temperature coefficient of res_xhigh_po is put back by scaling the filter's resistor lengths by
1 + tc (T - 27) with tc = -1.47e-3 /K. The drawn core's own configuration must drive it through the
bench bridge and the sumnet and load it with the filter.
