# Design review findings

The pdbgr block gives a floating reference VREFD = VOUT2 - VOUT1 in eight codes from 25 mV to 200 mV, after the PD-BGR of "Programmable Differential Bandgap Reference Circuit for Ultra-Low-Power CMOS LSIs" (Sect. 2). This document is the project's table of the findings of the "Design review of the pdbgr plan". Each finding is given with its failing case, its fix, the test or run that covers it and where it stands. An item is either built and passing or planned, and a planned item names the keys of signoff/pending that hold it. Equation numbers refer to the paper.

Only one cell is built so far, the SKY130 BJT array (bjt_array). Q1 is placed in the centre of eight Q2 units, and a substrate guard ring closes the array. Nothing of the sizing code, the netlists, the amplifiers, the start-up circuit, the decoder or the other cells exists yet.

| Item | Run or check | State |
|---|---|---|
| bjt_array layout | drc, lvs and pex of `signoff run` | Passing |
| bjt_array schematic | cells/sky130/bjt_array.spice, its own SPICE file written apart from the layout code | Used by lvs |
| bjt_dvbe_ratio row | bjt bench (benches/bjt_array.sp) on the extracted cell at tt, ss_cold_1v8 and ff_hot_1v8 | Passing |
| Guard-ring check (pdbgr/checks/guard_ring.py) | Built bjt_array | Passing |
| bjt_guard_ring_removed | Planted fault, guard-ring check | Caught |
| startup_mismatch row | Written in both configurations | Pending |

## Findings

| Finding | Failing case | Fix | Covered by | Where it stands |
|---|---|---|---|---|
| DR-1 Shared well under M1/M2 | With one well the R3 term of Eq. 9 is multiplied by n, and a SKY130 test pair went from 262 to 241 mV over 1.8 to 3.6 V, 11.7 mV/V against the 5 mV/V line_regulation limit | Every M1 finger in a well tied to the M1 source and every M2 finger in a well tied to the M2 source, well groups in ABBA order with equal well areas, η extracted with the bulk at the source | LVS of the pair with its bulk pins, a netlist test that every finger has its bulk on its own source net, the trim bench against Eq. 12 | Planned (`project:cell:cc_pair`, `project:code:netlist`, `project:bench:trim`, `pdbgr_sky130:spec:line_regulation`, `pdbgr_ihp:spec:line_regulation`) |
| DR-2 CG amplifier cannot reach PG | A one-stage amplifier with a pMOS pair at 0.3 V stops near 1.3 V, while PG sits near 2.3 V at 3.3 V, and line regulation needs 66 dB at ff and 125 C | Two gain stages or a folded cascode with a pMOS output, 66 dB or more at ff and 125 C, 150 nA for both stages, compensation from PG to VDD | Headroom report at 1.8 and 3.6 V at both extreme corners, an .op of the amplifier output at 1.8 and 3.6 V, the line and psrr benches | Planned (`project:cell:amplifiers`, `project:code:headroom`, `project:bench:line`, `project:bench:psrr`, `pdbgr_sky130:spec:line_regulation`, `pdbgr_ihp:spec:line_regulation`, `project:stretch:psrr_1khz`) |
| DR-3 No mismatch budget | Unit-sized devices give 4 to 10% sigma/mean at the 100 mV code against the 2% monte_carlo limit | The sizing code computes each sensitivity and each source's deviation from the kit's mismatch models and sizes the CG pair and load, the DVG mirror and the PG mirror for 1.5%, with R1B / R1 kept at 0.40 to 0.45 | Mismatch-budget report against a 40-sample Monte Carlo of the schematic, the monte_carlo row | Planned (`project:code:mismatch_budget`, `project:cell:mirror`, `project:bench:mc`, `pdbgr_sky130:spec:monte_carlo`, `pdbgr_ihp:spec:monte_carlo`) |
| DR-4 Start-up releases too early | At ss_cold_1v8 a CG offset of the adverse sign holds the core in a low-current state once an early start-up lets go, and a detector biased from PG never releases PD while VDDD is absent | Start-up pulls until the IREF copy passes about 80% of nominal, with hysteresis, and the VDDD-valid detector and the PD default take no bias from PG | The startup_mismatch row (startup.iref_ratio over 40 samples at ss_cold_1v8), the startup bench cases with VDDD at zero and VDDD 1 ms late | Row written in both configurations. Planned (`pdbgr_sky130:spec:startup_mismatch`, `pdbgr_ihp:spec:startup_mismatch`, `project:cell:startup`, `project:cell:level_shifters`, `project:bench:startup`) |
| DR-5 Decoder leakage over budget | 50 cells with port buffers leak 0.3 to 0.7 uA at ff_hot_1v8, and the 10 nA powerdown_current row cannot be met with VDDD on | About 20 cells without port buffers, repair buffers or decap fill, leakage budgeted per corner from the Liberty files (SKY130) or an .op (SG13G2), powerdown_current listed as unmet | Leakage table of the decoder per corner in the datasheet, the current bench on the extracted block with its standard cells | Planned (`project:cell:decoder_macro`, `project:bench:current`, `project:view:datasheet`, `pdbgr_sky130:spec:supply_current`, `pdbgr_ihp:spec:supply_current`, `project:stretch:powerdown_current`) |
| DR-6 LVS against a netlist of the layout's origin | A patch to a primitive's description changes the layout and the schematic alike, so LVS stays clean and misses the dropped-finger fault | The Jinja2 netlist written from the sizing table is the one schematic for LVS and every bench, and a primitive's own subcircuit serves only its unit tests | Schematic entries of the sign-off configurations, the dropped-finger fault failing lvs | The first cell follows the rule. bjt_array passes lvs against its own SPICE schematic (cells/sky130/bjt_array.spice), written apart from the layout code. Planned (`project:code:netlist`, `project:fault:m2_finger_dropped`) |
| DR-7 Faults their checks cannot catch | A moved R3 tap, M = 4 in the sizing input and a dropped M2 finger each pass every spec row | Each patch names the check that its arithmetic shows will fail, and M is changed in the drawing or the netlist template, never in the sizing input | The [[fault]] entries, with the arithmetic in the Faults section | bjt_guard_ring_removed is planted and caught. The rest is planned (Faults section) |

