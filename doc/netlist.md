# pdbgr_core netlist

pdbgr_core is the analog part of pdbgr at transistor level: the current generator (CG) with its amplifier, the differential voltage generator (DVG) with its switched pair, the start-up circuit and the power-down pulls. It is written by `python -m pdbgr.netlist KIT design/sizing_KIT.json OUT` from the kit's sizing table through one Jinja2 template (templates/pdbgr_core.sp.j2) for both kits. The device names and parameters come from the kit adapter in pdbgr/devices.py. This netlist is the schematic that every bench and, later, LVS use (design review DR-6). The committed copies are cells/sky130/pdbgr_core.spice and cells/ihp/pdbgr_core.spice, and sign-off holds each equal to a fresh build.

`make netlist` writes both netlists and their bench decks into build/ and runs the netlist rules on them. `make headroom` writes the headroom report of each kit.

## Ports

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.8 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| VOUT1 | output | about 0.26 V | R1 tap of the CG; drives gates only, at most 1 pF to VSS and no DC current, because a current drawn from VOUT1 moves VREFD |
| VOUT2 | output | VOUT1 + VREFD | DVG output; drives gates only, at most 1 pF to VSS and no DC current |
| pd | input | VDD | power-down, active high |
| s1_1, s1_0 | input | VDD | M1 elements on when high, both high at every code |
| s2_7 to s2_0 | input | VDD | M2 elements on when high |
| s3_7 to s3_0 | input | VDD | R3 tap of line k selected when high, exactly one high |

VOUT1 has no drive of its own, so any DC load on the outputs, a resistor across VOUT2 and VOUT1 among them, draws its current from the R1 tap. Each nA drawn from VOUT1 moves the 100 mV code by about 3.9 mV on SKY130 and 3.3 mV on SG13G2, the tap's source resistance (R1A parallel R1B, 2.35 and 2.1 MOhm) times the offset sensitivity of 1.65 and 1.59 mV per mV from the headroom reports. The loop rows are measured with 1 pF on each output.

The select lines are at VDD level. The decoder, the level shifters and the VDDD-valid detector belong to the top cell pdbgr, which is not written yet. With the select ports driven from a VDDD of 1.8 V while VDD is 3.3 V, the tap-select and power-down inverters of pdbgr_core draw several microamperes, so you must drive them at VDD.

## Circuit

### Current generator

Each CG branch is a PG-mirror pMOS from VDD with a pMOS cascode below it. Branch A holds Q1 beside R1A and R1B, and branch B holds R2 and the eight Q2 units beside its own R1A and R1B, all as strings of unit resistors. The cascode gates sit at cb, the source of an nMOS follower whose gate is the DVG tail's drain (Xacf, with a sink Xacs biased from nbw). The follower's VGS and the cascodes' VSG roughly cancel, so the PG mirror drains sit within about 0.02 V (SG13G2) to 0.1 V (SKY130) of the tail's drain at every corner, and the tail carries the branch current within 0.03% on SG13G2 and within 0.4% on SKY130 from -40 to 125 C. The thick pMOS of both kits loses current with lower VDS in weak inversion, which is why the drains are matched (design review DR-9). A 4 pF MIM capacitor holds cb at VSS while VDD rises and the follower carries nothing, so that the branches conduct as soon as PG falls.

The CG amplifier is a folded cascode with its output at PG. The input pair (Xapa on VOUT1, Xapb on tb) has a tail copied from PG at 0.8 of IREF. Its drains fold into two nMOS sink stacks (Xasa, Xasb, gate nbs), and two nMOS cascodes (Xanca, Xancb, gate nbc) carry the difference up to a pMOS mirror: Xaptb is the diode at yb and Xapta drives PG. Every bias (nbs, nbc, nbw) is a PG copy into a diode, so the amplifier's currents scale with IREF. On SKY130 each sink carries 0.524 of IREF and the folded branch 0.124. On SG13G2 the sinks carry 0.45 and the folded branch 0.05, because at 125 C and 3.6 V each nMOS cascode, with about 3.1 V across it, leaks an impact-ionisation current to its bulk that grows with its own current (gds 5.4e-10 S against 4.7e-11 S at 1.8 V). With an eighth of the input current in the folded branch the DC gain at ff, 125 C, 3.6 V rose from 62.2 dB to 74.0 dB. The CG loop's only compensation is 2 pF of MIM from PG to VDD, beside the PG mirror's gates (three branches, the amplifier tail and the DVG load, about 20 pF in all). No capacitor joins PG to an amplifier node, so PG follows VDD during a ramp (loop review LR-1).

### Differential voltage generator

