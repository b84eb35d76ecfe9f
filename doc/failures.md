# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## LO too large at the quad bases

With the first 100 Ohm polyphase sections the LO at the quad bases came out at 269 mV differential peak at typical, above the 200 to 250 mV window that protects the bottom quad's Vce. The filter's real input impedance is about 35 - j34 Ohm, so more of the generator's power reaches the bases than the first sizing assumed. The sections were cut to 75 Ohm with the capacitors scaled to keep the poles at 2.2 and 3.1 GHz, which gives 224 to 228 mV at all three corners.

## Reference diode over 1.5 V with a beta helper

A beta helper on the bias mirror would have put the reference transistor's Vce at two Vbe, 1.6 V at typical and 1.74 V at -40 C, over the 1.5 V limit. The reference is a plain diode-connected unit instead, and the iref pin reaches the base line through a 1 kOhm rppd, since a subcircuit cannot give one net two port names.

## Q11 and Q12 close to the Vce floor at fast_hot

With the planned dVa of 0.42 V, Q11 and Q12 bottomed at 0.348 V at fast_hot (core with the real bias and LO path, 3.45 V, bcs passives). The tap drop is iref times rppd, so it is 9% low at bcs and the quad's larger Vbe at 250 uA eats the rest. RA was raised from 3.36 to 3.68 kOhm for a dVa of 0.46 V.

## CMFB loop gain read from half the loop

The first ifamp had its Miller capacitors on the error amplifier's side of the loop-gain probe. The path from the error amplifier through those capacitors to the outputs and back through the sense resistors then closed without crossing the break, so Tian's method saw only part of the feedback and read a 658 MHz crossover. The capacitors now hang on the PMOS gate side of the probe, and the crossover reads 35 MHz at typical.

## IF tail current 18% low

The IF tail units over 600 Ohm, scaled from the 100 uA reference over 3 kOhm, ran at 0.41 mA rather than 0.5 mA, because a unit's Vbe at 0.5 mA is about 40 mV above the reference's at 100 uA and that comes off the degeneration drop. The tail resistors are 470 Ohm, and the 0.3 mA CMFB tail uses 850 Ohm.

## PMOS loads too narrow for the error amplifier's headroom

A 100/0.6 um sg13_hv_pmos needed 1.25 V of Vsg at 1 mA, which would have left the CMFB error pair with 0.4 V of Vce. The loads were widened to 300/0.6 um, for about 0.95 V of Vsg.

## Substrate ladder too close to the edge units

The first core layout put the vertical tie columns half a micron inside the array edge, which left their p+ 0.20 um from the p+ ring of the kit's npn13G2 cell in columns 0 and 7. The kit's DRC deck flagged ten Act.b markers (0.21 um Activ space). The tie columns now sit exactly on the array edge, 0.63 um from the rings, and the tie rows between bands were clean from the start.

## S11 row refused in the core configuration

With polyphase, ifamp and bias listed as cells of signoff/impari_core.toml (with no layout), signoff would not judge the s11 row there and reported that those blocks had no layout yet. The core configuration now lists the core alone and brings the undrawn blocks into its runs as their xschem netlists through its spice includes, as the models configuration simulates them.

## Micromixer devices lost their names in extraction

The first extraction named the quad units after the schematic but gave the micromixer units and their emitter nets Magic's own names (X19, emitter_____), because its units are interchangeable and the match cannot tell them apart. The noise bench, which picked the RF stage by the xmm path, would have counted the whole micromixer as IF noise. The layout script now gives every unit the flattened schematic name (xmm_XQ11_1) and labels each emitter net (xmm_e11_1). The four parallel Q12 units still extract as X20 to X23, so the noise bench finds the micromixer's devices by their micromixer nets rather than by name.

## NaN notice from the HBT thermal limiter

The kit's VBIC model printed "temperature limiting function received NaN" once at every operating point of the whole mixer. We traced it with a zero-current Verilog-A probe on the thermal node of the kit's five-terminal npn13G2. The first Newton attempt drives node voltages to kilovolts and pulls the thermal node of the four Q11 micromixer units down by about 100 K per iteration, until they reach 15 K at the 13th iteration. Below about 16.7 K the VBIC temperature scaling of the saturation currents underflows to zero and its temperature derivative becomes 0/0, so the next solve is NaN on every node and the limiter prints the notice. Gmin stepping then restarts and converges, and the result agrees with a run started from a .nodeset on every node (which prints no notice) to 14 nV, so the decks are left as they are. With self-heating off the first attempt still fails silently, and that path was not traced.