## Faults

Each fault of the plan's Faults table is listed with the figure that its arithmetic gives and the check that fails on it.

| Patch | Expected figure | Limit | Caught by | Where it stands |
|---|---|---|---|---|
| R3 tap table of the netlist shifted by one code | 25 mV code reads about 46 mV (85%) | 5% (code_accuracy) | spec code_accuracy | Planned (`project:fault:r3_tap_table_shifted`) |
| One R3 tap wire moved by one segment in the layout | About 1 mV, 0.5% at 200 mV | 5% (code_accuracy), 2% (drift_100mv) | lvs | Planned (`project:fault:r3_tap_wire_moved`) |
| Q2 drawn with 4 units instead of 8 | 100 mV code reads about 86 to 87 mV (13 to 14%) | 2% (drift_100mv) | spec drift_100mv, lvs as a second entry | Planned (`project:fault:q2_four_units`) |
| One finger dropped from a switched M2 element | Over 1% of the element's size, 0.2 to 0.45 mV in VREFD | 1% (LVS size), 5% (code_accuracy) | lvs | Planned (`project:fault:m2_finger_dropped`) |
| Two decoder outputs swapped in the RTL | Two codes read each other's selection, 10% or more | 5% (code_accuracy), rising steps (code_steps) | co-simulated trim sweep (own test) | Planned (`project:fault:decoder_outputs_swapped`, `project:bench:trim_cosim`) |
| Guard ring removed from the BJT array | No closed ring | A closed ring | guard-ring layout check | Planted and caught (bjt_guard_ring_removed) |
| Pair no longer common-centroid | Centroid off by over 1000 grid steps | One grid step | common-centroid layout check | Planned (`project:fault:pair_not_centroid`, `project:check:common_centroid`) |

### Arithmetic

The figures use the plan's starting budget. IREF is 100 nA, about half VBE1 / R1 (R1 about 10 MΩ) and half ΔVBE / R2 (R2 about 1.2 MΩ, so UT ln 8 / R2 is about 45 nA at 27 C). R3 is about 3.4 MΩ at the 200 mV code, and Eq. 12 scales it with the code, so one code step is about 425 kΩ of effective R3. Each half of the pair carries IREF / 2, so VREFD = ΔVGS + R3 IREF / 2. At the 100 mV code the R3 term is 1.7 MΩ x 50 nA = 85 mV, and ΔVGS = η UT ln(K2 / K1) is about 15 mV. With η UT near 35 mV that fits K1 about 72 and K2 about 110.

