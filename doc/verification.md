# Verification

CI (`.ci/run`) builds everything from source in a clean clone, runs the Python tests and then `signoff run` on each configuration in signoff/. signoff/impari.toml (kind models) holds every locked row of the specification and the project's own rows on the whole mixer, with the drawn core extracted and the other blocks as xschem netlists. signoff/impari_core.toml (kind analog) holds the drawn core to the kit's DRC deck and to LVS, extracts it and runs S11 on it at all three corners. The README gives the figures of the last CI run, and this page covers how they are checked.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the tree, rebuilds and runs against the row it must fail, at every corner. A fault counts as caught only when the row prints a figure outside its limit at a corner and every corner gives a value. The figures are from the CI run of commit 86a25b8 on 2026-12-24.

| Fault | Slip | Caught by | Figures under the fault |
|---|---|---|---|
| cmfb_compensation | the CMFB Miller capacitors typed at a tenth of their width | cmfb_phase_margin | 13.8 to 21.5 deg at the three corners |
| ifamp_degeneration | the IF amplifier's 32 emitter resistors typed at a seventh of their length (5.27 kOhm to about 780 Ohm, since the rppd end resistance stays) | iip3 on the model | -16.10 to -15.28 dBm at the three corners |
| model_normalisation | the model's LO normalised twice | model_agreement | 1.32 to 1.95 dB at the three corners |
| layout_collector_cross | quad Q's second row typed with the first row's pattern (PNNPNPPN) in the layout script | LVS of the core | devices wired differently, row b's units on out_p with lo_q_p and out_n with lo_q_n |

At a tenth of the length the ifamp_degeneration slip made the model's 1 us IIP3 run lose its time step at two corners, which signoff rightly counts as no catch (doc/failures.md).

## Run times

The CI run of commit 95ac936 took 1265 s, 21.1 minutes, on 8 cores with the machine otherwise idle. The install, build and Python tests took 41 s, the spec check of signoff/impari.toml 797 s, its three fault reruns 417 s, and signoff/impari_core.toml with its layout fault 10 s. signoff starts the runs in the order of the rows, eight at a time, and the machine stays full for the whole spec check, so its length is set by the sum of the work rather than by one run. Summed over the runs of the spec check, the benches took (wall seconds of each run, with the three model benches running three decks at a time on a full machine):

| Bench | Runs | Sum of run times (s) |
|---|---|---|
| iip2 | 8 samples | 2161 |
| model | 3 corners | 937 |
| model_check | 3 corners | 670 |
| leakage | 16 samples | 619 |
| mismatch | 8 samples | 466 |
| noise | 3 corners | 444 |
| mixer | 3 corners, at 3.3 and 3.45 V | 439 |
| fundamental | 3 corners | 379 |
| the rest (match, supply, cmfb, powerup) | 45 | 80 |

The CI run of the README's results (commit 86a25b8) took 1701 s, and the same configuration at commit 2f26042 1828 s, with a spec check of 1339 s. Four changes brought it to 1265 s without dropping a row, corner, sample or fault. Most transients now step at 4 ps instead of 2 ps (time step, below), which halves the cost of the mixer, noise, mismatch and leakage benches and of the model fit's switching and mixer runs. The iip2 bench fits the switching shape from the switching run alone and leaves out the half-LO run (README, Model). Our own rows start their runs with the long ones first, so the spec check no longer ends on the mismatch samples alone. The Python tests run on four workers (45 to 26 s).

The fault reruns are now a third of the whole. The ifamp_degeneration fault reruns the model bench at the three corners with two cores (signoff shares the cores among the three faults), so it takes two rounds of about 200 s, and each round is set by the fit's core_two_tone run (144 s at 2 ps) followed by the model's 1 us IIP3 run (47 s). Neither can be shortened without moving the figures they give (doc/failures.md, ramped tones and coarser steps).

The model and model_check benches, and the model_normalisation fault, read their transistor runs from a store under build/model_runs when an equal run is there (README, Model), which takes the fits out of model_check and the whole transistor side out of that fault. model_check's transistor two-tone has tones 4 MHz apart on a 250 ns window rather than 1 MHz apart on 1 us. At commit 0eba52a the transistors read IIP3 -4.00, -4.04 and -4.02 dBm at typical, slow_cold and fast_hot with tones 1 MHz apart (CI run) and -4.51, -3.70 and -4.82 dBm with tones 4 MHz apart (hand run of model_check), so the check holds the model to the transistors at the closer spacing of the two, and the 1 MHz figure of the iip3 row is the model's. KLU was tried as ngspice's solver and dropped (doc/failures.md).