## ac lin over two points gave one

The model bench's first small-signal deck asked for `ac lin 2 5.2g 5.22g` and ngspice wrote a single point at 5.2 GHz. The bench looks every frequency up with a tolerance and stopped with "5.22e+09 Hz is not a point of the .ac run". The deck now asks for three points from 5.2 to 5.24 GHz.

## IM3 lost in the IF common mode at the default reltol

In the model's own tests, two 5 mV tones with a3 = -10 read the lower IM3 tone at 0.22 of its value at ngspice's default reltol of 1e-3. The IF rides on about 2.45 V of common mode, so Newton stops within a couple of millivolts, which is more than the IM3 tone. The model decks run at reltol 1e-8, which costs little on a model. At 1e-6 the model's IM3 still met a floor near -86 dBc, which moved its IIP3 at -35 dBm per tone by 0.2 dB and bent the IM3 line below -45 dBm. The transistor two-tone run stays at the project's 1e-4, and its IIP3 at -40 dBm per tone moved by 0.4 dB at 1e-5.

## Two-tone bins shared by IM2 and IM3

Tones at 5.22 and 5.23 GHz put the IF at 20 and 30 MHz, so the lower IM3 (2 f1 - f2) and the second-order beat (f2 - f1) both land at 10 MHz. The transistor two-tone run moved to 5.23 and 5.24 GHz, with the IF at 30 and 40 MHz, IM3 at 20 and 50 MHz and IM2 at 10 MHz, each on a bin of its own within the 100 ns window.

## Model transient stopped under the degeneration fault

The first CI run on a clean tree missed the ifamp_degeneration fault, because the model's IIP3 run stopped at 50 fs with "Timestep too small" on the model's implicit node. The model took u_q as ddt(v_lo) / (2 pi f_lo a_lo), so that node carried the raw LO slope, about 5e9 V/s, at reltol 1e-8. It had run at every corner without the fault, so the failure hung on the fitted card. The model now takes the derivative of the normalised LO, which keeps the node near 1, and the faulty card runs and fails iip3 at typical and fast_hot.

## Probed core found nothing in the schematic core

The model bench first found the micromixer and top-quad collectors only as npn13G2 lines of a flat core, which is what the extraction gives. A run with `--schematic` hands it the hierarchical core of spice/core.spice, and it stopped with "no npn13G2 collector found". The probe now renames the same nets on the micromixer and quad instances as well, and a test runs it on spice/core.spice. On the schematic the model bench gave 0.024 dB of model error at typical.

## IF offset and LO mixing from unequal layout coupling

The first drawn core gave -22.6 mV of IF offset with the LO running, against 0.14 mV on the schematic, and mixed a 2.63 GHz tone down through the LO fundamental only 56 dB under the wanted gain. Both quad rows used one trunk order while p nets rose on the left and n nets on the right, so lo_i_p ran beside mid_p alone and the n risers climbed a band further than the p ones. tail_n ran 54 um beside vb_cb against 12 um for tail_p, and out_n was the IF capacitor's bottom plate. The core was redrawn with every pair routed by one procedure over the union of both partners' spans, vss shields on both sides of every pair, c2 and vb_cb under the tails and the IF capacitor as two opposed plates. The offset is now under 1 mV and the rejection 66 to 71 dB at every corner and crossing.

## Unshielded top track of each pair

In the first redraw the upper track of each pair had no shield above it, so mid_p saw 3.3 fF more to vss than mid_n, and out_p 7 fF more than out_n. A shield track now lies above every pair in the quad, load and capacitor bands.

## Floating shield above the last tie row

The capacitor band's top shield lay above the last row of substrate ties, and its ladder stacks floated as a net of their own, which showed as a 3.2 fF out imbalance against that net. The ladders now run up to the highest shield.

## Shield risers unequal between the two quad rows

Shield risers that spanned only where both neighbours stood crossed the tail_n track of row b but not the tail_p track of row a, for 0.74 fF of tail-to-vss difference, and the ones that reached into the Q11 and Q12 band sat over tail_n collector stubs. Every shield riser now starts at the floor of the first quad band.

