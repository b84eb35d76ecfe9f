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

All figures below come from one run of `signoff run signoff/impari.toml` on 2026-12-23, on the schematic: the leaf cells as xschem netlists with estimated wire loads, the core not yet drawn. Supply rejection and 2LO leakage are the worst of the fixed-seed mismatch samples (12 per corner and 16 at typical). The vce_max row is run at 3.45 V at every corner.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 8 | 11.22 | 11.93 | 10.61 | schematic |
| 2LO leakage at the RF port, RF off (dBm) | at most -55 | -71.98 | | | schematic, 16 samples |
| Supply rejection at 1 MHz (dB) | at least 34 | 62.98 | 48.96 | 50.50 | schematic, 12 samples |
| Supply rejection at 20 MHz (dB) | at least 34 | 55.83 | 54.84 | 54.94 | schematic, 12 samples |
| S11, worst from 5.0 to 5.4 GHz (dB) | at most -10 | -17.53 | -19.44 | -16.36 | schematic |
| Highest Vce of any npn13G2 at 3.45 V (V) | at most 1.5 | 1.196 | 1.100 | 1.389 | schematic |
| Lowest Vce of any npn13G2 (V) | at least 0.3 | 0.402 | 0.436 | 0.370 | schematic |
| LO at the quad bases, smaller of the two (mV peak) | at least 120 | 225.4 | 224.2 | 227.4 | schematic |
| CMFB phase margin, lower of the two loads (deg) | at least 55 | 75.9 | 79.1 | 71.9 | schematic |
| Supply power at 3.3 V (mW) | at most 30 | 12.29 | | | schematic |
| DSB noise figure, an estimate from .noise (dB) | at most 20 (stretch) | 12.91 | 12.89 | 13.04 | schematic |
| IIP3 on the model (dBm) | at least -12 | not built | | | model |
| Model against transistor gain (dB) | at most 1 | not built | | | model |
| IIP2 on the model (dBm) | at least 20 (stretch) | not built | | | model |

The CMFB margin is the lower of two IF loads, 2 kOhm and 1 pF across the pins alone and with 2 pF more from each pin to vss, and the project keeps the second as a row of its own (cmfb_margin_cm_load). After a run, build/signoff/impari/spec/values.csv holds every corner and sample.

Every row of the specification that is not met yet, and every part not built yet, is in signoff/pending, which CI prints. Today that is the Verilog-A model (iip3, model_agreement, iip2), the core layout and its extracted re-runs, the datasheet, the planted faults and the corner crossings.

## Getting started

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, xschem, and the signoff command, which judges every figure against the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has everything that failed on the pending list.

```
python3 -m pip install scipy matplotlib pytest
make test
```

`make all` netlists the leaf cells into build/xschem and writes the Vce probe list. `make run` simulates the whole mixer at the typical corner and prints its figures. `make test` runs the Python tests and `signoff run` on each configuration in signoff/. CI (`.ci/run`) does the same from a clean tree.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols: micromixer, quad, load, polyphase, ifamp, bias |
| spice | core (micromixer, both quads and the load) and impari (the whole mixer), hand-written SPICE |
| benches | ngspice testbenches, their post scripts, and the bench's RF and LO sources |
| meas | measurement code: raw-file reader, tone extraction, netlist flattening, Vce extremes, loop gain, noise |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code, with their inputs in tests/cases |
| doc | design review table and design failures |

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

The LO is held in one switching state by turning its generator off and injecting 50 uA into each base line through its 3 kOhm bias resistor, which puts 300 mV across each quad. Conversion gain is the transducer gain, the IF power in the 2 kOhm load over the power available from the RF generator, which in voltages is 20 log(V_if / V_emf) - 10 dB. The Vce figures cover every npn13G2 of impari, found by flattening the run's own netlist, and the log names the extreme device and gives the range of every device group.

The mixer transient at typical takes 66 s of CPU time on one thread (ngspice 45, 60,000 steps), and a whole `signoff run` took 6.5 minutes on 8 cores.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench estimates the double-sideband noise figure from .noise runs with the LO frozen. A transient with both tones on gives the voltage conversion gain G_v = |V_if(20 MHz)| / |V_emf(5.22 GHz)| and the LO amplitude A at each quad's bases. The LO is then frozen with DC currents injected into the base nets. For the RF stage, .noise runs at 5.22 GHz at the core's differential output with both quads at A/sqrt(2), the fully switched 45 degree point. The micromixer's noise current and the signal share one path into the switches, so F_rf = (source + micromixer + shunt-inductor loss) / source. For the IF side, .noise runs at 20 MHz at if_p - if_n with the LO frozen at 32 phases of one LO period, and the output density of every device outside the RF stage is averaged over the phases, because for white sources the time-averaged noise of a switched circuit equals the mean of its frozen-phase densities. The figure is F_dsb = F_rf + N_if / (2 G_v^2 4kT 50 Ohm), where the 2 counts both sidebands. Noise folded from the third harmonic of the 2LO switching is not counted (a hand bound puts it under 0.3 dB at typical).

## Design notes

The micromixer sets its input resistance with 56 Ohm of rppd degeneration on each half (four unit transistors of 223 Ohm each), and its bias comes from a replica stack in the bias cell, so its current does not depend on the supply. Both micromixer outputs are common-base (Q11 and the cascode Q12 over the mirror Q2), which keeps the rectified LO on the quad tails away from the RF input node. The tap resistors above the replica set the quads' headroom (dVa 0.46 V, dVb 0.52 V), and every npn13G2 whose collector faces a vdd-referenced node has a series rppd drop. The design review of the plan and what covers each of its cases is in doc/design_review.rst, and the failures met while designing are in doc/failures.md.

## Known limits

Every figure is from the schematic. The core has not been drawn, so the rows that the specification holds on the extracted core (conversion gain, 2LO leakage, S11) still have to be met again after extraction. The bias block takes its current from the bench and has no start-up state of its own. The noise figure counts the fundamental sidebands of the 2LO switching only. The kit's VBIC model prints one "temperature limiting function received NaN" warning while ngspice finds the operating point of the whole mixer, and the run goes on; its cause has not been traced.
