Design review
=============

Each row is a failing case of the plan or of the built design, worked by hand from the kit's model parameters or shown by a run, before any circuit was entered (rows 1 to 12) or after a landing (rows 13 to 24). Rows 14 and 15 needed no change and say why. Every other row changed the design or its benches. The last column names the run that covers the case.

Figures are from the schematic (xschem leaf cells with estimated wire loads) unless the row says otherwise. Where a row names the extracted core, the core comes from its layout and the blocks around it stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - 2LO leakage. Both bottom-quad tails carry about 41 mV of rectified LO at 5.2 GHz in common mode, and Q2's base is the RF input node, so its base-collector capacitance carried the ripple straight to the pin.
     - serious
     - Q2 got a common-base cascode Q12 (four units, base on vb_cb), so both micromixer outputs are common-base. The vb_cb MIM sits in the micromixer cell, and in the layout beside the Q11 and Q12 band.
     - Leakage bench, row lo2_leakage over 16 mismatch samples at typical with the extracted core: LO2_FIG (CI run). The bench log gives the 5.2 GHz amplitude at both tails and at the RF input node.
   * - 2
     - Vce over 1.5 V on npn13G2 whose collectors face vdd-referenced nodes (the sink feeding the PMOS mirror diode, the vcm_ref sink, the CMFB tail, the level-shift sinks).
     - serious
     - Series rppd drops above every such collector: 10 kOhm on the PMOS-diode sink, 12.5 kOhm on the vcm_ref sink, 21 kOhm on each level-shift sink. The CMFB tail sits under 0.39 V of pair emitter resistance plus 0.26 V of its own degeneration, 0.65 V of drop in all, rather than the planned 0.55 V of tail degeneration alone, because vb_n is too low for that.
     - Mixer bench at 3.45 V at all three corners, Vce over all 42 npn13G2 of impari found from the netlist, extreme device printed: 1.196 V at typical and 1.389 V at fast_hot (both the CMFB tail xdut.xif.xqat), 1.100 V at slow_cold (the IF pair unit xdut.xif.xq1_n).
   * - 3
     - Vce floor at fast_hot for the bottom quad, Q11 and Q12, with tap drops 9% low at bcs and the tails riding up with the LO.
     - serious
     - dVb 0.52 V, dVa raised to 0.46 V (the plan's 0.42 V left Q11 and Q12 at 0.348 V in a core run at fast_hot), LO held near 225 mV at the bases.
     - Mixer bench at fast_hot with the per-group Vce table in its log. Lowest per group: bottom quad 0.370 V, Q11 and Q12 0.375 V, CMFB error pair 0.615 V, everything else above 0.72 V.
   * - 4
     - Dummy npn13G2 units in the layout extract as devices that sit outside the Vce window or fail LVS.
     - serious
     - No dummies in the core. Symmetry comes from the common-centroid rows and the wiring mirrored about the core's axis.
     - LVS of the core matches all 24 npn13G2 of the layout to the schematic. The mixer bench on the extracted core has 42 npn13G2 in its Vce figures, the 24 of the core among them, at every corner.
   * - 5
     - model_agreement cannot fail if the model's gain is fitted to the mixer's conversion gain.
     - serious
     - g_c is the product of four block figures: the micromixer's gm into the quad tails (.ac at 5.22 GHz, LO held), the stacked quads' switching gain (transient with the real LO and an ideal 5.22 GHz tail current), the load and IF transimpedance (.ac at 20 MHz) and the factor that refers the loaded IF to the model's open-circuit source. The mixer's gain is only compared with.
     - model bench at every corner, printing g_c and its factors: model against transistors 0.034, 0.035 and 0.032 dB at typical, slow_cold and fast_hot (CI run of 2026-12-23). The planted fault that divides the switching function by its fundamental twice fails model_agreement at every corner (2.05 to 2.12 dB).
   * - 6
     - Model parameters at slow_cold and fast_hot had no source run, and a stale cache could leak between benches.
     - moderate
     - The model command writes its own decks, its simulator set-up and a probed copy of the core into its run folder, and runs them through the corner's header and netlist, so nothing is shared between benches or corners. It stops with an error on a failed run, a missing raw file or vector, or a frequency point that the run does not hold.
     - The model bench at all three corners in every CI run from a clean tree, and its tests: a missing and a garbled raw file, an ngspice run that fails and a command without its environment must all fail, and known R-C ports and two-tone laws read back exactly.
   * - 7
     - A single injection at the high-impedance PMOS gate line reads the CMFB loop gain about 10 dB and tens of degrees wrong.
     - moderate
     - Tian's method: a 0 V probe source in the gate line and a 0 A shunt source from the bench, two .ac runs, no change to the loop or its DC point.
     - cmfb bench at every corner. The phase-margin script is tested on a two-pole gm-C loop with a known 60 degree margin, which it reads as 60.00 degrees, and on a single-injection reading that comes out wrong.
   * - 8
     - A replica holding one RE drop would run the micromixer 24% low.
     - moderate
     - The vb_cb replica stacks two unit diodes and two unit RE, as Q11 over Q1, at 125 uA.
     - Operating point of core and bias at typical: 122 uA in each Q11, Q1 and Q2 unit (0.49 mA per side).
   * - 9
     - A CI run holds 41 to 48 whole-mixer transients, not 30.
     - moderate
     - Budget rewritten. The measured CPU time of one mixer transient is in the README.
     - README, CPU time of the mixer bench at typical.
   * - 10
     - The IF pair had only 0.52 V of Vce at fast_hot, and IIP3 fits could read a clipped or unsettled run.
     - moderate
     - A level shift (5.1 kOhm rppd and a 50 uA sink) sits before the IF bases, for 0.83 to 1.12 V of pair Vce. The IF tail spreads 0.71 V over the corners (0.60 to 1.31 V), which cannot fit the planned 0.7 to 1.35 V window, so it is centred between the hard limits instead. a3 is fitted at -40 dBm per tone after 40 ns of settling.
     - Mixer bench Vce table. Transistor two-tone runs on the extracted core at -45, -40 and -35 dBm per tone: IIP3 -3.30, -4.02 and -3.97 dBm at fast_hot and -3.97, -4.50 and -4.42 dBm at typical, so the three levels agree within 0.72 dB at fast_hot and 0.53 dB at typical (runs of 2026-12-23 outside CI, from the model bench's decks with the level changed).
   * - 11
     - The polyphase filter's input is not 100 Ohm, so the planned 100 Ohm sections overdrive the quads.
     - moderate
     - 75 Ohm sections, 224 to 228 mV at the quad bases at every corner.
     - lo_min_mv of the mixer bench at every corner.
   * - 12
     - The CMFB loop was checked with a purely differential load. A next stage with 2 pF from each pin to vss lowers the output common-mode pole and could cost tens of degrees of margin.
     - moderate
     - The cmfb bench runs both loads, 2 kOhm and 1 pF across the pins and the same plus 2 pF from each pin to vss, and reports the lower margin.
     - cmfb bench at every corner, and the project's own row cmfb_margin_cm_load: 75.9 degrees with the common-mode load against 84.1 degrees without it, at typical. The cmfb_step bench steps vcm_ref by 10 mV under both loads, with 0.01 and 0.03% overshoot at typical.
   * - 13
     - The CMFB planted fault with swapped error-amplifier inputs latches the loop, and the loop-gain script then stops with an error, which signoff counts as no catch.
     - moderate
     - The planted CMFB fault is the compensation typed at a tenth of its width (each Miller capacitor 0.07 pF), a slip that leaves the loop working and its margin measurable.
     - Fault cmfb_compensation in signoff/impari.toml: cmfb_phase_margin reads 20.1 to 27.9 degrees at the three corners and fails with its figure printed.
   * - 14
     - The bias has no start-up circuit, and the CMFB loop could come up in a wrong state.
     - moderate
     - No change was needed. The powerup bench ramps vdd and iref from zero over 100 ns with the LO held, and the own row powerup_common_mode holds the IF common mode within 5 mV of vcm_ref 1 us later.
     - powerup bench at every corner: 0.91, 0.94 and 0.64 mV at typical, slow_cold and fast_hot, the same as the operating point's 0.91 mV at typical.
   * - 15
     - The kit's VBIC model printed a "temperature limiting function received NaN" notice at every operating point of the mixer.
     - minor
     - Traced to the first Newton attempt, which pulls the thermal nodes of the Q11 units to 15 K, where the model's temperature derivative of the saturation currents is 0/0. Gmin stepping converges to the same point, so nothing was changed.
     - Operating point at typical started from a .nodeset of the normal result: no notice, and every node within 14 nV of the normal run. The note is in doc/failures.md.
