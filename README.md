# Impari

Impari is a 5.2 GHz sub-harmonic downconversion mixer for the direct-conversion receiver of a 5 GHz WLAN radio, built on IHP SG13G2 with npn13G2 transistors. A 2.6 GHz LO is split into quadrature by an RC polyphase filter and drives two stacked switching quads, so the RF current from a micromixer input stage is commutated by the XOR of two quadrature square waves, which runs at 5.2 GHz. Neither the LO nor its second harmonic is at the RF frequency, which keeps both off the RF port. The 20 MHz IF leaves the quads differentially and goes through a DC-coupled IF amplifier with PMOS loads and common-mode feedback, so ripple from the baseband logic next to the mixer arrives as common mode and is rejected. The technique follows the three-level stacked-LO Gilbert cell of "GaInP/GaAs HBT Sub-Harmonic Gilbert Mixers Using Stacked-LO and Leveled-LO Topologies" (Wu, Tseng, Meng and Huang, IEEE Transactions on Microwave Theory and Techniques, 2007, Section II-A), with the fully differential IF path of "A Novel 20 to 40 GHz Monolithic InGaP/GaAs HBT Double Balanced Mixer" (Hamed, Freundorfer and Antar, Section II).

```
                      vb_cb          vb_i   vb_q            vb_n   vcm_ref
          bias  --------+--------------+------+---------------+------+
          (iref)        |              |      |               |      |
  rf ----------> micromixer --> quad I --> quad Q --> load --> ifamp --> if_p, if_n
                 |<------------ core ------------------->|
  lo_p, lo_n --> polyphase --> lo_i_p/n (bottom quad)
                           --> lo_q_p/n (top quad)
```

## Results

All figures below come from the CI run (`.ci/run`, which makes one `signoff run` of signoff/impari.toml and one of signoff/impari_core.toml) on a clean clone of this tree on 2026-12-23. The datasheet, doc/datasheet.md, gives the same results for a user of the IP, with its main curves. The core (micromixer, both quads and the load) is simulated as extracted from its layout, capacitance only, and the blocks around it (polyphase, ifamp, bias) as xschem netlists with estimated wire loads. signoff prints these rows as "met on the schematic" because those three blocks have no layout, which the specification does not ask for. Supply rejection and 2LO leakage are the worst of the fixed-seed mismatch samples (12 per corner and 16 at typical). The vce_max row is run at 3.45 V at every corner.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 8 | 11.10 | 11.84 | 10.47 | extracted core |
| 2LO leakage at the RF port, RF off (dBm) | at most -55 | -69.02 | | | extracted core, 16 samples |
| Supply rejection at 1 MHz (dB) | at least 34 | 59.64 | 48.14 | 50.89 | extracted core, 12 samples |
| Supply rejection at 20 MHz (dB) | at least 34 | 58.98 | 56.92 | 59.88 | extracted core, 12 samples |
| S11, worst from 5.0 to 5.4 GHz (dB) | at most -10 | -16.71 | -18.50 | -15.54 | extracted core |
| Highest Vce of any npn13G2 at 3.45 V (V) | at most 1.5 | 1.195 | 1.113 | 1.387 | extracted core |
| Lowest Vce of any npn13G2 (V) | at least 0.3 | 0.403 | 0.433 | 0.371 | extracted core |
| LO at the quad bases, smaller of the two (mV peak) | at least 120 | 223.2 | 221.9 | 225.1 | extracted core |
| CMFB phase margin, lower of the two loads (deg) | at least 55 | 75.9 | 79.1 | 71.9 | extracted core |
| Supply power at 3.3 V (mW) | at most 30 | 12.29 | | | extracted core |
| DSB noise figure, an estimate from .noise (dB) | at most 20 (stretch) | 13.03 | 12.99 | 13.19 | extracted core |
| Core area (um2) | reported only | 15,398 | | | layout |
| IF common mode after power-up, against vcm_ref (mV) | at most 5 (own row) | 0.91 | 0.94 | 0.64 | extracted core |
| IIP3 on the model, two tones 1 MHz apart (dBm) | at least -12 | -4.14 | -4.15 | -3.69 | model fitted on the extracted core |
| Model against transistor gain (dB) | at most 1 | 0.034 | 0.035 | 0.032 | model and extracted core |
| IIP2 on the model (dBm) | at least 20 (stretch) | 25.92 | | | model, 8 samples |