Tap table shifted. The 25 mV code keeps its K2 / K1 and gains one step of R3, 425 kΩ x 50 nA = 21 mV. It reads about 46 mV, an error of about 85% against 5%. The plan gives about 50 mV (100%), which would hold only if ΔVGS followed the tap as well. Either figure fails code_accuracy by far.

Tap wire moved. One segment moves the tap by one unit, which changes the effective R3 by two units. The plan's 0.6% on the 200 mV code implies a unit of about 10 kΩ, a value that the plan does not state. Then R3 changes by 20 kΩ and VREFD by 20 kΩ x 50 nA = 1 mV. That is 0.5% at 200 mV and 1% at 100 mV, under every spec row. At 25 mV the same 1 mV is 4 to 5%, close to the 5% row, so a spec row may fail there by chance but not on every code. LVS fails even where series units are merged, because the string between neighbouring taps holds about 21 units and changes by one, nearly 5% against the 1% tolerance.

Q2 with 4 units. The ΔVBE half of IREF scales by ln 4 / ln 8 = 2/3, from 45 to 30 nA, so IREF falls by about 15 nA (and by about 1 nA more as VBE1 drops by UT ln 1.5). The R3 term at 100 mV falls from 85 to about 72 mV while ΔVGS, set by K2 / K1 in weak inversion, stays. The code reads about 87 mV, or 86 mV with the VBE1 share, at every temperature. That is 13 to 14% against the 2% drift limit, a little worse than the plan's 88 mV. Every code loses the same share, so code_accuracy at tt fails as well.

Finger dropped. An element of N fingers with N under 100 loses 1/N, more than the 1% LVS size tolerance. In VREFD one finger is η UT / K2, about 0.3 mV at 100 mV (K2 about 110), 0.2 mV at 200 mV (K2 about 170) and about 0.45 mV at 25 mV (K2 about 80, 1.8%). The plan gives about 0.5 mV. Both are under the 5% row.

Decoder outputs swapped. Two swapped s3 lines of codes k and k + 1 give each code the other's tap, about 21 mV either way, while each keeps its own K2 / K1. At k = 7 the two codes read about 196 mV and 179 mV, errors of 12% and 10%, and the step between them falls by 17 mV. Lower codes give larger errors.

Guard ring removed. The check looks for a closed ring of substrate tap around the PNP marker and exits with "no closed ring" when it finds none.

Pair not common-centroid. A well group or element moved by one finger pitch (over 5 um) moves its centroid by more than 1000 steps of the 5 nm grid, against one step allowed.

## Second review

A second review read the plan and the specification without simulating. It has one case so far.

Case 1 is that loop margin and start-up time have no stated code, so one easy code could pass for all eight. The code changes the load on VOUT2, because the gates of the on fingers of M2 hang there. With K1 about 72, K2 grows from about 110 at 100 mV to about 170 at 200 mV. The 60 extra fingers of 5/5 um add 1500 um2 of gate beside the specified 1 pF, so a phase margin just above 45 degrees at 100 mV can fall below it at 200 mV. Settling to 1% is 1 mV at the 100 mV code but 0.25 mV at the 25 mV code. The Benches table of the plan names no code for loop or startup, so the case holds for the plan.

The 1500 um2 figure is correct (60 x 25 um2). At 8 to 9 fF/um2 it would put over 10 pF on VOUT2, but that value belongs to the 4.1 nm oxide of the 1.8 V devices. The kit models give 11.75 nm for pfet_g5v0d10v5 (about 2.9 fF/um2) and 6.9 nm for sg13_hv_pmos (about 5.0 fF/um2). In strong inversion the extra gate would load VOUT2 with about 4.4 pF on SKY130 and 7.5 pF on SG13G2. The pair runs in weak inversion, where the gate sees the oxide in series with the depletion layer, roughly (n - 1) / n of the oxide value. That leaves on the order of 1 to 2 pF plus overlap, comparable with the specified 1 pF. This supports the case, but it gives no phase margin, which only the loop bench over all codes can give.

Its fix is now a rule of the benches.

| Case | Fix | Where it stands |
|---|---|---|
| 1 Loop margin and start-up time at one code | The loop and startup benches run all eight codes and print the smallest phase margin and the longest settling time | Planned (`project:bench:loop`, `project:bench:startup`) |
