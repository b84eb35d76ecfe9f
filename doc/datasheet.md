# Impari datasheet

Impari is a sub-harmonic downconversion mixer for a 5 GHz WLAN receiver on IHP SG13G2. It takes an RF signal from 5.0 to 5.4 GHz and an LO at half the RF frequency minus half the IF (2.6 GHz for 5.22 GHz), and gives a 20 MHz differential IF. A micromixer input stage feeds two stacked npn13G2 switching quads, which an on-chip RC polyphase filter drives in quadrature, so the RF current is multiplied by a square wave at twice the LO frequency. The LO itself runs at half the RF frequency, and its second harmonic reaches the RF port at under -69 dBm. The IF stays fully differential through a DC-coupled IF amplifier with PMOS loads and common-mode feedback, so ripple on the supply arrives as common mode and is rejected.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | input | RF input, single-ended, 5.0 to 5.4 GHz. An external shunt inductor of 6 nH to ground at the pin completes the 50 Ohm match. The pin is DC-blocked on chip. |
| lo_p, lo_n | input | LO, differential, 2.6 GHz at 0 dBm from a 50 Ohm source through a balun to 100 Ohm. The pins must have a DC return to ground, which the balun provides. |
| if_p, if_n | output | IF, differential, 20 MHz, for a receiver input of 2 kOhm in parallel with 1 pF. The common mode sits at vcm_ref, about 2.48 V at 3.3 V. |
| iref | input | Reference current, 100 uA sunk from vdd into this pin. |
| vdd | supply | 3.15 to 3.45 V. |
| vss | supply | Ground and substrate. |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 3.15 to 3.45 V, 3.3 V nominal |
| Temperature | -40 to 85 C |
| Reference current | 100 uA |
| LO power | 0 dBm at 2.6 GHz, from -5 to +2 dBm |
| RF power | -40 dBm for the small-signal figures below |
| IF load | 2 kOhm in parallel with 1 pF, differential |
| Supply power | 12.3 mW at 3.3 V |

The LO at 0 dBm gives about 223 mV of differential peak at each quad's bases. The quads' headroom was designed for 200 to 250 mV there and holds to about 280 mV, which is +2 dBm at the LO port, so a stronger LO should be attenuated. Below about -5 dBm the LO at the bases falls under 120 mV. At -3 dBm the conversion gain is 1.8 dB lower (see the curve below).

## Results

The figures come from the CI run of 2026-12-23 (`signoff run signoff/impari.toml` on a clean clone). The source column says where each figure comes from. An extracted figure simulates the drawn core (micromixer, both quads and the load) from its layout, capacitance only, with the polyphase filter, the IF amplifier and the bias as schematics with estimated wire loads. A model figure comes from the Verilog-A model fitted at that corner from block runs of the same netlists. Mismatch figures are the worst of the fixed-seed samples.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 8 | 11.10 | 11.84 | 10.47 | extracted |
| 2LO leakage at the RF port, RF off (dBm) | at most -55 | -69.02 | | | extracted, 16 samples |
| Supply rejection at 1 MHz (dB) | at least 34 | 59.64 | 48.14 | 50.89 | extracted, 12 samples |
| Supply rejection at 20 MHz (dB) | at least 34 | 58.98 | 56.92 | 59.88 | extracted, 12 samples |
| S11, worst from 5.0 to 5.4 GHz (dB) | at most -10 | -16.71 | -18.50 | -15.54 | extracted |
| Highest Vce of any npn13G2 at 3.45 V (V) | at most 1.5 | 1.195 | 1.113 | 1.387 | extracted |
| Lowest Vce of any npn13G2 (V) | at least 0.3 | 0.403 | 0.433 | 0.371 | extracted |
| LO at the quad bases (mV peak) | at least 120 | 223.2 | 221.9 | 225.1 | extracted |
| CMFB phase margin (deg) | at least 55 | 75.9 | 79.1 | 71.9 | extracted |
| IF common mode 1 us after power-up, against vcm_ref (mV) | at most 5 | 0.91 | 0.94 | 0.64 | extracted |
| Supply power at 3.3 V (mW) | at most 30 | 12.29 | | | extracted |
| DSB noise figure, an estimate from .noise (dB) | at most 20 | 13.03 | 12.99 | 13.19 | extracted |
| IIP3, two tones 1 MHz apart (dBm) | at least -12 | -4.14 | -4.15 | -3.69 | model |
| IIP3, two tones 10 MHz apart at -40 dBm (dBm) | | -4.51 | -4.61 | -4.02 | extracted |
| Model against transistor conversion gain (dB) | at most 1 | 0.034 | 0.035 | 0.032 | model and extracted |
| IIP2 (dBm) | at least 20 | 25.92 | | | model, 8 samples |
| IF DC offset across the 2k load (mV) | | -56.3 to +15.0 | | | extracted, 8 samples |
| Core area (um2) | | 15,398 | | | layout |

