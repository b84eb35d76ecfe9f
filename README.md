# Impari

Impari is a 5.2 GHz sub-harmonic downconversion mixer for the direct-conversion receiver of a 5 GHz WLAN radio, built on IHP SG13G2 with npn13G2 transistors. A 2.6 GHz LO is split into quadrature by an RC polyphase filter and drives two stacked switching quads, so the RF current from a micromixer input stage is commutated by the XOR of two quadrature square waves, which runs at 5.2 GHz. The LO fundamental is half the RF frequency and far out of band. Its second harmonic, 5.2 GHz, lies only 20 MHz from the RF, so it is kept off the RF port by the circuit rather than by frequency. The 2LO exists only as the rectified LO on the quad tails, where it is common mode, and both micromixer outputs are common-base transistors (Q11, and the cascode Q12 over the mirror Q2), so that ripple never reaches the RF input's base nodes. The 20 MHz IF leaves the quads differentially and goes through a DC-coupled IF amplifier with PMOS loads and common-mode feedback, so ripple from the baseband logic next to the mixer arrives as common mode and is rejected. The technique follows the three-level stacked-LO Gilbert cell of "GaInP/GaAs HBT Sub-Harmonic Gilbert Mixers Using Stacked-LO and Leveled-LO Topologies" (Wu, Tseng, Meng and Huang, IEEE Transactions on Microwave Theory and Techniques, 2007, Section II-A), with the fully differential IF path of "A Novel 20 to 40 GHz Monolithic InGaP/GaAs HBT Double Balanced Mixer" (Hamed, Freundorfer and Antar, Section II).

