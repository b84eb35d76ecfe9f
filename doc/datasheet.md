# Impari datasheet

Impari is a sub-harmonic downconversion mixer for a 5 GHz WLAN receiver on IHP SG13G2. It takes an RF signal from 5.0 to 5.4 GHz and an LO at half the RF frequency minus half the IF (2.6 GHz for 5.22 GHz), and gives a 20 MHz differential IF. A micromixer input stage feeds two stacked npn13G2 switching quads, which an on-chip RC polyphase filter drives in quadrature, so the RF current is multiplied by a square wave at twice the LO frequency. The LO's second harmonic lies only 20 MHz from the RF, and it is kept off the RF port by balance and by the common-base micromixer outputs, so it reaches the pin at -71.8 dBm or less. The IF stays fully differential through a DC-coupled IF amplifier with PMOS loads and common-mode feedback, so ripple on the supply arrives as common mode and is rejected.

## Pins

| Pin | Direction | Description | DC voltage at 3.3 V, typical |
|---|---|---|---|
| rf | input | RF input, single-ended, 5.0 to 5.4 GHz. An external shunt inductor of 6 nH to ground at the pin completes the 50 Ohm match. The pin is DC-blocked on chip. | 0 V (the inductor) |
| lo_p, lo_n | input | LO, differential, 2.6 GHz at 0 dBm from a 50 Ohm source through a balun to 100 Ohm. The pins must have a DC return to ground, which the balun provides. | 0 V (the balun) |
| if_p, if_n | output | IF, differential, 20 MHz, for a receiver input of 2 kOhm in parallel with 1 pF across the pins. Besides that, each pin may take at most 2 pF to ground, the load that the CMFB phase margin below is given with. The common mode follows vcm_ref, an internal reference 8.5 kOhm times 100 uA under vdd. | 2.484 V (vcm_ref 2.483 V) |
| iref | input | Reference current, 100 uA sunk from vdd into this pin. | 1.177 V |
| vdd | supply | 3.15 to 3.45 V. | |
| vss | supply | Ground and substrate. | |

The DC voltages come from the mixer bench of the CI run of 2026-12-24 at commit 86a25b8 (iref_v, if_cm_v and vcm_ref_v). At slow_cold (3.15 V) the IF common mode is 2.261 V and iref 1.282 V, and at fast_hot (3.45 V) 2.697 V and 1.079 V.

## Typical application

```
                 6 nH (Q 10)
    RF 50 Ohm ---+------------------ rf            if_p ----+---------+
                 |                                           |         |
                ===                                        2 kOhm    1 pF   receiver input
                 |                                           |         |
    LO 50 Ohm --[ balun 1:2, 100 Ohm ]--- lo_p      if_n ----+---------+
                     |  (DC return)  +--- lo_n
                    gnd                                vdd -- 3.3 V
                                            iref <-- 100 uA from vdd
```

The balun and the shunt inductor are off chip. The inductor's loss at 5.2 GHz is part of the match, and the benches model it as a series resistance of w L / 10.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 3.15 to 3.45 V, 3.3 V nominal |
| Temperature | -40 to 85 C |
| Reference current | 100 uA |
| LO power | 0 dBm at 2.6 GHz, at which the results below hold. From -4 to +2 dBm the quads still switch, but at -4 dBm the conversion gain falls below 8 dB at 85 C. |
| RF power | -40 dBm for the small-signal figures below |
| IF load | 2 kOhm in parallel with 1 pF, differential |
| Supply current | 3.73 mA at 3.3 V (3.78 mA at slow_cold, 3.73 mA at fast_hot), iref included |
| Supply power | 12.3 mW at 3.3 V |

The mixer has no power-down input and no standby state. With iref removed and vdd present it stops mixing but still draws current: the IF amplifier's level shift (5.1 kOhm over 45 kOhm from each core output to vss) pulls it from vdd through the loads, and bias devices then hold the whole supply across collector and emitter. The Vce window below is held only in operation, with iref present. The LO at 0 dBm gives about 209 mV of differential peak at each quad's bases. The quads' headroom was designed for 200 to 250 mV there and holds to about 280 mV, which is about +2.5 dBm at the LO port, so a stronger LO should be attenuated. Below about -4.8 dBm the LO at the bases falls under 120 mV. At -3 dBm the conversion gain is 1.2 dB lower (see the curve below). The supply currents come from the mixer bench of the CI run (supply_ma).