Every element of M1 and M2 is one device of its fingers, with its bulk on its own device's source (DR-1). Each element has exactly one pair of switches: an nMOS pass switch from the gate line (VOUT1 or VOUT2) to the element's gates and a pMOS parking switch from the element's gates to its own device's source. Both are driven by the element's select line, so a high line joins the element and a low line parks it at VGS = 0 (CR-1). Both M1 elements are on at every code, so only M2 elements and the R3 tap change with the code, and no code change joins gates parked at sm1 to VOUT1 (Code changes). The switches on VOUT1 and the power-down pull on VOUT1 are 1/4 um, the ones on VOUT2 1/1 um (CR-2). The R3 string runs from the M2 source to the M1 source, and each s3 line switches the PG-mirror tail to its tap through a pMOS, which an inverter drives from the line. The nMOS 1:1 mirror and the PG mirror have the sizes of the mismatch budget. The second stage is an nMOS common source on VOUT2, two copies of the DVG mirror's device in parallel, so that at d1 it carries exactly the IREF of its pMOS load, a PG copy in the PG mirror's own unit. It is compensated by 8 pF from VOUT2 to d1 through a zero resistor of 20 units. With the output device at half the mirror's length (an earlier version) its DC gain at ff, 125 C and the 25 mV code, where VOUT2 sits 0.19 V above VSS, was 64.2 dB.

### Departures from the plan

The netlist departs from the plan's circuit in these points:

- The CG amplifier's top mirror has no pMOS cascodes. On SG13G2 at ff, 125 C and 1.8 V only 0.25 V lie between VDD and PG, which leaves no room for two saturated pMOS. The nominal offset that the unequal drains of the top mirror leave is 0.04 to 0.06 mV on SKY130 and under 0.02 mV on SG13G2 (an operating point without mismatch at the three corners and at 1.8 and 3.6 V).
- The CG cascodes' gate bias comes from an added stage, the follower Xacf with its sink, and a 4 pF MIM capacitor on its output cb. Tied to VOUT1, the cascode gates coupled the branch drains' rise during start into that tap (LR-13).
- SG13G2 runs its folded branch at 0.05 of IREF, SKY130 at 0.124.
- The DVG output device is two copies of the DVG mirror's device, and its compensation is 8 pF with a zero resistor of 20 units.
- K1 is the whole of M1 at every code (65 units on SKY130, 64 on SG13G2), where the plan lets the sizing pick K1 and K2 per code. The M1 elements keep their switches, and s1 is high at every code. An M1 element that a code change joined to VOUT1 brought its parked gate charge onto the CG amplifier's input, and at ss, -40 C the core did not recover.
- The start-up has neither the plan's designed offset at the CG input nor its seeded bias. Its comparator weighs Q1's node against a replica unit fed by two PG-mirror fingers, with the replica's sense device twice as wide, where the plan asks a PG copy of about 1/7 of a branch plus a seed (Start-up and power-down). The startup bench shows that it does not serve yet (Start-up).

### Start-up and power-down

A PG-mirror replica of two unit fingers (1/58 of a branch on SKY130, 1/64 on SG13G2) feeds one more bipolar unit. Two nMOS compare the node of Q1 with the replica's node, the replica side being twice as wide, and a pMOS mirror turns their difference into the node sn. While Q1 carries too little against the replica, sn is high and an nMOS of 1/20 um pulls PG low. The thick sense nMOS have a shallow slope in weak inversion on SKY130 and run near moderate inversion on SG13G2, so Q1 must carry several times the replica current before the doubled width is overcome. The replica is small enough that in the running state Q1 stays clear of that threshold at every condition of the headroom report, where the pull draws under 10 pA (Headroom, current and leakage). A hysteresis device on the Q1 side holds sn low once released.

PD high pulls PG to VDD, disables the start-up pull, and pulls VOUT1, VOUT2 and the DVG second-stage input d1 to VSS. Every tail and every bias of the CG amplifier is fed from PG, so each turns off with it.

## Bench figures

The trim and drift decks are generated with the netlist (`python -m pdbgr.benches KIT design/sizing_KIT.json benches`) and run by sign-off on the schematic until the layout exists. The trim deck finds each code's operating point at the corner's temperature with the select sources switched between codes. The drift deck runs the 100 mV code from a start point (25 C on SKY130, 77 C on SG13G2) up to 125 C and down to -40 C in steps that land on both ends. Both decks set `reltol=1e-5`, because at the default Newton's iteration stops up to 0.3 mV from the solution on VOUT2, and both stop with an error on a point off the running branch (VOUT1 outside 0.05 to 1 V, PG outside the supply, or VREFD outside its range), so that a junk point never passes as a figure.

The two kits need different solving:

- On SKY130, sign-off runs ngspice with `ngbehavior=hsa`, and under it a `dc` sweep does not start each point from the last one, but solves every point afresh from the nodesets. Far from them Newton's iteration fails, and the gmin and transient fallbacks return junk without an error (in a first version of the drift deck, -4.8 kV at 89.5 C). The SKY130 decks therefore solve one temperature at a time and carry each solution into the next point's nodesets with `alterparam` and `reset`. The trim deck walks from 27 C to the corner's temperature in 2.5 C steps, then solves each code from the last one. The first version's sparse solver also put sweep points at kilovolts, so the decks use KLU.
- On SG13G2, sweeps do carry from point to point, but the first point is found from the guess only at some temperatures and supplies, because the npn13G2 at a few nA stalls Newton's iteration even from nodesets at the exact solution. The decks start at 77 C and sweep to the corner's temperature, and each trim code starts afresh from the guess at 77 C.

