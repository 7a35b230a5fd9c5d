# jarlay

jarlay draws analog layout primitives, and the blocks made of them, for the SKY130 and IHP SG13G2 process kits. Every shape comes from one table of layers and rules per kit (`jarlay/kits/KIT.toml`), so a primitive is written once. Each cell is emitted as GDS, a SPICE subcircuit written from its parameters, and a LEF abstract.

The first blocks are the residue amplifier of a 1.5-bit pipeline ADC stage, a capless LDO, the stage's comparator pair and the whole stage tile. This checkout holds release 1 on both kits: the kit tables, the MOS row, guard rings, via stacks, the common-centroid differential pair, the interdigitated current mirror, the MiM unit-capacitor array and the poly resistor string. Each kit signs them off in two configurations, `signoff/devices_KIT.toml` (MOS row, pair and mirror) and `signoff/passives_KIT.toml` (capacitor arrays, resistor strings and the via stacks on the strings' heads). Release 2 has begun with the amplifier's sizing foundations: the bounds of its MDAC in sympy, gm/ID tables of each kit's core devices swept in ngspice, and a gain study of the two gain stages. No module under `jarlay/primitives/` names a kit: what differs between the kits (SG13G2 has no local interconnect, no nmos implant layer and wider spacing for large cut arrays, for example) is data in the kit table.

The SKY130 amplifier is sized by code and laid out. `make sizing KIT=sky130` writes its committed sizing record `designs/ota_sky130.toml` and the bench stimulus `designs/ota_sky130.param`. `make views KIT=sky130` assembles it from release-1 cells as `build/sky130/{gds,spice,lef}/ota.*`, placed and wired on the kit's routing tracks, and extracts the layout with Magic into `build/sky130/extracted/ota.spice`. The configuration `signoff/ota_sky130.toml` signs off its DRC, LVS and LEF and holds that extracted netlist to every binding row of the specification at the 17 locked corners. The SG13G2 amplifier is not sized yet.

## Use

`pip install .` installs the package with its kit tables. A cell is drawn by calling its primitive with a kit and a legal cell name (letters, digits and underscores, starting with a letter), and its three views are written into `gds/`, `spice/` and `lef/` under a folder:

```python
from jarlay import kit, views
from jarlay.primitives.diff_pair import diff_pair

sky130 = kit.load("sky130")
cell, subckt = diff_pair(sky130, "pair_n", type="n", width=2000, length=500, fingers=8, rows=2, dummies=1)
views.write_views(cell, subckt, "out")
```

Sizes are whole nanometres (here 2 µm fingers of 0.5 µm length, 8 fingers a side on two rows). Bad parameters raise `ValueError` with the parameter and the rule named.

## Commands

| Command | Does |
|---|---|
| `make` | makes the virtual environment `.venv` and writes every view of every kit into `build/KIT/{gds,spice,lef}/` |
| `make test` | the test command: the gm/ID tables and the views, pytest, the structure check, `signoff run` on every configuration, then prints `signoff/pending` |
| `make views KIT=sg13g2` | the views of one kit (`sky130` or `sg13g2`), and on a kit with a sizing record the amplifier's layout, netlist and LEF `build/KIT/{gds,spice,lef}/ota.*` and its extracted netlist `build/KIT/extracted/ota.spice` |
| `make structure KIT=sg13g2` | the structure check (rings and dummies) on the built GDS of one kit |
| `make lefs KIT=sg13g2` | copies the built LEFs to `views/KIT/`, where they are committed |
| `make benchmark` | times drawing and writing the three views of every sweep cell |
| `make gmid` | sweeps each kit's core nmos and pmos in ngspice into the gm/ID tables `build/gmid/KIT/*.npz` (about 30 s on 8 cores) |
| `make gmid-plots` | draws the gm/ID plots and writes the gm/ID datasheet `doc/datasheets/gmid.md` from the tables |
| `make gain-study` | writes the gain study `doc/sizing/gain_study.md` from the tables, with one ngspice operating point a corner |
| `make sizing KIT=sky130` | sizes the amplifier from the tables and writes its record `designs/ota_KIT.toml` and bench stimulus `designs/ota_KIT.param`, both committed |
| `make datasheet-corners KIT=sky130` | runs every amplifier bench and the schematic-only deck at the 17 locked corners through `signoff sim` on the schematic, and every bench on the extracted netlist once the configuration names a layout, and writes `doc/datasheets/ota_KIT.md` with its plots and layout picture |
| `make layout-picture KIT=sky130` | draws the amplifier's layout `build/KIT/gds/ota.gds` as `doc/datasheets/ota_KIT_layout.png` |
| `make draw KIT=sg13g2 SEED=23 COUNT=80` | draws random mos, pair and mirror points (ring widths and ring sizes included) into `build/draw/sSEED/` and runs the sign-off's DRC, LVS and LEF checks on them, outside CI |
| `make case KIT=sg13g2 CASE=tests/cases/cap_rings_sg13g2.json` | draws the points of a case file (a JSON list of name, primitive and parameters, all of one family) into `build/case/NAME/` and runs the same checks on them, outside CI |