## c2 stubs beside the tail_n collectors

With c2 above the tails, the Q12 emitter stubs (c2) ran long beside the tail_n collector stubs, for 1.07 fF of difference. c2 and vb_cb now run under the tails, which leaves 0.83 fF, and that rest comes from inside the units.

## Shielded tracks cost gain

Shielded 0.5 um tracks added enough capacitance to take 0.17 dB off the conversion gain (10.93 dB at typical). 0.3 um tracks with pads at the riser vias gave 11.00 dB.

## Model too soft at low LO power

The model's switching function tanh(k u_i u_q), with k from V_T, moved only 3.0 dB from 0 to -9 dBm of LO where the transistors moved 9.9 dB. A product of each quad's own tanh, fitted at 0 dBm, still read 1.43 dB high at -9 dBm, because a degenerated pair stays linear further than tanh and then bends more sharply. A knee fitted from a second switching run at half the LO amplitude brings the model within 0.24 dB from -9 to +6 dBm (datasheet lo_power run).

## IF pole fitted on the wrong transfer

The first IF pole was fitted on the transistors' open-circuit transfer, 19.6 MHz, but the model's Norton output adds its own r_out c_out pole near 21 MHz, so the model read 2.6 dB low and its IIP3 came out at -9.2 dBm. The output network's pole is now divided out before the fit, which gives f_if near 104 MHz at typical.

## Held quads miss the quads' own IM3

a3 from the micromixer into held quads and the IF chain put the model's IIP3 1.7 dB above the transistors', because the switching quads add IM3 of their own and the micromixer's drive into them matters (ideal current injected at the tails gave yet another figure). The core is now run with the real LO and read at its own collectors, and the IF chain's a3 is added as a phasor. The cross-check against the transistors' 1 us two-tone now agrees within 0.22 dB at every corner.

## Model offset counted twice

The model mixes its own 2LO leakage down to about -2.3 mV across 2 kOhm, and that part was also in the v_off taken from the switching run. It is now computed and subtracted from v_off.

## Old model fault too weak for the new switching function

The planted fault that divided the switching function by its fundamental twice moved the gain by only 0.28 dB once s1 was near 1.03. The fault now normalises the LO twice, which moves model_agreement by 1.5 to 2.0 dB.

## Install line stopped on a managed Python

`python3 -m pip install` in the README and in .ci/run stopped with externally-managed-environment on a Debian system Python (PEP 668). make now builds a virtual environment in .venv from requirements.txt and puts it first on PATH for make and the post scripts, and .ci/run installs python3-venv where it is missing.

## Quad mismatch unjudged

No row read the quads' mismatch, and with one unit per switch the mismatch bench's 8 samples at typical gave IIP2 down to 18.1 dBm, LO-fundamental rejection down to 25.1 dB and IF offsets up to 59 mV on the extracted core (build/runs/base_mismatch, commit 8db1575). The quads now have four units per switch, and the mismatch bench holds all three over 8 samples.

## Loads set the core's offset once the quads were fixed

With four units per switch the core's offset fell from 15 to 6.8 mV (sigma, 8 samples, schematic core), and most of what was left came from the two 2 by 9.75 um load resistors, which spread 0.45% each. Four 1 by 19.93 um units a side took the core's offset to 2.2 mV.

## Output pair unequal in the first four-unit draw

out_p lay on the lower track of both the load band and the IF capacitor band, so it had the longer drops in both and 0.55 fF more to vss than out_n. The load band's output tracks now lie in the opposite order, which leaves 0.04 fF.

## LO-fundamental rejection below 60 dB with four-unit quads

The own row fundamental_rejection fell from 68.2 to 58.2 to 59.9 dB at the three corners with four units a switch, on the schematic core too (59.3 dB at typical), so it is not the layout. Each base line draws current at 2LO in common mode, and with four times the base capacitance that current grew by about 12 dB. The lumped lattice balun of the benches has an inductor to ground at one LO pin and a capacitor at the other, so at 2LO it turns that common-mode current into a differential 2LO voltage on the LO, and the switching loses its half-wave symmetry. With the balun replaced by a balanced drive of 50 Ohm per side (a diagnosis copy of the bench, not committed) the schematic gave 82.7 dB. The row stands in signoff/pending until the 2LO finds a common-mode path on chip.

