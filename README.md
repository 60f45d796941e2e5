# loupgen

loupgen draws matched layout primitives for the IHP SG13G2 PDK (current mirrors, differential pairs, the guard rings around them and common-centroid MIM capacitor arrays with dummies, interleaved rppd resistors), blocks of unmatched MOS devices, MOS switches and transmission gates, and writes each cell's netlist from the same parameters. Several primitives can be composed into one cell, placed in a row and wired on a Metal4 channel below them, or stacked one above another and wired on Metal3 spines beside them, so that nets shared only by the stacked parts stay local. Every primitive has a reference cell that is signed off on its own in DRC and LVS, and the matched cells also in simulation of the extracted layout. The library is proved on the 1.5-bit front stage (MDAC) of a 10-bit, 20 MS/s pipeline converter at 1.2 V, of which the op amp and the comparator (each a schematic and a layout) exist so far.

## Commands

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into build/, then signs off the library and the stage with `signoff run`, compares the comparator threshold with its hand calculation and runs the op amp's loop bench at the two crossings that keep a row (signoff/mdac-ota-crossings.toml) |
| `make test` | runs the tests |

Both make a Python venv in build/venv first and install the package with its test dependencies (klayout and pytest from PyPI). The PDK, ngspice, KLayout, Magic, netgen and xschem are taken from the machine. So is `signoff`, the sign-off tool, which must be on the PATH because the project needs it but does not install it. `make views` only draws the cells (the reference cells into build/gds, the stage's cells into build/layout) and writes the schematic netlists, `make check` runs the matching check on the matched cells and on mdac_comp, `make signoff-library` and `make signoff-stage` run the two halves of `make signoff` (CI times them apart), and `make benchmark` times the build against the kit's own PCells.

The last line that `signoff` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending and is still unmet.

## Layout

| Folder | Contents |
|---|---|
| loupgen/ | the library: rules, MOS rows, guard ring, capacitor array, primitives, composition, netlists, the matching check, command line, benches of the reference cells |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for our own test inputs |
| doc/ | the library datasheet, the op amp note, the stage sizing (generated), the comparator design study, the table of design review findings, and in attempts/ the records of attempts at a row that stays out of reach |
| scripts/ | the build benchmark |
| mdac/ | the stage: sizing/ (the device table, the equations, the ngspice runs and the generated note), the comparator's device table (comparator.py), layouts composed from loupgen (layout.py), the threshold hand check, xschem/ (schematics and their generators), benches/, and study/ with schematic-level studies run by hand and not by CI |

Nothing in build/ is committed, and neither are GDS files, waveforms or extraction output.