The transistor IIP3 is the worse of the two IM3 sides. That is the lower one at 20 MHz, where the IF response is about 1 dB above the mean of the 30 and 40 MHz fundamentals, so the figure reads about 0.5 dB low. The model is memoryless and reads 0.3 to 0.5 dB higher. The IIP2 spread over the 8 samples runs from 25.9 to 44.3 dBm. Above about 40 dBm the transistor figure is set by the simulator's accuracy more than by the circuit. The IF offset is mostly systematic, -22.6 mV without mismatch, and about half of it comes from unequal LO coupling in the drawn core. The specification holds no row on it.

The figures hold at the crossings of the corners too, slow transistors with bcs passives and fast ones with wcs passives at both supply ends, with the Vce window at 0.347 to 1.409 V (recorded in doc/crossings.md).

## Limits of operation

| Parameter | Range | What limits it |
|---|---|---|
| Supply | 3.15 to 3.45 V | The highest Vce of any npn13G2 is 1.409 V at 3.45 V and -40 C (IF level-shift sink), against 1.5 V. |
| Temperature | -40 to 85 C | The lowest Vce is 0.347 V at -40 C with bcs passives (a bottom-quad unit), against 0.3 V. |
| LO at the quad bases | 120 to 280 mV peak | Below 120 mV the switching is soft and the gain falls. Above 280 mV the bottom quad's Vce nears its floor. |
| Input power | up to about -20 dBm per tone | IIP3 is about -4 dBm, so a cubic law puts the input 1 dB compression point near -14 dBm. Compression itself was not simulated. |

## Curves

All curves are at the typical corner (tt, 3.3 V, 27 C) and come from one run of `make datasheet` on 2026-12-23, which simulates the extracted core with the other blocks as schematics. It took 4.7 minutes of wall time on four threads, and no run failed. Each plot names its run folders at its foot.

![Conversion gain against LO power](datasheet/lo_power.png)

The conversion gain rises by 9.9 dB from -9 to 0 dBm of LO and by another 1.3 dB up to +6 dBm, where the switching is nearly hard. The grey line is the LO peak at the quad bases, which leaves the designed window above +2 dBm.

![Conversion gain and S11 over the band](datasheet/rf_sweep.png)

With the LO at (RF - 20 MHz) / 2, the conversion gain stays within 0.1 dB of 11.1 dB from 5.0 to 5.4 GHz. S11 is -16.7 dB and flat across the band, because the input's susceptance hardly moves there and the shunt inductor cancels most of it.

![IF response](datasheet/if_response.png)

The IF response is that of the load and the IF amplifier into 2 kOhm and 1 pF, from a differential test current at the quads' collectors with the LO held, normalised to 20 MHz. It is 3 dB down at 56 MHz.

![Two-tone output and IM3](datasheet/linearity.png)

The lines are the model, fitted at this corner, with two tones 1 MHz apart. The model is a pure cubic, so its curve stops at -20 dBm, where its output would start to fold over. The points are the transistors with two tones 10 MHz apart at -45, -40 and -35 dBm. Their IIP3 figures agree within 0.53 dB, and their output sits about 1 dB under the model's line because their IF tones lie at 30 and 40 MHz, where the IF response is 0.7 and 1.5 dB down.

![Core layout](core_layout.png)

The core is 148 by 104 um. Its matched groups are common-centroid rows (Q1 and Q2 as ABBAABBA, Q11 and Q12 as CDDCCDDC) and the two quads are 2 by 2 groups with crossed collectors.

## Model

model/impari.va models the whole mixer with the same pins, for system simulation. `make model` compiles it with OpenVAF into build/model/impari.osdi, which ngspice loads with `osdi build/model/impari.osdi` in its .spiceinit. An instance is written as

```
.model mixer impari_model g_c=111.2 a3=-26.3 k_sw=18.6 s1=1.267 a_lo=0.314 r_in=69.1 c_in=181f r_out=8.23k v_cm=2.48 ...
nmixer rf lo_p lo_n if_p if_n iref vdd vss mixer
```

and the model bench writes a complete card for each corner into its run folder (model_card.spice). The values above are those of the typical corner. The model holds the conversion gain at 20 MHz, the input and LO port impedances, the IF output resistance and common mode, the third- and second-order terms, the offset and the 2LO leakage at the RF pin. It has no IF bandwidth, no compression beyond the cubic and no noise, so it is meant for input powers up to about -20 dBm per tone and IF frequencies near 20 MHz.