## Model knee could not fit the four-unit quads

With four units a switch the quads lose less gain at half the LO amplitude than a product of two tanh functions (0.683 of the fitted gain against 0.675), and the knee was held at 1 or above, so every model and iip2 fit stopped. The knee may now fall to 0.5, which bends the switching more softly than tanh, and the fit gives 0.62 to 0.77 at the three corners.

## IM2 paths with opposite signs

blocks_ac draws its test current out of out_p, while the core's probes and the IF chain's test currents are positive into out_p, so once a2 added its paths as phasors the IF chain's path came in with the wrong sign. Both transfers now change sign on reading, and every fit checks the IF chain's 20 MHz gain from the two-tone run against blocks_ac's within 10%.

## LO shunts for the quads' 2LO common mode

The LO-fundamental rejection of the four-unit quads was recovered in the polyphase cell with a 0.8 pF MIM capacitor from each LO pin to vss. The shunts give the base lines' 2LO common-mode current a path to vss next to the balun, so far less of it turns into a differential 2LO. They also load the LO, and a 1 pF pair alone took it from 206 to 176 mV at typical on the extracted core. The sections went from 75 to 100 Ohm to bring it back, with their capacitors cut to 723 and 513 fF so the poles stay at 2.2 and 3.1 GHz. On the extracted core the rejection is now 70.4, 72.3 and 70.6 dB at typical, slow_cold and fast_hot, the LO at the bases 209, 205 and 214 mV, and the conversion gain at most 0.1 dB above the 75 Ohm filter's.

## KLU solver

KLU was tried as ngspice's matrix solver for CI time. A mixer run came out about 15% faster with the same figures, but ngspice refuses noise analysis under KLU, and one supply run (fast_hot, sample 2) lost its operating point with "timestep too small", which Sparse solves. Every configuration stays on Sparse.

## IF amplifier offset on new draws

Two LO shunt capacitors in the polyphase cell shifted the fixed-seed mismatch draws of every device netlisted after them, and on the new draws sample 3 read 56.2 mV of IF offset at the pins against the 40 mV row, 42.5 mV of it the IF amplifier's own. The same draws with the shunts ideal gave 26.8 mV, so the amplifier's own spread (19.4 mV rms before) had been carrying the row. The IF amplifier now sets its level shift with resistors alone, runs sixteen pair units a side into one tail node with 1 um loads, and its own offset spread fell to 1.9 mV rms. The worst sample reads 19.0 mV.

## Model IIP2 off by up to 13.5 dB under mismatch

Once the iip2 bench read the transistors' IIP2 at the IF pins of core_two_tone, the model read 0.9 to 13.5 dB low over the 8 samples at typical (build/runs/iip2_err). Three causes were found, and each has a note of its own below. With all three fixed the model is within 1 dB of the transistors at every sample.

## IIP2 read while the IF chain still rang

Every two-tone run starts its tones at 0 ns, and the IF chain rings for some 40 ns afterwards with a time constant near 10 ns. On a window from 20 ns the 10 MHz bin picked up 10 to 25 uV of that ringing, which grows with the tone amplitude rather than its square, against a real IM2 of 12 to 70 uV. Sample 4 read 41.5 uV from 20 ns and 27.0 uV from 60 ns, and the IF chain's own test read 36 uV against a settled 17.9 uV. The micromixer's IM2 current also grows by a few percent over the first 100 ns. core_two_tone and model_iip2 now run to 160 ns, and both are read from 60 to 160 ns. The mismatch bench reads its IIP2 from 20 ns in the same way, so its row may carry the same error.

## IF chain's IM2 taken with the quads held

With the LO held, each quad output carries one micromixer tail, and the two tails differ by about 10 uA. With the LO running, both outputs share both tails. The IF amplifier's square law follows that DC difference, so the held if_two_tone run gave the chain twice the IM2 that it has with the LO running (sample 1). The held chain runs now start from an operating point in which trim currents at out_p and out_n make the quads carry the same differential DC as in the switching run, and the fit checks this within 0.1 uA. The chain's IM2 comes from a run of its own (if_im2) with the core's IF tones at 30 and 40 MHz, because its 10 MHz product differs from the 1 MHz one by 1.4 dB and 10 degrees. The trimmed held chain agrees with the chain with the LO running within 2.2 uV at the IF pins, at a held run's cost of a few seconds.

