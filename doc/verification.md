# Verification

CI (`.ci/run`) builds everything from source in a clean clone, runs the Python tests and then `signoff run` on each configuration in signoff/. signoff/impari.toml (kind models) holds every locked row of the specification and the project's own rows on the whole mixer, with the drawn core extracted and the other blocks as xschem netlists. signoff/impari_core.toml (kind analog) holds the drawn core to the kit's DRC deck and to LVS, extracts it and runs S11 on it at all three corners. The README gives the figures of the last CI run, and this page covers how they are checked.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the tree, rebuilds and runs against the row it must fail, at every corner. A fault counts as caught only when the row prints a figure outside its limit. The figures are from the CI run of commit 241dc96 on 2026-12-23.

| Fault | Slip | Caught by | Figures under the fault |
|---|---|---|---|
| cmfb_compensation | the CMFB Miller capacitors typed at a tenth of their width | cmfb_phase_margin | 20.1 to 27.9 deg at the three corners |
| ifamp_degeneration | the IF amplifier's emitter resistors and tail degeneration cut to a tenth of their length (558 to 87.4 Ohm and 180 to 49.5 Ohm, since the rppd end resistance stays) | iip3 on the model | -14.09 to -13.27 dBm at the three corners |
| model_normalisation | the model's LO normalised twice | model_agreement | 1.24 to 2.01 dB at the three corners |
| layout_collector_cross | quad Q's second row typed with the first row's pattern (PNNPNPPN) in the layout script | LVS of the core | devices wired differently, row b's units on out_p with lo_q_p and out_n with lo_q_n |

The rppd values of the ifamp_degeneration patch come from an operating point of the kit's rppd (typical, 27 C, w 2 um) at the patched lengths.

## Run times

The CI run of the README's results (commit 241dc96) took 44 minutes of wall time on 8 cores, with an empty HOME and the system's Python, over the 30 minutes that CI aims at. Another signoff run of the project (a fault check in a second checkout) shared the machine for most of it, so the figure is high, but the extracted core's 48 quad and micromixer units and their wire capacitors also make every transient slower. The spec check of signoff/impari.toml took 2022 s (756 s for the one-unit quads at commit 466abc8), its three fault reruns 526 s, and signoff/impari_core.toml 18 s. The model_check bench is the longest single run, a 1 us two-tone transistor transient per corner on one thread. The mismatch bench adds 8 transients of the whole mixer at typical.

## Extracted core against the schematic

Two benches also run with the schematic core (`signoff sim signoff/impari.toml BENCH --corner typical --schematic`), which gives the cost of the drawn wiring at typical. The four-unit figures come from runs of commit e7a3140 (build/runs/fund_sch, fund_ext and match_sch), and the extracted S11 from the CI run.

| Figure | Schematic core, one unit per switch | Extracted core, one unit per switch | Schematic core, four units | Extracted core, four units |
|---|---|---|---|---|
| Conversion gain (fundamental bench, dB) | 11.27 | 11.00 | 11.81 | 11.24 |
| Rejection of the 2.63 GHz tone (dB) | 70.2 | 68.2 | 59.3 | 58.9 |
| S11, worst from 5.0 to 5.4 GHz (dB) | -17.81 | -16.76 | -17.83 | -16.74 |

The drawn wiring now costs 0.57 dB of gain, against 0.27 dB before, because the quad nets carry about twice the wire capacitance. The rejection of the 2.63 GHz tone hardly moves with the wiring, which places its loss in the circuit and its LO drive rather than in the layout (doc/failures.md).

The mixer and leakage benches read inner nets by their extracted names, so they run on the extracted core only.

## Corner crossings

The mixer, fundamental, match, supply and cmfb benches run outside CI at the crossings of the corners (`make crossings`), and doc/crossings.md records the last run. Every row held there.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench estimates the double-sideband noise figure from .noise runs with the LO frozen. A transient with both tones on gives the voltage conversion gain G_v = |V_if(20 MHz)| / |V_emf(5.22 GHz)| and the LO amplitude A at each quad's bases. The LO is then frozen with DC currents injected into the base nets. For the RF stage, .noise runs at 5.22 GHz at the core's differential output with both quads at A/sqrt(2), the fully switched 45 degree point. The micromixer's noise current and the signal share one path into the switches, so F_rf = (source + micromixer + shunt-inductor loss) / source. For the IF side, .noise runs at 20 MHz at if_p - if_n with the LO frozen at 32 phases of one LO period, and the output density of every device outside the RF stage is averaged over the phases, because for white sources the time-averaged noise of a switched circuit equals the mean of its frozen-phase densities. The figure is F_dsb = F_rf + N_if / (2 G_v^2 4kT 50 Ohm), where the 2 counts both sidebands. Noise folded from the third harmonic of the 2LO switching is not counted (a hand bound puts it under 0.3 dB at typical).
