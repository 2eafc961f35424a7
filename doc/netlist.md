# pdbgr_core netlist

pdbgr_core is the analog part of pdbgr at transistor level: the current generator (CG) with its amplifier, the differential voltage generator (DVG) with its switched pair, the start-up circuit and the power-down pulls. It is written by `python -m pdbgr.netlist KIT design/sizing_KIT.json OUT` from the kit's sizing table through one Jinja2 template (templates/pdbgr_core.sp.j2) for both kits. The device names and parameters come from the kit adapter in pdbgr/devices.py. This netlist is the schematic that every bench and, later, LVS use (design review DR-6). The committed copies are cells/sky130/pdbgr_core.spice and cells/ihp/pdbgr_core.spice, and sign-off holds each equal to a fresh build.

`make netlist` writes both netlists and their bench decks into build/ and runs the netlist rules on them. `make headroom` writes the headroom report of each kit.

## Ports

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.8 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| VOUT1 | output | about 0.26 V | R1 tap of the CG |
| VOUT2 | output | VOUT1 + VREFD | DVG output |
| pd | input | VDD | power-down, active high |
| s1_1, s1_0 | input | VDD | M1 elements on when high |
| s2_7 to s2_0 | input | VDD | M2 elements on when high |
| s3_7 to s3_0 | input | VDD | R3 tap of line k selected when high, exactly one high |

The select lines are at VDD level. The decoder, the level shifters and the VDDD-valid detector belong to the top cell pdbgr, which is not written yet. With the select ports driven from a VDDD of 1.8 V while VDD is 3.3 V, the tap-select and power-down inverters of pdbgr_core draw several microamperes, so you must drive them at VDD.

## Circuit

### Current generator

Each CG branch is a PG-mirror pMOS from VDD with a pMOS cascode below it. Branch A holds Q1 beside R1A and R1B, and branch B holds R2 and the eight Q2 units beside its own R1A and R1B, all as strings of unit resistors. The cascode gates sit at VOUT1. The mirror drains then lie near VOUT1 + VSG, which is close to the drain of the DVG tail at the selected R3 tap. The thick pMOS of both kits loses current with lower VDS in weak inversion (about 6% for 0.9 V on SKY130), and the core deck showed the tail copy of IREF 3.7 to 4.2% low without the cascodes (design review DR-9). The tail itself has no cascode, because the SKY130 ss -40 C, 1.8 V case leaves it about 0.2 V.

The CG amplifier has two stages. The first is the pMOS pair on VOUT1 and the branch B tap, with an nMOS mirror load and a 50 nA tail from PG. The second is an nMOS common source on PG. Its pMOS load is mirrored from the first stage's diode node, so the second stage carries four times a first-stage side and stays balanced when IREF changes. The loop is compensated by 24 pF from PG to the first-stage output through a zero resistor of six units, and 2 pF from PG to VDD. A 20 nA current step into the branch A node settles within about 150 us at tt with this capacitor, and rang for more than 300 us with 8 pF.

### Differential voltage generator

Every element of M1 and M2 is one device of its fingers, with its bulk on its own device's source (DR-1). Each element has exactly one pair of switches: an nMOS pass switch from the gate line (VOUT1 or VOUT2) to the element's gates and a pMOS parking switch from the element's gates to its own device's source. Both are driven by the element's select line, so a high line joins the element and a low line parks it at VGS = 0 (CR-1). The switches on VOUT1 and the power-down pull on VOUT1 are 1/4 um, the ones on VOUT2 1/1 um (CR-2). The R3 string runs from the M2 source to the M1 source, and each s3 line switches the PG-mirror tail to its tap through a pMOS, which an inverter drives from the line. The nMOS 1:1 mirror and the PG mirror have the sizes of the mismatch budget. The second stage is an nMOS common source on VOUT2 with a pMOS load from PG, compensated by 4 pF from VOUT2 to its input through six zero-resistor units.

### Start-up and power-down