## Model's own leakage IM2 counted twice

In the model's a3 v^3, the 2LO leakage at the pin and the two tones give products at 2 f_lo + f2 - f1 and 2 f_lo - f2 + f1, which the switching brings to f2 - f1 as 3 a3 times the self-mixing offset. The transistors' version of this product is already in the core's measured IM2, so the model read 28.6 uV where its a2 alone gave 23.1 uV (1.8 dB of IIP2 on sample 1). a2 now leaves that part (self_square) out, as v_off does with the self-mixing offset.

## IF degeneration fault not caught with the new IF amplifier

With the new IF amplifier the ifamp_degeneration fault, its emitter resistors typed at a tenth, fitted a cubic coefficient of -597 per V2 at fast_hot, and the model's 1 us IIP3 run lost its time step at slow_cold and fast_hot. signoff counts a run without a value as no catch. The planted slip is now a seventh of the length (about 780 Ohm a unit), and every corner runs and reads -15.3 to -16.1 dBm, against -12.

## Ramped tones did not shorten the core's two-tone run

To start reading core_two_tone from 20 ns, its two RF tones were given a raised-cosine ramp over the first 20 ns, in the hope that the IF chain would then not ring into the 10 MHz bin. The 10 MHz bin read from 20 ns grew from 98 to 1500 uV on sample 1, while the read from 60 ns stayed at 9.4 uV. The settling is not the tones' start. The IF DC moves by about 11 mV as the LO turns on, with a time constant near 4 ns, and then drifts by a few uV over the next 50 ns, and a window that starts before 60 ns picks both up. The run keeps its 160 ns and its 60 ns start.

## Coarser steps for the noise and model runs

At 8 ps the noise bench's conversion gain moved by 0.10 dB and the leakage bench's 2LO at the IF load by 0.46 dB from 4 ps, so the noise bench stays at 4 ps and the leakage bench at 6 ps. The model's own IIP3 run needs a relative tolerance of 1e-8 and takes 3.6 million time points for its 1 us window. At 1e-7 and 1e-6 it ran two and four times faster, but its IIP3 moved by 0.10 and 0.07 dB, and at 1e-9 it stopped at 662 ns with too small a time step, so its tolerance stays.

## Pair's LO below its aim

The octet's RC rotation was planned to leave 200 to 250 mV at the pair's bases. With the 0.8 pF LO shunts, two polyphase sections re-sized for the octet (180 and 216 Ohm) and 50 fF on every base line, the bases read 176 to 200 mV over the corners (187 mV at typical), which costs each channel about 0.6 dB against a 210 mV drive. The shunt is the main load. At 0.5 pF the bases read 201 mV at typical and 191 mV at slow_cold, but the differential 2LO at the LO pins rises by 3.9 dB, and the pair's LO-fundamental rejection has only 0.8 dB of margin at slow_cold, so the shunt stays until that trade is simulated.

## Pair's image rejection under mismatch

Over 8 samples at typical the pair's image rejection reads 26.3 dB at worst against the 30 dB row, with gain ratios from -0.78 to +0.22 dB, far more than the 0.29 dB that the plan expected from the micromixer's split. With the micromixer's mismatch switched off in a copy of its netlist the worst of the same samples is 39.2 dB, so the split sets it. Each channel's half of Q11 and Q2 is two units, each unit's 10% area spread moves its Vbe by about 2.5 mV, and with 223 Ohm at 116 uA a unit the degeneration only halves that. Four units a half, at the same degeneration voltage, would cut the spread by a square root of two. The row stands in signoff/pending.

## Pair's CMFB deck and ngspice's variable names

The first cmfb deck of the pair named its probes as xif$channel. ngspice read the variable name as channel.vloop and stopped with "no such device", and an if on $load compared vectors rather than words. The names are now written xif{$channel}, and the two load cases run as two passes.

## Pair's gain with slow transistors at 85 C

The locked corners pair slow transistors with -40 C only, and the pair read 6.66 dB at slow transistors, 85 C and 3.15 V, against 8 dB. Each channel's core carries half of the RF current into a load that the top quad's headroom limits, and each tail runs at 0.125 mA, so its 50 fF wire load takes more of the RF current as the transistors slow and warm. From typical to that crossing the core lost 1.85 dB and the IF amplifier 1.0 dB. Removing the tail wire loads gave 0.86 dB and two units per quad switch 0.52 dB, and halving the IF level-shift current with a larger load gave only 0.24 dB, because the larger shift resistor's pole at the IF bases takes most of it. The single mixer's ifamp stays as it is, since its model IIP3 row sits within 0.1 dB of its limit at fast_hot, so the pair got ifamp_iq.