## Port impedances

| Port | Impedance at its frequency | Source |
|---|---|---|
| rf, at the pin without the shunt inductor, 5.22 GHz | 69.0 Ohm in parallel with 180 fF (65.1 Ohm and 180 fF at slow_cold, 72.1 Ohm and 183 fF at fast_hot) | model bench, blocks_ac run (r_in, c_in) |
| lo_p to lo_n, 2.6 GHz | 26.1 Ohm in series with 1.48 pF, which is 26.1 - j41.4 Ohm | model bench, blocks_ac run (r_lo, c_lo) |
| if_p to if_n, 20 MHz | 16.6 kOhm in parallel with 710 fF (17.9 kOhm and 772 fF at slow_cold, 15.1 kOhm and 649 fF at fast_hot) | model bench, blocks_ac run (r_out, c_out) |

With the 6 nH shunt inductor the RF port's S11 is -16.75 dB or better over the band at typical (table below). The LO input is not matched to 100 Ohm, which costs drive but no figure, and the balun sees it as a capacitive load. The IF output is a high impedance next to the 2 kOhm load, so the gain falls as the load resistance falls.

## Results

The figures come from the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit 86a25b8, whose `signoff run signoff/impari.toml` makes every bench named below). The source column says where each figure comes from. An extracted figure simulates the drawn core (micromixer, both quads and the load) from its layout, capacitance only, with the polyphase filter, the IF amplifier and the bias as schematics with estimated wire loads. A model figure comes from the Verilog-A model fitted at that corner from block runs of the same netlists. Mismatch figures are the worst of the fixed-seed samples, untrimmed.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 8 | 11.39 | 12.29 | 10.66 | extracted, mixer |
| 2LO leakage at the RF port, RF off (dBm) | at most -55 | -71.50 | | | extracted, leakage, 16 samples |
| Supply rejection at 1 MHz (dB) | at least 34 | 59.45 | 46.86 | 53.40 | extracted, supply, 12 samples |
| Supply rejection at 20 MHz (dB) | at least 34 | 60.16 | 59.11 | 59.34 | extracted, supply, 12 samples |
| S11, worst from 5.0 to 5.4 GHz (dB) | at most -10 | -16.75 | -18.54 | -15.57 | extracted, match |
| Highest Vce of any npn13G2 at 3.45 V (V) | at most 1.5 | 1.165 | 1.029 | 1.346 | extracted, mixer |
| Lowest Vce of any npn13G2 (V) | at least 0.3 | 0.405 | 0.390 | 0.372 | extracted, mixer |
| LO at the quad bases (mV peak) | at least 120 | 209.3 | 205.1 | 214.4 | extracted, mixer |
| CMFB phase margin, with 2 pF from each IF pin to vss besides the IF load (deg) | at least 55 | 71.8 | 76.3 | 66.2 | extracted, cmfb |
| IF common mode 1 us after power-up, against vcm_ref (mV) | at most 5 | 0.92 | 0.95 | 0.64 | extracted, powerup |
| IF offset with the LO running, no mismatch, magnitude (mV) | at most 5 | 1.06 | 0.90 | 0.95 | extracted, mixer |
| Rejection of a 2.63 GHz tone mixed by the LO fundamental, no mismatch (dB) | at least 60 | 76.1 | 69.5 | 77.1 | extracted, fundamental |
| Supply power at 3.3 V (mW) | at most 30 | 12.31 | | | extracted, mixer |
| DSB noise figure, an estimate from .noise (dB) | at most 20 | 11.48 | 11.29 | 11.72 | extracted, noise |
| IIP3, two tones 1 MHz apart (dBm) | at least -12 | -4.19 | -4.48 | -4.01 | model |
| IIP3, two tones 4 MHz apart (dBm) | | -4.51 | -3.70 | -4.82 | extracted, model_check |
| Model against transistor conversion gain (dB) | at most 1 | 0.042 | 0.040 | 0.045 | model and extracted |
| IIP2 on the model, worst of 8 mismatch samples (dBm) | at least 20 | 33.4 | | | model, iip2 |
| Core area (um2) | | 23,057 | | | layout |