### Trim

Made by `signoff sim signoff/pdbgr_KIT.toml trim --schematic --corner CORNER --out /tmp/runs/KIT_trim_CORNER` on the netlists of this version.

| Code | SKY130 tt (mV) | SKY130 ss_cold_1v8 (mV) | SKY130 ff_hot_1v8 (mV) | SG13G2 tt (mV) | SG13G2 ss_cold_1v8 (mV) | Eq. 12, SKY130 (mV) |
|---|---|---|---|---|---|---|
| 0 | 25.186 | 25.178 | 25.105 | 24.996 | 24.875 | 24.99 |
| 1 | 50.375 | 50.364 | 50.142 | 50.011 | 49.788 | 49.98 |
| 2 | 75.492 | 75.492 | 75.081 | 74.974 | 74.662 | 74.97 |
| 3 | 100.48 | 100.51 | 99.863 | 100.23 | 99.756 | 99.96 |
| 4 | 125.32 | 125.39 | 124.45 | 124.94 | 124.43 | 124.95 |
| 5 | 150.35 | 150.39 | 149.31 | 150.14 | 149.47 | 149.94 |
| 6 | 175.14 | 175.21 | 173.84 | 175.09 | 174.33 | 174.93 |
| 7 | 200.29 | 200.31 | 198.85 | 200.29 | 199.38 | 199.92 |
| trim.error_pct | 0.75 | 0.73 | 0.66 | 0.23 | 0.50 | |
| trim.min_step_mv | 24.79 | 24.82 | 24.53 | 24.71 | 24.67 | |
| trim.error_pct of the netlist with the two-stage amplifier | 0.80 | 0.47 | 0.46 | 0.13 | no figure | |

SKY130 meets code_accuracy (5%) and code_steps at all three corners on the schematic, and SG13G2 at tt and ss_cold_1v8. At ff_hot_1v8 the SG13G2 trim deck leaves the running branch on its sweep from the 77 C start, so that corner gives no trim figures and stands in signoff/pending. tests/test_benches.py runs the tt decks and holds every code within 2% of Eq. 12, and it checks code 3 of SKY130 against a plain .op with that code's own full-node guess, which agrees within 0.01 mV. The same check caught the 0.3 mV error of the default reltol.

The figures at SKY130 ss_cold_1v8 and ff_hot_1v8 and at SG13G2 tt are worse than those of the netlist with the two-stage amplifier, although that netlist was the less accurate one. Its amplifier had an offset that rose with temperature (0.36 mV at tt, 125 C on SKY130), and its tail's ratio to the branches moved by 0.38% over temperature, because the cascode gates at VOUT1 left the PG mirror drains below the tail's drain. Both moved VREFD with temperature and code, and they happened to cancel part of Eq. 12's own error and of the hot-end change. With the folded cascode the amplifier's nominal offset is 0.04 to 0.06 mV at every corner, and the tail follows the branches within 0.4%, so Eq. 12's own error and the hot-end rise are what remains. Each SKY130 code reads the Eq. 10 value of its whole units (the rounding of the sizing guide, -0.11 to +0.38%) plus +0.15 to +0.38% at tt and +0.16 to +0.35% at ss_cold_1v8, falling from code 0 to code 7, and +0.06 to -0.57% at ff_hot_1v8. With K1 chosen per code, an operating-point study put most of that residual on the pair, whose ΔVGS ran above η UT ln(K2 / K1) at 1.3 to 1.6 nA a finger, where a diode-connected unit pMOS gives a local η of 1.905 against 1.867 at the characterisation's current. With K1 fixed the pair runs at 0.31 to 0.77 nA a finger, close to the characterisation's 0.38 to 0.77 nA, and the residual has not been taken apart again. The figures are listed in signoff/pending and belong to the turnover temperature and the leakage balance of the drift work that follows.

### Drift of the 100 mV code

Made by `signoff sim signoff/pdbgr_KIT.toml drift --schematic --corner CORNER --out /tmp/runs/KIT_drift_CORNER`, with `--corner ss_cold_1v8 --at vdd=3.6` for the 3.6 V row, which the project row drift_100mv_3v6 holds to 2%.

| Kit | Corner | Start (mV) | -40 C (mV) | 125 C (mV) | drift.error_pct | drift.box_ppm | drift.error_pct with the two-stage amplifier |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 100.49 at 25 C | 100.44 | 99.98 | 0.50 | 31.9 | 0.34 |
| SKY130 | ss_cold_1v8 | 100.54 at 25 C | 100.51 | 99.99 | 0.57 | 35.3 | 0.28 |
| SKY130 | ff_hot_1v8 | 100.30 at 25 C | 100.17 | 99.86 | 0.30 | 26.5 | 0.35 |
| SKY130 | ss, VDD 3.6 V | 100.62 at 25 C | 100.59 | 100.05 | 0.64 | 35.7 | not run |
| SG13G2 | tt | 101.11 at 77 C | 99.43 | 103.84 | 3.83 | 267 | 2.75 |
| SG13G2 | ss_cold_1v8 | 101.56 at 77 C | 99.72 | 104.33 | 4.33 | 279 | 3.60 |
| SG13G2 | ff_hot_1v8 | the sweep leaves the running branch | | | | | no figure |