A PG-mirror replica of 1/21 of a branch feeds one more bipolar unit. Two nMOS compare the node of Q1 with the replica's node, the replica side being twice as wide, and a pMOS mirror turns their difference into the node sn. While Q1 carries less than about 2.6 times the replica current (about 12% of IREF, where Q1 normally carries 38% at 27 C), sn is high and an nMOS of 1/20 um pulls PG low. A hysteresis device on the Q1 side holds sn low once released.

PD high pulls PG to VDD, disables the start-up pull, and pulls VOUT1, VOUT2 and both second-stage inputs to VSS. Every tail is fed from PG, so each turns off with it.

## Bench figures

The trim and drift decks are generated with the netlist (`python -m pdbgr.benches KIT design/sizing_KIT.json benches`) and run by sign-off on the schematic until the layout exists. The trim deck finds each code's operating point at the corner's temperature with the select sources switched between codes. The drift deck runs the 100 mV code from a start point (25 C on SKY130, 77 C on SG13G2) up to 125 C and down to -40 C in steps that land on both ends. Both decks set `reltol=1e-5`, because at the default Newton's iteration stops up to 0.3 mV from the solution on VOUT2, and both stop with an error on a point off the running branch (VOUT1 outside 0.05 to 1 V, PG outside the supply, or VREFD outside its range), so that a junk point never passes as a figure.

The two kits need different solving:

- On SKY130, sign-off runs ngspice with `ngbehavior=hsa`, and under it a `dc` sweep does not start each point from the last one, but solves every point afresh from the nodesets. Far from them Newton's iteration fails, and the gmin and transient fallbacks return junk without an error (in a first version of the drift deck, -4.8 kV at 89.5 C). The SKY130 decks therefore solve one temperature at a time and carry each solution into the next point's nodesets with `alterparam` and `reset`. The trim deck walks from 27 C to the corner's temperature in 2.5 C steps, then solves each code from the last one. The first version's sparse solver also put sweep points at kilovolts, so the decks use KLU.
- On SG13G2, sweeps do carry from point to point, but the first point is found from the guess only at some temperatures and supplies, because the npn13G2 at a few nA stalls Newton's iteration even from nodesets at the exact solution. The decks start at 77 C and sweep to the corner's temperature, and each trim code starts afresh from the guess at 77 C.

### Trim

Made by `signoff sim signoff/pdbgr_KIT.toml trim --schematic --corner CORNER --out /tmp/r1/KIT_trim_CORNER`.

| Code | SKY130 tt (mV) | SKY130 ss_cold_1v8 (mV) | SKY130 ff_hot_1v8 (mV) | SG13G2 tt (mV) | Eq. 12, SKY130 (mV) |
|---|---|---|---|---|---|
| 0 | 25.178 | 25.100 | 24.926 | 24.969 | 24.99 |
| 1 | 50.399 | 50.236 | 50.232 | 49.956 | 49.98 |
| 2 | 75.244 | 75.035 | 75.090 | 74.995 | 74.97 |
| 3 | 100.34 | 100.01 | 100.28 | 100.12 | 99.96 |
| 4 | 125.25 | 124.81 | 125.25 | 125.06 | 124.95 |
| 5 | 150.36 | 149.76 | 150.47 | 149.97 | 149.94 |
| 6 | 175.15 | 174.39 | 175.33 | 174.88 | 174.93 |
| 7 | 200.28 | 199.17 | 200.66 | 200.00 | 199.92 |
| trim.error_pct | 0.80 | 0.47 | 0.46 | 0.13 | |
| trim.min_step_mv | 24.79 | 24.64 | 24.86 | 24.91 | |