## Offset budget

The IF offset under mismatch comes from four groups of devices. The attribution record (`make attribution`, benches/attribution.py) runs the mismatch bench over its 8 samples at typical once as it is and once with each group's mismatch switched off (mm_ok=0 on its devices in a copy of the netlists). signoff extracts the drawn core afresh for every run, so an edited copy can only reach the core as its schematic, and every case, the reference too, runs with `--schematic`. The copies switch off different numbers of devices, so the table compares distributions over the samples rather than one sample with itself. The figures are from the run of benches/attribution.py as committed at 86a25b8 (build/attribution).

| Case | Devices off | IF offset rms (mV) | IF offset worst (mV) | Core outputs rms (mV) | IF chain's own rms (mV) | IIP2 worst (dBm) | LO-fundamental rejection worst (dB) |
|---|---|---|---|---|---|---|---|
| reference | 0 | 12.91 | 21.34 | 5.38 | 2.79 | 27.60 | 37.33 |
| top quad off | 16 | 8.93 | 14.68 | 3.14 | 4.61 | 29.42 | 39.91 |
| rest of the core off (micromixer, bottom quad, load) | 58 | 7.62 | 14.46 | 3.29 | 3.84 | 29.53 | 40.55 |
| IF pair with its level shift off | 74 | 12.79 | 22.74 | 5.39 | 2.91 | 27.70 | 37.32 |
| IF PMOS loads off | 16 | 13.09 | 22.31 | 5.38 | 3.05 | 27.71 | 37.33 |

Taking the difference of squares against the reference, the budget at the IF pins is about 9 mV rms from the top quad and 10 mV rms from the rest of the core, both carried at the IF amplifier's gain of -1.9, while the IF pair with its level shift and the PMOS loads are each under 2 mV rms, within what 8 samples can resolve. The IF chain's own share sits near 3 mV rms in every case, which includes the few percent by which the chain's gain at 30 MHz, used to split the offset, differs from its DC gain.

| Block | Share at the IF pins | Lever |
|---|---|---|
| Top quad | about 9 mV rms | more units per switch (d falls as 1 / sqrt n) or more LO at the bases, since the duty error is (2 / pi) d / A |
| Rest of the core | about 10 mV rms | load resistor area, and more units in the bottom quad and the micromixer's output pairs |
| IF pair and level shift | under 2 mV rms | already sixteen units a side and a resistor-only shift |
| IF PMOS loads | under 2 mV rms | longer or wider devices |

Before the IF amplifier was redesigned, the same split on the extracted core gave 19.4 mV rms from the IF chain alone (CI run of commit 241dc96), and doc/failures.md tells how a shift of the draws took one sample past the row.

## Time step

The fundamental bench and the core_two_tone run of the model fit keep a 2 ps maximum step, the leakage bench runs at 6 ps, and the other whole-mixer transients of CI run at 4 ps, which halves their cost. The LO-fundamental product is a small asymmetry between the two half-cycles, and the step's own error adds to it. Hand runs of the fundamental bench at typical on the extracted core (commit 6a061db, before the LO shunts, only the deck's step or method changed) read the rejection as 50.2, 52.9, 58.9, 59.8 and 60.2 dB at 5, 4, 2, 1.5 and 1 ps with Gear integration, and 61.0 dB at 2 ps with the trapezoidal rule. With the LO shunts the bench reads 76.1 dB at 2 ps and 71.5 dB at 4 ps at typical, so the 4 ps step's own product lies 67 to 79 dB under the wanted conversion, depending on its phase. That is too close to the 60 dB row, but some 45 dB under the mismatch bench's worst sample, so the mismatch bench runs at 4 ps. The differential IM2 of core_two_tone is a small residual too, and at 4 ps the core's a2 moved by up to half its size and the transistors' IIP2 by 1.8 dB, while its a3 moved by 1 to 2% and took the model's IIP3 error at fast_hot from 0.93 to 0.98 dB.

The table compares the benches that moved to 4 ps with the same runs at 2 ps. The 2 ps side is the CI run of commit 2f26042. The 4 ps side is hand runs of `signoff sim` on that commit with only the decks' steps changed, except the slow_cold IIP3, which comes from the CI run of commit 95ac936. The transistors' IIP3 at slow_cold moved the most, by 0.14 dB, which took the model's IIP3 error there from 0.50 to 0.36 dB. At fast_hot, where that error is largest, it moved from 0.93 to 0.90 dB.

