# Wakerail

Wakerail is a SKY130 standard-cell library for zigzag power gating (ZPG), after "Cell-Based Semicustom Design of Zigzag Power Gating Circuits" (Shin and Kim). The cells are drawn on the library's zpg12 template, whose rows are 4.08 um tall on a site 0.46 um wide. Every row cell carries the rails VPWR and VGND along its top and bottom edge and the always-on tracks KAPWR and KAGND just inside them. A header-connected row has VDDV on VPWR and VSS on VGND, and a footer-connected row has VDD on VPWR and VSSV on VGND. KAPWR and KAGND stay on VDD and VSS in both row types. You place a gate in a header-connected row when its output is low in sleep and in a footer-connected row when it is high in sleep.

## Requirements

You need the `signoff` command on your PATH, together with Magic, netgen, KLayout, ngspice, xschem, Python 3 with pytest, and the sky130A kit under `$PDK_ROOT`. The netlists are exported with the kit's xschemrc.

## Building and testing

Run every command from the project's root.

| command | what it does |
|---|---|
| `make` | exports each cell's netlist from its xschem schematic into `cells/NAME/`, draws the layouts with Magic into `build/gds/`, writes the LEF into `build/lef/` and copies it to `lef/` |
| `make test` | runs the unit tests, rebuilds every cell and runs the whole sign-off, `signoff run signoff/zpg.toml` |
| `make cell CELL=zpg_inv_1` | draws one cell and runs signoff's drawn and rebuilt checks, while you work on it |

## Sign-off

The `signoff` command judges the library against `signoff/zpg.toml`, which includes the locked limits in `signoff/zpg.limits.toml`. It writes its report to `build/signoff/zpg/report.json`, and its last line decides the result.

| last line | meaning |
|---|---|
| SIGNOFF PASS | Every check passed or had nothing to judge. Only this result is signed off. |
| SIGNOFF OPEN | Every item that failed stands on the pending list `signoff/pending` with its reason. The library is not signed off. |
| SIGNOFF PARTIAL | `--only` left checks out, as `make cell` does. |
| SIGNOFF FAIL | An item failed that is not on the pending list. |

A whole run cannot end SIGNOFF PASS yet, because the Liberty files and most cells of the design are still to be built.

## Cells

| cell | function | width (sites) | width (um) | pins |
|---|---|---|---|---|
| zpg_inv_1 | Y = !A | 3 | 1.38 | A, Y, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_tap_1 | ties the n-well to KAPWR and the substrate to KAGND | 1 | 0.46 | VPWR, VGND, KAPWR, KAGND |
| zpg_fill_1 | filler without devices | 1 | 0.46 | VPWR, VGND, KAPWR, KAGND, VPB, VNB |

The signal pins of zpg_inv_1 are on li1, and met2 is left free over every cell for the block's power straps. Logic cells have no well ties, so you must place a zpg_tap_1 at most 15 um from any cell along each well.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one folder for each cell with its schematic, exported netlist, layout script and Verilog model |
| layout/ | template constants, layout primitives and the Magic driver |
| lef/ | LEF of each cell and of the zpg12 site |
| lib/ | Liberty files, once the characteriser writes them |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, own test cases, fixtures and fault patches |
| doc/ | datasheets and the design review table |
| build/ | everything that `make` generates, which is not committed |