SKY130 meets drift_100mv (2%) at all three corners on the schematic, and at ss with VDD at 3.6 V. SG13G2 misses it at tt and ss_cold_1v8, at the hot end: VREFD rises by 2.7 mV from 77 to 125 C, the rise that the core deck showed, which the review of the SG13G2 bipolar unit puts on the collector-substrate leakage of the npn13G2 (about 85 pA per device at 125 C against a few nA of emitter current). An operating-point study of the SG13G2 tt sweep (VREFD, tb - VOUT1 and the tail over branch current at 77 to 125 C) found the amplifier's input difference at 0.065 to 0.083 mV and the tail within 0.03% of the branches, so the amplifier and the mirrors add nothing to the rise. A turnover temperature above 27 C in the sizing would spread the error over both ends, but it changes the sizing rule of the plan and is the next drift work. Each miss is listed in signoff/pending.

### Code changes

The code is a live input, so benches/codechange_sky130.sp and benches/codechange_ihp.sp change it while the block runs. For each case the deck finds the new code's operating point at the corner's temperature (as the trim deck does), then the old code's, and runs 800 us from the old code's point with the select lines at VDD level through 1 kOhm, switching together at 50 us with 10 ns edges, and 1 pF on each output. It prints the time from the change until VREFD stays within 1% of the new code's value for code 7 to 3, code 0 to 1 and code 0 to 7, and the longest as codechange.settle_us. A run that ends outside that band prints 750 us. The project row code_change holds it to the startup_time row's 200 us at the three corners, and code_change_3v6 at ss, -40 C, 3.6 V. tests/test_codechange.py checks the settling time on an RC step against the hand calculation (20 us times ln 100, 92.1 us), an end just inside and just outside the band, and the longest of two cases in either order.

Made by `signoff sim signoff/pdbgr_KIT.toml codechange --schematic --corner CORNER --out /tmp/runs/KIT_codechange_CORNER`, with `--at vdd=3.6` and `--corner ff_hot_1v8 --at temp=-40` for the crossings:

| Kit | Corner | 7 to 3 (us) | 0 to 1 (us) | 0 to 7 (us) | Code 3 (mV) | Code 7 (mV) |
|---|---|---|---|---|---|---|
| SKY130 | tt | 65.5 | 73 | 178 | 100.49 | 200.29 |
| SKY130 | ss_cold_1v8 | 94.5 | 102 | 184 | 100.51 | 200.31 |
| SKY130 | ff_hot_1v8 | 75 | 88 | 99 | 99.86 | 198.85 |
| SKY130 | ss, -40 C, 3.6 V | 93.5 | 101 | 184 | 100.59 | 200.55 |
| SKY130 | ff, -40 C, 1.8 V | 52.5 | 59 | 131.5 | 100.17 | 199.65 |
| SG13G2 | tt | 82.5 | 87.5 | 160 | 100.23 | 200.29 |
| SG13G2 | ss_cold_1v8 | 145 | 152 | 124 | 99.72 | 199.31 |
| SG13G2 | ff_hot_1v8 | 59 | 63.5 | 84 | 103.79 | 205.25 |
| SG13G2 | ss, -40 C, 3.6 V | 145 | 151.5 | 123.5 | 99.74 | 199.35 |
| SG13G2 | ff, -40 C, 1.8 V | no operating point at the 77 C start | | | | |

Each change that settles ends on the new code's operating point within 0.01 mV. Because both M1 elements are on at every code (Differential voltage generator), a change moves only M2 elements, whose gates VOUT2 drives from the DVG's second stage, and the R3 tap. The SG13G2 deck solves ff_hot_1v8 at 125 C first, because its guess at 77 C lands off the running branch with fast devices at 1.8 V, the failure that leaves the SG13G2 trim and drift decks without figures there. At such a corner it also leaves the start-up comparator's mirror node sm and the replica's node vr at their guesses, because carried from a solution at ff_hot_1v8 they stall Newton's iteration, while a walk from 77 C needs them carried.

## Loop bench

