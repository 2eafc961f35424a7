# Sizing pdbgr

The sizing code turns each kit's measured device parameters into the design table of pdbgr, following Sect. 2 of Programmable Differential Bandgap Reference Circuit for Ultra-Low-Power CMOS LSIs. R1, R2 and the bipolar ratio M = 8 are fixed per kit. For each of the eight codes the code picks the R3 tap from Eq. 12 and the ratio K2 / K1 from Eq. 11, so that VREFD has no slope at 27 C, and rounds both to whole units. K1 is the whole of M1 at every code, and only K2 changes with the code. The netlist, the decoder and the layout all read the same table.

You rebuild both tables with

```
make design
```

which runs, per kit,

```
python -m pdbgr.characterise KIT build/design/devices_KIT.json
python -m pdbgr.sizing KIT build/design/devices_KIT.json build/design/sizing_KIT.json
```

The committed copies in design/ must equal a fresh build, and both sign-off configurations hold them to it with [[rebuilt]] entries. After a change to the characterisation, the targets (pdbgr/targets.py) or the solver, copy build/design/*.json to design/ and commit them with the change.

## Device parameters

pdbgr/characterise.py measures single devices with ngspice at the tt models, never with figures of the paper's 0.18 um process.

| Parameter | Run |
|---|---|
| VBGR, γ and the curvature left over | VBE of one Q1 unit from -40 to 125 C in 1 C steps, fed with the Q1 current that the core gives (PTAT over the unit resistor), straight-line fit |
| ΔVBE at 27 C | Q1 against eight Q2 units at the same current |
| η and I0 | 5/5 um pMOS finger, diode-connected with its bulk at its source, at the pair's current per finger and half of it |
| Sheet resistance, end resistance, TC | unit resistor 10 and 40 um long, 100 nA, -40 to 125 C |
| Mismatch | 200 samples of each unit device with seed 1: VGS of the unit nMOS and pMOS at 50 nA, a 40 um resistor, VBE of a bipolar unit |
| CG amplifier pairs | 200 samples of the folding-sink pair (drains at 0.2 V) and of the top-mirror pair (drains 0.25 V below VDD), each at its own current from a one-column diode, 3.3 V supply |

The figures below come from `make design` on this machine (tt, 27 C).

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Bipolar unit | one pnp_05v5 W3p40L3p40 | one npn13G2, diode-connected |
| VBGR | 1.233 V | 1.049 V |
| γ at the Q1 current | 2.13 mV/K at 38 nA | 1.58 mV/K at 33 nA |
| Curvature left over | 3.1 mV | 1.2 mV |
| ΔVBE at 27 C (kT/q ln 8 = 53.78 mV) | 54.79 mV | 55.05 mV |
| η of the unit pMOS | 1.87 | 1.54 |
| Unit resistor | res_xhigh_po 0.69 um, 2177 Ω/sq | rhigh 0.5 um, 1619 Ω/sq |
| σ of VGS at 50 nA, pMOS and nMOS | 2.66 mV, 1.66 mV | 0.93 mV, 1.46 mV |
| σ of a 40 um resistor | 0.90% | 1.23% |
| σ of VBE of a bipolar unit | 0.07 mV | 2.84 mV |
| Spread of the folding-sink pair, the top-mirror pair | 0.25%, 0.71% | 0.23%, 1.00% |

Note that ngspice ignores the temperature coefficient of the SKY130 resistor body, because the kit writes the body as a voltage-dependent expression, so the measured TC is near zero. Only resistor ratios enter VREFD, so this does not move the table.

SG13G2's mismatch model gives every npn13G2 a 10% area spread whatever its size, so only devices in parallel reduce the VBE spread. A unit of eight devices was rejected because a review run with the kit's HBT models showed about 85 pA of collector leakage per device at 125 C (design review, finding DR-8).

## The fixed part

R1 is set for VBE1 / R1 near the IREF that remains after the Q1 current, and R2 for nUT ln 8 / R2 at that Q1 current (Eq. 5 and 7). The unit resistor is chosen so that R1 is a whole number of units and each code step of R3 is an even number of units, 2j, with j the tap spacing. R1B / R1 is 0.43.

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| Unit resistor | 64.57 kΩ, 20.47 um | 68.06 kΩ, 20.92 um |
| R1 = R1A + R1B | 9.557 MΩ, 84 + 64 units | 8.576 MΩ, 72 + 54 units |
| R2 | 1.421 MΩ, 22 units | 1.702 MΩ, 25 units |
| IREF at 27 C | 100.6 nA | 99.3 nA |
| R3 string, tap spacing | 48 units, 3 units | 48 units, 3 units |
| M1 elements (s1), both on at every code | 32 and 33 fingers | 32 and 32 fingers |
| M2 elements (s2) | 1, 2, 4, 8, 16, 32, 64, 64 fingers | the same |

## Codes

The tail current enters the R3 string at the tap that s3 selects. Half of IREF flows to each end, so the effective R3 of a code is the resistance from its tap to the M1 source minus the resistance from its tap to the M2 source, 2j(code + 1) units. The rounding error is the Eq. 10 value with whole K1, K2 and R3, against the code's target.

Every M1 element is on at every code, so that a code change never joins an M1 element to VOUT1. An element joined by a change would bring its gates from its own source, about 1 V above VOUT1, and their charge would land on the CG amplifier's input, a step from which the CG loop does not recover at -40 C (netlist guide, Code changes). K1 is therefore fixed per kit, as the count nearest 64 that keeps the pair within 256 units and the worst rounding error under 0.4% (pdbgr/targets.py; `pytest -s tests/test_sizing.py -k nearest` prints the scan and holds the targets to it). On SKY130, 64 units leave 0.69% at code 0, so M1 has 65 units there (0.38%). The characterisation measures η at the pair's current per M1 finger, IREF / 2 / K1.

| Code | VREFD | SKY130 K1 / K2 | SKY130 R3 | Rounding | SG13G2 K1 / K2 | SG13G2 R3 | Rounding |
|---|---|---|---|---|---|---|---|
| 0 | 25 mV | 65 / 73 | 0.387 MΩ | +0.36% | 64 / 72 | 0.408 MΩ | -0.13% |
| 1 | 50 mV | 65 / 82 | 0.775 MΩ | +0.38% | 64 / 81 | 0.817 MΩ | -0.13% |
| 2 | 75 mV | 65 / 92 | 1.162 MΩ | +0.31% | 64 / 91 | 1.225 MΩ | -0.20% |
| 3 | 100 mV | 65 / 103 | 1.550 MΩ | +0.17% | 64 / 103 | 1.633 MΩ | +0.06% |
| 4 | 125 mV | 65 / 115 | 1.937 MΩ | -0.01% | 64 / 115 | 2.042 MΩ | -0.22% |
| 5 | 150 mV | 65 / 129 | 2.325 MΩ | +0.01% | 64 / 130 | 2.450 MΩ | -0.08% |
| 6 | 175 mV | 65 / 144 | 2.712 MΩ | -0.11% | 64 / 146 | 2.859 MΩ | -0.12% |
| 7 | 200 mV | 65 / 162 | 3.099 MΩ | -0.01% | 64 / 165 | 3.267 MΩ | -0.03% |

Each row of the table also holds the switch map (s1[1:0], s2[7:0] and s3[7:0], most significant bit first, as in Verilog) and the elements that are on.

## Mismatch budget

At the 100 mV code the sizing code takes the sensitivity of VREFD to each source by finite differences of the core's equations, and the deviation of each source from the measured unit mismatch.

The CG amplifier is held to an input-referred random offset of 0.45 mV. Its folding sinks and its top mirror have fixed sizes (pdbgr/targets.py), and the characterisation measures each of them as a pair over 200 mismatch samples at its own current: the relative spread e of the two drain currents. A spread e between two devices that carry I each puts e I into the output node, which the input pair cancels with an offset e I / gm, where gm is the input device's current over η UT. The input pair then gets the fewest units that keep the three together under 0.45 mV.

| CG amplifier | SKY130 | SG13G2 |
|---|---|---|
| Folding-sink pair, spread and current | 0.25%, 52.4 nA | 0.23%, 45.0 nA |
| Top-mirror pair, spread and current | 0.71%, 12.4 nA | 1.00%, 5.0 nA |
| Offset of the sinks, the top mirror | 0.160 mV, 0.107 mV | 0.105 mV, 0.050 mV |
| Input pair (units per device), its offset | 86, 0.405 mV | 10, 0.417 mV |
| Amplifier offset | 0.448 mV | 0.433 mV |

The amplifier enters the budget at that figure. The code then adds units to the PG mirror (the two CG branches and the DVG tail, LR-10 of the loop review) and to the DVG mirror, one at a time where a unit removes the most variance for its area, until the estimate reaches 1.5% or both reach the cap of 128 units.

| | SKY130 | SG13G2 |
|---|---|---|
| Estimate | 1.50% | 2.15% (not met) |
| PG mirror, DVG mirror (units per device) | 116, 86 | 128, 128 |
| Largest fixed sources | R1A and R1B strings, the CG amplifier, M1 and M2 | Q1 and Q2 VBE (1.58 mV), the CG input pair, R1A and R1B strings |
| 40-sample Monte Carlo of the core deck, seeds 1 to 40 | 1.33% (36 samples) | 2.03% (36 samples) |
| Samples in the low-current state | 4 (seeds 2, 3, 13, 33) | 4 (seeds 1, 8, 22, 38) |

The SG13G2 budget cannot reach 1.5% with one npn13G2 per unit and is a listed miss. A larger input pair would not rescue it: at 105 units the estimate is still 2.06%, and every unit adds gate to the taps, which limit the CG loop. The spreads come from `pytest tests/test_core_deck.py`, which leaves the low-current samples out of them. Those samples are a listed miss on both kits until the start-up circuit serves. The core deck holds the input pair only, so its spread leaves out the folding sinks and the top mirror.

tests/test_amp_offset.py checks the amplifier's figure on the netlist: 20 mismatch samples (seeds 1 to 20) of pdbgr_core at the 100 mV code, at tt and at ss_cold_1v8, each solved as an operating point. With the loop closed, tb - VOUT1 equals the amplifier's offset, and its spread must lie within a third of the budget's figure (pdbgr/ampoffset.py, also run as `python -m pdbgr.ampoffset design/sizing_KIT.json cells/KIT/pdbgr_core.spice FOLDER --corner CORNER`). The figures are in the netlist guide.

## Checking the table on ngspice

You check a table against ngspice with

```
make check-core-sky130
make check-core-ihp
```

The core deck (pdbgr/coredeck.py) holds the kit's bipolar units, every unit resistor of R1A, R1B, R2 and R3, the PG mirror, the CG amplifier's input pair, the switched M1 and M2 elements with each bulk on its own source, and the DVG nMOS mirror, all at the sizes of the table. Parallel fingers are one instance with nf (SKY130) or ng (SG13G2) fingers. Both kits bin by the finger width and scale their mismatch with the whole gate area, so this is the same as separate fingers, and it keeps the operating point from stalling. The CG amplifier's tail, loads and output stage are ideal: each load sinks half the tail, and a 1 GOhm resistor to 0.25 V sets the drains' common level.

The DVG loop is held open. The deck forces VREFD at seven values around Eq. 12 and holds the mirror's output at the diode's voltage, and VREFD is where the pair's current imbalance crosses zero. A closed ideal loop of high gain sent ngspice's Newton iteration into states far from the running one, where the SKY130 resistor turns negative and the SG13G2 pMOS carries gate current. Each code is run at 27 C and at seven temperatures from -40 to 125 C (-40, -12.5, 15, 42.5, 70, 97.5 and 125 C), each temperature as its own deck. A .dc temperature sweep of the same deck stalled for many minutes at some codes on both kits, so the sweep is made of separate runs, each starting from the node voltages that the weak-inversion law gives at its temperature.

A code passes when VREFD at 27 C lies within 2% of Eq. 12, the sweep stays within 1% of the 27 C value, and the step from the code below rises. The 2% bound is the sum of what Eq. 12 leaves out: the rounding (at most 0.38%), the curvature of VBE and the change of η away from 27 C (a few tenths of a percent), and the finite gain of the CG stage (under 0.05%). It assumes that the tail carries IREF.

| Result (make check-core-KIT) | SKY130 | SG13G2 |
|---|---|---|
| VREFD at 27 C against Eq. 12 | -1.75 to -2.68% | -0.08 to +0.20% |
| Tail current against IREF | -3.7 to -4.2% | -0.05% |
| Largest change over -40 to 125 C | 1.54 to 1.60% | 2.6 to 4.9% (over 6% at code 0) |
| Steps | all rising, 24.0 to 24.5 mV | all rising, 24.7 to 25.2 mV |

On SKY130 the tail source's drain sits about 0.5 V above the CG branch nodes, and the thick pMOS loses about 4% of its current there, which Eq. 12 does not see. On SG13G2 VREFD rises steeply above 100 C. Both are listed misses in signoff/pending. `make check-core-KIT` fails on anything else, and on a model error or drift whose miss is not listed.

The tests (tests/test_core_deck.py) repeat the check and add three second simulations: the amplifier-offset sensitivity of the budget against the core deck with ±1 mV at the pair's gate, η against a two-point slope of the unit pMOS, and the mismatch estimate against 40 Monte Carlo samples with seeds 1 to 40. A sample whose IREF falls under 80% of nominal at any point of its balance sweep sits in the core's low-current state there (design review, DR-4), and a crossing between such a point and a running one is no VREFD. It is counted apart and left out of the spread.
