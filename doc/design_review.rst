Design review findings
======================

The pdbgr block gives a floating reference VREFD = VOUT2 - VOUT1 in eight codes from 25 mV to 200 mV, after the PD-BGR of "Programmable Differential Bandgap Reference Circuit for Ultra-Low-Power CMOS LSIs" (Sect. 2). This document is the project's table of the findings of the "Design review of the pdbgr plan". Each finding is given with its failing case, its fix, the test or run that covers it and where it stands. An item is either built and passing or planned, and a planned item names the keys of signoff/pending that hold it. Equation numbers refer to the paper.

Only one cell is laid out so far, the SKY130 BJT array (bjt_array). Q1 is placed in the centre of eight Q2 units, and a substrate guard ring closes the array. The sizing code (pdbgr/sizing.py) and its core-deck check (pdbgr/coredeck.py) exist for both kits, and so do the transistor-level netlists of pdbgr_core written from the sizing tables (pdbgr/netlist.py, described in doc/netlist.md). The decoder, the level shifters, the top netlist and every other layout are not built yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Run or check
     - State
   * - bjt_array layout
     - drc, lvs and pex of ``signoff run``
     - Passing
   * - bjt_array schematic
     - cells/sky130/bjt_array.spice, its own SPICE file written apart from the layout code
     - Used by lvs
   * - bjt_dvbe_ratio row
     - bjt bench (benches/bjt_array.sp) on the extracted cell at tt, ss_cold_1v8 and ff_hot_1v8
     - Passing
   * - Guard-ring check (pdbgr/checks/guard_ring.py)
     - Built bjt_array
     - Passing
   * - bjt_guard_ring_removed
     - Planted fault, guard-ring check
     - Caught
   * - Design tables (design/sizing_sky130.json, design/sizing_ihp.json)
     - make design, and [[rebuilt]] of both sign-off configurations
     - Written
   * - Core deck at every code
     - make check-core-sky130, make check-core-ihp, tests/test_core_deck.py
     - Every code balances and every step rises. SKY130 misses the 2% model error and both kits miss the 1% drift limit (listed misses)
   * - pdbgr_core netlists (cells/sky130/pdbgr_core.spice, cells/ihp/pdbgr_core.spice)
     - make netlist, the netlist rules (pdbgr/netcheck.py, tests/test_netlist.py) and [[rebuilt]]
     - Written, every rule passing on both kits
   * - Trim bench on the schematic
     - ``signoff run`` and ``signoff sim ... trim --schematic``, tests/test_benches.py
     - code_accuracy and code_steps met at the three corners on SKY130 (0.75% at tt) and at tt and ss_cold_1v8 on SG13G2 (0.23% at tt); no SG13G2 figure at ff_hot_1v8
   * - Drift bench on the schematic
     - ``signoff run`` at the three corners
     - SKY130 met at the three corners (0.30 to 0.57%) and by the row drift_100mv_3v6 at ss with VDD at 3.6 V (0.64%). SG13G2 misses 2% at 125 C at tt and ss_cold_1v8 (3.83% and 4.33%) and leaves the running branch at ff_hot_1v8
   * - Headroom report (design/headroom_sky130.md, design/headroom_ihp.md)
     - make headroom and [[rebuilt]]
     - Written. All 27 conditions have an operating point on both kits, every current source keeps more than 0.15 V, and the start-up's pull draws under 10 pA at each
   * - r3_tap_table_shifted
     - Planted fault in the netlist, schematic trim bench
     - Caught by spec code_accuracy on both kits
   * - q2_four_units
     - Planted fault in the netlist template, schematic trim bench
     - Caught by spec code_accuracy on both kits. The entry against drift_100mv waits for a drift bench that passes
   * - Loop bench (benches/loop_sky130.sp, benches/loop_ihp.sp, pdbgr/loop.py)
     - [[bench]] loop of both sign-off configurations at the three corners, tests/test_loop.py and tests/test_stepcheck.py
     - loop_margin_cg and loop_margin_dvg met on the schematic at the three corners on both kits (least 61.5 and 64.5 degrees on SKY130, 77.8 and 62.1 on SG13G2); DC gain, settling and tap capacitances in the netlist guide (Loop bench)
   * - CG amplifier offset
     - tests/test_amp_offset.py, 20 mismatch samples of the netlist at tt and ss_cold_1v8 on both kits, against the sizing budget
     - Sigma 0.464 and 0.470 mV on SKY130 (tt, ss_cold_1v8) against 0.448 mV budgeted, 0.393 and 0.395 mV on SG13G2 against 0.433 mV. Every sample of both kits runs with the start-up's pull off and none sits in the low-current state
   * - startup_mismatch row
     - Written in both configurations
     - Pending
   * - Code-change bench (benches/codechange_sky130.sp, benches/codechange_ihp.sp)
     - [[bench]] codechange and the project row code_change of both sign-off configurations at the three corners, tests/test_codechange.py
     - Met on the schematic on both kits: codes 7 to 3 and 0 to 1 settle within 102 us on SKY130 and 152 us on SG13G2, against 200 us