IIP2, the IF offset and the rejection of a tone near the LO frequency are set by mismatch, mostly the switching quads' and the core's, and the part is untrimmed. Over the 8 fixed-seed samples at typical on the extracted core (mismatch bench, tones at 5.23 and 5.25 GHz and 2.64 GHz at -30 dBm) they spread as follows.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Limit |
|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 28.5 | 31.2 | 31.5 | 29.3 | 32.7 | 31.4 | 29.4 | 31.7 | at least 20 |
| IF offset across the 2 kOhm load (mV) | -11.9 | -10.9 | -16.6 | 9.2 | -13.9 | 1.0 | 19.0 | 4.9 | magnitude at most 40 |
| Rejection of the 2.64 GHz tone (dB) | 34.5 | 39.1 | 48.9 | 32.9 | 36.2 | 39.4 | 37.2 | 39.1 | at least 30 |

The offset is 12.3 mV rms over the samples, so a receiver should expect up to a few tens of millivolts of DC at the IF and remove it. Its IIP2 reading is cautious, because the bench reads from 20 ns and the IF chain still rings then. The model, fitted under each sample, reads IIP2 within 1.6 dB of the transistors with tones at 5.23 and 5.24 GHz at -35 dBm (33.4 to 48.2 dBm). Without mismatch the 2.63 GHz tone is 69.5 dB or more under the wanted conversion. A 0.8 pF shunt from each LO pin to ground on chip takes the quads' common-mode 2LO base current, which a lumped balun whose pins differ at 5.2 GHz would otherwise turn into a differential 2LO, so a balun with a good common-mode termination at 5.2 GHz still helps.

| Leakage, RF tone off, worst of 16 samples at typical | Figure | Source |
|---|---|---|
| LO (2.6 GHz) into the RF generator | -99.7 dBm | extracted, leakage (plo_dbm) |
| 2LO (5.2 GHz) into the RF generator | -71.5 dBm | extracted, leakage (p2lo_dbm) |
| LO (2.6 GHz) into the 2 kOhm IF load | -106.9 dBm | extracted, leakage (lo_if_dbm) |
| 2LO (5.2 GHz) into the 2 kOhm IF load | -115.4 dBm | extracted, leakage (lo2_if_dbm) |

The mixer, fundamental, match, supply and cmfb benches were also run at the crossings of the corners, slow transistors with bcs passives and fast ones with wcs passives, and fast and hot at 3.15 V. Every row held there, with the Vce window at 0.347 to 1.384 V and the 2.63 GHz rejection at 67.3 dB or more (doc/crossings.md).

## Limits of operation

| Parameter | Range | What limits it |
|---|---|---|
| Supply | 3.15 to 3.45 V | The highest Vce of any npn13G2 is 1.384 V at 3.45 V and -40 C with bcs passives (a bias unit on vb_n), against 1.5 V. |
| Temperature | -40 to 85 C | The lowest Vce is 0.347 V at -40 C with bcs passives (a bottom-quad unit), against 0.3 V. |
| LO at the quad bases | 120 to 280 mV peak | Below 120 mV the switching is soft and the gain falls. Above 280 mV the bottom quad's Vce nears its floor. |
| Input power | up to -15 dBm | The input 1 dB compression point is -15.0 dBm at typical (output -4.6 dBm into 2 kOhm), from a one-tone transistor sweep (the compression curve below). |

## Curves

All curves are at the typical corner (tt, 3.3 V, 27 C) and come from one run of `make datasheet` on 2026-12-24 at commit 904bf2f, which simulates the extracted core with the other blocks as schematics. It took 35 minutes of wall time on three threads while a CI run shared the machine, and no run failed. Each plot names its run folders at its foot.

