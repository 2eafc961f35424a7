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

The trim and drift decks are generated with the netlist (`python -m pdbgr.benches KIT design/sizing_KIT.json benches`) and run by sign-off on the schematic until the layout exists. The trim deck finds each code's operating point with the select sources switched between codes. The drift deck sweeps temperature from a start point (25 C on SKY130, 77 C on SG13G2) up to 125 C and down to -40 C in steps that land on both ends. On SG13G2 the trim deck also starts at 77 C and reaches 27 C by a temperature sweep, because the npn13G2 at a few nA stalls ngspice's operating point at 27 C. From 125 C instead, SG13G2 runs at ss_cold_1v8 (trim.error_pct 0.47%, drift.error_pct 3.60%) but not at tt, so the decks keep 77 C, where tt runs.

### Trim at tt

Made by `signoff sim signoff/pdbgr_sky130.toml trim --schematic --corner tt` and the same for pdbgr_ihp.

| Code | SKY130 (mV) | Eq. 12 (mV) | SG13G2 (mV) | Eq. 12 (mV) |
|---|---|---|---|---|
| 0 | 25.178 | 24.99 | 24.967 | 24.98 |
| 1 | 50.399 | 49.98 | 49.952 | 49.96 |
| 2 | 75.244 | 74.97 | 74.989 | 74.94 |
| 3 | 100.339 | 99.96 | 100.110 | 99.91 |
| 4 | 125.250 | 124.95 | 125.050 | 124.89 |
| 5 | 150.360 | 149.94 | 149.960 | 149.87 |
| 6 | 175.154 | 174.93 | 174.870 | 174.85 |
| 7 | 200.279 | 199.92 | 199.980 | 199.83 |
| trim.error_pct | 0.798 | | 0.133 | |
| trim.min_step_mv | 24.79 | | 24.91 | |

Both kits meet code_accuracy (5%) and code_steps on the schematic at tt. code_steps holds at every corner, and at ff_hot_1v8 and ss_cold_1v8 the trim deck does not give all eight codes: on SKY130 seven codes run at ff_hot_1v8 (24.93 to 200.66 mV) while code 4 lands on -911 mV, and no code runs at ss_cold_1v8; on SG13G2 no operating point is found at 77 C at either 1.8 V corner. The SKY130 error against Eq. 12 is now +0.2 to +0.8%, where the core deck read 1.9 to 2.6% low. tests/test_benches.py runs the same decks and holds every code within 2% of Eq. 12, and it checks code 3 of SKY130 against a plain .op with that code's own full-node guess, which agrees within 0.01 mV.

### Drift of the 100 mV code

Made by `signoff sim signoff/pdbgr_KIT.toml drift --schematic --corner CORNER --out build/signoff/sim_KIT_CORNER`.

| Kit | Corner | Start (mV) | -40 C (mV) | 125 C (mV) | drift.error_pct |
|---|---|---|---|---|---|
| SKY130 | tt | 100.34 at 25 C | -238.56 (not valid) | -1897.6 (not valid) | 4.8e6 (not valid) |
| SG13G2 | tt | 100.98 at 77 C | 99.59 | 102.75 | 2.75 |
| SG13G2 | ss_cold_1v8 | no operating point at 77 C | | | |
| SG13G2 | ff_hot_1v8 | no operating point at 77 C | | | |

On SKY130 the sweep is smooth at most points, between 100.12 and 100.39 mV at tt in a sweep started at 27 C, but some points land on values that no running circuit gives (-4.8 kV at 89.5 C at tt, and both ends in the run above). ngspice gives these points when Newton's iteration from the previous point fails and its fallback settles elsewhere. They are not removed, so drift_100mv fails at every SKY130 corner. The SKY130 ff_hot_1v8 and ss_cold_1v8 sweeps, run from 27 C, ended at 414 mV and -110 mV at -40 C. On SG13G2 the tt sweep is valid and misses the 2% row at the hot end (+2.75% at 125 C), the rise above 100 C that the core deck showed. Each miss is listed in signoff/pending.

## Headroom, current and leakage

