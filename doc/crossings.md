# Corner crossings

The locked corners of signoff/impari.limits.toml move the transistors and the passives together, with slow transistors beside wcs passives and fast ones beside bcs passives. The bias taps and the IF stage depend on both, so we also run the mixer, fundamental, match, supply and cmfb benches with the two sides crossed and at the other end of the supply range. These runs are kept out of CI and should be repeated by hand after a change to the bias, the core or the IF amplifier.

## Configuration

The crossings have their own configuration, crossings/impari_crossings.toml. CI runs every signoff/*.toml, so a file outside signoff/ is never picked up there. It includes no locked limits file and carries its own corners together with copies of the rows that the mixer, fundamental, match, supply and cmfb benches judge, the project's own if_offset and fundamental_rejection rows among them. The [library], [[cell]] and [spice] entries are those of signoff/impari.toml, and the benches are its own. Every run is nominal, so the psrr rows have no mismatch samples here.

Signoff's lock check accepts a configuration of another name in another folder. It passes with the note "this configuration includes no locked *.limits.toml, so its limits are its own".

The run is started from the project root with

```
make crossings
```

which brings the netlists, layout and probes up to date (make all) and then runs `signoff run -j 4 crossings/impari_crossings.toml`. At most four ngspice runs proceed at a time, each on one thread. The logs and report are written to build/signoff/impari_crossings/.

| Corner | MOS | hbt | res, cap | Temperature | vdd | Rows judged |
|---|---|---|---|---|---|---|
| slow_cold_bcs_passives (crossing 1) | ss | wcs | bcs | -40 C | 3.15 V | all but vce_max |
| slow_cold_bcs_passives_3v45 (crossing 1 at 3.45 V) | ss | wcs | bcs | -40 C | 3.45 V | vce_max |
| fast_hot_wcs_passives (crossing 2) | ff | bcs | wcs | 85 C | 3.45 V | all |
| fast_hot_3v15 (crossing 3) | ff | bcs | bcs | 85 C | 3.15 V | all but vce_max |

The vce_max row is stated at 3.45 V. Crossing 2 is already at 3.45 V, so its vce_max is judged in the same run. Crossing 3 at 3.45 V is exactly the locked fast_hot corner (ff, 85 C, 3.45 V, bcs throughout), so it is not repeated here, and signoff/impari.toml covers it. The 3.45 V copy of crossing 1 judges only vce_max, although its mixer run prints the other figures too.

## Results

These are the figures of the run started on Thu Dec 24 04:10 UTC 2026 with `signoff run -j 4 crossings/impari_crossings.toml` (what `make crossings` runs once everything is built), signoff 1.6c, at commit 86a25b8, with the LO shunts in the polyphase filter and the redesigned IF amplifier. Signoff extracted the core from build/layout/core.gds for the run, and bias, polyphase and ifamp were their xschem netlists. The spec check took 303 s.

Every row was met at every crossing. The Vce window comes closest to its limits at crossing 1, where the lowest Vce is 47 mV above 0.3 V and, at 3.45 V, the highest is 116 mV below 1.5 V.

| Row | Limit | Crossing 1 | Crossing 1 at 3.45 V | Crossing 2 | Crossing 3 |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 8 | 12.625 | | 10.372 | 10.628 |
| s11 (dB) | at most -10 | -18.738 | | -14.903 | -15.494 |
| psrr_1mhz (dB) | at least 34 | 78.61 | | 85.40 | 84.84 |
| psrr_20mhz (dB) | at least 34 | 69.79 | | 71.77 | 70.25 |
| vce_max (V) | at most 1.5 | | 1.3842 | 1.1006 | |
| vce_min (V) | at least 0.3 | 0.3473 | | 0.4711 | 0.3684 |
| lo_drive (mV) | at least 120 | 211.65 | | 207.82 | 214.36 |
| cmfb_phase_margin (deg) | at least 55 | 69.60 | | 73.80 | 66.12 |
| cmfb_margin_cm_load (deg) | at least 55 | 69.60 | | 73.80 | 66.12 |
| if_offset (mV, magnitude) | at most 5 | 0.983 | | 0.837 | 0.958 |
| fundamental_rejection (dB) | at least 60 | 73.38 | | 67.32 | 76.16 |

The 3.45 V copy of crossing 1 judges only vce_max. Its mixer run also printed a lowest Vce of 0.3504 V, a conversion gain of 12.645 dB, an LO peak of 211.66 mV and 12.96 mW of supply power. Before the LO shunts (commit 490590e) the fundamental_rejection row read 57.34 and 59.84 dB at crossings 1 and 3 and was unmet there.

### Extreme Vce devices

| Corner | Lowest Vce | Device | Highest Vce | Device |
|---|---|---|---|---|
| slow_cold_bcs_passives | 0.3473 V | xdut.xcore.x40 | 1.0862 V | xdut.xbias.xqc |
| slow_cold_bcs_passives_3v45 | 0.3504 V | xdut.xcore.x40 | 1.3842 V | xdut.xbias.xqc |
| fast_hot_wcs_passives | 0.4711 V | xdut.xcore.x61 | 1.1006 V | xdut.xbias.xqm |
| fast_hot_3v15 | 0.3684 V | xdut.xcore.x61 | 1.0662 V | xdut.xif.xqt1 |

The device names are those of the extracted core and the xschem netlists. Magic extracts the parallel quad units without their schematic names, and x40 and x61 are units of the bottom (I) quad's switches on tail_n (x40 with collector mid_n and base lo_i_p, x61 with collector mid_p and base lo_i_n). xqc is a unit of the bias block on vb_n, xqm the bias mirror output and xqt1 a unit of the IF amplifier's tail.

## I/Q pair

The pair's crossings have their own configuration, crossings/impari_iq_crossings.toml, which `make crossings` runs after the single mixer's. It has the same four passive crossings as the single mixer's file, with the pair's mixer, match, supply and cmfb benches and their rows, the pair's image rejection among them. It also crosses supply and temperature for each process with that process's own passives (typical with typical, slow with wcs, fast with bcs), at 3.15 and 3.45 V and at -40 and 85 C, and judges the conversion gain and both Vce rows there. Slow transistors at 85 C are also an own row of signoff/impari_iq.toml, conversion_gain_slow_hot, so CI holds that crossing at both supply ends.

These are the figures of the run started on Fri Dec 25 02:27 UTC 2026 with `signoff run -j 5 crossings/impari_iq_crossings.toml`, signoff 1.6c, at commit 4f7127e. Every cell of the pair was its xschem netlist with estimated wire loads, since the pair's core is not drawn yet. The spec check took 750 s, and every row was met at every crossing.

| Row | Limit | Crossing 1 | Crossing 1 at 3.45 V | Crossing 2 | Crossing 3 |
|---|---|---|---|---|---|
| conversion_gain, lower channel (dB) | at least 8 | 14.049 | | 11.427 | 11.879 |
| s11 (dB) | at most -10 | -20.85 | | -15.13 | -16.27 |
| psrr_1mhz, no mismatch (dB) | at least 34 | 78.72 | | 85.18 | 84.24 |
| psrr_20mhz, no mismatch (dB) | at least 34 | 71.43 | | 72.68 | 71.80 |
| vce_max (V) | at most 1.5 | | 1.4399 | 1.1383 | |
| vce_min (V) | at least 0.3 | 0.3403 | | 0.4645 | 0.3618 |
| lo_drive (mV) | at least 120 | 189.72 | | 184.20 | 195.28 |
| cmfb_phase_margin, lower of the two loads (deg) | at least 55 | 69.33 | | 73.61 | 65.87 |
| if_offset (mV, magnitude) | at most 5 | 1.105 | | 0.586 | 0.872 |
| image_rejection (dB) | at least 30 | 37.14 | | 35.27 | 44.46 |

The highest Vce, 1.4399 V at crossing 1 and 3.45 V, is the bias cell's vb_n unit (xdut.xbias.xqc), 56 mV above the single mixer's at the same crossing, since the pair's bias feeds two IF amplifiers. The lowest image rejection, 35.3 dB at crossing 2, comes from the octet's two sets of phases tracking wcs passives and hot transistors differently.

| Transistors | Temperature | vdd | Gain, channel I and Q (dB) | Lowest Vce (V) | Highest Vce (V) | Image rejection (dB) |
|---|---|---|---|---|---|---|
| typical | -40 C | 3.15 V | 14.382, 14.384 | 0.4009 | 1.0746 | 43.71 |
| typical | -40 C | 3.45 V | 14.407, 14.410 | 0.4049 | 1.1668 | 43.01 |
| typical | 85 C | 3.15 V | 10.874, 10.868 | 0.3916 | 0.9559 | 41.99 |
| typical | 85 C | 3.45 V | 10.906, 10.901 | 0.3942 | 1.2544 | 41.45 |
| slow | -40 C | 3.15 V | 13.611, 13.587 | 0.3694 | 1.0489 | 44.13 |
| slow | -40 C | 3.45 V | 13.648, 13.624 | 0.4380 | 1.0982 | 45.37 |
| slow | 85 C | 3.15 V | 9.430, 9.352 | 0.4036 | 0.9116 | 42.21 |
| slow | 85 C | 3.45 V | 9.462, 9.385 | 0.4059 | 1.1720 | 42.93 |
| fast | -40 C | 3.15 V | 14.985, 15.017 | 0.3579 | 1.1016 | 54.02 |
| fast | -40 C | 3.45 V | 15.003, 15.036 | 0.3611 | 1.3564 | 53.35 |
| fast | 85 C | 3.15 V | 11.879, 11.955 | 0.3618 | 1.0807 | 44.46 |
| fast | 85 C | 3.45 V | 11.917, 11.994 | 0.3652 | 1.3761 | 44.08 |

Slow transistors at 85 C and 3.15 V give the pair's lowest gain, 1.35 dB over the row. Before load_iq and the IF amplifiers were raised for it, the same crossing read 6.66 dB, and typical transistors at 85 C read 8.12 dB at 3.15 V and 8.16 dB at 3.45 V (`signoff sim signoff/impari_iq.toml mixer --corner slow_cold --at temp=85 --at vdd=3.15,3.45 --samples 0`, and the same at typical, at commit bccce13). The lowest Vce, 0.369 V with slow transistors at -40 C and 3.15 V, is the top quad, which the larger load_iq took down from 0.440 V.

The drawn core will add wire capacitance, and the tails weigh most, since each carries only 0.125 mA. The schematic gives each tail a 50 fF estimate. With 100 fF on each tail (a copy of spice/core_iq.spice at commit 4f7127e, run with `signoff sim` of the mixer bench at slow_cold with temp=85 and vdd=3.15) the pair read 8.04 dB there, against 9.35 dB. The drawn tails must therefore stay under twice the estimate, with the rest of the drawn wiring inside the 1.35 dB as well, and the extracted pair has to be rerun at this crossing. For comparison, the single mixer's drawn wiring cost 0.57 dB at typical (doc/verification.md).
