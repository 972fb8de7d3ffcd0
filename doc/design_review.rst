Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and the device look-ups (R1 to R9). A second reading of the same plan added C1 to C3.
After the first channel landed, the plan to close the corners, draw the core and build the model was
reviewed against the landed files (D1 to D5). Each case below held for the plan as it stood, and the
plan now carries its fix.

Every figure is from the schematic, since no block is drawn yet. Unless a row says otherwise it comes
from ``signoff run signoff/onadem.toml`` at the four locked corners (tt, ss_cold, ss_hot, ff_cold),
and the rows headroom and mirror_pm come from ``signoff/schematic.toml`` at the same corners. Figures
that read "present schematic" were taken on mult_core as it stood before the squarer current servo
(commit a5370ae), and will move when the redesigned core lands.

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
     - load_ratio 0.903 at tt and 0.888 to 0.916 over the corners (runs/linearity_resistor_loads.log,
       triode part). model_check is not built
   * - R2
     - The filter's PMOS inputs left their tails in triode at ss, 1.62 V, -20 C, which shunts the
       degeneration and rectifies the 200 kHz ripple.
     - serious
     - vcmf = 0.25 V and wide weak-inversion PMOS inputs with body tied to source.
     - headroom (project row, at least 50 mV), demod at ss_cold, and make crossings with the filter's
       resistor temperature coefficient
     - 65.8 to 105.3 mV, least in the first integrator's sinks. Squarers, mirror inputs and the
       filter's input and sense pairs keep at least 185 mV (present schematic). With the filter
       lengths scaled for temperature, 76.1 to 115.1 mV (runs/crossings.log)
   * - R3
     - Filter tail and sink mismatch reaches the output as dI/G, and the core's gate shifts see a gain
       of 8 k Vov, so the offset sigma reached 9 to 17 mV.
     - serious
     - Large long tail and sink pairs, squarer and level-shifter areas of at least 64 um^2.
     - offset (30 samples at tt), make offset-split
     - sigma 6.84 mV, 5.09 mV with mismatch in mult_core alone and 3.86 mV in the filter alone
       (runs/offset_mult_core.log, runs/offset_filter.log)
   * - R4
     - The loads' resistance followed Vov_T - V_cm while the replica set Vov_T alone, so k moved twice
       as much as budgeted over the resistor corners.
     - serious
     - A cm replica sets vgt on the output CM, so k depends on one resistor drop.
     - core_dc at every corner, make crossings
     - k 3.73 to 4.21. With low and high resistors at tt 3.77 and 3.83 against 3.90
       (runs/crossings.log)
   * - R5
     - A swapped CMFB sense can sit on the balanced point of a latched loop and read about 90 degrees,
       and a settling time taken against the final value passes a railed output.
     - serious
     - pm_deg is read against the negative-feedback phase and is negative for positive feedback.
       t_settle_us uses fixed windows.
     - cmfb_loop, startup, and the planted sense swap in both
     - Clean: 79.8 to 81.3 degrees, start-up 88.4 to 100.9 us with windows on core top-level nets
       only. Sense swapped (signoff sim on a patched copy): -95.0 to -100.3 degrees, and a start-up
       that never settles (500 us) at every corner (present schematic)
   * - R6
     - The level shifters, mirror loop and output node left the core at 4.9 to 5.4 MHz against 5 MHz.
     - serious
     - m = 2, level shifters at 2.5 uA, mirror followers at 2 uA, every node budgeted.
     - mirror_loop (project row, at least 60 degrees), core_ac at ss_hot
     - 5.63 MHz at ss_hot. Mirror loop 62.7 to 75.4 degrees, and 50.1 degrees at ff, 1.98 V, -20 C
       with high resistors (make crossings, pending). core_ac on the extraction waits for the layout
   * - R7
     - The linearity budget relied on the squarer compression cancelling the triode expansion.
     - minor
     - Both terms are budgeted at each corner.
     - core_dc lin_err_pct at every corner, make crossings, and make linearity-resistor-loads
     - 0.81 to 1.85 % FS with the triode pair. With res_high_po loads of the same incremental
       resistance, 2.10 to 3.26 % FS, so the loads take back 0.9 to 1.4 % FS and the squarers alone
       exceed 3 % at ff_cold (runs/linearity_resistor_loads.log, present schematic). With low
       resistors 3.02 % at tt and 3.59 % at ss, 1.62 V, 85 C (make crossings, pending)
   * - R8
     - model_check costs about 8 CPU-minutes a corner, so a fault aimed at it would rerun it
       everywhere.
     - minor
     - The triode-width fault fails the row k, which runs core_dc.
     - a whole signoff run in a clean clone on eight cores
     - not run, the model is not built
   * - R9
     - Doubling the triode-load width cuts k to about 0.4, not 0.5, because the load's CM falls too.
     - minor
     - No test expects exactly one half.
     - the triode-width fault
     - not built, it lands with the model
   * - C1
     - Bandwidth is judged only at ss_hot with high resistors. With low resistors R_T rises by about a
       third, and a core at 5.5 MHz falls to about 4.8 MHz.
     - serious
     - The crossings run each block's shortest bench at ss, 1.62 V, 85 C with low resistors, at ff
       with high resistors, and at ff, 1.62 V, 85 C.
     - make crossings
     - 5.27 MHz at ss, 1.62 V, 85 C with low resistors, 6.63 to 11.46 MHz at the other crossings
       (runs/crossings.log)
   * - C2
     - k through the bench source carries its R/(R+Rs) loading, so a model given that k is 5.5 % of FS
       off for a source driving the pins directly.
     - serious
     - core_dc also prints k_pin. The model takes k_pin with R, Rs and Rr as parameters, and
       model_check repeats one point at Rs = 1 kOhm.
     - core_dc (k_pin), model_check
     - k_pin 4.35 at tt and 4.09 to 4.64 over the corners. The model and model_check are not built
   * - C3
     - The k, linearity and bandwidth rows bind on the extracted core, but core_dc and core_ac run on
       the schematic, so 150 fF of wiring per output could halve the output pole unseen.
     - serious
     - Once mult_core is drawn, its layout key in signoff/onadem.toml makes every bench simulate the
       extraction. Until then the rows stay on the pending list.
     - core_dc and core_ac on the extracted mult_core
     - not run, the layout is not drawn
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
     - On the present schematic, startup passes at 88.4 to 100.9 us and the sense swap reads 500 us
       at every corner. headroom and mirror_pm in signoff/schematic.toml read the figures of R2 and
       R6. The extraction run waits for the layout
   * - D2
     - The level shifter's n-well and the route across the squarer array add 9 to 14 % to the squarer
       gate node, against 5 % of bandwidth margin at the low-resistor crossing.
     - serious
     - The schematic carries the estimated well and route capacitance on the squarer gates and holds
       at least 5.5 MHz at ss_hot and at the low-resistor crossing.
     - core_ac at ss_hot and at the low-resistor crossing, with the estimate and then on the
       extraction
     - Without the estimate, 5.63 MHz at ss_hot and 5.27 MHz at the crossing (present schematic).
       The run with the estimate waits for the redesigned core
   * - D3
     - make sim, make crossings and the records would keep simulating the bare schematic after the
       core is drawn, about 10 % optimistic in bandwidth.
     - minor
     - tools/sim_config.py takes the blocks and their layout keys from signoff/onadem.toml (or
       signoff/schematic.toml for benches that read device internals) and prints which blocks come
       from an extraction.
     - make sim prints that mult_core comes from its extraction
     - It prints that no block comes from an extraction, since none is drawn. make
       linearity-resistor-loads and make offset-split edit the schematic and say so
   * - D4
     - A model that is k Vx Vy with poles shows zero linearity error and zero THD, so the long
       records on the model would say nothing.
     - minor
     - The model carries the core's compression and expansion terms, fitted at each corner from the
       core_dc grid.
     - make sweep-linearity and make thd, each with transistor check points
     - not built, the model is not written
   * - D5
     - At the .noise operating point the reference is zero, so the noise referred to Vx is infinite
       or meaningless.
     - minor
     - A .noise run with Vy held at 200 mV DC, labelled an estimate of what the lock-in mixes down.
     - the datasheet's noise figure, with a check that the poly resistors make noise
     - not built, the datasheet is not written

The second reading also noted three lesser points. The layout fault needs a build step, or the
copy keeps the old GDS. The filter's temperature-scaled runs need the headroom bench too, because
vcmf is a current times res_xhigh_po. It is run in make crossings, where ngspice's missing
temperature coefficient of res_xhigh_po is put back by scaling the filter's resistor lengths by
1 + tc (T - 27) with tc = -1.47e-3 /K. The drawn core's own configuration must drive it through the
bench bridge and the sumnet and load it with the filter.
