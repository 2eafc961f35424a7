# anacell-diffref

A Python library of analog layout primitives, built on klayout.db and proven on one block: pdbgr, a programmable differential bandgap reference after Programmable Differential Bandgap Reference Circuit for Ultra-Low-Power CMOS LSIs. A Banba current generator and a differential voltage generator give a floating reference VREFD = VOUT2 - VOUT1 with eight codes from 25 to 200 mV. The same schematic and floorplan are built on SKY130 and on IHP SG13G2.

On a fresh machine you need two commands:

```
make        # creates .venv, builds every view into build/, runs signoff on both kits
make test   # creates .venv, runs pytest
```

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice, magic, netgen, klayout, yosys, iverilog, verilator and openroad, with the kits in $PDK_ROOT. `make` stops and names any tool that is missing. Python packages come from PyPI into .venv at the versions pinned in requirements.txt.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which lists every row, cell, bench and fault that is not met or not built yet.

## Design tables

`make design` characterises each kit's unit devices with ngspice and sizes pdbgr from them into build/design/. The committed copies in design/ are what the netlist, the decoder and the layout read, and sign-off holds them equal to a fresh build. `make check-core-sky130` and `make check-core-ihp` run every code of a table on ngspice. doc/sizing.md describes both, and doc/bjt_array.md the first cell.

## Netlist

`make netlist` writes the transistor-level netlist of pdbgr_core for each kit from its committed design table, with the trim, drift, loop, code-change and start-up bench decks, and checks its rules (pin list, bulks of the pair, switch pairs and their map, switch lengths on VOUT1, PG compensated to VDD only, the CG cascodes' own gate bias, no ideal element). `make headroom` writes the headroom, supply-current and VOUT1-leakage report of each netlist into build/design/. The committed copies are cells/sky130/pdbgr_core.spice, cells/ihp/pdbgr_core.spice, benches/ and design/headroom_*.md, and sign-off holds them equal to a fresh build. `signoff sim signoff/pdbgr_sky130.toml trim --schematic` runs a bench on the schematic, and the codechange bench changes the code while the block runs. The loop bench (`signoff sim signoff/pdbgr_sky130.toml loop --schematic`) breaks the CG and DVG loops with Tian probes at every code and steps a current into branch A; sign-off runs it through `python -m pdbgr.loop`. `python -m pdbgr.ampoffset` runs the Monte Carlo of the CG amplifier's offset, and `python -m pdbgr.startup` the start-up study. doc/netlist.md describes the circuit and its figures.