```
                      vb_cb          vb_i   vb_q            vb_n   vcm_ref
          bias  --------+--------------+------+---------------+------+
          (iref)        |              |      |               |      |
  rf ----------> micromixer --> quad I --> quad Q --> load --> ifamp --> if_p, if_n
                 |<------------ core ------------------->|
  lo_p, lo_n --> polyphase --> lo_i_p/n (bottom quad)
                           --> lo_q_p/n (top quad)
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf | input | 5.0 to 5.4 GHz, single-ended, DC-blocked on chip; an off-chip 6 nH shunt inductor (Q of 10) at the pin completes the 50 Ohm match |
| lo_p, lo_n | input | 2.6 GHz at 0 dBm, differential from 100 Ohm through a balun, which also gives the pins their DC return |
| if_p, if_n | output | 20 MHz, differential and DC-coupled, for 2 kOhm in parallel with 1 pF across the pins and at most 2 pF from each pin to ground; common mode at vcm_ref, about vdd - 0.82 V |
| iref | input | 100 uA sunk from vdd |
| vdd | supply | 3.15 to 3.45 V |
| vss | supply | ground and substrate |

## Results

The figures below come from one CI run (`.ci/run`, which makes one `signoff run` of signoff/impari.toml and one of signoff/impari_core.toml) on a clean clone of commit 86a25b8 on 2026-12-24, with an empty HOME and the system's externally managed Python. The core (micromixer, both quads and the load) is simulated as extracted from its layout, capacitance only, and the blocks around it (polyphase, ifamp, bias) as xschem netlists with estimated wire loads. signoff prints these rows as "met on the schematic" because those three blocks have no layout, which the specification does not ask for. Supply rejection, 2LO leakage and the mismatch rows are the worst of the fixed-seed mismatch samples (12 per corner, 16 and 8 at typical). The vce_max row is run at 3.45 V at every corner. The datasheet (doc/datasheet.md) gives the same results for a user of the IP, with its main curves, and doc/verification.md covers the planted faults, run times, the offset budget and the noise estimate.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 8 | 11.39 | 12.29 | 10.66 | extracted core |
| 2LO leakage at the RF port, RF off (dBm) | at most -55 | -71.50 | | | extracted core, 16 samples |
| Supply rejection at 1 MHz (dB) | at least 34 | 59.45 | 46.86 | 53.40 | extracted core, 12 samples |
| Supply rejection at 20 MHz (dB) | at least 34 | 60.16 | 59.11 | 59.34 | extracted core, 12 samples |
| S11, worst from 5.0 to 5.4 GHz (dB) | at most -10 | -16.75 | -18.54 | -15.57 | extracted core |
| Highest Vce of any npn13G2 at 3.45 V (V) | at most 1.5 | 1.165 | 1.029 | 1.346 | extracted core |
| Lowest Vce of any npn13G2 (V) | at least 0.3 | 0.405 | 0.390 | 0.372 | extracted core |
| LO at the quad bases, smaller of the two (mV peak) | at least 120 | 209.3 | 205.1 | 214.4 | extracted core |
| CMFB phase margin, lower of the two loads (deg) | at least 55 | 71.8 | 76.3 | 66.2 | extracted core |
| Supply power at 3.3 V (mW) | at most 30 | 12.31 | | | extracted core |
| DSB noise figure, an estimate from .noise (dB) | at most 20 (stretch) | 11.48 | 11.29 | 11.72 | extracted core |
| IIP3 on the model, two tones 1 MHz apart (dBm) | at least -12 | -4.19 | -4.48 | -4.01 | model fitted on the extracted core |
| Model against transistor gain (dB) | at most 1 | 0.042 | 0.040 | 0.045 | model and extracted core |
| IIP2 on the model (dBm) | at least 20 (stretch) | 33.37 | | | model, 8 samples |
| Core area (um2) | reported only | 23,057 | | | layout |

The project holds rows of its own beside the specification's: five at every corner, and four on mismatch, read over 8 fixed-seed samples at typical.

| Own row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Model IIP3 against the transistors', tones 4 MHz apart (dB) | at most 1 | 0.550 | 0.497 | 0.927 | model and extracted core |
| CMFB margin with 2 pF more from each IF pin to vss (deg) | at least 55 | 71.8 | 76.3 | 66.2 | extracted core |
| IF common mode 1 us after power-up, against vcm_ref (mV) | at most 5 | 0.92 | 0.95 | 0.64 | extracted core |
| IF offset with the LO running, magnitude (mV) | at most 5 | 1.06 | 0.90 | 0.95 | extracted core |
| Rejection of a 2.63 GHz tone mixed by the LO fundamental (dB) | at least 60 | 76.08 | 69.54 | 77.13 | extracted core |
| Model IIP2 against the transistors', worst of 8 samples (dB) | at most 3 | 1.53 | | | model and extracted core, 8 samples |
| IIP2 on transistors, worst of 8 samples (dBm) | at least 20 | 28.53 | | | extracted core, 8 samples |
| LO-fundamental rejection, worst of 8 samples (dB) | at least 30 | 32.87 | | | extracted core, 8 samples |
| IF offset magnitude, worst of 8 samples (mV) | at most 40 | 18.99 | | | extracted core, 8 samples |

The run ends in SIGNOFF PASS on both configurations. A later CI run, of commit 95ac936, steps most transients at 4 ps rather than 2 ps (doc/verification.md, time step). Every row's worst figure came within 0.06 dB, 0.19 mV of LO and 0.013 mV of offset of the figures above, and single mismatch samples within 0.37 dB. The model's IIP3 error at slow_cold fell from 0.50 to 0.36 dB, because the transistors' IIP3 there moved by 0.14 dB. That run also ended in SIGNOFF PASS on both configurations. The 2.63 GHz row held at 68.2 dB with one unit per switch and fell to 58.2 dB with four. The quads' base lines draw four times the 2LO current in common mode, and the benches' lumped lattice balun, which has an inductor to ground at one LO pin and a capacitor at the other, turned it into a differential 2LO on the LO, so the switching was no longer symmetric over the two half-cycles. A 0.8 pF MIM from each LO pin to vss now takes that current (see Polyphase filter). The model's IIP3 error at fast_hot, 0.93 dB, is the closest of the own rows to its limit, and the transistors read 0.8 dB lower there with tones 4 MHz apart than with tones 1 MHz apart (doc/verification.md).

The mismatch rows come from the mismatch bench, one transient with 5.23 and 5.25 GHz at -30 dBm (IF 30 and 50 MHz, IM2 at 20 MHz) and 2.64 GHz at -30 dBm (40 MHz through the LO fundamental). Over the same 8 samples the extracted core with one unit per switch (commit 8db1575) gave IIP2 from 18.1 dBm, rejection from 25.1 dB and offsets up to 59.1 mV. The bench also splits the IF offset. The core's outputs carry 5.5 mV rms, which the IF amplifier multiplies by -1.92, and the IF chain's own share, the rest, is 2.2 mV rms, down from 19.4 mV rms before the IF amplifier was redesigned. The core now sets the offset, about equally from the top quad and from the rest of the core (doc/verification.md, offset budget).

The IIP2 stretch row is met, and the model's IIP2 is within 1.6 dB of the transistors' under every sample. Its a2 comes from block runs under each sample, the three IM2 paths (the core's differential IM2, its common-mode IM2 through the IF amplifier's conversion, and the IF amplifier's own) added as phasors, less the product that the model's a3 makes from its own 2LO leakage. The iip2 bench reads the transistors at the IF pins of its own core_two_tone run, with tones at 5.23 and 5.24 GHz at -35 dBm, so the two IIP2 rows on transistors differ in tones and level.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| IIP2 on transistors, iip2 bench (dBm) | 46.17 | 41.38 | 33.85 | 42.66 | 36.00 | 41.42 | 40.08 | 47.46 |
| IIP2 on the model (dBm) | 47.70 | 40.55 | 33.37 | 42.27 | 35.45 | 40.93 | 39.54 | 48.23 |
| IIP2 on transistors, mismatch bench (dBm) | 28.53 | 31.22 | 31.53 | 29.34 | 32.69 | 31.44 | 29.38 | 31.70 |

## Getting started

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, xschem, Magic, KLayout, OpenVAF, a Python 3 with its venv module (python3-venv on Debian), and the signoff command, which judges every figure against the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has everything that failed on the pending list.

```
make venv
make test
```

`make venv` builds a virtual environment in .venv with the packages of requirements.txt, so a system Python that is externally managed (PEP 668) is never touched. The Makefile puts .venv/bin first on PATH for everything it starts, the post scripts that signoff runs as `python3` among them. For a bench run by hand, put it there yourself (`export PATH=$PWD/.venv/bin:$PATH`) and then use `signoff sim signoff/impari.toml BENCH --corner typical`.

`make all` netlists the leaf cells into build/xschem, draws the core into build/layout/core.gds, compiles the model, extracts the core with `signoff extract` into build/extracted/core.spice, and writes the Vce probe list from that netlist. `make run` simulates the whole mixer at the typical corner and prints its figures. `make test` runs the Python tests and `signoff run` on each configuration in signoff/. CI (`.ci/run`) does the same from a clean tree, after installing python3-venv where it is missing. `make datasheet` draws the datasheet's curves into doc/datasheet/ (about 15 minutes, outside CI), `make crossings` runs the corner crossings (about 5 minutes, outside CI), and `make attribution` runs the mismatch bench with each block's mismatch switched off in turn (about 15 minutes, outside CI, doc/verification.md). `make clean` removes build/ and .venv.

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols: micromixer, quad, load, polyphase, ifamp, bias |
| spice | core (micromixer, both quads and the load) and impari (the whole mixer), hand-written SPICE |
| layout | the core's Magic script, the GDS touch-up for rppd, and the picture script |
| benches | ngspice testbenches, their post scripts, the RF and LO sources, and the model bench with its decks |
| model | the Verilog-A model |
| meas | measurement code: raw-file reader, tone extraction, netlist flattening, Vce extremes, wire coupling, loop gain, noise, switching functions and the model fit |
| signoff | the two configurations (impari of kind models, impari_core of kind analog), the locked limits and the pending list |
| crossings, datasheet | the configurations and scripts of `make crossings` and `make datasheet` |
| tests | pytest tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | datasheet and its curves, verification, design review, design failures, corner crossings and the layout picture |

## Design

The blocks are xschem leaf cells in cells/, with the reason for each size beside its devices. spice/core.spice joins the micromixer, both quads and the load into the core, the block that is drawn, and spice/impari.spice joins the core, the polyphase filter, the IF amplifier and the bias into the mixer. Every npn13G2 is a one-unit device, and a larger transistor is several units in parallel, so each unit draws its own mismatch and the layout matches the schematic one to one.

### Micromixer

The RF pin enters through a 2 pF MIM DC block to the emitter node x of the common-base Q11 and the diode Q1, four units each. Each half sets its input resistance with 56 Ohm of rppd degeneration (four units of 223 Ohm), and the loss of the shunt inductor brings the pair to 50 Ohm. Q2 mirrors Q1 1:1 and drives tail_n through the common-base cascode Q12, while Q11 drives tail_p, so the RF current leaves as a differential current of about 15 mS times the pin voltage. Both outputs are common-base, which keeps the rectified LO on the quad tails away from the RF input node. vb_cb comes from a replica stack in the bias cell (two diodes and two RE, as Q11 over Q1), so the micromixer runs at 0.5 mA per side whatever the supply, and a 2 pF MIM at Q11 and Q12 grounds it at RF.

### Quads

Each quad is two emitter-coupled pairs with crossed collectors, four units per switch. Quad I sits on the micromixer's tails and is driven by the polyphase filter's I outputs, and quad Q sits on quad I's collectors (mid_p, mid_n) and is driven by the Q outputs, so the output current is the RF current times sgn(cos) sgn(sin) of the LO, a square wave at 5.2 GHz. The LO at the bases is about 209 mV differential peak at typical, inside the 200 to 250 mV window that keeps the bottom quad's Vce above 0.3 V at fast_hot, since the tails ride up with the rectified LO.

The switches' mismatch sets three figures that no row without samples sees. A pair whose units differ by d in Vbe, driven by an LO of amplitude A, switches with a square wave whose mean is about (2 / pi) d / A. In the top quad the difference of the two pairs' means turns the DC on mid_p and mid_n into IF offset and the micromixer's second-order current into IM2. In either quad the pairs' mean error lets the other quad mix an RF tone near the LO frequency straight to the IF. With one unit per switch d was about 3.7 mV (sigma), which gave IIP2 down to 18.1 dBm, LO-fundamental rejection down to 25.1 dB and IF offsets up to 59 mV over 8 samples. Four units per switch halve d. The cost is four times the base capacitance on each LO line (the LO fell from 219 to 206 mV) and a quarter of the current density per unit, which moves the quads' Vbe by V_T ln 4 and takes about 36 mV from the Vce of Q11, Q12 and the top quad.

### Load

Each 1.3 kOhm load to vdd is four 5.2 kOhm rppd units of 1 by 19.93 um, and it drops 0.65 V at 0.5 mA, which sets the top quad's headroom. With four quad units per switch the loads' own mismatch had become the core's main offset term (one 2 by 9.75 um resistor a side spreads 0.45%, or about 3 mV at the core's outputs), and four units a side of four times the area bring it to 0.17% a side. Two 12.87 um MIM plates across the outputs, one each way round, give 0.52 pF and an IF pole near 120 MHz, and each output sees one top plate and one bottom plate.

### Polyphase filter

Two RC sections of 100 Ohm rppd with 723 fF and 513 fF MIM capacitors (poles at 2.2 and 3.1 GHz) give the I and Q phases. Each output reaches its base line through a 2 pF coupling capacitor, and a 3 kOhm rppd biases the line from vb_i (quad I) or vb_q (quad Q). A 0.8 pF MIM from each LO pin to vss takes the quads' 2LO common-mode current. The base lines draw that current at every crossing, the I and Q quads in antiphase, and it leaves the filter at both LO pins alike. A lumped balun loads its two pins unequally at 5.2 GHz (the bench's lattice has an inductor on one and a capacitor on the other), so without the shunts part of it came back as a differential 2LO, which breaks the switching's half-wave symmetry and lets a 2.63 GHz tone mix through the LO fundamental. The shunts also load the LO, and the sections went from 75 to 100 Ohm to hold it at 205 to 215 mV at the bases.

### IF amplifier

The core's outputs drop 0.27 V through a resistive level shift, 5.1 kOhm over 45 kOhm of rppd to vss, which draws 53 uA from each output and leaves the IF pair 0.83 to 0.99 V of Vce. The shift is set by resistor ratios alone, so no Vbe enters the offset. The pair is sixteen units per side at 62.5 uA, each with a 5.27 kOhm emitter resistor, and all the emitters meet at one tail node, so the tail units' spread stays common mode. That gives 6 dB into the 2 kOhm load at 20 MHz and keeps its own intercept far above the mixer's. The tail is four units over 470 Ohm at 2 mA in all. The loads are eight 50/1 um sg13_hv PMOS devices a side, and two 10 kOhm resistors sense the output common mode for an npn error amplifier behind 3.6 kOhm resistors, which compares it with vcm_ref and drives the PMOS gate line. A 0.73 pF MIM from the gate line to each output compensates the loop, for a 22 to 30 MHz crossover. Unit counts and lengths are set by the offset. A pair unit's Vbe spreads 2.8 mV at 62.5 uA, and sixteen a side leave about 1 mV across the pair, while 1 um loads with eight draws a side hold the current spread to 0.17%. The amplifier's own offset at the IF pins fell from 19.4 to 1.9 mV rms over the 8 mismatch samples.

### Bias

iref feeds a diode-connected unit over 3 kOhm through a 1 kOhm rppd, and a degenerated mirror sets every tail in the mixer from it. A PMOS mirror delivers 125 uA into the replica stack and the tap resistors above it, so vb_cb sits two Vbe and two RE drops above vss, vb_i 0.46 V above vb_cb (the Q11 and Q12 headroom) and vb_q 0.52 V above vb_i (the bottom quad's). These taps are iref times rppd, so they move 9% with the resistor corner. vcm_ref is 8.5 kOhm under vdd at 100 uA, and every npn13G2 whose collector faces a vdd-referenced node has a series rppd drop that keeps its Vce under 1.5 V at 3.45 V.

## Core layout

![Core layout](doc/core_layout.png)

The core is drawn by layout/core.tcl in Magic from the kit's one-unit npn13G2 cell (read from sg13g2_pr.gds as read-only) and Magic's rppd and cap_cmim generators. `make layout` runs it into build/layout/core.gds, and layout/extblock.py then copies the rppd bodies to the EXTBlock layer, which Magic does not write and the kit's LVS needs. The core is 158.0 by 145.9 um (23,057 um2). `make picture` redraws the picture above from the GDS with layout/picture.py.

The units sit on a grid derived from the kit cell (6.7 by 7.11 um) with 1.3 um between columns, an 8.0 um column pitch. The transistor bands are tall enough that the next band's tracks lie at least 8 um above their own, which is the distance over which Magic extracts coupling between facing edges. The load band's bottom vss track sits only about 2.7 um above the top quad row's top vss track, so those two shields face each other. The bands follow the stack from vss at the bottom to vdd at the top.

| Band | Contents | Pattern per row | Tracks, bottom up |
|---|---|---|---|
| R0 | emitter resistors of Q1 and Q2, each under its unit | | |
| M0 | Q1 (A) and Q2 (B) | ABBAABBA | x, c2 |
| R1 | emitter resistors of Q11, each under its unit | | x |
| M1 | Q11 (C) and Q12 (D) | CDDCCDDC | c2, vb_cb, vss, tail_p, tail_n, vss |
| QI | bottom quad, rows a and b, LO per column PNNPNPPN | PNNPNPPN, NPPNPNNP | a: tail_p, vss, lo_p, lo_n, vss, out_p, out_n, vss; b: tail_n, vss, lo_n, lo_p, vss, out_n, out_p, vss |
| QQ | top quad, rows a and b | PNNPNPPN, NPPNPNNP | as QI |
| L | four 1 by 19.93 um load units a side under the vdd track | PNNPNPPN | vss, out_n, out_p, vss, then vdd |
| CF | IF filter capacitor, two plates mirrored about the axis | | vss, out_p, out_n, vss |

In a quad the letters give each unit's collector, out_p (P) or out_n (N) of that quad. Row a runs on tail_p and row b on tail_n, and each column takes one LO net from its own string (lo_p under a P). The two rows are complements, so the collector cross lies in every column. Each pattern has its P and N units on the same centroid, and mirrored about the axis it turns into its complement, so lo_p and lo_n (and the two outputs) are mirror images of each other. Each switching pair keeps all eight units in one row, so a gradient across the array moves both of its switches alike. The load row uses the same pattern. The planted layout fault types the second row of quad Q with the first row's pattern, and LVS refuses it.

Every device terminal is lifted to a short Metal3 stub, each net runs as a Metal4 track along its band, and nets that span bands climb Metal5 risers in slots, the p nets on the left and the n nets on the right. The micromixer's risers stand next to the array's edges, and the quads' and the load's outside them, starting at the same distance on both sides. The script routes every differential pair with one procedure, route_pair, which gives both partners the union of their spans, track by track over a group of bands (a quad's two rows) and riser by riser, so each net passes the same risers, stubs and ends as its partner. Row b of each quad takes row a's tracks with each pair's order swapped, and the load band's outputs lie in the opposite order to the IF capacitor band's, so each net has its partner's neighbours. A vss track lies on both sides of every pair's two tracks, and vss risers stand between the riser slots from the first quad band up, so a grounded wire takes the coupling that would otherwise fall on one partner only. The shield tracks reach the outermost riser slots, which ties the outer vss risers. In the Q11 and Q12 band c2 and vb_cb run under the tails, behind a vss shield, so every tail stub crosses both equally. The IF capacitor is two plates, out_p on top of one and out_n on top of the other. The 2 pF DC block on the left (rf_in on TopMetal1) and the 2 pF vb_cb decoupling on the right are each two 25.8 um plates, because Magic's generator stops at 30 um, and the schematic carries the same plates. Every band starts with a row of p+ substrate ties under Metal1, joined by ladders at both array edges that also tie every shield, and that Metal1 is vss. No dummy devices are drawn.

signoff/impari_core.toml holds the drawn core to the kit's DRC deck and to LVS, extracts it (capacitance only) and runs the S11 row on it. In signoff/impari.toml the same extraction replaces the micromixer, quad and load schematics in every bench.

doc/verification.md lists, for each differential pair of the drawn core, the third nets whose coupling to the two partners differs most, and the wire capacitance of each net, for this layout and the earlier ones.

## Testbenches

Every bench feeds the RF from a 50 Ohm generator with the off-chip shunt inductor (Q of 10 at 5.2 GHz) at the pin, and the LO at 0 dBm from a 50 Ohm generator through a lumped LC lattice balun, which presents 100 Ohm differential. iref is 100 uA from an ideal source tied to vdd, and the IF load is 2 kOhm in parallel with 1 pF. Transients run 120 ns with a 4 ps maximum step (2 ps in the fundamental bench, 6 ps in the leakage bench) and are read from 20 to 120 ns, where every tone sits on a 10 MHz bin, so tones come from a plain single-bin DFT.

| Bench | Method | Figures |
|---|---|---|
| mixer | transient, RF and LO on | cg_db, if_offset_mv and its magnitude, vce_max_v, vce_min_v, lo_min_mv, supply_ma, power_mw, and the DC voltages iref_v, if_cm_v and vcm_ref_v |
| fundamental | transient, 5.22 GHz and 2.63 GHz at -40 dBm each | cg_db, fundamental_cg_db (2.63 GHz to 30 MHz), rejection_db |
| leakage | transient, RF tone off | p2lo_dbm into the generator, lo2_if_dbm and lo_if_dbm into the IF load, and the 5.2 GHz amplitude at both tails and the RF input node in the log |
| supply | .ac, ripple on vdd, LO held | psrr_1mhz_db, psrr_20mhz_db |
| match | .ac, 5.0 to 5.4 GHz in 10 MHz steps, LO held | s11_max_db |
| cmfb | .ac loop gain by Tian's method at the PMOS gate line, cut by a 0 V probe in benches/cmfb.py's own copy of the netlist, both IF loads | phase_margin_deg (the lower), phase_margin_cmload_deg |
| cmfb_step | transient, 10 mV step on vcm_ref, both IF loads | step and overshoot of the output common mode, a cross-check with no row, so a whole run skips it (`signoff sim signoff/impari.toml cmfb_step --corner typical`) |
| noise | .noise with the LO frozen, plus one transient for the gain | nf_dsb_db |
| powerup | transient from 0 V, vdd and iref ramped over 100 ns, LO held | powerup_vcm_error_mv, the IF common mode against vcm_ref after 1 us |
| mismatch | transient, 5.23 and 5.25 GHz and 2.64 GHz at -30 dBm each, 8 mismatch samples | iip2_dbm, rejection_db (the two wanted gains' mean over the 2.64 GHz tone's gain into 40 MHz), if_offset_mv and its magnitude, core_offset_mv, chain_gain and chain_offset_mv, lo_i_mv and lo_q_mv |
| model, model_check, iip2 | commands that fit the model from block runs and run it (see Model) | cg_error_db and iip3_dbm, iip3_error_db and load_10k_error_db, iip2_dbm with transistor_iip2_dbm and iip2_error_db, each with every fitted parameter |

The LO is held in one switching state by turning its generator off and injecting 50 uA into each base line through its 3 kOhm bias resistor, which puts 300 mV across each quad. Conversion gain is the transducer gain, the IF power in the 2 kOhm load over the power available from the RF generator, which in voltages is 20 log(V_if / V_emf) - 10 dB. The fundamental bench reads the same gain for the 2.63 GHz tone into 30 MHz, so its rejection is the wanted gain minus that one. The Vce figures cover every npn13G2 of impari, found by flattening the run's own netlist, and the log names the extreme device and gives the range of every device group. The noise figure is an estimate from .noise with the LO frozen at several phases, and doc/verification.md gives its derivation.

## Model

model/impari.va is a Verilog-A model of the whole mixer with the pins of the impari subcircuit, compiled by OpenVAF (`make model` writes build/model/impari.osdi). It forms the I phase u_i from the LO voltage and the Q phase u_q from its time derivative, and each quad switches as g(a_sw u), a tanh sharpened by a knee, so the stacked quads give s = g(a_sw u_i) g(a_sw u_q). A degenerated pair stays linear further than tanh and then bends more sharply, which is what the knee follows. The open-circuit IF voltage is 2 g_c (s / s1) y(v) + a2 v^2 + v_off with y = v + a3 v^3, where v is the RF pin voltage behind a 100 MHz DC block, as the chip's own DC block does, so DC at the pin leaves the gain alone. s1 is the 2LO fundamental of s at the fitted LO amplitude, so g_c alone sets the gain at 0 dBm of LO and a weaker LO lowers it as the quads' own switching does. The IF voltage passes the IF pole f_if and leaves as a Norton source into r_out in parallel with c_out, and the common-mode legs follow the mean of both pins, so they carry no differential current. The RF pin is a parallel R and C that also draws g_leak u_i u_q for the 2LO leakage, and the LO pins are the polyphase filter's series R and C. OpenVAF is continuous-time only, so nothing in the model uses events or delays.

The model bench (benches/model.py, decks in benches/model/) fits every parameter at its own corner and seed from transistor runs of the blocks, never from a whole-mixer run. It writes a probed copy of the core with the micromixer and top-quad collectors on ports of their own, and runs its decks three at a time through the corner's header and netlist, with KLU as ngspice's solver, in its own run folder only. Every file it writes names it as the generator.

| Block run | Gives |
|---|---|
| blocks_ac, .ac with the LO held | micromixer gm into the quad tails (5.22 GHz), r_in and c_in, the generator's impedance, r_lo and c_lo (2.6 GHz), and from 1 to 100 MHz the IF transimpedance, the output impedance (r_out and c_out), the common-to-differential transfer and f_if |
| switching, transient with the real LO and 20 uA of 5.22 GHz current injected into each tail | switching gain of the stacked quads, LO amplitude a_lo, g_leak from the 2LO at the RF pin, v_off, v_cm and i_dd |
| switching_half, the same at -6.02 dBm of LO | the switching gain at half the LO amplitude, which sets the knee |
| core_two_tone, the whole mixer with the real LO, 5.23 and 5.24 GHz at -35 dBm, read at the quad collectors from 60 to 160 ns | the core's a3 and its differential and common-mode IM2 at 10 MHz |
| if_two_tone, 40 uA per tone at 20 and 21 MHz into the quad collectors, LO held, 1 us window | the IF chain's a3 and the check of its 20 MHz gain |
| if_im2, 50 uA per tone at 30 and 40 MHz into the quad collectors, LO held, 100 ns window | the IF chain's IM2 at 10 MHz, at the tones that the core delivers |

a_sw is solved so that the quad product's fundamental is twice the measured switching gain. g_c is the product of the micromixer gm, the switching gain, the transimpedance and the factor that refers the loaded IF voltage to the open-circuit source, divided by the model's own IF response at 20 MHz. a3 is the phasor sum of the core's a3 and the IF chain's, referred to the pin, and a2 adds the three IM2 paths as phasors. Each path's IM2 is divided by the product of its own input tones (the f2 tone times the conjugate of the f1 tone), which takes out the tones' start phases and the LO phase, and blocks_ac's transfers change sign on reading because its test current leaves out_p where the other runs' currents enter it. A check on every fit compares the IF chain's 20 MHz gain from the two-tone run with blocks_ac's and fails the fit if they differ by more than 10%. With the LO held each quad output carries one micromixer tail, and the IF amplifier's square law follows the DC difference between them, so both IF chain runs first trim the outputs' differential DC to the switching run's with two current sources, from their own operating point. The core's two-tone is read from 60 ns, because the IF chain rings for some 40 ns after the tones start and puts tens of uV into the 10 MHz bin of an earlier window. The model's a3 acting on its own 2LO leakage makes a 10 MHz product of its own (3 a3 times the self-mixed offset), which the core's measured IM2 already holds, so a2 leaves it out. v_off leaves out the part of the offset that the model makes itself by mixing its own 2LO leakage down (about a tenth of it).

Whole-mixer runs are only compared with. The model bench runs the transistor mixer under the mixer bench's conditions and the model beside it for model.cg_error_db, and the model with two tones 1 MHz apart at -35 dBm on a 1 us window for model.iip3_dbm. The model_check bench (`benches/model.py --check`) runs a two-tone with tones 4 MHz apart on a 250 ns window on transistors and on the model for model_check.iip3_error_db, and both into 10 kOhm and 1 pF for load_10k_error_db. The iip2 bench fits under each of 8 mismatch samples, runs the model with the core_two_tone tones and sets its IIP2 beside the transistors' at the IF pins of that same core_two_tone run, for iip2.iip2_error_db. It leaves out switching_half and switches each quad as a plain tanh (knee 1) with a_sw from the switching run, because its model runs hold the LO at 0 dBm, where the knee only shapes harmonics that no IIP2 product reaches. Rerunning the model under the 8 samples of the CI run of commit 2760f52 with the knee set to 1 moved its IIP2 by 0.008 dB at most.

The model and model_check benches at one corner need the same transistor runs, and so does the model_normalisation fault, which changes only the Verilog-A model. Each of those runs is kept under build/model_runs, keyed by a hash of its template, the corner's header and netlist, the probed core, the benches' source files and the kit's compiled models, and a bench that finds an equal run reads it instead of simulating it again. The log says which runs were read. The iip2 bench's runs differ in every sample and are never kept.

Fitted values from the CI run of the results above:

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| micromixer gm (mS) | 15.23 | 16.07 | 14.69 |
| switching gain at 0 dBm of LO, and at half the LO amplitude | 0.527, 0.355 | 0.558, 0.418 | 0.504, 0.311 |
| a_sw, knee, s1 | 4.28, 0.69, 1.054 | 5.97, 0.62, 1.115 | 3.47, 0.75, 1.007 |
| transimpedance into 2k and 1 pF (Ohm) | 2545 | 2593 | 2496 |
| r_out (kOhm), c_out (fF) | 16.6, 710 | 17.9, 772 | 15.1, 649 |
| f_if (MHz) | 80.3 | 70.2 | 92.5 |
| g_c (V/V, open circuit) | 209.9 | 259.7 | 171.8 |
| a3 (1/V2), from the core's 20.3 and the IF chain's 7.4 at typical | -27.0 | -30.6 | -24.8 |
| a2 (1/V), from the core's 2.85, its common mode's 0.07 and the IF chain's 0.19, less the model's own 1.35 at typical | 1.29 | 1.01 | 1.04 |
| model conversion gain against transistors (dB) | 11.343 / 11.385 | 12.249 / 12.289 | 10.617 / 10.661 |
| model IIP3 against transistors, tones 4 MHz apart (dBm) | -3.96 / -4.51 | -4.19 / -3.70 | -3.89 / -4.82 |
| IF amplitude into 10 kOhm and 1 pF, model against transistors (mV) | 168.7 / 167.7 | 184.9 / 184.8 | 156.8 / 155.5 |

The four-unit quads run at a quarter of the current density and lose less gain at half the LO amplitude than a product of two tanh functions does, so the fitted knee is below 1 (0.62 to 0.77), which bends the model's switching more softly than tanh. With one unit per switch it was 1.2 to 1.4.

From -9 to +6 dBm of LO the model follows the transistors within 0.50 dB (the datasheet's LO-power curve, `make datasheet` at commit 904bf2f, lo_power run), against 0.24 dB with one unit per switch. In the CI run the model bench took 334 to 453 s per corner with three decks at a time on a full machine, and model_check, which reads its fit from the store, 181 to 323 s, most of it the transistor two-tone.

## I/Q pair

impari_iq is a second top level that adds a matched mixer Q beside mixer I, for a receiver that needs both quadrature outputs. The single mixer stays a product of its own. A stacked-LO mixer switches at 2 f_lo with sgn(cos wt) sgn(sin wt) = sgn(sin 2wt), so delaying both of its LO phases by 45 degrees delays its switching by 90 degrees at 2 f_lo. Mixer Q therefore takes LO phases 45 degrees after mixer I's, and with the RF above 2 f_lo its IF leads mixer I's by 90 degrees. The micromixer's input half is shared, and its output devices (Q11, Q2 and the cascode Q12) are split by units, two per channel, each with its own emitter resistor, so each channel gets half of the RF current. A polyphase filter gives quadrature, and an RC rotation (the octet) turns it into eight phases: each output takes its R from one quadrature output and its C from the one 90 degrees behind, with w R C = tan 67.5 for mixer I and tan 22.5 for mixer Q.

```
                               +--> quad I_b --> quad I_t --> load_iq --> ifamp_iq --> if_i_p, if_i_n
  rf --> micromixer_iq --------+
         (tails I and Q)       +--> quad Q_b --> quad Q_t --> load_iq --> ifamp_iq --> if_q_p, if_q_n
  lo_p, lo_n --> polyphase_iq --> octet --> 22.5/202.5 (I_b), 112.5/292.5 (I_t),
                                            67.5/247.5 (Q_b), 157.5/337.5 (Q_t)
  bias (iref) --> vb_cb, vb_i, vb_q, vb_n, vcm_ref, shared by both channels
