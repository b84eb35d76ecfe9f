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

These are the figures of the run started on Wed Dec 23 12:05:23 UTC 2026 (`date`) with `make crossings`, signoff 1.6c, at commit a4c8970, with the core drawn by the current layout/core.tcl. Signoff extracted the core from build/layout/core.gds for the run, and bias, polyphase and ifamp were simulated from their xschem netlists, as in signoff/impari.toml. The run ended with SIGNOFF PASS (lock passed, spec 11 of 11 items passed). The make command took 94 s of wall time for 16 ngspice runs (four of the mixer bench and three each of fundamental, match, supply and cmfb). The leakage, cmfb_step and noise benches are listed in the configuration but judge no row there, so they did not run.

Every row was met at every crossing. The Vce window comes closest to its limits at crossing 1, where the lowest Vce is 49 mV above 0.3 V and, at 3.45 V, the highest is 96 mV below 1.5 V.

| Row | Limit | Crossing 1 | Crossing 1 at 3.45 V | Crossing 2 | Crossing 3 |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 8 | 11.833 | | 10.322 | 10.338 |
| s11 (dB, at 5.0 GHz) | at most -10 | -18.804 | | -14.898 | -15.505 |
| psrr_1mhz (dB) | at least 34 | 78.97 | | 85.25 | 84.77 |
| psrr_20mhz (dB) | at least 34 | 70.15 | | 70.86 | 70.13 |
| vce_max (V) | at most 1.5 | | 1.4038 | 1.1034 | |
| vce_min (V) | at least 0.3 | 0.3490 | | 0.4585 | 0.3688 |
| lo_drive (mV) | at least 120 | 220.77 | | 219.02 | 221.14 |
| cmfb_phase_margin (deg) | at least 55 | 73.95 | | 77.56 | 71.80 |
| cmfb_margin_cm_load (deg) | at least 55 | 73.95 | | 77.56 | 71.80 |
| if_offset (mV, magnitude) | at most 5 | 0.581 | | 0.516 | 0.526 |
| fundamental_rejection (dB) | at least 60 | 66.47 | | 70.69 | 68.67 |

The 3.45 V copy of crossing 1 judges only vce_max. Its mixer run also printed a lowest Vce of 0.3527 V, a conversion gain of 11.847 dB, an LO peak of 220.78 mV and 12.86 mW of supply power. In the cmfb bench the common-mode load case sets both phase margin rows at every crossing. With the differential load alone the margin was 83.51, 84.62 and 82.64 deg at crossings 1, 2 and 3.

### Extreme Vce devices

| Corner | Lowest Vce | Device | Highest Vce | Device |
|---|---|---|---|---|
| slow_cold_bcs_passives | 0.3490 V | xdut.xcore.xqi_xqb2 | 1.1085 V | xdut.xif.xqs_p |
| slow_cold_bcs_passives_3v45 | 0.3527 V | xdut.xcore.xqi_xqb2 | 1.4038 V | xdut.xif.xqs_p |
| fast_hot_wcs_passives | 0.4585 V | xdut.xcore.x26 | 1.1034 V | xdut.xbias.xqm |
| fast_hot_3v15 | 0.3688 V | xdut.xcore.xqi_xqb2 | 1.0942 V | xdut.xif.xqat |

The device names are those of the extracted core and the xschem netlists. xqi_xqb2 is a unit of the bottom (I) quad, and xqs_p is the positive input level-shift sink of the IF amplifier. x26 is one of the four parallel Q12 units of the micromixer, which Magic extracts without their schematic names. xqm is the bias mirror output and xqat is the CMFB error amplifier's tail.