SKY130 meets code_accuracy (5%) and code_steps at all three corners on the schematic, and SG13G2 at tt. On SG13G2 the trim deck finds no operating point at 77 C at ss_cold_1v8 and ff_hot_1v8 (ngspice's "Transient op failed"), so both 1.8 V corners give no trim figures and stand in signoff/pending. tests/test_benches.py runs the tt decks and holds every code within 2% of Eq. 12, and it checks code 3 of SKY130 against a plain .op with that code's own full-node guess, which agrees within 0.01 mV. The same check caught the 0.3 mV error of the default reltol.

### Drift of the 100 mV code

Made by `signoff sim signoff/pdbgr_KIT.toml drift --schematic --corner CORNER --out /tmp/r1/KIT_drift_CORNER`.

| Kit | Corner | Start (mV) | -40 C (mV) | 125 C (mV) | drift.error_pct | drift.box_ppm |
|---|---|---|---|---|---|---|
| SKY130 | tt | 100.34 at 25 C | 100.11 | 100.11 | 0.34 | 14.1 |
| SKY130 | ss_cold_1v8 | 100.28 at 25 C | 100.01 | 99.95 | 0.28 | 20.3 |
| SKY130 | ff_hot_1v8 | 100.34 at 25 C | 100.04 | 100.28 | 0.35 | 19.0 |
| SG13G2 | tt | 100.98 at 77 C | 99.59 | 102.75 | 2.75 | 207 |
| SG13G2 | ss_cold_1v8 | 101.41 at 77 C | 99.57 | 103.60 | 3.60 | 244 |
| SG13G2 | ff_hot_1v8 | no operating point at 77 C | | | | |

SKY130 meets drift_100mv (2%) at all three corners on the schematic. SG13G2 misses it at tt and ss_cold_1v8, at the hot end: VREFD rises by 1.8 to 2.2 mV from 77 to 125 C, the rise that the core deck showed, which the review of the SG13G2 bipolar unit puts on the collector-substrate leakage of the npn13G2 (about 85 pA per device at 125 C against a few nA of emitter current). A turnover temperature above 27 C in the sizing would spread the error over both ends (at tt a slope of -17.5 uV/C would leave about 1%), but it changes the sizing rule of the plan and is not done. Each miss is listed in signoff/pending.

## Headroom, current and leakage

design/headroom_sky130.md and design/headroom_ihp.md are generated by `make headroom` (`python -m pdbgr.headroom KIT design/sizing_KIT.json build/netlist/pdbgr_core_KIT.spice build/design/headroom_KIT.md`). Each holds, at VDD 1.8 and 3.6 V at ss -40 C and ff 125 C and at tt 3.3 V 27 C, for codes 0, 3 and 7, the VDS of every current source and the distance of both amplifiers' nodes to the rails, flagged below 0.15 V. It also holds the supply current against the plan's budget and the leakage into VOUT1 at ff 125 C as a VREFD shift. A condition where ngspice finds no operating point, or settles more than 20% off the code, is written as such.

| Kit | Least VDS | Least output to a rail | IDD at tt | VOUT1 leakage at ff 125 C |
|---|---|---|---|---|
| SKY130 | 0.44 V (cascode, ff 125 C) | 0.19 V (VOUT2, ff 125 C) | 577 nA | -1.5 pA, 6 uV of VREFD against 2 mV |
| SG13G2 | 0.12 V, flagged (cascode, ff 125 C) | 0.14 V, flagged (first-stage output, ff 125 C) | no operating point at 27 C | -8.3 pA, 28 uV against 2 mV |

On SKY130 the ss -40 C, 1.8 V case has no operating point at any code, and at ss -40 C, 3.6 V the start-up node sits at 1.1 V, so its inverter draws about 2.7 uA and the total is 3.3 uA against the 1.2 uA worst-corner budget. On SG13G2, 10 of the 15 conditions have no operating point, among them tt at 27 C, because the report solves each point from its guess and the npn13G2 stalls ngspice below about 50 C. The leakage into VOUT1 comes almost wholly from the power-down pull (1/4 um). Junction leakage is not in the figure, because the netlist has no drawn diffusion areas.

## Start-up

### The startup bench

benches/startup_sky130.sp and benches/startup_ihp.sp are generated with the other decks (`python -m pdbgr.benches KIT design/sizing_KIT.json benches`). Each runs the 100 mV code three times, 500 us each at a 1 us output step with Gear's method:

1. From a supply ramp from zero; the ramp is 1 us unless sign-off sets `ramp` (the startup_time row asks for 1 us and 100 us).
2. From a forced zero-current point: the first point is solved with PG held at VDD by `.ic`, at a steady supply, and then PG is let go.
3. With PD held for 2 us at a steady supply, then let go.

The first run's end is VREFD's final value if its last 50 us stay within 0.1% of it and it lies within 5% of Eq. 12. The bench prints settle_us, the time from the start of the ramp until VREFD stays within 1% of the final value, and iref_ratio, the lesser of the second and third runs' IREF at their end over the first run's. Without a final value, settle_us is the run's length, 500 us, and iref_ratio is 0, so that neither passes. It also prints final_mv, settle_forced_us, settle_pd_us, iref_forced_ratio and iref_pd_ratio. tests/test_startup.py checks the settling time on an RC step against the hand calculation (20 us times ln 100, 92.1 us) and the final-value rule just inside and just past each band.

The bench is not in the sign-off configurations yet. One run took 10 to 15 minutes of one core on SKY130 with 16 runs sharing 8 cores, and the locked startup_time and startup_current rows with the project's startup_mismatch row make 49 runs per kit (6, 3 and 40), about 8 core-hours, far over the CI budget. The rows stay in signoff/pending. You run it with

    python -m pdbgr.startup KIT design/sizing_KIT.json build/startup_KIT

which runs each corner at both ramps and 10 mismatch samples at ss_cold_1v8 with a 1 us ramp, as many at a time as PDBGR_JOBS says (one per core if unset; the figures below ran eight at a time), and prints the table below. It uses the kit's process corner models only; the resistor and capacitor corners of sign-off's corners are not applied.

### Figures of the committed start-up

SKY130, `python -m pdbgr.startup sky130 design/sizing_sky130.json build/startup_sky130` on the netlist of this issue (cells/sky130/pdbgr_core.spice):

| Run | final_mv | settle_us | settle_forced_us | settle_pd_us | iref_forced_ratio | iref_pd_ratio | iref_ratio |
|---|---|---|---|---|---|---|---|
| tt_1u | 91.92 | 500 | 500 | 500 | 11.43 | 0.4236 | 0 |
| tt_100u | 101.4 | 500 | 500 | 500 | 2.16 | 0.08008 | 0 |
| ss_cold_1v8_1u | 100.1 | 302 | 500 | 500 | 2.033e-06 | 2.161e-06 | 2.033e-06 |
| ss_cold_1v8_100u | 210.9 | 500 | 500 | 500 | 8.695e-05 | 9.242e-05 | 0 |
| ff_hot_1v8_1u | 104 | 500 | 500 | 500 | 0.3121 | 0.3682 | 0 |
| ff_hot_1v8_100u | 106 | 500 | 500 | 500 | 0.3045 | 0.3593 | 0 |
| ss_cold_1v8_seed1 | 98.93 | 312 | 500 | 500 | 2.166e-06 | 2.22e-06 | 2.166e-06 |
| ss_cold_1v8_seed2 | 98.46 | 313 | 500 | 500 | 2.143e-06 | 2.189e-06 | 2.143e-06 |
| ss_cold_1v8_seed3 | 99.84 | 304 | 500 | 500 | 2.046e-06 | 2.138e-06 | 2.046e-06 |
| ss_cold_1v8_seed4 | 128 | 500 | 500 | 500 | 7.202e-07 | 1.514e-06 | 0 |
| ss_cold_1v8_seed5 | 98.74 | 304 | 500 | 500 | 1.768e-06 | 2.143e-06 | 1.768e-06 |
| ss_cold_1v8_seed6 | 99.62 | 303 | 500 | 500 | 1.3e-06 | 2.089e-06 | 1.3e-06 |
| ss_cold_1v8_seed7 | 112.1 | 500 | 500 | 500 | -9.095e-08 | 1.727e-06 | 0 |
| ss_cold_1v8_seed8 | 98.56 | 306 | 500 | 500 | 2.134e-06 | 2.181e-06 | 2.134e-06 |
| ss_cold_1v8_seed9 | 101.3 | 297 | 500 | 500 | 1.674e-06 | 2.065e-06 | 1.674e-06 |
| ss_cold_1v8_seed10 | 100.9 | 302 | 500 | 500 | 1.936e-06 | 2.151e-06 | 1.936e-06 |

SG13G2, `python -m pdbgr.startup ihp design/sizing_ihp.json build/startup_ihp`:

| Run | final_mv | settle_us | settle_forced_us | settle_pd_us | iref_forced_ratio | iref_pd_ratio | iref_ratio |
|---|---|---|---|---|---|---|---|
| tt_1u | failed: ngspice stopped (Timestep too small) | | | | | | |
| tt_100u | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_1u | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_100u | failed: ngspice stopped (Timestep too small) | | | | | | |
| ff_hot_1v8_1u | 101.3 | 255 | 500 | 500 | 0.5383 | 0.5091 | 0.5091 |
| ff_hot_1v8_100u | 101.3 | 331 | 500 | 500 | 0.5378 | 0.5087 | 0.5087 |
| ss_cold_1v8_seed1 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed2 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed3 | 99.72 | 296 | 500 | 500 | 7.465 | 0.0003133 | 0.0003133 |
| ss_cold_1v8_seed4 | 100.9 | 285 | 500 | 500 | 1.13 | -1.771e-05 | -1.771e-05 |
| ss_cold_1v8_seed5 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed6 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed7 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed8 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed9 | failed: ngspice stopped (Timestep too small) | | | | | | |
| ss_cold_1v8_seed10 | failed: ngspice stopped (Timestep too small) | | | | | | |

On SKY130 the committed start-up leaves the zero-current state only from a supply ramp. From the forced zero-current point and from PD let go, IREF stays at about 2e-6 of its normal value at ss_cold_1v8, in every one of the 10 samples. From a 1 us ramp at ss_cold_1v8 it settles to 1% in 302 us, and in 297 to 313 us in 8 of the 10 samples; samples 4 and 7 end at 128 and 112 mV, still moving. At tt and ff_hot_1v8 no ramp run gives a final value (tt, 1 us: 91.9 mV at 500 us and still moving), and at tt the forced run ends at 2.2 and 11.4 times the ramp run's IREF, so the block hunts. No case meets startup_time (200 us) or startup_current (0.9).

On SG13G2, 12 of the 16 runs stop with "Timestep too small" at the npn13G2 Q1 or at node sm, which voids them. At ff_hot_1v8 the ramp settles in 255 us (1 us ramp) and 331 us (100 us ramp), and from the forced point and from PD let go IREF reaches only 0.51 to 0.54 of its normal value at 500 us. Samples 3 and 4 at ss_cold_1v8 settle from the ramp in 296 and 285 us and do not start from the forced point or PD.

### A second start-up, tried and not taken

A second circuit was built and run on SKY130 in this issue, and is not in the netlist:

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
| tests/faults/q2_four_units.patch | make netlist-files-KIT | spec drift_100mv on SKY130, spec code_accuracy on SG13G2 | Q2 of 4 units lowers IREF by about 15 nA and every code by 13 to 14% (design review, fault arithmetic). On SKY130 the drift deck reads 89.58 mV at 25 C and 85.85 mV at 125 C with the patch at tt (drift.error_pct 14.1%) |

The plan gives drift_100mv as the row that Q2 of 4 units must fail. On SG13G2 the unpatched netlist misses that row itself, so its entry stays on code_accuracy and the drift entry is listed.

## Netlist rules

pdbgr/netcheck.py reads a rendered netlist and checks the rules that tests/test_netlist.py holds on both kits: the ports, kit devices only with no ideal element and no m=, every M1 and M2 element's bulk on its own source with the table's finger count, one pass and one parking switch per element with the parking switch on the element's own source, every switch on VOUT1 4 um long or more, and the switch map read back from the wiring against the sizing table at all eight codes. `make netlist` runs it, and each rule has planted cases in tests/cases/netlist_cases.py.
