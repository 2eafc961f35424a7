# BJT array (SKY130)

The BJT array holds the bipolar pair of the current generator. Nine pnp_05v5 W3p40L3p40 units are placed on a 7 um grid in a 3 x 3 array, with Q1 in the centre and the eight Q2 units around it, so that the Q2 group has its centroid on Q1. Each unit is a 3.40 x 3.40 um p+ emitter in its own n-well base, ringed by a contacted n-tap and marked with PNPID. Bases and collectors are tied to VSS through li1 straps and a substrate guard ring that closes the array.

| Port | Metal | Net |
|---|---|---|
| E1 | met2, centre pad | emitter of Q1 |
| E2 | met2 ring through the eight outer units | joined emitters of Q2 |
| VSS | met1 of the guard ring | bases, collectors, substrate |

The layout is drawn by `pdbgr.layout.bjt_array` and written by `make build` to build/sky130/gds/bjt_array.gds. Its LVS schematic is cells/sky130/bjt_array.spice.

## Figures

The bench benches/bjt_array.sp feeds 100 nA into Q1 and 100 nA into the eight joined Q2 units (12.5 nA a unit) and prints ΔVBE and its ratio to kT/q ln 8. The values below were made by `signoff run signoff/pdbgr_sky130.toml` on the extracted cell (report build/signoff/pdbgr_sky130/spec/values.csv).

| Corner | bjt.dvbe_ratio | Limit |
|---|---|---|
| tt, 27 C | 1.0153 | 0.97 to 1.05 |
| ss_cold_1v8, -40 C | 1.0185 | 0.97 to 1.05 |
| ff_hot_1v8, 125 C | 1.0138 | 0.97 to 1.05 |

At 27 C on the schematic, the bench gives ΔVBE = 54.61 mV against the hand value ln 8 x 25.85 mV = 53.75 mV (tests/test_bjt_bench.py, `make test`). The ratio sits about 1.5% above one because the base current of this low-beta device takes a larger share of the emitter current in Q1, whose current density is eight times that of a Q2 unit.

## Guard-ring check

`make check-layout-sky130` runs `python -m pdbgr.checks.guard_ring` on the built cell. It passes when a closed, rectangular ring of p+ substrate tap encloses every PNPID marker and no stretch of the ring's centre line without a licon is as long as the gap that one missing contact leaves in a row at minimum pitch (0.51 um). The built ring has 256 contacts and a largest gap of 0.42 um, at a corner.