The CMFB margin is the lower of two IF loads, 2 kOhm and 1 pF across the pins alone and with 2 pF more from each pin to vss, and the project keeps the second as a row of its own (cmfb_margin_cm_load). After a run, build/signoff/impari/spec/values.csv holds every corner and sample. The core configuration passes DRC with no marker, LVS with a unique match and S11 at all three corners (the same figures as the S11 row above), and its planted layout fault is caught by LVS. The three planted faults of the models configuration are caught too: the CMFB compensation at a tenth (cmfb_phase_margin 20.1 to 27.9 degrees), the IF amplifier's degeneration at a tenth (iip3 on the model -12.89 dBm at fast_hot and -12.41 dBm at typical, -11.82 dBm at slow_cold) and the model's switching function normalised twice (model_agreement 2.05 to 2.12 dB).

Against the schematic with estimated wire loads (the last whole run before the core was drawn), the extracted core costs 0.1 to 0.15 dB of conversion gain, 0.8 to 0.9 dB of S11 margin and 3.0 dB of 2LO leakage margin (-71.98 dBm on the schematic). Supply rejection moved by a few dB either way (at 1 MHz 48.14 dB worst at slow_cold against 48.96 dB on the schematic, at 20 MHz 2 to 5 dB better). The worst sample of a supply row also moved between extractions: an earlier layout of the same circuit, whose band heights differed by up to 0.11 um, read 44.67 dB at 1 MHz and slow_cold, and the cause of that spread has not been traced.

Every row of the specification that is not met yet, and every part not built yet, is in signoff/pending, which CI prints. Today that is the matched second mixer of an I/Q pair, which is later work. The corner crossings (slow transistors with bcs passives, fast ones with wcs passives, and the low supply) are run by hand with `make crossings` and recorded in doc/crossings.md. Every row held there, with the Vce window at 0.347 to 1.409 V.

## Model

model/impari.va is a Verilog-A model of the whole mixer with the pins of the impari subcircuit, compiled by OpenVAF (`make model` writes build/model/impari.osdi). It forms the I phase from the LO voltage and the Q phase from its time derivative, and the stacked quads' switching function is s = tanh(k u_i u_q), whose 2LO fundamental is divided out so that only g_c sets the gain. The open-circuit IF voltage is 2 g_c (s / s1) y(v) + a2 v^2 + v_off with y = v + a3 v^3 and v the RF pin voltage, behind the IF amplifier's output resistance. The RF pin is a parallel R and C that also draws g_leak u_i u_q for the 2LO leakage, and the LO pins are the polyphase filter's series R and C. OpenVAF is continuous-time only, so nothing in the model uses events or delays.

The model bench (benches/model.py, decks in benches/model/) fits every parameter at its own corner and seed from transistor runs of the blocks and never from the mixer's conversion gain. It writes a probed copy of the core with the micromixer and top-quad collectors on ports of their own, and runs four decks side by side through the corner's header and netlist, in its own run folder only.

| Run | Gives |
|---|---|
| blocks_ac, .ac with the LO held | micromixer gm into the quad tails (5.22 GHz), r_in and c_in, the generator's impedance, the load and IF transimpedance and the IF output resistance (20 MHz), r_lo and c_lo (2.6 GHz) |
| switching, transient with the real LO and 20 uA of 5.22 GHz current injected into each tail | switching gain of the stacked quads (20 MHz collector current over tail current), LO amplitudes for k, 2LO at the RF pin for g_leak |
| two_tone, whole mixer at -40 dBm per tone, 5.23 and 5.24 GHz | a3 from IM3 at 20 and 50 MHz, a2 from IM2 at 10 MHz, the IF common mode |
| mixer, whole mixer under the mixer bench's conditions | the transistor conversion gain that the model is compared with, and the IF offset |

