Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and the device look-ups. A second reading of the plan added cases C1 to C3. Each case
below held for the plan as it stood, and the table gives the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Each x pin sees the sumnet's R to the y common mode, so 10 kOhm of source per wire keeps only
       R/(R+Rs) = 0.91 of Vx. A k taken without the source is 4.5% of FS high.
     - serious
     - k is defined through the bench bridge (Rs = 10 kOhm, Rr = 1 kOhm) and centred near 4.4 at the
       pins.
     - core_dc prints k, k_rs0 and load_ratio
   * - R2
     - The filter's PMOS inputs left their tails in triode at ss, 1.62 V, -20 C, which shunts the
       degeneration and rectifies the 200 kHz ripple.
     - serious
     - vcmf = 0.25 V and wide weak-inversion PMOS inputs with body tied to source.
     - headroom (project row, at least 50 mV), demod at ss_cold
   * - R3
     - Filter tail and sink mismatch reaches the output as dI/G, and the core's gate shifts see a gain
       of 8 k Vov. The offset sigma reached 9 to 17 mV.
     - serious
     - Large long tail and sink pairs, squarer and level-shifter areas of at least 64 um^2.
     - offset (30 samples), make offset-split
   * - R4
     - The triode loads' resistance followed Vov_T - V_cm while the replica set Vov_T alone, so k moved
       twice as much as budgeted over the resistor corners.
     - serious
     - A cm replica sets vgt on the output common mode, so k depends on one resistor drop.
     - core_dc at every corner, make crossings
   * - R5
     - A swapped CMFB sense can sit on the balanced point of a latched loop and still read about 90
       degrees, and a settling time taken against the final value passes a railed output.
     - serious
     - pm_deg is read against the negative-feedback phase and is negative for positive feedback.
       t_settle_us uses fixed windows.
     - cmfb_loop, startup, and the planted sense swap in both
   * - R6
     - The level shifters, mirror loop and output node left the core at 4.9 to 5.4 MHz against 5 MHz.
     - serious
     - m = 2, level shifters at 1.5 uA, mirror followers at 2 uA.
     - mirror_loop (project row, at least 60 degrees), core_ac at ss_hot
   * - R7
     - The linearity budget relied on the squarer compression cancelling the triode expansion.
     - minor
     - Both terms are budgeted at each corner.
     - core_dc lin_err_pct at every corner
   * - R8
     - model_check costs about 8 CPU-minutes a corner, so a fault aimed at it is expensive.
     - minor
     - The triode-width fault fails the row k instead.
     - not built yet
   * - R9
     - Doubling the triode-load width cuts k to about 0.4, not 0.5, because the load's CM falls too.
     - minor
     - No test expects exactly one half.
     - not built yet
   * - C1
     - Bandwidth is judged only at ss_hot with high resistors. With low resistors R_T rises by about
       a third, and a core at 5.5 MHz falls to about 4.8 MHz.
     - serious
     - The crossings run each block's shortest bench at ss, 1.62 V, 85 C with low resistors, at ff with
       high resistors, and at ff, 1.62 V, 85 C.
     - make crossings (5.27 MHz at ss, 1.62 V, 85 C with low resistors against 5.63 MHz with
       high resistors, both on the schematic)
   * - C2
     - k through the bench source carries its R/(R+Rs) loading, so a model given that k is 5.5% of FS
       off for a source driving the pins directly.
     - serious
     - core_dc also prints k_pin. The model is to take k_pin with R, Rs and Rr as its loading
       parameters, and model_check is to repeat one point with Rs = 1 kOhm.
     - core_dc (k_pin); the model and model_check are not built yet
   * - C3
     - The k, linearity and bandwidth rows bind on the extracted core, but core_dc and core_ac run on
       the schematic, so wiring capacitance of 150 fF per output could halve the output pole unseen.
     - serious
     - Once mult_core is drawn, core_dc and core_ac include its freshly extracted netlist and fail
       without it. Until then the three rows stay on the pending list.
     - not built yet