| Figure | 2 ps | 4 ps |
|---|---|---|
| Conversion gain, mixer bench at typical (dB) | 11.3851 | 11.3859 |
| IF offset, mixer bench at typical (mV) | -1.0639 | -1.0697 |
| Lowest Vce, mixer bench at typical (V) | 0.40510 | 0.40525 |
| LO at the bases, smaller of the two, at typical (mV) | 209.33 | 209.14 |
| 2LO leakage, samples 1 and 2 (dBm) | -71.971, -72.095 | -71.981, -72.104 (6 ps: -72.001, -72.124) |
| Mismatch bench, IIP2, worst of 8 and largest change (dBm) | 28.53 | 28.57, 0.13 |
| Mismatch bench, LO-fundamental rejection, worst of 8 and largest change (dB) | 32.87 | 32.92, 0.37 at the best sample (48.9 dB) |
| Mismatch bench, IF offset, worst of 8 and largest change (mV) | 18.99 | 19.00, 0.02 |
| Transistor IIP3 of model_check, typical, slow_cold and fast_hot (dBm) | -4.513, -3.696, -4.817 | -4.527, -3.838, -4.793 |
| Switching gain of the model fit at typical | 0.52721 | 0.52734 |

At 6 ps the leakage bench's LO and 2LO at the IF load moved by up to 0.31 dB from 2 ps, and at 8 ps its 2LO leakage moved by 0.06 dB and the noise bench's conversion gain by 0.10 dB, so 6 ps is as far as the leakage bench goes. It no longer prints the LO fundamental that reaches the RF port. That sits near -110 dBm, where the 4 ps step already moved it by 4 and 9 dB at the two samples, so it is not resolved there.

## Extracted core against the schematic

Two benches also run with the schematic core (`signoff sim signoff/impari.toml BENCH --corner typical --schematic`), which gives the cost of the drawn wiring at typical. The four-unit figures come from runs of commit e7a3140 (build/runs/fund_sch, fund_ext and match_sch), and the extracted S11 from the CI run.

| Figure | Schematic core, one unit per switch | Extracted core, one unit per switch | Schematic core, four units | Extracted core, four units |
|---|---|---|---|---|
| Conversion gain (fundamental bench, dB) | 11.27 | 11.00 | 11.81 | 11.24 |
| Rejection of the 2.63 GHz tone (dB) | 70.2 | 68.2 | 59.3 | 58.9 |
| S11, worst from 5.0 to 5.4 GHz (dB) | -17.81 | -16.76 | -17.83 | -16.74 |

The drawn wiring now costs 0.57 dB of gain, against 0.27 dB before, because the quad nets carry about twice the wire capacitance. The rejection of the 2.63 GHz tone hardly moves with the wiring, which places its loss in the circuit and its LO drive rather than in the layout (doc/failures.md).

The mixer and leakage benches read inner nets by their extracted names, so they run on the extracted core only.

## Coupling in the drawn core

`python3 -m meas.coupling build/extracted/core.spice` lists, for each differential pair, the third nets whose coupling to the two partners differs most. The table gives its largest entries for the first layout (commit e2eb2cf, whose core had one trunk order in both quad rows and one IF capacitor plate), for the redrawn core with one unit per switch (commit 8db1575) and for this one. For an earlier layout the same command reads the extraction that `make all` writes in a checkout of that commit. A difference is C to the p net minus C to the n net.

| Pair | First layout (fF) | One unit per switch (fF) | Four units per switch, this layout (fF) |
|---|---|---|---|
| tail_p, tail_n | vb_cb -4.99 (1.00 against 5.98), lo_i_p +3.12, lo_i_n -1.13 | c2 -0.83 (0.20 against 1.03), vss -0.27, each Q11 emitter net +0.15 | c2 -0.83 (0.20 against 1.03), vss -0.21, each Q11 emitter net +0.145, mid_p and mid_n about -0.10 |
| mid_p, mid_n | lo_q_p +3.32, lo_i_p +2.69, lo_i_n -2.47 | vss -0.13, every LO net within 0.011 | vss +0.06, lo_i_p -0.026, lo_i_n -0.024 |
| out_p, out_n | lo_q_p +2.84, lo_q_n -2.60, vss -1.32 | each load resistor body 0.15 to its own output, vss +0.12 | each load unit's body 0.08 to its own output, vss -0.04, lo_q_p -0.026, lo_q_n -0.025 |
| lo_i_p, lo_i_n | tail_p +2.98, mid_p +2.68, mid_n -2.48 | vss -0.13, mid and tail within 0.02 | rf_in +0.029, vb_cb -0.029, tails within 0.008 |
| lo_q_p, lo_q_n | mid_p +3.32, out_p +2.83, out_n -2.61 | vss -0.12, mid and out within 0.014 | mid within 0.008, vss -0.004, out within 0.002 |

