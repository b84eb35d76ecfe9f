Design review
=============

Each row is a failing case of the design, worked by hand from the kit's model parameters or shown by a run, before any circuit was entered (rows 1 to 12), after a landing (rows 13 to 24), or in the review of the quads' matching (rows 25 to 29, found by arithmetic before the change) and while it landed (rows 30 and 31). Rows I1 to I4 are the review of the I/Q pair plan, found by arithmetic before the pair was entered. Row I5 was found by a run of the pair after it landed. Rows 14 and 15 needed no change and say why. Every other row changed the design or its benches. The last column names the run that covers the case.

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
     - Leakage bench, row lo2_leakage over 16 mismatch samples at typical with the extracted core: -71.19 dBm at worst (CI run of 2026-12-23). The bench log gives the 5.2 GHz amplitude at both tails and at the RF input node.
   * - 2
     - Vce over 1.5 V on npn13G2 whose collectors face vdd-referenced nodes (the sink feeding the PMOS mirror diode, the vcm_ref sink, the CMFB tail, the level-shift sinks).
     - serious
     - Series rppd drops above every such collector: 10 kOhm on the PMOS-diode sink, 12.5 kOhm on the vcm_ref sink, 21 kOhm on each level-shift sink. The CMFB tail sits under 0.39 V of pair emitter resistance plus 0.26 V of its own degeneration, 0.65 V of drop in all, rather than the 0.55 V of tail degeneration alone that was first budgeted, because vb_n is too low for that.
     - Mixer bench at 3.45 V at all three corners, Vce over all 42 npn13G2 of impari found from the netlist, extreme device printed: 1.194 V at typical and 1.387 V at fast_hot (both the CMFB tail xdut.xif.xqat), 1.095 V at slow_cold (the IF pair unit xdut.xif.xq2_n), in the CI run of 2026-12-23.
   * - 3
     - Vce floor at fast_hot for the bottom quad, Q11 and Q12, with tap drops 9% low at bcs and the tails riding up with the LO.
     - serious
     - dVb 0.52 V, dVa raised to 0.46 V (the first 0.42 V left Q11 and Q12 at 0.348 V in a core run at fast_hot), LO held near 225 mV at the bases.
     - Mixer bench at fast_hot with the per-group Vce table in its log (CI run of 2026-12-23). Lowest per group: bottom quad 0.373 V, Q11 and Q12 0.375 V, CMFB error pair 0.615 V, everything else above 0.72 V.
   * - 4
     - Dummy npn13G2 units in the layout extract as devices that sit outside the Vce window or fail LVS.
     - serious
     - No dummies in the core. Symmetry comes from the common-centroid rows and the wiring mirrored about the core's axis.
     - LVS of the core matches all 24 npn13G2 of the layout to the schematic. The mixer bench on the extracted core has 42 npn13G2 in its Vce figures, the 24 of the core among them, at every corner.
   * - 5
     - model_agreement cannot fail if the model's gain is fitted to the mixer's conversion gain.
     - serious
     - g_c is the product of four block figures: the micromixer's gm into the quad tails (.ac at 5.22 GHz, LO held), the stacked quads' switching gain (transient with the real LO and an ideal 5.22 GHz tail current), the load and IF transimpedance (.ac at 20 MHz) and the factor that refers the loaded IF to the model's open-circuit source. The mixer's gain is only compared with.
     - model bench at every corner, printing g_c and its factors: model against transistors 0.044, 0.044 and 0.043 dB at typical, slow_cold and fast_hot (CI run of 2026-12-23). The planted fault that normalises the model's LO twice fails model_agreement at every corner (1.59 to 2.12 dB).
   * - 6
     - Model parameters at slow_cold and fast_hot had no source run, and a stale cache could leak between benches.
     - moderate
     - The model command writes its own decks, its simulator set-up and a probed copy of the core into its run folder, and runs them through the corner's header and netlist, so nothing is shared between benches or corners. It stops with an error on a failed run, a missing raw file or vector, or a frequency point that the run does not hold.
     - The model bench at all three corners in every CI run from a clean tree, and its tests: a missing and a garbled raw file, an ngspice run that fails and a command without its environment must all fail, and known R-C ports and two-tone laws read back exactly.
   * - 7
     - A single injection at the high-impedance PMOS gate line reads the CMFB loop gain about 10 dB and tens of degrees wrong.
     - moderate
     - Tian's method: a 0 V probe source that the bench puts in the gate line of its own copy of the netlist, a 0 A shunt source, two .ac runs, no change to the loop or its DC point.
     - cmfb bench at every corner. The phase-margin script is tested on a two-pole gm-C loop with a known 60 degree margin, which it reads as 60.00 degrees, and on a single-injection reading that comes out wrong.
   * - 8
     - A replica holding one RE drop would run the micromixer 24% low.
     - moderate
     - The vb_cb replica stacks two unit diodes and two unit RE, as Q11 over Q1, at 125 uA.
     - Mixer bench, 3.72 mA of supply current at typical against the 3.8 mA budget, and the model bench's micromixer gm of 15.2 mS at typical (CI run of 2026-12-23).
   * - 9
     - A CI run holds 41 to 48 whole-mixer transients, not 30.
     - moderate
     - Budget rewritten. The measured CPU time of one mixer transient is in the README.
     - README, CPU time of the mixer bench at typical.
   * - 10
     - The IF pair had only 0.52 V of Vce at fast_hot, and IIP3 fits could read a clipped or unsettled run.
     - moderate
     - A level shift (5.1 kOhm rppd and a 50 uA sink) sits before the IF bases, for 0.83 to 1.12 V of pair Vce. The IF tail spreads 0.71 V over the corners (0.60 to 1.31 V), which cannot fit the 0.7 to 1.35 V window first budgeted, so it is centred between the hard limits instead. a3 is fitted at -40 dBm per tone after 40 ns of settling.
     - Mixer bench Vce table. The datasheet's linearity run (`make datasheet`, typical) puts two tones on the transistors at -45, -40 and -35 dBm per tone: IIP3 -4.51, -4.57 and -4.58 dBm, within 0.07 dB. The model_check bench compares the model's IIP3 with a 1 us transistor two-tone at every corner (row model_iip3_error).
   * - 11
     - The polyphase filter's input is not 100 Ohm, so 100 Ohm sections, as first sized, overdrive the quads.
     - moderate
     - 75 Ohm sections, 224 to 228 mV at the quad bases at every corner.
     - lo_min_mv of the mixer bench at every corner.
   * - 12
     - The CMFB loop was checked with a purely differential load. A next stage with 2 pF from each pin to vss lowers the output common-mode pole and could cost tens of degrees of margin.
     - moderate
     - The cmfb bench runs both loads, 2 kOhm and 1 pF across the pins and the same plus 2 pF from each pin to vss, and reports the lower margin.
     - cmfb bench at every corner, and the project's own row cmfb_margin_cm_load: 75.9 degrees with the common-mode load against 84.1 degrees without it, at typical (CI run of 2026-12-23). The cmfb_step bench steps vcm_ref by 10 mV under both loads (`signoff sim signoff/impari.toml cmfb_step --corner typical`).
   * - 13
     - The CMFB planted fault with swapped error-amplifier inputs latches the loop, and the loop-gain script then stops with an error, which signoff counts as no catch.
     - moderate
     - The planted CMFB fault is the compensation typed at a tenth of its width (each Miller capacitor 0.07 pF), a slip that leaves the loop working and its margin measurable.
     - Fault cmfb_compensation in signoff/impari.toml: cmfb_phase_margin reads 20.1 to 27.9 degrees at the three corners and fails with its figure printed.
   * - 14
     - The bias has no start-up circuit, and the CMFB loop could come up in a wrong state.
     - moderate
     - No change was needed. The powerup bench ramps vdd and iref from zero over 100 ns with the LO held, and the own row powerup_common_mode holds the IF common mode within 5 mV of vcm_ref 1 us later.
     - powerup bench at every corner: 0.91, 0.94 and 0.64 mV at typical, slow_cold and fast_hot (CI run of 2026-12-23).
   * - 15
     - The kit's VBIC model printed a "temperature limiting function received NaN" notice at every operating point of the mixer.
     - minor
     - Traced to the first Newton attempt, which pulls the thermal nodes of the Q11 units to 15 K, where the model's temperature derivative of the saturation currents is 0/0. Gmin stepping converges to the same point, so nothing was changed.
     - Every whole-mixer run prints the notice once and then converges, and every row is judged on that operating point. The trace is in doc/failures.md.
   * - 16
     - IF offset with the LO running, -22.6 mV across 2 kOhm at typical on the first drawn core (mixer bench at commit a094846, which added the figure). Both quad rows used one trunk order with p risers left and n risers right, so lo_i_p ran beside mid_p alone, the n risers climbed a band further, tail_n ran 54 um beside vb_cb against 12 um for tail_p, and out_n was the IF capacitor's bottom plate.
     - serious
     - Core redrawn: every pair routed by one procedure over the union of both partners' spans, vss shields on both sides of every pair, c2 and vb_cb under the tails, the IF capacitor as two opposed plates. The largest coupling difference of any LO net between partners fell from 3.3 to 0.02 fF (README, coupling table from meas.coupling).
     - Own row if_offset at every corner, at most 5 mV: 0.64, 0.59 and 0.52 mV (CI run of 2026-12-23), and 0.52 to 0.58 mV at the crossings.
   * - 17
     - 2LO leakage on the first drawn core was -69.0 dBm over 16 samples (CI run of commit 334d4f7), raised by the same tail_n to vb_cb asymmetry (5.98 against 1.00 fF).
     - moderate
     - The redraw of row 16. tail_p and tail_n now differ most in their coupling to c2 (0.83 fF), which comes from inside the units.
     - lo2_leakage over 16 samples: -71.19 dBm at worst (CI run of 2026-12-23).
   * - 18
     - Mixing through the LO fundamental. An RF tone near 2.6 GHz (LTE band 7 lies at 2.62 to 2.69 GHz) converted to the IF only 56.3 dB under the wanted gain on the first drawn core (fundamental bench at typical, commit a094846).
     - moderate
     - The redraw of row 16, and a bench that measures it.
     - Own row fundamental_rejection at every corner, at least 60 dB, from one transient with 5.22 and 2.63 GHz at -40 dBm each: 68.2, 67.5 and 69.1 dB (CI run of 2026-12-23), 66.5 dB at worst at the crossings.
   * - 19
     - The model's switching function tanh(k u_i u_q), with k from V_T, saturated too hard, so the model barely followed a weaker LO, where the transistors lose 10 dB from 0 to -9 dBm of LO (datasheet lo_power run).
     - moderate
     - Each quad's own switching, a tanh sharpened by a knee, with a_sw from the switching gain at 0 dBm and the knee from a second switching run at half the LO amplitude.
     - Datasheet lo_power run (`make datasheet`): model within 0.24 dB of the transistors from -9 to +6 dBm. tests/test_model.py runs the model at half its LO amplitude.
   * - 20
     - The model's common-mode legs also lay across the differential IF output, and it had no IF pole, so its gain followed the IF load wrongly.
     - moderate
     - A Norton output into r_out and c_out, the common-mode legs driven by the mean of both pins, and an IF pole f_if, all from the IF part of the blocks_ac run.
     - model_check bench at every corner, the model against the transistors into 10 kOhm and 1 pF: 0.033, 0.038 and 0.017 dB (CI run of 2026-12-23).
   * - 21
     - The model's cubic and square terms acted on the whole pin voltage, so 0.1 V of DC at the pin scaled its gain by 1 + 3 a3 (0.1 V)^2, which is 0.21 for a3 = -26.3.
     - minor
     - A 100 MHz DC block inside the model ahead of the conversion, as on the chip.
     - tests/test_model.py puts 0.1 V of DC on the pin and holds the gain.
   * - 22
     - a3, a2, v_cm, v_off and i_dd came from whole-mixer runs, one of them the run that model_agreement compares with, so the model kept the layout's offset with the LO off.
     - moderate
     - Every parameter from block runs: a3 from the core with the real LO and the IF chain from a test current (phasor sum), a2 from the same runs under each sample, v_off, v_cm and i_dd from the switching run. The whole-mixer two-tone became a cross-check.
     - Own row model_iip3_error at every corner, at most 1 dB: 0.036, 0.025 and 0.038 dB (CI run of 2026-12-23). The iip2 stretch row now reads 15.4 dBm at worst, because a2 takes its three paths in their worst phase.
   * - 23
     - The ifamp_degeneration fault's header gave 56 and 18 Ohm, but the rppd end resistance stays when the length is cut.
     - minor
     - The header gives the kit's values at the patched lengths, 87.4 and 49.5 Ohm.
     - doc/verification.md, planted faults.
   * - 24
     - On a Debian system Python (PEP 668) the README's and CI's `pip install` stopped with externally-managed-environment.
     - moderate
     - make builds .venv from requirements.txt and puts it first on PATH, and .ci/run installs python3-venv where it is missing.
     - The CI run of 2026-12-23, on a clean clone with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin, where python3 is the system's.
   * - 25
     - IF offset under mismatch. The IF chain's own offset (9 to 17 mV rms over the samples) is untouched by the quad levers, so with the top quad's share halved the worst of 8 samples still lands near 30 to 40 mV against the 40 mV row.
     - serious
     - Four units per switch in both quads and four load units a side cut the core's offset. The mismatch bench prints the offset at the core's outputs and the IF chain's own share beside the IF offset. When the LO shunts shifted the draws, one sample read 56.2 mV, 42.5 mV of it the IF amplifier's own, so the IF amplifier was redesigned with a resistor-only level shift, sixteen pair units a side on one tail node and 1 um PMOS loads.
     - Own row mismatch_if_offset, at most 40 mV over 8 samples at typical: 19.0 mV at worst, 12.3 mV rms, with 5.5 mV rms at the core's outputs and 2.2 mV rms from the IF chain (CI run of commit 86a25b8). The attribution record (doc/verification.md, offset budget) splits the rest between the top quad and the rest of the core.
   * - 26
     - LO-fundamental product. A duty error is a pulse at each crossing of its quad, where the other quad is flat, so the product is 2 m per quad, and n = 4 on the top quad alone gains only 2 dB.
     - serious
     - Four units per switch in both quads, with the base load carried into the LO budget (the LO fell from 219 to 206 mV).
     - Own row mismatch_fundamental_rejection, at least 30 dB over 8 samples: 32.6 dB at worst, against 25.1 dB with one unit per switch (CI run of commit 241dc96, and build/runs/base_mismatch at commit 8db1575 for the earlier core).
   * - 27
     - Tone plan. Tones 20 MHz apart put IM2 at 20 MHz, where the wanted and the LO-fundamental products also land.
     - serious
     - Tones at 5.23 and 5.25 GHz (IF 30 and 50 MHz, IM2 at 20 MHz) and 2.64 GHz (IF 40 MHz), each on its own bin of the 100 ns window.
     - tests/test_mismatch_post.py, which reads known tones at those frequencies both ways round.
   * - 28
     - Top-quad LO. Raising the LO lowers the top quad's Vce by half the increase at slow_cold, and the 280 mV ceiling leaves 2.1 dB.
     - moderate
     - The lever was not used. The LO stays near 206 mV.
     - Row vce_min at every corner: 0.380 V at slow_cold, 0.375 V at fast_hot (CI run of commit 241dc96).
   * - 29
     - Micromixer common-mode current. A 6 dB cut of its IM2 needs 1.41 times the current, which costs the top quad's headroom or the gain.
     - moderate
     - The lever was not used, since four units per switch alone met IIP2.
     - Own row mismatch_iip2, at least 20 dBm over 8 samples: 28.7 dBm at worst (CI run of commit 241dc96).
   * - 30
     - The model's knee could not fit the four-unit quads. They lose less gain at half the LO amplitude than a product of two tanh functions, and the knee was held at 1 or above, so every fit stopped.
     - serious
     - The knee may fall to 0.5, where it bends the switching more softly than tanh. The fit gives 0.62 to 0.77 at the three corners.
     - tests/test_modelfit.py and tests/test_switching.py (knees below 1), rows iip3 and model_agreement at every corner: 0.047 to 0.055 dB (CI run of commit 241dc96).
   * - 31
     - Rejection of a 2.63 GHz tone without mismatch fell from 68.2 to 58.2 dB. The quads' base lines draw four times the 2LO current in common mode, and the benches' lattice balun turns it into a differential 2LO on the LO.
     - moderate
     - A 0.8 pF MIM from each LO pin to vss takes the common-mode 2LO current, and the polyphase sections went from 75 to 100 Ohm to hold the LO at the bases at 205 to 215 mV.
     - Own row fundamental_rejection at every corner: 76.08, 69.54 and 77.13 dB (CI run of commit 86a25b8), against 58.87, 58.24 and 59.86 dB before (CI run of commit 241dc96).
   * - 32
     - The model's IIP2 read 0.9 to 13.5 dB from the transistors' once both were read under the same sample. The IF chain's IM2 was taken with the quads held, which leaves a DC difference at its input that its square law follows, the two-tone windows from 20 ns held the IF chain's ringing, and the model counted its own leakage product twice.
     - serious
     - Both IF chain runs trim the outputs' DC to the running state, the chain's IM2 comes from the core's own IF tones, the two-tone runs are read from 60 ns, and a2 leaves out the model's own product.
     - Own row model_iip2_error, at most 3 dB over 8 samples at typical: 1.53 dB at worst (CI run of commit 86a25b8).
   * - 33
     - With the new IF amplifier the ifamp_degeneration fault at a tenth of the length made the model lose its time step at two corners, which is no catch.
     - moderate
     - The slip is a seventh of the length, and every corner runs.
     - doc/verification.md, planted faults: -16.10 to -15.28 dBm (CI run of commit 86a25b8).
   * - 34
     - CI took 44 minutes on a shared machine, and a 1 us transistor run ended the spec check alone.
     - moderate
     - A store of transistor runs for the model benches, a 250 ns model_check two-tone started first of the own rows. The 22 minutes aimed at are not reached, and the iip2 bench's 8 fits are the next lever.
     - doc/verification.md, run times: 1701 s on an idle machine (CI run of commit 86a25b8).
   * - 35
     - Both IF amplifier cells held Vloop, an ideal 0 V source in the CMFB gate line.
     - minor
     - Removed; the cmfb bench cuts the line in its own netlist copy.
     - tests/test_cells.py; equal margins (signoff sim at commit c67f578, typical).
   * - I1
     - Pair's LO amplitude. Resistive interpolation between quadrature outputs would leave 150 to 165 mV at the pair's bases.
     - serious
     - The octet is an RC rotation, w R C = tan 67.5 for mixer I and tan 22.5 for mixer Q. With the 0.8 pF LO shunts and 50 fF base lines it gives 176 to 200 mV over the corners, below the 200 to 250 mV aimed at (doc/failures.md).
     - The pair's mixer bench, lo_min_mv over all four quads: 187.1 mV at typical and 195.3 mV at fast_hot (hand runs at commit e1ae85f), and the CI run of commit d675517 at every corner.
   * - I2
     - Pair's gain ratio under mismatch. The two-unit halves of the micromixer split the signal current unevenly, so a gain ratio row would fail for many seed sets.
     - serious
     - No row on the gain ratio or phase, which are printed. Our own row holds the image rejection at 30 dB or more at every corner and over 8 samples. The split reads up to 0.78 dB of gain ratio and 26.3 dB of image rejection at worst, so that row stands in the pending list with four units a half as the next lever.
     - The pair's mixer bench under 8 samples at typical: 26.3 dB worst, 39.2 dB with the micromixer's mismatch off (hand runs at commit e1ae85f); nominal 42.3 dB at typical and 44.1 dB at fast_hot.
   * - I3
     - Pair's load drop. The level-shift sink also flows through each load, so twice the resistance at half the current would cost the top quad's headroom.
     - moderate
     - load_iq was first 2.35 kOhm, sized from the measured sink (54 uA a side) for the single mixer's drop, and is now 10% above that (row I5).
     - The pair's mixer bench, vce_min: 0.396 V at typical and 0.366 V at fast_hot (hand runs at commit e1ae85f), and the CI run of commit d675517 at every corner.
   * - I4
     - The pair's iip3 and model_agreement rows had no route to closure without a model of the pair.
     - moderate
     - A model of the pair, one module with both channels, is planned after the pair's transistors. Until then both rows, and the iip2 stretch row, stand in the pending list.
     - signoff/impari_iq.toml ends in SIGNOFF OPEN with those rows pending (CI run of commit d675517).
   * - I5
     - Slow transistors at 85 C, which no locked corner holds, left the pair 6.66 dB against 8.
     - serious
     - load_iq 10% larger with its caps to vdd, ifamp_iq with 2 dB more gain. Own row conversion_gain_slow_hot.
     - 9.35 dB there (signoff sim at commit 4f7127e), and the crossings in doc/crossings.md.