```

| Pin | Direction | Description |
|---|---|---|
| rf | input | as the single mixer's, with the same 6 nH shunt inductor off chip |
| lo_p, lo_n | input | 2.6 GHz at 0 dBm, differential from 100 Ohm through a balun |
| if_i_p, if_i_n | output | channel I, 20 MHz, for 2 kOhm in parallel with 1 pF across the pins and at most 2 pF from each pin to ground |
| if_q_p, if_q_n | output | channel Q, 90 degrees ahead of channel I for an RF above 5.2 GHz |
| iref, vdd, vss | | as the single mixer's |

| Block | Sizes |
|---|---|
| micromixer_iq | the micromixer's input half unchanged (2 pF DC block, four Q1 units on 223 Ohm), Q11, Q2 and Q12 as two units a channel, 223 Ohm a unit |
| load_iq | four 10.3 kOhm rppd units a side (2.59 kOhm), 10% more drop than the single mixer's load at half its current with the IF amplifier's 54 uA level-shift sink included, and a 0.45 pF MIM from each output to vdd, which sets the same IF pole as 0.23 pF across and also shunts the quads' 5.2 GHz common mode |
| ifamp_iq | the single mixer's ifamp with 4.0 kOhm emitter resistors in place of 5.27 kOhm, for about 8 dB from the core outputs into the 2 kOhm load (2 dB more), and a 223 Ohm rppd above each tail unit, which takes back the tail Vce that the smaller emitter drop adds |
| polyphase_iq | sections of 180 Ohm with 402 fF and 216 Ohm with 238 fF (poles at 2.2 and 3.1 GHz), 0.8 pF from each LO pin to vss |
| octet | 270 Ohm with 20 fF for mixer I, 730 Ohm with 179 fF for mixer Q (the base lines' own load counts in the rotation), then the 2 pF coupling caps, 3 kOhm bias resistors and 50 fF wire loads of each base line |
| core_iq, impari_iq | SPICE of the cells above, four instances of the single mixer's quad, two of ifamp_iq and one bias, with 50 fF wire loads on the four tails |

The pair is signed off in signoff/impari_iq.toml (kind models), which holds every locked row of the specification with each figure the worse of the two channels, and our own rows: the image rejection that an ideal 90 degree combination of the two channels would give, at least 30 dB at every corner and over 8 samples, the single mixer's own rows (the LO-fundamental rejection, the IF offset, the CMFB margin with a common-mode load for each IF amplifier, the power-up common mode), and the conversion gain with slow transistors at 85 C at both supply ends (conversion_gain_slow_hot), a crossing that no locked corner holds. Its benches are in benches/iq, with the single mixer's names, sources, loads and windows. The mixer bench also prints each channel's gain, the gain ratio, the Q channel's phase against the I channel's and the image rejection, and a swapped pair of LO lines (the q_lo_swap fault) turns that rejection negative. The pair's core is not drawn yet, so its benches simulate the leaf cells' schematics with estimated wire loads, and the pair's model is not built yet, so its iip3, model_agreement and iip2 rows stand in signoff/pending with the drawn core and the datasheet section.

Hand runs of `signoff sim signoff/impari_iq.toml BENCH --corner typical` at commit 4f7127e read as below, the row at 85 C from the same mixer run at slow_cold with temp=85 and vdd=3.15, and the LO-fundamental rejection from `signoff sim signoff/impari_iq.toml mixer fundamental --samples 0` at that commit. The 2LO leakage is read over two samples (`--samples 2`), the other mismatch figures over the rows' own samples.

| Figure | Channel I | Channel Q | Pair (the worse) | Limit |
|---|---|---|---|---|
| Conversion gain (dB) | 12.62 | 12.62 | 12.62 | at least 8 |
| Conversion gain, slow transistors at 85 C and 3.15 V (dB) | 9.43 | 9.35 | 9.35 | at least 8 |
| Image rejection, nominal (dB) | | | 42.3 | at least 30 |
| Image rejection, worst of 8 samples (dB) | | | 26.2 | at least 30, pending |
| Gain ratio over the samples (dB) | | | -0.79 to +0.22 | printed |
| Phase of Q against I over the samples (deg) | | | 87.8 to 91.8 | printed |
| LO at the bases, smallest of four (mV) | | | 187.1 | at least 120 |
| LO-fundamental rejection (dB) | 62.2 | 65.1 | 62.2 | at least 60 |
| IF offset (mV) | 0.84 | -0.17 | 0.84 | magnitude at most 5 |
| 2LO leakage at the RF port, samples 1 and 2 (dBm) | | | -77.5 | at most -55 |
| S11, worst from 5.0 to 5.4 GHz (dB) | | | -17.4 | at most -10 |
| Supply rejection at 1 and 20 MHz, worst of 12 samples (dB) | 54.2, 52.4 | 57.2, 53.1 | 54.2, 52.4 | at least 34 |
| CMFB phase margin, common-mode load (deg) | 71.5 | 71.5 | 71.5 | at least 55 |
| Power-up common mode (mV) | 0.90 | 0.90 | 0.90 | at most 5 |
| DSB noise figure, an estimate (dB) | 14.1 | 14.1 | 14.1 | at most 20, stretch |
| Supply power at 3.3 V (mW) | | | 19.5 | at most 30 |

Each channel's core gets half of the RF current, and each of its tails runs at 0.125 mA, so the pair loses more gain than the single mixer as the transistors slow and warm. With the single mixer's load drop and IF amplifier it read 6.66 dB with slow transistors at 85 C and 3.15 V. load_iq therefore takes 10% more drop, which leaves the top quad 0.369 V at slow_cold, and ifamp_iq 2 dB more gain. The single mixer's ifamp stays as it is, because its model IIP3 row sits within 0.1 dB of its limit. The lowest gain over every crossing of supply and temperature with typical, slow and fast transistors is 9.35 dB (doc/crossings.md), and with twice the tails' estimated wire load, 100 fF each, that crossing still reads 8.04 dB, which bounds what the drawn core's tails may add.

The pair still misses two aims of its plan. The LO at the bases is 176 to 195 mV over the corners rather than 200 to 250 mV. A 0.5 pF LO shunt would give about 13 mV more at the bases, at 3.9 dB more differential 2LO at the LO pins. The image rejection over mismatch samples is 26.2 dB at worst (26.3 dB before load_iq and ifamp_iq changed), because each channel's half of the micromixer is two units, and the kit gives every npn13G2 unit a 10% area spread, so the split reads up to 0.79 dB of gain ratio. With the micromixer's mismatch switched off in a copy of its netlist the worst of the same 8 samples was 39.2 dB (hand runs at commit e1ae85f), so the next lever is four units a half. The noise figure is 3 dB above the single mixer's, because each channel's own half of the micromixer adds its full noise to half the signal current.

## Known limits

The core's extraction is capacitance only, so its wires carry no resistance, and the blocks around it are schematics with estimated wire loads. In the extracted netlist the four parallel Q12 units, the 32 quad units and every resistor and capacitor have Magic's own names (X26 and so on), because the match cannot tell parallel units apart, and the Vce tables list them so. The mixer and leakage benches read inner nets by their extracted names (the Vce probe list and the RF input node), so they stop when run with `--schematic`; the fundamental and match benches run on both.

The bias block takes its current from the bench and has no start-up circuit of its own, and the powerup bench shows the IF common mode settling within 1 mV of vcm_ref at every corner. There is no power-down. The noise figure counts the fundamental sidebands of the 2LO switching only. The kit's VBIC model prints one "temperature limiting function received NaN" notice while ngspice finds the operating point of the whole mixer, from a first Newton attempt that pulls the Q11 units' thermal nodes to 15 K, and gmin stepping then converges (doc/failures.md).

The tails still differ by 0.83 fF in their coupling to c2, from inside the units, because Q12's emitter is c2 while Q11's are the e11 nets. The model's offset is a constant, so it does not follow the LO level or vanish with the LO off. The mismatch bench reads its IIP2 from 20 ns, as the specification's transients are read, and the IF chain's ringing after the tones start can reach the 20 MHz bin, so its IIP2 row is cautious. The LO shunts hold the 2.63 GHz rejection for a lumped balun whose two pins differ at 5.2 GHz, as the benches' lattice does, but the rejection still depends on the LO source's common-mode impedance at 2LO. The model_check bench compares IIP3 with tones 4 MHz apart, where the transistors read up to 0.8 dB below their 1 MHz figure. CI takes 21 minutes on 8 cores (CI run of commit 95ac936), a third of it the fault reruns (doc/verification.md).