![Conversion gain against LO power](datasheet/lo_power.png)

The conversion gain rises by 6.9 dB from -9 to 0 dBm of LO and by another 0.7 dB up to +6 dBm, where the switching is nearly hard. The line is the model, fitted from the block runs at 0 dBm, run at each LO level, and it stays within 0.50 dB of the transistors (0.50 dB at -9 dBm, 0.44 dB at +6 dBm, 0.2 dB or less between). The dashed line is the LO peak at the quad bases, which leaves the designed window above +2 dBm.

![Conversion gain and S11 over the band](datasheet/rf_sweep.png)

With the LO at (RF - 20 MHz) / 2, the conversion gain falls from 11.46 dB at 5.0 GHz to 11.32 dB at 5.4 GHz. S11 is -16.75 dB and flat across the band, because the input's susceptance hardly moves there and the shunt inductor cancels most of it.

![IF response](datasheet/if_response.png)

The IF response is that of the load and the IF amplifier into 2 kOhm and 1 pF, from a differential test current at the quads' collectors with the LO held, normalised to 20 MHz. Across a 20 MHz channel centred on the IF (10 to 30 MHz) it runs from +0.54 to -0.71 dB, and it is 3 dB down at 49.0 MHz.

![Gain compression](datasheet/compression.png)

One tone at 5.22 GHz on transistors, from -40 to -5 dBm. The gain is 1 dB down at -15.0 dBm of input, where the output is -4.6 dBm into 2 kOhm.

![Two-tone output and IM3](datasheet/linearity.png)

The lines are the model, fitted at this corner, with two tones 1 MHz apart. The model is a pure cubic, so its curve stops at -20 dBm, where its output would start to fold over. The points are the transistors with two tones 10 MHz apart at -45, -40 and -35 dBm, read from 60 ns. Their IIP3 figures are -4.41, -4.48 and -4.56 dBm, within 0.15 dB of each other and 0.2 to 0.4 dB under the model's -4.19 dBm. Read from 40 ns, as the earlier curves were, the IF chain's ringing after the tones start had put the -45 dBm point 2.7 dB off. Their output sits about 1 dB under the model's line because their IF tones lie at 30 and 40 MHz, where the IF response is down.

![Core layout](core_layout.png)

The core is 158.0 by 145.9 um. Its matched groups are common-centroid rows (Q1 and Q2 as ABBAABBA, Q11 and Q12 as CDDCCDDC), and each quad is two rows of eight units, four per switch, typed PNNPNPPN and NPPNPNNP by collector, so each switching pair is common-centroid and the collector cross lies in every column. The load is four units a side in one row of the same pattern. Every differential pair is routed with the same spans as its partner and shielded by vss on both sides.

## Model

model/impari.va models the whole mixer with the same pins, for system simulation. `make model` compiles it with OpenVAF into build/model/impari.osdi, which ngspice loads with `osdi build/model/impari.osdi` in its .spiceinit. An instance is written as

```
.model mixer impari_model a_lo=0.330 a_sw=4.28 knee=0.69 s1=1.054 g_c=209.9 a2=1.29 a3=-27.0 f_if=80.3meg r_out=16.6k c_out=710f r_in=69.0 c_in=180f r_lo=26.1 c_lo=1.48p v_cm=2.48 ...
nmixer rf lo_p lo_n if_p if_n iref vdd vss mixer
```

and the model bench writes a complete card for each corner into its run folder (model_card.spice). The values above are those of the typical corner in the CI run. The model holds the conversion gain and its dependence on LO power, the input and LO port impedances, the IF output impedance, pole and common mode, the third- and second-order terms, the offset and the 2LO leakage at the RF pin. It has no compression beyond the cubic and no noise, its offset does not follow the LO, and its second-order term is fitted under each mismatch sample (within 1.6 dB of the transistors' IIP2), so it is meant for input powers up to about -20 dBm per tone and IF frequencies up to about 60 MHz.