g_c is the product of the micromixer gm, the switching gain, the transimpedance and the factor that refers the loaded IF voltage to the model's open-circuit source. The bench then runs the model under the mixer bench's conditions for model.cg_error_db, and with two tones 1 MHz apart at -35 dBm on a 1 us window for model.iip3_dbm. The iip2 bench runs the same fit under each of 8 mismatch samples and the model with two tones 10 MHz apart. Fitted values from the run of the results above:

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| micromixer gm (mS) | 15.21 | 16.05 | 14.68 |
| switching gain (tanh product from the LO amplitude) | 0.517 (0.581) | 0.537 (0.602) | 0.498 (0.559) |
| transimpedance into 2k and 1 pF (Ohm) | 2518 | 2560 | 2471 |
| IF output resistance (kOhm) | 8.23 | 7.61 | 8.66 |
| g_c (V/V, open circuit) | 111.2 | 116.4 | 106.0 |
| a3 (1/V2) | -26.3 | -27.7 | -22.9 |
| transistor IIP3 at -40 dBm per tone (dBm) | -4.51 | -4.61 | -4.02 |
| model conversion gain against transistors (dB) | 11.063 / 11.097 | 11.802 / 11.837 | 10.433 / 10.465 |

The switching gain measured with the real quads is 11% under the ideal tanh product of the same LO amplitude, which is about 1 dB of conversion gain. A model built on the ideal product alone would read about 1 dB high, so the bench measures the switching gain instead. The whole model bench takes about 75 s per corner on four threads.

## Getting started

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, xschem, Magic, KLayout, OpenVAF, and the signoff command, which judges every figure against the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has everything that failed on the pending list.

```
python3 -m pip install scipy matplotlib pytest
make test
```

`make all` netlists the leaf cells into build/xschem, draws the core into build/layout/core.gds, compiles the model, extracts the core with `signoff extract` into build/extracted/core.spice, and writes the Vce probe list from that netlist. `make run` simulates the whole mixer at the typical corner and prints its figures. `make datasheet` draws the datasheet's curves into doc/datasheet/ (about 6 minutes, outside CI), and `make crossings` runs the corner crossings. `make test` runs the Python tests and `signoff run` on each configuration in signoff/. CI (`.ci/run`) does the same from a clean tree.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols: micromixer, quad, load, polyphase, ifamp, bias |
| spice | core (micromixer, both quads and the load) and impari (the whole mixer), hand-written SPICE |
| layout | the core's Magic script, the GDS touch-up for rppd, and the picture script |
| benches | ngspice testbenches, their post scripts, the RF and LO sources, and the model bench with its decks |
| model | the Verilog-A model |
| crossings | the configuration of the corner crossings, run by `make crossings` outside CI |
| datasheet | the configuration and scripts of the datasheet's curves, run by `make datasheet` outside CI |
| meas | measurement code: raw-file reader, tone extraction, netlist flattening, Vce extremes, loop gain, noise, switching functions and the model fit |
| signoff | the two configurations (impari of kind models, impari_core of kind analog), the locked limits and the pending list |
| tests | pytest tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | datasheet and its curves, design review table, design failures, corner crossings and the layout picture |

## Core layout

![Core layout](doc/core_layout.png)

The core is drawn by layout/core.tcl in Magic from the kit's one-unit npn13G2 cell (read from sg13g2_pr.gds as read-only) and Magic's rppd and cap_cmim generators. `make layout` runs it into build/layout/core.gds, and layout/extblock.py then copies the rppd bodies to the EXTBlock layer, which Magic does not write and the kit's LVS needs. The core is 148 by 104 um (15,398 um2). `make picture` redraws the picture above from the GDS with layout/picture.py.

The units sit on a grid derived from the kit cell (6.7 by 7.11 um) with 1.3 um between columns and 2.0 um between bands, which gives an 8.0 by 9.11 um pitch. The bands follow the stack from vss at the bottom to vdd at the top.

