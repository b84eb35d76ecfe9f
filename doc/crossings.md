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

These are the figures of the run started on Wed Dec 23 23:02:59 UTC 2026 (`date`) with `make crossings`, signoff 1.6c, at commit 490590e, with the four-unit quads drawn by the current layout/core.tcl. Signoff extracted the core from build/layout/core.gds for the run, and bias, polyphase and ifamp were simulated from their xschem netlists, as in signoff/impari.toml. The run ended with SIGNOFF FAIL (lock passed, spec 10 of 11 items passed), because the own row fundamental_rejection missed 60 dB at crossings 1 and 3, as it does at the locked corners (it stands in signoff/pending, doc/failures.md). The make command took 189 s of wall time for 16 ngspice runs, while another run shared the machine. The leakage, cmfb_step and noise benches are listed in the configuration but judge no row there, so they did not run.

Every other row was met at every crossing. The Vce window comes closest to its limits at crossing 1, where the lowest Vce is 50 mV above 0.3 V and, at 3.45 V, the highest is 95 mV below 1.5 V.

| Row | Limit | Crossing 1 | Crossing 1 at 3.45 V | Crossing 2 | Crossing 3 |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 8 | 12.205 | | 10.468 | 10.443 |
| s11 (dB) | at most -10 | -18.729 | | -14.893 | -15.484 |
| psrr_1mhz (dB) | at least 34 | 79.02 | | 85.32 | 84.83 |
| psrr_20mhz (dB) | at least 34 | 69.65 | | 71.13 | 69.82 |
| vce_max (V) | at most 1.5 | | 1.4049 | 1.1037 | |
| vce_min (V) | at least 0.3 | 0.3499 | | 0.4712 | 0.3714 |
| lo_drive (mV) | at least 120 | 205.69 | | 206.68 | 207.68 |
| cmfb_phase_margin (deg) | at least 55 | 73.95 | | 77.56 | 71.80 |
| cmfb_margin_cm_load (deg) | at least 55 | 73.95 | | 77.56 | 71.80 |
| if_offset (mV, magnitude) | at most 5 | 0.882 | | 0.802 | 0.876 |
| fundamental_rejection (dB) | at least 60 | 57.34, unmet | | 60.56 | 59.84, unmet |

The 3.45 V copy of crossing 1 judges only vce_max. Its mixer run also printed a lowest Vce of 0.3531 V, a conversion gain of 12.223 dB, an LO peak of 205.71 mV and 12.87 mW of supply power. With one unit per switch (commit a4c8970) every row held at every crossing, with 66.5 dB or more on fundamental_rejection.

### Extreme Vce devices

| Corner | Lowest Vce | Device | Highest Vce | Device |
|---|---|---|---|---|
| slow_cold_bcs_passives | 0.3499 V | xdut.xcore.x61 | 1.1096 V | xdut.xif.xqs_p |
| slow_cold_bcs_passives_3v45 | 0.3531 V | xdut.xcore.x61 | 1.4049 V | xdut.xif.xqs_p |
| fast_hot_wcs_passives | 0.4712 V | xdut.xcore.x61 | 1.1037 V | xdut.xbias.xqm |
| fast_hot_3v15 | 0.3714 V | xdut.xcore.x61 | 1.0951 V | xdut.xif.xqat |

The device names are those of the extracted core and the xschem netlists. Magic extracts the parallel quad units without their schematic names, and x61 is a unit of the bottom (I) quad's switch QB2 (collector mid_p, base lo_i_n, emitter tail_n). xqs_p is the positive input level-shift sink of the IF amplifier, xqm the bias mirror output and xqat the CMFB error amplifier's tail.