Findings
--------

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Fix
     - Covered by
     - Where it stands
   * - DR-1 Shared well under M1/M2
     - With one well the R3 term of Eq. 9 is multiplied by n, and a SKY130 test pair went from 262 to 241 mV over 1.8 to 3.6 V, 11.7 mV/V against the 5 mV/V line_regulation limit
     - Every M1 finger in a well tied to the M1 source and every M2 finger in a well tied to the M2 source, well groups in ABBA order with equal well areas, η extracted with the bulk at the source
     - LVS of the pair with its bulk pins, a netlist test that every finger has its bulk on its own source net, the trim bench against Eq. 12
     - The netlist rule holds every M1 and M2 element's bulk on its own source on both kits (pdbgr/netcheck.py, tests/test_netlist.py), and the trim bench lies within 0.8% of Eq. 12 at tt. η is extracted with the bulk at the source (pdbgr/characterise.py). Planned (``project:cell:cc_pair``, ``project:bench:line``, ``pdbgr_sky130:spec:line_regulation``, ``pdbgr_ihp:spec:line_regulation``)
   * - DR-2 CG amplifier cannot reach PG
     - A one-stage amplifier with a pMOS pair at 0.3 V stops near 1.3 V, while PG sits near 2.3 V at 3.3 V, and line regulation needs 66 dB at ff and 125 C
     - Two gain stages or a folded cascode with a pMOS output, 66 dB or more at ff and 125 C, 150 nA for both stages, compensation from PG to VDD
     - Headroom report at 1.8 and 3.6 V at both extreme corners, an .op of the amplifier output at 1.8 and 3.6 V, the line and psrr benches
     - The CG amplifier of the netlist is a folded cascode with its output at PG. The loop bench reads its DC gain at ff, 125 C, 3.6 V as 71.9 dB on SKY130 and 74.0 dB on SG13G2, and the headroom report puts PG at least 0.51 V (SKY130) and 0.25 V (SG13G2) below VDD, with every current source above 0.15 V at all 27 conditions on both kits. Planned (``project:cell:amplifiers``, ``project:bench:line``, ``project:bench:psrr``, ``pdbgr_sky130:spec:line_regulation``, ``pdbgr_ihp:spec:line_regulation``, ``project:stretch:psrr_1khz``)
   * - DR-3 No mismatch budget
     - Unit-sized devices give 4 to 10% sigma/mean at the 100 mV code against the 2% monte_carlo limit
     - The sizing code computes each sensitivity and each source's deviation from the kit's mismatch models and sizes the CG amplifier, the DVG mirror and the PG mirror for 1.5%, with R1B / R1 kept at 0.40 to 0.45
     - Mismatch-budget report against a 40-sample Monte Carlo of the schematic, the monte_carlo row
     - Budget written in the sizing code. The CG amplifier is held to 0.45 mV, with its folding sinks and top mirror measured as pairs by the characterisation (loop review LR-10). SKY130 meets 1.5% (cg_pair 86, pg_mirror 116, dvg_mirror 86 units). SG13G2 estimates 2.15% with both mirrors at the 128-unit cap, and a 40-sample Monte Carlo of the core deck gives 2.03% (``project:miss:mismatch_budget_ihp``). Still planned: ``project:cell:mirror``, ``project:bench:mc``, ``pdbgr_sky130:spec:monte_carlo``, ``pdbgr_ihp:spec:monte_carlo``
   * - DR-4 Start-up releases too early
     - At ss_cold_1v8 a CG offset of the adverse sign holds the core in a low-current state once an early start-up lets go, and a detector biased from PG never releases PD while VDDD is absent
     - Start-up pulls until the IREF copy passes about 80% of nominal, with hysteresis, and the VDDD-valid detector and the PD default take no bias from PG
     - The startup_mismatch row (startup.iref_ratio over 40 samples at ss_cold_1v8), the startup bench cases with VDDD at zero and VDDD 1 ms late
     - Row written in both configurations. The 40-sample Monte Carlo of the core deck, which has no start-up circuit, finds the low-current state at tt and 27 C in 4 SKY130 samples and 4 SG13G2 samples (``project:miss:core_sky130_low_current``, ``project:miss:core_ihp_low_current``). Planned (``pdbgr_sky130:spec:startup_mismatch``, ``pdbgr_ihp:spec:startup_mismatch``, ``project:cell:startup``, ``project:cell:level_shifters``, ``project:bench:startup``)
   * - DR-5 Decoder leakage over budget
     - 50 cells with port buffers leak 0.3 to 0.7 uA at ff_hot_1v8, and the 10 nA powerdown_current row cannot be met with VDDD on
     - About 20 cells without port buffers, repair buffers or decap fill, leakage budgeted per corner from the Liberty files (SKY130) or an .op (SG13G2), powerdown_current listed as unmet
     - Leakage table of the decoder per corner in the datasheet, the current bench on the extracted block with its standard cells
     - Planned (``project:cell:decoder_macro``, ``project:bench:current``, ``project:view:datasheet``, ``pdbgr_sky130:spec:supply_current``, ``pdbgr_ihp:spec:supply_current``, ``project:stretch:powerdown_current``)
   * - DR-6 LVS against a netlist of the layout's origin
     - A patch to a primitive's description changes the layout and the schematic alike, so LVS stays clean and misses the dropped-finger fault
     - The Jinja2 netlist written from the sizing table is the one schematic for LVS and every bench, and a primitive's own subcircuit serves only its unit tests
     - Schematic entries of the sign-off configurations, the dropped-finger fault failing lvs
     - bjt_array passes lvs against its own SPICE schematic (cells/sky130/bjt_array.spice), written apart from the layout code. The Jinja2 netlist of pdbgr_core is the schematic of the sign-off cell pdbgr_core and of every bench. Planned (``project:fault:m2_finger_dropped``)
   * - DR-7 Faults their checks cannot catch
     - A moved R3 tap, M = 4 in the sizing input and a dropped M2 finger each pass every spec row
     - Each patch names the check that its arithmetic shows will fail, and M is changed in the drawing or the netlist template, never in the sizing input
     - The [[fault]] entries, with the arithmetic in the Faults section
     - bjt_guard_ring_removed is caught, and r3_tap_table_shifted and q2_four_units are caught by code_accuracy on the schematic. The rest is planned (Faults section)
   * - DR-8 SG13G2 bipolar unit of eight npn13G2 (proposed, not built)
     - A change to eight parallel npn13G2 per unit, made to cut the 2.84 mV VBE spread of each device, was given to one reviewer with only the specification and the change, who ran ngspice decks with the kit's HBT models at the three corners. At 125 C each device leaks about 85 pA from collector to substrate at every corner, 11.6% of a Q2 device's 0.73 nA, which adds 3.9 mV to delta VBE and raises IREF by 2.8 to 2.9%, over the 2% drift_100mv limit. The review also found that the spread of eight devices averages as 1/sqrt(8), so the sizing code's first budget had divided the unit's measured spread by the device count a second time.
     - The change was not built. A unit stays one npn13G2. The budget now takes the spread of a whole unit as measured.
     - The core-deck drift run with eight devices per unit (code 1 at +5.4% at 120 C), tests/test_sizing.py for the budget
     - Rejected. The VBE spread is a listed miss (``project:miss:mismatch_budget_ihp``)
   * - DR-9 Tail copy of IREF on SKY130
     - On the core deck the DVG tail runs 3.7 to 4.2% under IREF, because its drain sits at the R3 tap, about 0.5 V above the CG branch nodes, and the 5/5 um thick pMOS in weak inversion loses current with drain voltage (3.5% in a single-device run, 1.8% with two devices in series). VREFD reads 1.9 to 2.6% under Eq. 12. SG13G2's tail is within 0.06%.
     - For the netlist: a longer or cascoded tail source, or a matched drain voltage in the CG branches
     - make check-core-sky130, tests/test_core_deck.py::test_model_error_of_eq12
     - Fixed in the netlist by cascodes in the CG branches, first with their gates at VOUT1 and now at the output of a follower of the tail's drain (loop review LR-13), so that the PG mirror drains sit near the tail's drain. The tail then carries the branch current within 0.4% on SKY130 and 0.03% on SG13G2 from -40 to 125 C. The core deck, which keeps the sizing check without cascodes, still misses (``project:miss:core_sky130_model_error``)
   * - DR-10 Netlist review of the circuit beyond the plan
     - The netlist adds CG cascodes with gates at VOUT1, a start-up comparator of Q1 against a replica bipolar unit, a two-stage CG amplifier with 24 pF Miller compensation, and PD pulls. One reviewer had only the specification and this change and ran SKY130 decks. (1) The comparator runs on 1 to 3 nA, hangs between 0.6 and 1.2 V and holds the pull while IREF is above nominal, so tt and ss_cold_1v8 do not settle within 1 ms and 2 ms, and ss_cold_1v8 cycles between 50 and 150 mV. (2) At ss_cold_1v8 the pull turns on 0.7 mV of Q1's VBE below the operating point. (3) From a forced zero-current state IREF stays at zero at all three corners, because at VGS = 0 both comparator nMOS carry fA to pA. (4) Where the block settles, 1% takes 570 to 660 us at ff_hot_1v8 and 498 us at tt, against 200 us. The CG loop crosses 0 dB at 2.3 kHz (tt) and 1.6 kHz (ff). (5) With the select ports driven at a VDDD of 1.8 V and VDD at 3.3 V, the s3 and PD inverters draw 7 to 14 uA
     - (1) to (3) a start-up of another kind, a latch biased at tens of nA or a one-shot kick with a fixed pull-up on sn; (2) half the replica current; (4) a CG crossover near 10 kHz; (5) none for pdbgr_core, whose select ports are at VDD level by design, and the top cell level-shifts them
     - The startup bench and the start-up rows, the loop bench; for (5) the current bench of the top cell
     - Open. (1) to (4) stand as listed items (``project:cell:startup``, ``project:bench:startup``, the startup rows of both kits). The cascodes at VOUT1 moved the CG crossover by 2%, and the headroom at ss_cold_1v8 with a kick in place of the comparator was 0.41 V on the PG mirror and 0.30 V or more on the tail, both without fault
   * - DR-11 A second start-up, tried and not taken
     - A start-up whose pull signal is held high by an always-on chain of 40 long pMOS (a DC path, drawing tens of nA against the plan's "no more than leakage"), released through the comparator's output in series with an IREF copy, and whose pull lifts the CG second-stage input instead of sinking PG. One reviewer had only the specification and this change (injection chain of 6 devices) and ran SKY130 decks; every SG13G2 transient stopped with Timestep too small. (1) startup_time fails at every corner run: 302 us (ss_cold_1v8, 1 us ramp), 417 us (100 us ramp), 405 and 481 us at tt, 752 us at ff_hot_1v8; the injection drives the second-stage input to about VDD, PG to about 0 V, and IREF peaks at 9 to 27 times nominal (supply current up to 8.1 mA at 3.6 V). (2) The injection alone gives 39 nA at ss -40 C 1.8 V, 296 nA at tt 3.3 V and 418 nA at ss -40 C 3.6 V, so from a forced zero-current point at ss_cold_1v8 PG falls at 1.6 mV/us and iref_ratio is 0.25 at 400 us (0.28 and 0.15 in two mismatch samples), 1.00 at 800 us. (3) PD let go at ss_cold_1v8: the Miller capacitor lifts PG to 2.036 V, 0.24 V above VDD, IREF is still zero at 1000 us and VREFD settles at 1589 us. (4) The pull lets go at 69% of nominal IREF at ss_cold_1v8, 58% at tt and 31% at ff_hot_1v8. (5) No hysteresis at ss_cold_1v8: the nMOS hysteresis switch has 0.40 V of gate drive and stays off; at tt it works (58.2 and 54.7 nA). No fault: supply current 0.615 uA at tt (the chain 44 nA of it), sk at 0.092 and 0.015 V against the chain at 3.6 V, the injection off once settled, two mismatch samples settling at 106.9 and 107.5 nA. At 3.6 V with a 0.5 us step two runs converged to non-physical states (na at -179.5 V); the reviewer used 0.05 us steps there
     - Not taken into the netlist: a fixed injection from VDD is about five times stronger at 3.3 V than at 1.8 V, so SKY130 hunts at tt with a short chain and does not start at ss_cold_1v8 within 400 us with a longer one, and the SG13G2 trim deck's operating point at 77 C lands on a zero-current point with the pull on
     - The startup bench (benches/startup_KIT.sp, python -m pdbgr.startup); tests/test_benches.py::test_trim_codes_follow_eq12 for the SG13G2 trim
     - Open. The circuit and its runs are described in the netlist guide (Start-up); (1) to (5) hold for that circuit, which is not in the netlist; the start-up items stay listed (``project:cell:startup``, the startup rows of both kits)
   * - DR-12 The folded-cascode CG loop, run by one reviewer before its last sizing changes
     - The change of the CG loop (folded-cascode amplifier with its output at PG, no pMOS cascodes on its top mirror, every bias from PG, PG compensated to VDD only, the CG cascodes on a follower of the tail's drain with a 4 pF MIM on its output) was given to one reviewer with only the specification and the change, who ran the loop, trim and start-up benches and operating points at the worst corners (12 runs). (1) SKY130, ss_cold_1v8, 100 us ramp: the core does not start; VDD - PG is 34 mV at 500 us and sn ends at 0.18 V, too low for the 20 um pull; from the forced zero-current point VDD - PG is 4.6 mV. (2) The same at ss, -40 C, 3.6 V: the forced start ends at VREFD 1408 mV. (3) At ss, -40 C, 3.6 V the running point holds sn at 0.88 V and the pull sinks 3.1 nA from PG, so the amplifier sits 3.1 mV off balance, code 0 reads +5.9%, and the loop bench finds no crossover. (4) SG13G2, ff, 125 C, 3.6 V: CG DC gain 62.4 dB, the folding sinks in triode (fa 0.205 V, nbc 0.525 V). (5) SG13G2, ss, -40 C, 3.6 V: CG margin 50.4 degrees at code 0 and a step settling in 123 us. (6) SKY130, ff, 125 C, 3.6 V, code 0: DVG DC gain 64.2 dB, the output device at VDS 0.19 V with gm/gds 48.5. (7) SG13G2 ss_cold_1v8, 1 us ramp: the start-up run stops with "Timestep too small" at Q1. No fault: trim at ss_cold_1v8 on both kits, the loops at SKY130 ff 3.6 V and SG13G2 ff and ss 3.6 V, every device in saturation at SKY130 ff 125 C and ss -40 C, and cb during the ramps (at most 0.12 V at 1.8 V and 1.05 V at 3.6 V)
     - (4) The nMOS cascode with about 3.1 V across it at 125 C leaks an impact-ionisation current to its bulk in proportion to its own current, so the SG13G2 folded branch runs at 0.05 of IREF (sinks at 0.1125 of IREF per column) and nbc comes from a longer diode. (6) The DVG output device is two copies of the mirror's device at its full length, and the DVG compensation is 8 pF with 20 zero-resistor units to keep its margin. (5) was rerun on the changed netlist. (1) to (3) and (7) belong to the start-up, which is the next piece of work
     - (4) and (6): tests/test_loop.py::test_dc_gain_at_ff_125c_3v6 (71.5 and 67.3 dB on SKY130, 74.0 and 70.1 dB on SG13G2, code 0). (5): the loop bench at ``--at vdd=3.6`` (netlist guide, Loop bench). (1) to (3) and (7): the startup study (``python -m pdbgr.startup``) and the loop bench at SKY130 ss, -40 C, 3.6 V
     - (4) to (6) fixed: SG13G2 77.8 degrees and 76.8 us at ss, -40 C, 3.6 V. (3) fixed (DR-14), and with it the three misses that the review of DR-13 (one reviewer, the specification and the change only) found behind it at SKY130 ss, -40 C, 3.6 V: the change from code 0 to code 7, drift of the 100 mV code, and line regulation at code 7. (1), (2) and (7) open (``project:cell:startup``, the startup rows of both kits)
   * - DR-13 A code change joined parked M1 gates to VOUT1
     - SKY130 ss_cold_1v8, codes 7 to 3 and 0 to 1 never settled
     - Both M1 elements on at every code
     - codechange bench, row code_change
     - Fixed; review found no new fault (DR-12)
   * - DR-14 Start-up pull partly on at SKY130 ss, -40 C, 3.6 V
     - Release threshold near the running state; 100 mV code +5.3%
     - Start-up replica of two PG-mirror fingers, was six
     - Row drift_100mv_3v6, the headroom report's Xspull column
     - Fixed

Faults
------

Each fault of the plan's Faults table is listed with the figure that its arithmetic gives and the check that fails on it.

.. list-table::
   :header-rows: 1

   * - Patch
     - Expected figure
     - Limit
     - Caught by
     - Where it stands
   * - R3 tap table of the netlist shifted by one code
     - 25 mV code reads about 46 mV (85%)
     - 5% (code_accuracy)
     - Core-deck check (make check-core-KIT), then spec code_accuracy
     - Planted against the core-deck check of the sizing table (r3_tap_table_shifted), where codes 0 to 6 find no balance within 6% of Eq. 12. The entry against spec code_accuracy waits for the netlist (``project:fault:r3_tap_table_shifted``)
   * - One R3 tap wire moved by one segment in the layout
     - About 1 mV, 0.5% at 200 mV
     - 5% (code_accuracy), 2% (drift_100mv)
     - lvs
     - Planned (``project:fault:r3_tap_wire_moved``)
   * - Q2 drawn with 4 units instead of 8
     - 100 mV code reads about 86 to 87 mV (13 to 14%)
     - 2% (drift_100mv)
     - spec drift_100mv, lvs as a second entry
     - Planned (``project:fault:q2_four_units``)
   * - One finger dropped from a switched M2 element
     - Over 1% of the element's size, 0.2 to 0.45 mV in VREFD
     - 1% (LVS size), 5% (code_accuracy)
     - lvs
     - Planned (``project:fault:m2_finger_dropped``)
   * - Two decoder outputs swapped in the RTL
     - Two codes read each other's selection, 10% or more
     - 5% (code_accuracy), rising steps (code_steps)
     - co-simulated trim sweep (own test)
     - Planned (``project:fault:decoder_outputs_swapped``, ``project:bench:trim_cosim``)
   * - Guard ring removed from the BJT array
     - No closed ring
     - A closed ring
     - guard-ring layout check
     - Planted and caught (bjt_guard_ring_removed)
   * - Pair no longer common-centroid
     - Centroid off by over 1000 grid steps
     - One grid step
     - common-centroid layout check
     - Planned (``project:fault:pair_not_centroid``, ``project:check:common_centroid``)

Arithmetic
~~~~~~~~~~

The figures use the plan's starting budget. IREF is 100 nA, about half VBE1 / R1 (R1 about 10 MΩ) and half ΔVBE / R2 (R2 about 1.2 MΩ, so UT ln 8 / R2 is about 45 nA at 27 C). R3 is about 3.4 MΩ at the 200 mV code, and Eq. 12 scales it with the code, so one code step is about 425 kΩ of effective R3. Each half of the pair carries IREF / 2, so VREFD = ΔVGS + R3 IREF / 2. At the 100 mV code the R3 term is 1.7 MΩ x 50 nA = 85 mV, and ΔVGS = η UT ln(K2 / K1) is about 15 mV. With η UT near 35 mV that fits K1 about 72 and K2 about 110.

Tap table shifted. The 25 mV code keeps its K2 / K1 and gains one step of R3, 425 kΩ x 50 nA = 21 mV. It reads about 46 mV, an error of about 85% against 5%. The plan gives about 50 mV (100%), which would hold only if ΔVGS followed the tap as well. Either figure fails code_accuracy by far.

Tap wire moved. One segment moves the tap by one unit, which changes the effective R3 by two units. The plan's 0.6% on the 200 mV code implies a unit of about 10 kΩ, a value that the plan does not state. Then R3 changes by 20 kΩ and VREFD by 20 kΩ x 50 nA = 1 mV. That is 0.5% at 200 mV and 1% at 100 mV, under every spec row. At 25 mV the same 1 mV is 4 to 5%, close to the 5% row, so a spec row may fail there by chance but not on every code. LVS fails even where series units are merged, because the string between neighbouring taps holds about 21 units and changes by one, nearly 5% against the 1% tolerance. With the unit resistors of the sizing code (64.6 kΩ on SKY130, 68.1 kΩ on SG13G2) one moved unit changes the effective R3 by about 130 kΩ and VREFD by about 6.5 mV, so the figure above is too small by a factor of six. Between neighbouring taps lie 3 units on SKY130 and SG13G2, so one moved unit changes that string by 33%, far over the 1% LVS tolerance, and the earlier figure of about 21 units between taps belongs to the plan's 10 kΩ unit.

Q2 with 4 units. The ΔVBE half of IREF scales by ln 4 / ln 8 = 2/3, from 45 to 30 nA, so IREF falls by about 15 nA (and by about 1 nA more as VBE1 drops by UT ln 1.5). The R3 term at 100 mV falls from 85 to about 72 mV while ΔVGS, set by K2 / K1 in weak inversion, stays. The code reads about 87 mV, or 86 mV with the VBE1 share, at every temperature. That is 13 to 14% against the 2% drift limit, a little worse than the plan's 88 mV. Every code loses the same share, so code_accuracy at tt fails as well.

Finger dropped. An element of N fingers with N under 100 loses 1/N, more than the 1% LVS size tolerance. In VREFD one finger is η UT / K2, about 0.3 mV at 100 mV (K2 about 110), 0.2 mV at 200 mV (K2 about 170) and about 0.45 mV at 25 mV (K2 about 80, 1.8%). The plan gives about 0.5 mV. Both are under the 5% row.

Decoder outputs swapped. Two swapped s3 lines of codes k and k + 1 give each code the other's tap, about 21 mV either way, while each keeps its own K2 / K1. At k = 7 the two codes read about 196 mV and 179 mV, errors of 12% and 10%, and the step between them falls by 17 mV. Lower codes give larger errors.

Guard ring removed. The check looks for a closed ring of substrate tap around the PNP marker and exits with "no closed ring" when it finds none.

Pair not common-centroid. A well group or element moved by one finger pitch (over 5 um) moves its centroid by more than 1000 steps of the 5 nm grid, against one step allowed.

Loop and start-up review
------------------------

The "Loop and start-up review" of the design review found the CG loop of the first netlist too slow and its start-up unsafe, and the plan's section "CG loop" was rewritten. The findings that the CG loop work covers are listed here, with what covers each now.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Fix
     - Covered by
     - Where it stands
   * - LR-1 The Miller capacitor drags PG down during a supply ramp
     - A 1 us ramp with the start-up removed: 24 pF from PG to the first-stage output held PG low, and IREF peaked at 9 to 29 times nominal
     - A folded-cascode amplifier with its output at PG, whose only compensation is 2 pF of MIM from PG to VDD; the netlist rule "PG compensation to VDD" fails any capacitor from PG to another node
     - pdbgr/netcheck.py with its planted cases in tests/test_netlist.py; startup.iref_peak_ratio of the startup bench
     - Built on both kits. The ramp peaks of the committed start-up are at most 6.8 times IREF in every run that finished (netlist guide, Start-up). The startup_peak row comes with the start-up work (``project:cell:startup``)
   * - LR-2 Weak-inversion matching put 13,000 um2 of gate on PG
     - The loop's speed with 4 x 117 + 58 + 6 fingers of 5 x 5 um on PG
     - PG capacitance sized for the margin, gates and MIM together; the DVG load in the PG mirror's unit; small bias copies
     - The loop bench at the three corners, the mismatch budget
     - The PG mirror stays at 5 x 5 um fingers (116 on SKY130, 128 on SG13G2), whose gates form most of PG's capacitance, with 2 pF of MIM. The loop bench meets 55 degrees at every corner (least 61.5 degrees, SKY130 ss_cold_1v8)
   * - LR-3 Unequal tap poles leave a slow doublet in the CG loop
     - A shelf in the loop gain of the first netlist and a 1% tail of 250 to 330 us after a small step
     - With PG dominant the slower VOUT1 pole gives phase lead; the taps are not matched (LR-11)
     - loop.settle_us of the loop bench, its step check (tests/test_loop.py::test_probe_predicts_the_transient)
     - A 10 nA step into branch A settles to 1% in 57.8 to 89.2 us on SKY130 and 51.0 to 76.9 us on SG13G2 at the three corners
   * - LR-10 The mismatch budget left out the branch-to-branch mirror
     - Amplifier at 0.7 mV, branch pair at 0.69% and tail at 0.57% give 1.76% at the 100 mV code
     - The amplifier held to 0.45 mV with its folding sinks and top mirror in the budget; the PG mirror term counts both branches and the tail
     - tests/test_sizing.py (the amplifier offset recomputed in the test from the device figures, one pair unit fewer misses the target), tests/test_amp_offset.py (20 samples of the netlist at tt and ss_cold_1v8)
     - SKY130 estimates 1.50% with the amplifier at 0.448 mV; SG13G2 2.15% with 0.433 mV (``project:miss:mismatch_budget_ihp``). The netlist Monte Carlo of the amplifier is in the netlist guide
   * - LR-11 With PG dominant, the taps limit the loop and their mismatch helps it
     - A replica capacitor on tb cost 15 to 20 degrees at ss, -40 C; the DVG load of two short fingers moved VREFD to 98.87 mV at ff, 125 C, 3.6 V; 64 to 65 dB at ff, 125 C
     - Taps not matched and kept small, the DVG load a ratioed copy in the PG mirror's unit, the amplifier's DC gain raised
     - The loop bench with both tap capacitances per code, tests/test_loop.py::test_dc_gain_at_ff_125c_3v6
     - VOUT1 1.5 to 1.9 pF and tb 0.3 to 0.9 pF at codes 0 and 7; CG DC gain at ff, 125 C, 3.6 V 71.5 dB (SKY130) and 74.0 dB (SG13G2)
   * - LR-13 The loop is slow at ff, 125 C, and the cascode gates kick VOUT1
     - Crossover 2.0 kHz at ff, 125 C, a start not settled after 400 us, and IREF at 4.2 times at ss, -40 C, 3.6 V from the cascode gates at VOUT1
     - The CG cascodes on a follower of the tail's drain, with a MIM capacitor on its output; the step settling held at ff, 125 C
     - The netlist rule "CG branch cascode gates" (planted cases in tests/test_netlist.py); the loop bench's settle_us at ff_hot_1v8
     - Built on both kits; ff_hot_1v8 settles in 89.2 us (SKY130) and 51.0 us (SG13G2) with crossovers of 2.64 and 3.92 kHz. The start-up figures wait for the start-up work

Second review
-------------

A second review read the plan and the specification without simulating. It has one case so far.

Case 1 is that loop margin and start-up time have no stated code, so one easy code could pass for all eight. The code changes the load on VOUT2, because the gates of the on fingers of M2 hang there. With K1 about 72, K2 grows from about 110 at 100 mV to about 170 at 200 mV. The 60 extra fingers of 5/5 um add 1500 um2 of gate beside the specified 1 pF, so a phase margin just above 45 degrees at 100 mV can fall below it at 200 mV. Settling to 1% is 1 mV at the 100 mV code but 0.25 mV at the 25 mV code. The Benches table of the plan names no code for loop or startup, so the case holds for the plan.

The 1500 um2 figure is correct (60 x 25 um2). At 8 to 9 fF/um2 it would put over 10 pF on VOUT2, but that value belongs to the 4.1 nm oxide of the 1.8 V devices. The kit models give 11.75 nm for pfet_g5v0d10v5 (about 2.9 fF/um2) and 6.9 nm for sg13_hv_pmos (about 5.0 fF/um2). In strong inversion the extra gate would load VOUT2 with about 4.4 pF on SKY130 and 7.5 pF on SG13G2. The pair runs in weak inversion, where the gate sees the oxide in series with the depletion layer, roughly (n - 1) / n of the oxide value. That leaves on the order of 1 to 2 pF plus overlap, comparable with the specified 1 pF. This supports the case, but it gives no phase margin, which only the loop bench over all codes can give.

Its fix is now a rule of the benches.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Where it stands
   * - 1 Loop margin and start-up time at one code
     - The loop and startup benches run all eight codes and print the smallest phase margin and the longest settling time
     - The loop bench runs all eight codes and prints the least margin (tests/test_loop.py::test_least_over_the_codes_in_both_orders). The startup bench is planned (``project:bench:startup``)
