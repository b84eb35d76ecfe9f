# Corner crossings

The locked corners of signoff/impari.limits.toml move the transistors and the passives together, with slow transistors beside wcs passives and fast ones beside bcs passives. The bias taps and the IF stage depend on both, so we also run the mixer, match, supply and cmfb benches with the two sides crossed and at the other end of the supply range. These runs are kept out of CI and should be repeated by hand after a change to the bias, the core or the IF amplifier.

## Configuration

The crossings have their own configuration, crossings/impari_crossings.toml. CI runs every signoff/*.toml, so a file outside signoff/ is never picked up there. It includes no locked limits file and carries its own corners together with copies of the rows that the mixer, match, supply and cmfb benches judge. The [library], [[cell]], [spice] and [[bench]] entries are those of signoff/impari.toml at commit ef6ee2a. Every run is nominal, so the psrr rows have no mismatch samples here.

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

These are the figures of the run started on Wed Dec 23 06:38:13 UTC 2026 (`date`) with `make crossings`, signoff 1.6c, at commit ef6ee2a. None of the cells, benches, meas or spice files that the run reads had an uncommitted change. Signoff extracted the core from build/layout/core.gds for the run, and bias, polyphase and ifamp were simulated from their xschem netlists, as in signoff/impari.toml. The run ended with SIGNOFF PASS (lock passed, spec 9 of 9 items passed). The make command took 56.3 s of wall time, of which the spec check took 55.5 s for 13 ngspice runs (four of the mixer bench and three each of match, supply and cmfb).

Every row was met at every crossing. The Vce window comes closest to its limits at crossing 1, where the lowest Vce is 46.6 mV above 0.3 V and, at 3.45 V, the highest is 90.7 mV below 1.5 V.

### Crossing 1, slow_cold_bcs_passives

| Row | Figure | Limit | Result |
|---|---|---|---|
| conversion_gain | 11.9113 dB | at least 8 dB | met |
| s11 | -18.679 dB (at 5.4 GHz) | at most -10 dB | met |
| psrr_1mhz | 79.108 dB | at least 34 dB | met |
| psrr_20mhz | 75.769 dB | at least 34 dB | met |
| vce_min | 0.346622 V (xdut.xcore.xqi_xqb2) | at least 0.3 V | met |
| lo_drive | 224.703 mV | at least 120 mV | met |
| cmfb_phase_margin | 73.95 deg | at least 55 deg | met |
| cmfb_margin_cm_load | 73.95 deg | at least 55 deg | met |

At 3.15 V the mixer bench printed a highest Vce of 1.11399 V at xdut.xif.xqs_p, which is not judged at this supply.

### Crossing 1 at 3.45 V, slow_cold_bcs_passives_3v45

| Row | Figure | Limit | Result |
|---|---|---|---|
| vce_max | 1.4093 V (xdut.xif.xqs_p) | at most 1.5 V | met |

The same run printed a lowest Vce of 0.350359 V at xdut.xcore.xqi_xqb2, a conversion gain of 11.9246 dB, an LO peak of 224.707 mV and 12.8636 mW of supply power. None of these is judged at this corner.

### Crossing 2, fast_hot_wcs_passives

| Row | Figure | Limit | Result |
|---|---|---|---|
| conversion_gain | 10.4221 dB | at least 8 dB | met |
| s11 | -14.875 dB (at 5.0 GHz) | at most -10 dB | met |
| psrr_1mhz | 85.938 dB | at least 34 dB | met |
| psrr_20mhz | 78.813 dB | at least 34 dB | met |
| vce_max | 1.10392 V (xdut.xbias.xqm) | at most 1.5 V | met |
| vce_min | 0.457432 V (xdut.xcore.x27) | at least 0.3 V | met |
| lo_drive | 222.605 mV | at least 120 mV | met |
| cmfb_phase_margin | 77.56 deg | at least 55 deg | met |
| cmfb_margin_cm_load | 77.56 deg | at least 55 deg | met |

### Crossing 3, fast_hot_3v15

| Row | Figure | Limit | Result |
|---|---|---|---|
| conversion_gain | 10.4403 dB | at least 8 dB | met |
| s11 | -15.453 dB (at 5.0 GHz) | at most -10 dB | met |
| psrr_1mhz | 85.434 dB | at least 34 dB | met |
| psrr_20mhz | 77.347 dB | at least 34 dB | met |
| vce_min | 0.366424 V (xdut.xcore.xqi_xqb2) | at least 0.3 V | met |
| lo_drive | 225.077 mV | at least 120 mV | met |
| cmfb_phase_margin | 71.80 deg | at least 55 deg | met |
| cmfb_margin_cm_load | 71.80 deg | at least 55 deg | met |

At 3.15 V the mixer bench printed a highest Vce of 1.09465 V at xdut.xif.xqat, which is not judged at this supply.

### Extreme Vce devices

| Corner | Lowest Vce | Device | Highest Vce | Device |
|---|---|---|---|---|
| slow_cold_bcs_passives | 0.346622 V | xdut.xcore.xqi_xqb2 | 1.11399 V | xdut.xif.xqs_p |
| slow_cold_bcs_passives_3v45 | 0.350359 V | xdut.xcore.xqi_xqb2 | 1.4093 V | xdut.xif.xqs_p |
| fast_hot_wcs_passives | 0.457432 V | xdut.xcore.x27 | 1.10392 V | xdut.xbias.xqm |
| fast_hot_3v15 | 0.366424 V | xdut.xcore.xqi_xqb2 | 1.09465 V | xdut.xif.xqat |

The device names are those of the extracted core and the xschem netlists. xqi_xqb2 is a unit of the bottom (I) quad, and xqs_p is the positive input level-shift sink of the IF amplifier. x27 is one of the four parallel Q12 units of the micromixer, which Magic extracts without their schematic names. xqm is the bias mirror output and xqat is the CMFB error amplifier's tail.

In the cmfb bench the common-mode load case sets both phase margin rows at every crossing. With the differential load alone the margin was 83.51, 84.62 and 82.64 deg at crossings 1, 2 and 3.