design/headroom_sky130.md and design/headroom_ihp.md are generated by `make headroom` (`python -m pdbgr.headroom KIT design/sizing_KIT.json build/netlist/pdbgr_core_KIT.spice build/design/headroom_KIT.md`). Each holds, at VDD 1.8 and 3.6 V at ss -40 C and ff 125 C and at tt 3.3 V 27 C, for codes 0, 3 and 7, the VDS of every current source and the distance of both amplifiers' nodes to the rails, flagged below 0.15 V. It also holds the supply current against the plan's budget and the leakage into VOUT1 at ff 125 C as a VREFD shift. A condition where ngspice finds no operating point, or settles more than 20% off the code, is written as such.

| Kit | Least VDS | Least output to a rail | IDD at tt | VOUT1 leakage at ff 125 C |
|---|---|---|---|---|
| SKY130 | 0.44 V (cascode, ff 125 C) | 0.19 V (VOUT2, ff 125 C) | 577 nA | -1.5 pA, 6 uV of VREFD against 2 mV |
| SG13G2 | 0.12 V, flagged (cascode, ff 125 C) | 0.14 V, flagged (first-stage output, ff 125 C) | no operating point at 27 C | -8.3 pA, 28 uV against 2 mV |

On SKY130 the ss -40 C, 1.8 V case has no operating point at any code, and at ss -40 C, 3.6 V the start-up node sits at 1.1 V, so its inverter draws about 2.7 uA and the total is 3.3 uA against the 1.2 uA worst-corner budget. On SG13G2, 10 of the 15 conditions have no operating point, among them tt at 27 C, because the report solves each point from its guess and the npn13G2 stalls ngspice below about 50 C. The leakage into VOUT1 comes almost wholly from the power-down pull (1/4 um). Junction leakage is not in the figure, because the netlist has no drawn diffusion areas.

## Start-up

No start-up bench is written yet. Transients on SKY130 from a 1 us supply ramp at code 3 show that the start-up circuit does not serve:

- At tt the comparator runs on 1 to 3 nA, so sn slews at about 55 mV/us and hangs between 0.6 and 1.2 V. It holds the PG pull on while IREF is already above nominal, and VREFD stays between 80 and 90 mV from 100 to 450 us.
- At ss_cold_1v8, VREFD cycles between 50 and 150 mV with a period of about 125 us and does not settle within 2 ms.
- From a forced zero-current state (PG at VDD) IREF stays at zero at tt, ss_cold_1v8 and ff_hot_1v8. At VGS = 0 both comparator nMOS carry fA to pA, and the wider reference side does not win against the other devices on sn.
- At ff_hot_1v8 the block settles, but 1% settling takes 570 to 660 us against 200 us.
- At ss_cold_1v8 in normal operation the comparator turns the pull on 0.7 mV of Q1's VBE below its operating point.

The last four findings come from the netlist review (design review DR-10), which replaced the comparator by a 20 us kick and saw ss_cold_1v8 settle at 100.1 and 199.2 mV. The 10 mismatch samples at ss_cold_1v8 were not run. The start-up rows, the startup bench and the start-up cell stay in signoff/pending.

## Faults

| Patch | Built by | Fails | Why |
|---|---|---|---|
| tests/faults/r3_tap_table_shifted.patch | make netlist-files-KIT | spec code_accuracy | Each s3 line takes the next code's tap, so the 25 mV code reads about 46 mV. The netlist rules (pdbgr/netcheck.py) also see the tap read back from the netlist differ from the table |
| tests/faults/q2_four_units.patch | make netlist-files-KIT | spec code_accuracy | Q2 of 4 units lowers IREF by about 15 nA and every code by 13 to 14% (design review, fault arithmetic) |

The plan gives drift_100mv as the row that Q2 of 4 units must fail. That entry waits for a drift bench that passes on the unpatched netlist, and it is listed.

## Netlist rules

pdbgr/netcheck.py reads a rendered netlist and checks the rules that tests/test_netlist.py holds on both kits: the ports, kit devices only with no ideal element and no m=, every M1 and M2 element's bulk on its own source with the table's finger count, one pass and one parking switch per element with the parking switch on the element's own source, every switch on VOUT1 4 um long or more, and the switch map read back from the wiring against the sizing table at all eight codes. `make netlist` runs it, and each rule has planted cases in tests/cases/netlist_cases.py.