The first ifamp_iq had 3.61 kOhm emitter resistors for 2.8 dB more gain, and the pair reached 9.29 dB at the crossing, but its LO-fundamental rejection fell from 60.79 to 59.01 dB at slow_cold, under its 60 dB row. The 2.63 GHz tone alone still converts linearly. With the wanted tone beside it the IF output carries 10 and 30 MHz sidebands of the 20 MHz tone, because the IF amplifier's DC and gain are still settling in the window after the LO starts (self-heating, with a time constant of about 5 ns), and a less degenerated pair turns that into more sideband. The IF amplifier alone, driven with the recorded core outputs, gave the same sidebands. The gain now comes from both sides: load_iq is 10% larger (2.59 kOhm), ifamp_iq has 4.0 kOhm emitter resistors, and load_iq's filter capacitance hangs from each output to vdd rather than across, which shunts the 22 mV of 5.2 GHz common mode on the outputs and gives back 1.4 dB of rejection. The pair reads 9.35 dB at the crossing and 60.71 dB of rejection at slow_cold, and holds an own row at the crossing, conversion_gain_slow_hot.

## Loop-gain probe in the IF amplifier cell

Both IF amplifier cells, ifamp and ifamp_iq, held Vloop, a 0 V voltage source from the PMOS gate line to the CMFB error amplifier's output, which the cmfb benches drove with alter to break the common-mode loop. It changed no figure, but it was an ideal source in the shipped netlist and split into two nets what a drawn cell has as one. The probe had been put in the product cell for the bench's convenience, and no check read the cells' netlists for ideal elements. tests/test_cells.py now reads every cell netlist that make netlists writes, and the compositions in spice/, for independent and controlled sources, switches and code models, and it failed on both cells before the change. The gate line and the error amplifier's output are now one net, gate. The cmfb bench (benches/cmfb.py) writes a copy of the corner's netlist in its run folder in which Vloop cuts that net between the collector of QA_r and the drain of MA_o on one side and the load PMOS gates and Miller capacitors on the other, as the cell had it, so the probed IF amplifier netlist is the cell's old one line for line.

## Model bench's time at fast_hot and the simulator's matrix ordering

With Vloop gone and the gate line one net, the first CI run timed out in the model bench at fast_hot: its 160 ns core two-tone run took 19.7 minutes against 9 before, with the same number of Newton iterations and time points. The matrix factorisation alone was six times slower (26.3 s against 3.9 s, in 20 ns copies of that run's deck from the CI run of commit 88b8753, with the old and the new netlist). At fast_hot the decks' operating point starts from zero with the bias fed by the ideal 100 uA iref source, and its first Newton iteration is singular at the iref resistor; ngspice then steps gmin, and the sparse pivot ordering that Sparse picks on that path is kept for the whole transient. The new netlist's path went through node voltages far outside the supply (the kit's resistor model warned of them), and the ordering it left had far more fill-in. Which path a deck takes follows the order in which the netlist names its nodes, not the circuit: moving QA_r and MA_o to the front of ifamp's netlist made the two-tone run fast at all three corners but left the fundamental run at fast_hot slower than before, and it changed the mismatch draws, so the single mixer's mismatch figures moved (the IF offset's worst sample from 19.00 to 19.21 mV in the CI run of commit 7a63722). A .nodeset on iref and the bias outputs and the simulator's noopiter option each made some runs fast and others slow. The cell keeps its order, and the model bench's decks use KLU, which orders the matrix from its structure: the whole model bench at fast_hot took 3.0 minutes on an idle machine, with its 47 printed figures within 1.4e-5 (relative) of the CI run of commit 276a1bb (`signoff sim signoff/impari.toml model --corner fast_hot`). KLU breaks .noise, which no model deck runs. The other benches keep Sparse; the slowest change among them is the single mixer's fundamental run at fast_hot, 7.6 minutes against 5.3 in CI (runs of commits 88b8753 and 276a1bb), inside its 20 minutes.