| Band | Contents | Pattern per row |
|---|---|---|
| R0 | emitter resistors of Q1 and Q2, each under its unit | |
| M0 | Q1 (A) and Q2 (B) | ABBAABBA |
| R1 | emitter resistors of Q11, each under its unit | |
| M1 | Q11 (C) and Q12 (D) | CDDCCDDC |
| QI | bottom quad, rows a and b | PN, NP |
| QQ | top quad, rows a and b | PN, NP |
| L | load resistors under the vdd trunk | |
| CF | IF filter capacitor, on the core's axis | |

In a quad the letters give each unit's collector, out_p (P) or out_n (N) of that quad. Row a runs on tail_p and row b on tail_n, the left column takes lo_p and the right one lo_n. Each switching pair therefore has its two units side by side in one row, so a gradient across the array shifts both pairs' switching instants the same way, and the collector cross lies on the diagonals. The planted layout fault types the second row of quad Q as PN, and LVS refuses it.

Every device terminal is lifted to a short vertical Metal3 stub. Each net runs as a Metal4 trunk along its band, and nets that span bands climb Metal5 risers beside the array, the p nets on the left and the n nets on the right, mirrored about the core's axis. Units right of the axis have their base and collector stubs mirrored as well, so no wire crosses another on its own layer. The 2 pF DC block on the left (rf_in on TopMetal1) and the 2 pF vb_cb decoupling beside the Q11 and Q12 band on the right are each two 25.8 um plates, because Magic's generator stops at 30 um, and the schematic carries the same two plates. Every band starts with a row of p+ substrate ties under Metal1, joined at both array edges, and that Metal1 is vss. No dummy devices are drawn.

signoff/impari_core.toml holds the drawn core to the kit's DRC deck and to LVS, extracts it (capacitance only) and runs the S11 row on it. In signoff/impari.toml the same extraction replaces the micromixer, quad and load schematics in every bench. The extracted wiring adds the capacitance below to the main nets (the sum of the wire capacitors on each net in build/extracted/core.spice), against the schematic's estimates where it had one.

| Net | Extracted (fF) | Schematic estimate (fF) |
|---|---|---|
| rf_in | 10.7 | 20 |
| x (RF input node behind the DC block) | 43.8 | 10 |
| tail_p, tail_n | 17.1, 20.5 | 15, 15 |
| mid_p, mid_n | 14.5, 14.6 | none |
| out_p, out_n | 18.2, 20.0 | 15, 15 |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | 9.9, 8.3, 10.4, 8.6 | none |

## Testbenches

Every bench feeds the RF from a 50 Ohm generator with the off-chip shunt inductor (Q of 10 at 5.2 GHz) at the pin, and the LO at 0 dBm from a 50 Ohm generator through a lumped LC lattice balun, which presents 100 Ohm differential. iref is 100 uA from an ideal source tied to vdd, and the IF load is 2 kOhm in parallel with 1 pF. Transients run 120 ns with a 2 ps maximum step and are read from 20 to 120 ns, where every tone sits on a 10 MHz bin, so tones come from a plain single-bin DFT.

| Bench | Method | Figures |
|---|---|---|
| mixer | transient, RF and LO on | cg_db, vce_max_v, vce_min_v, lo_min_mv, power_mw |
| leakage | transient, RF tone off | p2lo_dbm, and the 5.2 GHz amplitude at both tails and the RF input node in the log |
| supply | .ac, ripple on vdd, LO held | psrr_1mhz_db, psrr_20mhz_db |
| match | .ac, 5.0 to 5.4 GHz in 10 MHz steps, LO held | s11_max_db |
| cmfb | .ac loop gain by Tian's method at the PMOS gate line, both IF loads | phase_margin_deg (the lower), phase_margin_cmload_deg |
| cmfb_step | transient, 10 mV step on vcm_ref, both IF loads | step and overshoot of the output common mode, a cross-check with no row, so a whole run skips it (run it with `signoff sim signoff/impari.toml cmfb_step --corner typical`; 0.01% and 0.03% overshoot at typical) |
| noise | .noise with the LO frozen, plus one transient for the gain | nf_dsb_db |
| powerup | transient from 0 V, vdd and iref ramped over 100 ns, LO held | powerup_vcm_error_mv, the IF common mode against vcm_ref after 1 us |
| model, iip2 | commands that fit the model from block runs and run it (see Model above) | cg_error_db, iip3_dbm, iip2_dbm and every fitted parameter |