The remaining tail difference lies in the circuit itself. Q12's emitter is c2 while Q11's emitters are the four e11 nets, so inside the units tail_n couples to c2 (1.03 fF) where tail_p couples to the e11 nets (0.58 fF together). The first draw of this layout put out_p on the lower track of both the load band and the IF capacitor band, which gave out_p 0.55 fF more to vss than out_n, and the load band's order was then reversed (doc/failures.md). The sum of the wire capacitors on each main net is below, in fF. Four times the units and the risers at the array's edges roughly double it on the quad nets.

| Net | First layout | One unit per switch | This layout |
|---|---|---|---|
| rf_in | 10.7 | 10.7 | 10.8 |
| x (RF input node behind the DC block) | 43.8 | 41.6 | 42.8 |
| tail_p, tail_n | 17.1, 20.5 | 21.6, 22.3 | 38.4, 39.1 |
| mid_p, mid_n | 14.5, 14.6 | 21.6, 21.8 | 57.9, 57.9 |
| out_p, out_n | 18.2, 20.0 | 39.1, 39.0 | 83.5, 83.6 |
| lo_i_p, lo_i_n | 9.9, 8.3 | 18.7, 18.9 | 42.9, 42.9 |
| lo_q_p, lo_q_n | 10.4, 8.6 | 18.5, 18.7 | 42.7, 42.7 |
| vb_cb | 32.8 | 29.8 | 31.0 |

## Corner crossings

The mixer, fundamental, match, supply and cmfb benches run outside CI at the crossings of the corners (`make crossings`), and doc/crossings.md records the last run. Every row held there.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench estimates the double-sideband noise figure from .noise runs with the LO frozen. A transient with both tones on gives the voltage conversion gain G_v = |V_if(20 MHz)| / |V_emf(5.22 GHz)| and the LO amplitude A at each quad's bases. The LO is then frozen with DC currents injected into the base nets. For the RF stage, .noise runs at 5.22 GHz at the core's differential output with both quads at A/sqrt(2), the fully switched 45 degree point. The micromixer's noise current and the signal share one path into the switches, so F_rf = (source + micromixer + shunt-inductor loss) / source. For the IF side, .noise runs at 20 MHz at if_p - if_n with the LO frozen at 32 phases of one LO period, and the output density of every device outside the RF stage is averaged over the phases, because for white sources the time-averaged noise of a switched circuit equals the mean of its frozen-phase densities. The figure is F_dsb = F_rf + N_if / (2 G_v^2 4kT 50 Ohm), where the 2 counts both sidebands. Noise folded from the third harmonic of the 2LO switching is not counted (a hand bound puts it under 0.3 dB at typical).

The pair's noise bench (benches/iq/noise.sp) makes the same estimate for each channel and prints the worse as nf_dsb_db, with each channel's figures beside it. The pair's four quads are driven 45 degrees apart, not at 0 and 90, so the transient reads each quad's base LO as a phasor, and every frozen state puts each quad at its own value for one common LO phase. A channel's RF state is the phase midway between its two quads, which puts both within a few percent of 1/sqrt(2) of their peak. The RF stage of a channel is the micromixer's input half (DC block, Q1 and RE1), which both channels share, and that channel's own half of Q11, Q2, Q12 and their resistors, with the shunt-inductor loss. The post script tells the halves apart by connection rather than by unit name: a device belongs to a channel when one of its nets is fewer devices away from that channel's micromixer outputs than from the other's. The other channel's half then counts with the IF side.

At typical on the schematic (`signoff sim signoff/impari_iq.toml noise --corner typical` at commit 4f7127e) the pair reads 14.07 dB in channel Q and 14.06 dB in channel I, against 10.98 dB for the single mixer's schematic in the same bench (iq-noise at b7db992). Most of the difference is in the RF stage, 9.32 dB against 6.42 dB. Each channel takes half of the RF current from its own two-unit halves of Q11, Q2 and Q12, whose noise is not shared with the other channel, so at a channel's core output that half gives 7.1 times the source's noise, where the single mixer's whole output side gave 3.0 times. The input half stays at 0.4 times the source's in both. The IF side adds the rest, although the pair's voltage gain into the IF load is now 22.6 dB, against 22.0 dB for the single mixer, since load_iq and ifamp_iq were raised for the gain with slow transistors at 85 C. Before that change the pair read 14.33 dB at 19.8 dB of voltage gain.