benches/loop_sky130.sp and benches/loop_ihp.sp are generated with the other decks. Sign-off runs them through `python -m pdbgr.loop KIT design/sizing_KIT.json` ([[bench]] loop), which breaks both loops in the netlist that it is given: the CG loop at PG (the drains of Xanca and of the top device Xapta move to a probe node) and the DVG loop at VOUT2 (the pass switches of the M2 elements take their gate line from the probe). Each loop is measured with a Tian probe, a current and a voltage injection whose results give the loop gain T = 1 / (2 - v + i) - 1, at all eight codes with 1 pF on each output. The bench prints, as the least over the codes, loop.pm_cg_deg and loop.pm_dvg_deg (the rows loop_margin_cg and loop_margin_dvg), the crossover and the DC gain of each loop, and per code the tap capacitances of VOUT1 and tb (the imaginary part of each node's admittance over ω at 200 kHz). A transient at the 100 mV code then steps 10 nA into branch A and prints loop.settle_us, the time until VREFD stays within 1% of its final value. Last, the command prints each margin, DC gain and the settling time beside its target (at least 55 degrees, at least 66 dB, at most 100 us), as text lines that sign-off does not read.

tests/test_loop.py checks the probe formula against the return ratio of a one-pole loop in closed form, the margins against the loop gain's own phase, the closed-loop step that the probe's loop gain predicts against a simulated step into PG (3.0% apart against a 5% bound; half or twice the loop gain gives 27.6% and 40.6%, and a loop of the wrong sign is flagged), and a tap capacitance against the slope of a current step (1.85 pF against 1.95 pF). Both run on SKY130 at tt and code 3 (`pytest -s tests/test_loop.py -k transient`).

Made by `signoff sim signoff/pdbgr_KIT.toml loop --schematic --corner CORNER --out /tmp/runs/KIT_loop_CORNER`, with `--at vdd=3.6` for the 3.6 V rows. Each figure is the least over the eight codes.

| Kit | Corner | PM CG (deg) | Crossover CG (kHz) | DC gain CG (dB) | PM DVG (deg) | Crossover DVG (kHz) | DC gain DVG (dB) | settle_us |
|---|---|---|---|---|---|---|---|---|
| target | | at least 55 | | at least 66 | at least 55 | | at least 66 | at most 100 |
| SKY130 | tt | 73.3 | 4.88 | 77.1 | 70.7 | 6.82 | 84.0 | 63.5 |
| SKY130 | ss_cold_1v8 | 61.5 | 7.31 | 79.4 | 80.0 | 6.07 | 87.5 | 57.8 |
| SKY130 | ff_hot_1v8 | 88.4 | 2.64 | 72.9 | 64.5 | 7.49 | 67.7 | 88.7 |
| SKY130 | ff, 125 C, 3.6 V | 88.4 | 2.66 | 71.9 | 64.5 | 7.50 | 67.9 | 88.2 |
| SKY130 | ss, -40 C, 3.6 V | 61.1 | 7.40 | 79.5 | 79.7 | 6.04 | 88.3 | 57.3 |
| SG13G2 | tt | 83.5 | 5.51 | 90.2 | 79.2 | 7.21 | 114.0 | 63.9 |
| SG13G2 | ss_cold_1v8 | 77.8 | 7.40 | 113.1 | 89.3 | 5.28 | 114.0 | 76.7 |
| SG13G2 | ff_hot_1v8 | 89.3 | 3.92 | 86.8 | 62.1 | 10.5 | 76.8 | 50.6 |
| SG13G2 | ff, 125 C, 3.6 V | 89.6 | 3.83 | 74.0 | 62.4 | 10.5 | 70.1 | 52.1 |
| SG13G2 | ss, -40 C, 3.6 V | 77.7 | 7.46 | 91.5 | 89.3 | 5.28 | 112.8 | 76.7 |

Every target is met at the three corners on both kits, and the specification's 45 degrees with margin. The CG crossover falls from ss_cold_1v8 to ff_hot_1v8 by a factor of 2.8 on SKY130 and 1.9 on SG13G2, and the step still settles within 90 us at ff_hot_1v8. At ss, -40 C, 3.6 V both kits keep their margins of ss_cold_1v8 within a few tenths of a degree.

The taps are not matched and carry no added capacitance (loop review LR-11). At codes 0 and 7:

| Kit | Corner | VOUT1, code 0 (pF) | tb, code 0 (pF) | VOUT1, code 7 (pF) | tb, code 7 (pF) |
|---|---|---|---|---|---|
| SKY130 | tt | 1.88 | 0.93 | 1.83 | 0.93 |
| SKY130 | ss_cold_1v8 | 1.87 | 0.94 | 1.82 | 0.93 |
| SKY130 | ff_hot_1v8 | 1.91 | 0.95 | 1.87 | 0.94 |
| SG13G2 | tt | 1.60 | 0.33 | 1.56 | 0.33 |
| SG13G2 | ss_cold_1v8 | 1.53 | 0.32 | 1.49 | 0.32 |
| SG13G2 | ff_hot_1v8 | 1.71 | 0.35 | 1.68 | 0.35 |

VOUT1 holds the 1 pF load, the gates of both M1 elements and the input device, and tb the input device alone; the SKY130 input device has 86 units against 10 on SG13G2.

## CG amplifier offset

tests/test_amp_offset.py runs pdbgr_core with every device's mismatch at the 100 mV code, 20 samples (seeds 1 to 20) at tt and at ss_cold_1v8, each as an operating point from the netlist's guess (`python -m pdbgr.ampoffset design/sizing_KIT.json cells/KIT/pdbgr_core.spice FOLDER --corner CORNER`). With the loop closed, tb - VOUT1 is the amplifier's offset. A sample whose start-up pull draws more than 10 pA from PG, or whose VREFD or VOUT1 lies more than 20% from the running state, is counted apart, because its input then carries the pull or the core is off. The budget's figure is the sizing code's (doc/sizing.md), and the two must agree within a third.

| Kit | Corner | Samples in the spread | Sigma (mV) | Mean (mV) | Budget (mV) | Pull on | Low-current state |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 20 | 0.464 | +0.128 | 0.448 | none | none |
| SKY130 | ss_cold_1v8 | 20 | 0.470 | +0.118 | 0.448 | none | none |
| SG13G2 | tt | 20 | 0.393 | -0.194 | 0.433 | none | none |
| SG13G2 | ss_cold_1v8 | 20 | 0.395 | -0.201 | 0.433 | none | none |

The spreads lie 4 to 9% from the budget, and every sample of both kits runs with the pull off.

## Headroom, current and leakage

design/headroom_sky130.md and design/headroom_ihp.md are generated by `make headroom` (`python -m pdbgr.headroom KIT design/sizing_KIT.json build/netlist/pdbgr_core_KIT.spice build/design/headroom_KIT.md`). Each holds, at VDD 1.8 and 3.6 V at -40 C with ss, tt and ff transistors and at ff 125 C, and at tt 3.3 V 27 C, for codes 0, 3 and 7, the VDS of every current source and the distance of both amplifiers' nodes to the rails, flagged below 0.15 V. It also holds the supply current against the plan's budget, the current of the start-up's pull on PG, marked ON above 10 pA, and the leakage into VOUT1 at ff 125 C as a VREFD shift. A condition where ngspice finds no operating point, or settles more than 20% off the code, is written as such. Every process runs at -40 C because the start-up's pull is nearest to on there with VDD high. tests/test_headroom.py checks the pull's channel current, as the report reads it, against a source in series with the drain of the same device (33.06 nA on SKY130 and 206.8 nA on SG13G2 at a 0.9 V gate, equal within 1%).

| Kit | Least VDS | Least output to a rail | IDD at tt | Highest IDD | Start-up pull | VOUT1 leakage at ff 125 C |
|---|---|---|---|---|---|---|
| SKY130 | 0.18 V (folding sink, -40 C) | 0.18 V (fa, tt and ff -40 C) | 547 nA | 591 nA (ss -40 C, 1.8 V) | at most 0.074 pA (ff 125 C) | -1.5 pA, 6 uV of VREFD against 2 mV |
| SG13G2 | 0.17 V (CG cascode, ff 125 C) | 0.14 V, flagged (d1, ff 125 C, code 7) | 546 nA | 1092 nA (ff -40 C, 3.6 V) | at most 2.74 pA (ff 125 C) | -8.3 pA, 28 uV against 2 mV |

Every condition has an operating point on both kits, and every current source keeps more than 0.15 V. The start-up's pull is off in the running state at every condition of both reports; the few pA at ff 125 C on SG13G2 are the pull device's leakage with its gate within 0.02 V of VSS. The supply current stays within 1.2 uA at every condition and within the 700 nA typical budget at tt. On SKY130 the part of IDD outside the listed branches is 4 to 7 nA. On SG13G2 it is over the plan's 20 nA share: 36 nA at tt, 46 to 49 nA at ss -40 C, 156 to 166 nA at tt -40 C, 455 to 481 nA at ff -40 C and 39 to 75 nA at ff 125 C. At -40 C and 27 C most of it is the start-up comparator's own current, because its sense nMOS take the VBE of the npn13G2 as VGS and run near moderate inversion (listed as project:miss:ihp_supply_current). The DVG first-stage output d1 sits 0.14 V above VSS at ff 125 C on SG13G2, under the 0.15 V flag, while the loop bench still reads 76.8 dB of DVG gain there. The leakage into VOUT1 comes almost wholly from the power-down pull (1/4 um). Junction leakage is not in the figure, because the netlist has no drawn diffusion areas.

## Start-up

### The startup bench

benches/startup_sky130.sp and benches/startup_ihp.sp are generated with the other decks (`python -m pdbgr.benches KIT design/sizing_KIT.json benches`). Each runs the 100 mV code three times, 500 us each at a 1 us output step with Gear's method:

1. From a supply ramp from zero; the ramp is 1 us unless sign-off sets `ramp` (the startup_time row asks for 1 us and 100 us).
2. From a forced zero-current point: the first point is solved with PG held at VDD by `.ic`, at a steady supply, and then PG is let go.
3. With PD held for 2 us at a steady supply, then let go.

The first run's end is VREFD's final value if its last 50 us stay within 0.1% of it and it lies within 5% of Eq. 12. The bench prints settle_us, the time from the start of the ramp until VREFD stays within 1% of the final value, and iref_ratio, the lesser of the second and third runs' IREF at their end over the first run's. Without a final value, settle_us is the run's length, 500 us, and iref_ratio is 0, so that neither passes. It also prints final_mv, settle_forced_us, settle_pd_us, iref_forced_ratio and iref_pd_ratio. tests/test_startup.py checks the settling time on an RC step against the hand calculation (20 us times ln 100, 92.1 us) and the final-value rule just inside and just past each band.

The bench is not in the sign-off configurations yet. One run took 10 to 15 minutes of one core on SKY130 with 16 runs sharing 8 cores, and the locked startup_time and startup_current rows with the project's startup_mismatch row make 49 runs per kit (6, 3 and 40), about 8 core-hours, far over the CI budget. The rows stay in signoff/pending. You run it with

    python -m pdbgr.startup KIT design/sizing_KIT.json build/startup_KIT

which runs each corner at both ramps and 10 mismatch samples at ss_cold_1v8 with a 1 us ramp, as many at a time as PDBGR_JOBS says (one per core if unset), and prints the table below. It uses the kit's process corner models only; the resistor and capacitor corners of sign-off's corners are not applied.

### Figures of the committed start-up

The bench also prints iref_peak_ratio, the highest IREF of the ramp run over its final value, or over the design table's IREF where the run has no final value.

SKY130, `PDBGR_JOBS=3 python -m pdbgr.startup sky130 design/sizing_sky130.json /tmp/su/sky130 --samples 0` on the netlist of this version:

| Run | final_mv | settle_us | settle_forced_us | settle_pd_us | iref_forced_ratio | iref_pd_ratio | iref_ratio | iref_peak_ratio |
|---|---|---|---|---|---|---|---|---|
| tt_1u | 164.7 | 500 | 500 | 500 | 4.262e+04 | 2000 | 0 | 0.5241 |
| tt_100u | 164.4 | 500 | 500 | 500 | 3.438e+04 | 1614 | 0 | 0.05584 |
| ss_cold_1v8_1u | 73.16 | 500 | 500 | 500 | 0.4079 | 0.448 | 0 | 0.02847 |
| ss_cold_1v8_100u | 72.67 | 500 | 500 | 500 | 0.4114 | 0.4518 | 0 | 0.001497 |
| ff_hot_1v8_1u | failed: Timestep too small at the first time point (the body node of Xacf3) | | | | | | | |
| ff_hot_1v8_100u | failed: Timestep too small at 0.39 ps (vpd) | | | | | | | |

SG13G2, `PDBGR_JOBS=3 python -m pdbgr.startup ihp design/sizing_ihp.json /tmp/su/ihp --samples 0`:

| Run | final_mv | settle_us | settle_forced_us | settle_pd_us | iref_forced_ratio | iref_pd_ratio | iref_ratio | iref_peak_ratio |
|---|---|---|---|---|---|---|---|---|
| tt_1u | 96.87 | 364 | 500 | 500 | 1.043 | 4.731 | 1.043 | 1.378 |
| tt_100u | 98.72 | 378 | 500 | 500 | 1.019 | 4.621 | 1.019 | 1.217 |
| ss_cold_1v8_1u | failed: Timestep too small at 448 us (Q1) | | | | | | | |
| ss_cold_1v8_100u | failed: Timestep too small at 448 us (Q1) | | | | | | | |
| ff_hot_1v8_1u | 70.9 | 500 | 500 | 500 | 1.787 | 1.452 | 0 | 0.5434 |
| ff_hot_1v8_100u | 71.83 | 500 | 500 | 500 | 1.746 | 1.419 | 0 | 0.5547 |

The committed start-up does not serve the new loop. On SKY130 no ramp run reaches a final value within 500 us, so settle_us is the run's length and iref_ratio is 0. At SKY130 ss_cold_1v8 IREF stays under 3% of its normal value after either ramp: the pull's gate sn ends near 0.18 V after the 100 us ramp, too low to turn on the 20 um pull (design review DR-12). At SKY130 tt the runs end near 164 mV, and the forced and PD runs end at non-physical currents (ratios of 3.4e4 to 4.3e4 and 1.6e3 to 2.0e3), which void them, and both SKY130 ff_hot_1v8 runs stop with "Timestep too small". On SG13G2 both tt ramps reach a final value within 5% of Eq. 12 and settle in 364 and 378 us, against the 200 us of startup_time, and their forced runs end within 4.3% of the ramp run's IREF, while the PD runs end at 4.6 to 4.7 times it. Both SG13G2 ss_cold_1v8 runs stop with "Timestep too small", and both ff_hot_1v8 runs end near 71 mV, 29% under the code. During 1 us ramps the IREF peaks stay at or under 1.4 times the table's IREF in every run that finished, against the 9 to 29 times that the Miller-compensated loop gave even with its start-up removed (loop review LR-1). The start-up is the next piece of work, and its rows stay in signoff/pending with these figures.

### A second start-up, tried and not taken

A second circuit was built and run on SKY130 on the netlist with the two-stage CG amplifier and its 24 pF Miller capacitor, and is not in the netlist:

- The comparator is a pMOS pair with gates at Q1's emitter and at the replica unit, whose copy of IREF runs through its own cascode, so that with PG pulled far down the replica does not run ahead of Q1.
- The pull signal sk is held high by an always-on chain of 40 pMOS of 0.5/20 um with gates at VSS, and pulled low only through nMOS gated by the comparator's output in series with a wide copy of a PG-derived bias. With no current in the core, sk is high through a DC path. Pull-ups that rest on leakage do not hold in simulation: on SKY130 every thick-oxide device tried (0.5 to 20 um wide) carries 1.81 pA at VGS = 0 and VDS = 1.8 V at ss -40 C, and 3.3 pA at 3.3 V at tt, which is ngspice's gmin of 1e-12 S times VDS, so gmin and not the devices decides such a node.
- The pull lifts the CG second-stage input through a chain of long pMOS from VDD, so that the amplifier's own output stage pulls PG down at that current over the Miller capacitor. A pull straight on PG drags that input through the Miller capacitor below VSS (to -0.42 V at ff_hot_1v8 in one run), and the amplifier needs about 100 us to bring it back, during which IREF fell from 500 nA to 17 nA and the start-up pulled again.

With an injection chain of 8 devices, tt starts from the forced zero-current point and from PD let go and settles to 1% in 330 to 375 us. With 4 devices, tt hunts after PD is let go (VREFD 204 mV at 400 us), and with 6 devices ss_cold_1v8 does not leave the zero-current state within 400 us after PD is let go. A fixed injection from VDD is about five times stronger at 3.3 V than at 1.8 V, so no chain length served both. On SG13G2 the trim deck's operating point at 77 C landed on a zero-current point with the pull on, and its sweep left the running branch at tt, where the committed netlist gives figures. The design review table holds its review (DR-11).

Four variants of the pull, one of them in two versions, were run on SKY130 at the three corners (1 us ramp, forced zero-current point, PD let go; scripts outside the repository, 500 us each), with the hysteresis switch made a pMOS on the inverted pull signal:

- The seed current fed into the CG amplifier's tail, and a 200/0.5 um pMOS steering the tail into the second-stage input: ss_cold_1v8 did not leave the zero-current state within 500 us from the forced point or PD, and tt hunted after a forced start.
- The same with a diode holding the second-stage input while the pull is on: no start at ss_cold_1v8 within 500 us in any case, and tt ended at non-physical points (PG at 0.2 V, IREF read as -889 uA).
- Two signals: sk from the comparator alone (a PG copy holds it high), and sz, held high by the always-on chain and pulled low by a wide IREF copy once IREF passes 5 to 20% of nominal; sz gates a seed current into the CG amplifier's tail, and sk holds tb at VSS and adds a pMOS beside apb to tip the amplifier. From the forced zero-current point no corner started within 500 us, because the tip hangs on sk, which has no DC hold, and the seed alone leaves the amplifier balanced at zero input; from a 1 us ramp, ss_cold_1v8 hunted with the Miller capacitor at 24 and at 12 pF, and tt at 12 pF. With the tip also on sz and a seed chain of 3 devices, no corner started from the forced point or PD within 500 us except tt, which ended at non-physical points (2.3 uA), and tt and ss_cold_1v8 hunted from a 1 us ramp.
- The injection of 8 devices with the CG Miller capacitor at 12 pF in place of 24 pF: tt from a 1 us ramp settled in 222 us and ff_hot_1v8 in 330 us, but tt hunted after a forced start and after PD (VREFD 231 and 251 mV at 500 us), ss_cold_1v8 from a ramp ended at PG = 0 V with 920 nA, and PD let go at ss_cold_1v8 did not start within 500 us.

What these runs show: the pull must move PG about 1 V against about 25 pF of mirror gates and PG capacitor, which takes a few hundred nA for a start within 100 us at ss_cold_1v8, while any pull fed from VDD grows about ten times from 1.8 to 3.6 V and then overdrives the CG loop, whose 24 pF Miller capacitor settles to 1% in about 300 us even from a clean start. A start-up that meets the rows needs a pull that scales with IREF once current flows, and a faster CG loop; both change the plan's Circuit section and wait for a design review before they are built.

## Faults

| Patch | Built by | Fails | Why |
|---|---|---|---|
| tests/faults/r3_tap_table_shifted.patch | make netlist-files-KIT | spec code_accuracy | Each s3 line takes the next code's tap, so the 25 mV code reads about 46 mV. The netlist rules (pdbgr/netcheck.py) also see the tap read back from the netlist differ from the table |
| tests/faults/q2_four_units.patch | make netlist-files-KIT | spec drift_100mv on SKY130, spec code_accuracy on SG13G2 | Q2 of 4 units lowers IREF by about 15 nA and every code by 13 to 14% (design review, fault arithmetic). In the sign-off run of this version the patch gives drift.error_pct 14.4 to 14.5% on SKY130 and trim.error_pct 9.9% on SG13G2 at tt |

The plan gives drift_100mv as the row that Q2 of 4 units must fail. On SG13G2 the unpatched netlist misses that row itself, so its entry stays on code_accuracy and the drift entry is listed.

## Netlist rules

pdbgr/netcheck.py reads a rendered netlist and checks the rules that tests/test_netlist.py holds on both kits: the ports, kit devices only with no ideal element and no m=, every M1 and M2 element's bulk on its own source with the table's finger count, one pass and one parking switch per element with the parking switch on the element's own source, every switch on VOUT1 4 um long or more, the switch map read back from the wiring against the sizing table at all eight codes, at least one capacitor on PG and every one of them going to VDD (PG compensation to VDD), and one cascode on each CG branch node with its gate on neither VOUT1 nor tb (CG branch cascode gates). `make netlist` runs it, and each rule has planted cases in tests/cases/netlist_cases.py.