The LO is held in one switching state by turning its generator off and injecting 50 uA into each base line through its 3 kOhm bias resistor, which puts 300 mV across each quad. Conversion gain is the transducer gain, the IF power in the 2 kOhm load over the power available from the RF generator, which in voltages is 20 log(V_if / V_emf) - 10 dB. The Vce figures cover every npn13G2 of impari, found by flattening the run's own netlist, and the log names the extreme device and gives the range of every device group.

With the extracted core, `signoff sim signoff/impari.toml mixer --corner typical` ran its two transients (3.3 V and 3.45 V, 60,000 steps each, one thread each, side by side) in 50 s of wall time and 96 s of user time together, extraction included. The whole CI run of the results above took 8.5 minutes of wall time on 8 cores (58 minutes of user time): 315 s in the spec check of signoff/impari.toml and 178 s in its three fault reruns, and 11 s for signoff/impari_core.toml.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench estimates the double-sideband noise figure from .noise runs with the LO frozen. A transient with both tones on gives the voltage conversion gain G_v = |V_if(20 MHz)| / |V_emf(5.22 GHz)| and the LO amplitude A at each quad's bases. The LO is then frozen with DC currents injected into the base nets. For the RF stage, .noise runs at 5.22 GHz at the core's differential output with both quads at A/sqrt(2), the fully switched 45 degree point. The micromixer's noise current and the signal share one path into the switches, so F_rf = (source + micromixer + shunt-inductor loss) / source. For the IF side, .noise runs at 20 MHz at if_p - if_n with the LO frozen at 32 phases of one LO period, and the output density of every device outside the RF stage is averaged over the phases, because for white sources the time-averaged noise of a switched circuit equals the mean of its frozen-phase densities. The figure is F_dsb = F_rf + N_if / (2 G_v^2 4kT 50 Ohm), where the 2 counts both sidebands. Noise folded from the third harmonic of the 2LO switching is not counted (a hand bound puts it under 0.3 dB at typical).

## Design notes

The micromixer sets its input resistance with 56 Ohm of rppd degeneration on each half (four unit transistors of 223 Ohm each), and its bias comes from a replica stack in the bias cell, so its current does not depend on the supply. Both micromixer outputs are common-base (Q11 and the cascode Q12 over the mirror Q2), which keeps the rectified LO on the quad tails away from the RF input node. The tap resistors above the replica set the quads' headroom (dVa 0.46 V, dVb 0.52 V), and every npn13G2 whose collector faces a vdd-referenced node has a series rppd drop. The design review of the plan and what covers each of its cases is in doc/design_review.rst, and the failures met while designing are in doc/failures.md.

## Known limits

The core's extraction is capacitance only, so its wires carry no resistance, and the blocks around it are schematics with estimated wire loads. In the extracted netlist the four parallel Q12 units and every resistor and capacitor have Magic's own names (X20 and so on), because the match cannot tell them apart; the Vce tables list them so. The bias block takes its current from the bench and has no start-up circuit of its own; the powerup bench shows the IF common mode settling within 1 mV of vcm_ref at every corner. The noise figure counts the fundamental sidebands of the 2LO switching only. The kit's VBIC model prints one "temperature limiting function received NaN" notice while ngspice finds the operating point of the whole mixer, from a first Newton attempt that pulls the Q11 units' thermal nodes to 15 K, and gmin stepping then converges to the same operating point (doc/failures.md).

The drawn core has a systematic IF offset with the LO running, -22.6 mV across the 2 kOhm load at typical against 0.14 mV with the schematic core and 2.3 mV with the LO held. About half of it comes from unequal LO coupling onto the quad tails and the mid nets (lo_i_p to tail_p 3.35 fF against lo_i_n to tail_n 1.50 fF, lo_q_p to mid_p 3.55 fF against lo_q_n to mid_n 1.83 fF), because deleting the LO coupling capacitors from a copy of the extraction left -10.6 mV. The rest has not been traced. The specification holds no offset row, so the figure is reported in the datasheet.