`.ci/run` runs `make test` on a clean clone with an empty HOME and installs what it uses.

## Tools the project needs

Python 3.11 with `venv`, GNU make, and the following tools on PATH, which come with the machine and are not installed by the project: `signoff` (the project's sign-off), ngspice, Magic, Netgen and KLayout, with the kits under `$PDK_ROOT` (`sky130A`, and `ihp-sg13g2` for the second kit). The Python packages (gdstk, numpy, scipy, sympy, spicelib, matplotlib, Pillow and pytest) are installed into `.venv` from `pyproject.toml`.

`signoff run signoff/NAME.toml` judges a configuration: DRC, LVS after Magic extraction, parasitic extraction, the LEF, the committed views, the benches over the locked corners and mismatch, and the planted faults. Its last line is the verdict. The amplifier's benches run on the project's own Magic extraction, which the configuration names as `extracted`, because the sign-off's reduced rc netlist of the block is too slow to simulate (see the reference manual, section Extraction), and the sign-off simulates no extracted netlist of a layout that fails LVS, so one planted fault's range entry stays on `signoff/pending` with an own test in its place.

How DRC and LVS are run differs between the kits:

| Kit | DRC | LVS |
|---|---|---|
| sky130 | the kit's KLayout deck and Magic's full rules | Magic extracts the flattened layout and Netgen matches it |
| sg13g2 | the kit's KLayout decks only (the main deck and `sg13g2_maximal.drc`, which holds the large-array rules Cnt.b1 and V1.b1 to V4.b1) | Magic extracts the flattened layout and Netgen matches it; the sign-off uses the kit's KLayout LVS deck only where Magic's match fails for a device other than a MOS, and the project does not run that deck itself |

On SG13G2 the sign-off's LVS does not compare a MOS's finger count, so the library's own tests hold `ng` to the drawn fingers. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open-items list `signoff/pending`, which CI prints.

The sign-off's LVS compares a MiM's area and not its W and L, and it does not compare resistor bodies. The library's own tests hold every emitted MiM and resistor to its drawn plate or strip, and a `tool:` row on `signoff/pending` says so.

## Kits

| Kit | Supply | nmos | pmos | MiM | Poly resistor | Ports of a cell on |
|---|---|---|---|---|---|---|
| sky130 | 1.8 V | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8 | sky130_fd_pr__cap_mim_m3_1 | sky130_fd_pr__res_high_po | metal1 to metal5, labelled on x/5 with pins on x/16 |
| sg13g2 | 1.2 V | sg13_lv_nmos | sg13_lv_pmos | cap_cmim | rppd | Metal1 to Metal5, labelled on x/25 with pins on x/2 |

## Layout

| Path | Contents |
|---|---|
| `jarlay/kits/` | kit tables: layers, rules keyed by the kit's rule names, devices |
| `jarlay/kit.py` | loads and checks a kit table |
| `jarlay/layout.py`, `circuit.py`, `lef.py` | cells on an integer nanometre grid and the GDS, SPICE and LEF writers |
| `jarlay/primitives/` | one module a primitive, and in `__init__.py` the map of primitive names and `build`, which draws a sweep point |
| `jarlay/library.py` | the sweep of each kit (cell name to primitive and parameters), and the row types and capacitor patterns that the primitives and the structure check both read, as data |
| `jarlay/structure.py` | the structure check, which imports nothing from `jarlay/primitives/` |
| `jarlay/sizing/` | the MDAC's bounds, the gm/ID sweeps and their lookup, their plots, the gain study and the amplifier's sizing |
| `jarlay/route.py` | placed instances of a block and the wires, vias and drops on the kit's tracks |
| `jarlay/blocks/` | the amplifier's netlist and layout written from its sizing record, its Magic extraction (`extract.tcl`), the `signoff sim` runs that the tests read, its datasheet and the layout picture |
| `designs/` | sizing records and bench stimulus of each block and kit, generated and committed |
| `benches/` | ngspice decks of the sign-off's benches |
| `benches/ota/` | the amplifier's sign-off benches (`ac`, `loop`, `cmfb`, `step`, `range`, `startup`), which read only its ports |
| `benches/schematic/` | decks that read inner nets of a block, run on the schematic only |
| `signoff/` | sign-off configurations, the locked limits and the open-items list `pending` |
| `views/KIT/` | committed LEF abstracts |
| `doc/` | reference manual, the design review table, datasheets (`datasheets/`) and sizing studies (`sizing/`) |
| `tests/` | pytest; `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for planted patches |
