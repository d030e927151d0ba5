# Wakerail

Wakerail is a SKY130 standard-cell library for zigzag power gating (ZPG), after "Cell-Based Semicustom Design of Zigzag Power Gating Circuits" (Shin and Kim). The cells are drawn on the library's zpg12 template, whose rows are 4.08 um tall on a site 0.46 um wide. Every row cell carries the rails VPWR and VGND along its top and bottom edge and the always-on tracks KAPWR and KAGND just inside them. A header-connected row has VDDV on VPWR and VSS on VGND, and a footer-connected row has VDD on VPWR and VSSV on VGND. KAPWR and KAGND stay on VDD and VSS in both row types. You place a gate in a header-connected row when its output is low in sleep and in a footer-connected row when it is high in sleep.

## Installation

You build and test the library on a Debian machine of the team's chip image, which carries the EDA tools, the kit and the `signoff` command. Nothing in this repository downloads a tool or a kit.

| what | how you get it | how you check it |
|---|---|---|
| `signoff` | the team's sign-off command, installed on the chip image with its manual; it is not in any public package registry | `signoff help` |
| Magic, netgen, KLayout, ngspice, xschem | on the chip image, on PATH | `ngspice -v`, `klayout -v` |
| OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`) | on the chip image, on PATH; the tests read the Liberty files with `sta` and `yosys` and compile the Verilog models with `iverilog` | `sta -version`, `yosys -V`, `iverilog -V` |
| the sky130A kit | on the chip image, in the folder that `PDK_ROOT` names | `ls $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| `make`, `patch` | Debian packages: `apt-get install make patch` | `make --version`, `patch --version` |
| Python 3.11 with pytest and NumPy | `python3 -m pip install pytest numpy` | `python3 -m pytest --version` |

Set `PDK_ROOT` to the folder that holds `sky130A`, for example with `export PDK_ROOT=/path/to/pdk` in your shell's start-up file. The netlists are exported with the kit's xschemrc, the characteriser and the benches load the kit's combined models, and signoff finds the kit's DRC and LVS set-up through the same variable. `.ci/run` installs the Debian and Python packages above itself and stops at once when a tool or the kit is missing.

## Building and testing

Run every command from the project's root.

| command | what it does |
|---|---|
| `make` | exports each cell's netlist from its xschem schematic into `cells/NAME/`, draws the layouts with Magic into `build/gds/`, copies the LEF to `lef/`, characterises the cells on the netlists that `signoff extract` writes, copies the Liberty files to `lib/`, writes the Verilog models and places and routes the CI block into `build/block/ci/` |
| `make test` | rebuilds every view into `build/`, places and routes the CI block, runs the unit tests and runs the whole sign-off, `signoff run signoff/zpg.toml`, which compares the committed views with the rebuilt ones |
| `make cell CELL=zpg_inv_1` | exports, draws and judges one cell with the tap that signoff's DRC places beside it, in the drawn checks and the comparison of its LEF and netlist (`signoff/cell_config.py` writes its configuration into `build/cell/`); a good cell ends SIGNOFF PARTIAL, and an unknown name stops at once with the list of cells |

`JOBS` sets how many cells and corners the characteriser runs at once, one ngspice process each (default: the number of cores, as in `make JOBS=2`).

The times below come from CI on a fresh clone of 5cb7c88 with an empty HOME on 8 cores (`bash .ci/run`).

| step | time |
|---|---|
| `make built`, every view rebuilt into build/ | 191 s |
| `make unit`, the unit tests | 491 s (689 passed, 1 expected failure) |
| `make signoff`, the whole sign-off | 189 s |
| `make cell CELL=zpg_inv_1` on a fresh clone | 13 s |

## Sign-off

The `signoff` command judges the library against `signoff/zpg.toml`, which includes the locked limits in `signoff/zpg.limits.toml`. It writes its report to `build/signoff/zpg/report.json`, and its last line decides the result.

| last line | meaning |
|---|---|
| SIGNOFF PASS | Every check passed or had nothing to judge. Only this result is signed off. |
| SIGNOFF OPEN | Every item that failed stands on the pending list `signoff/pending` with its reason. The library is not signed off. |
| SIGNOFF PARTIAL | `--only` left checks out, as `make cell` does. |
| SIGNOFF FAIL | An item failed that is not on the pending list. |

A whole run cannot end SIGNOFF PASS yet, because most cells and the block-level benches are still to be built; `signoff/pending` lists them.

## Clock protocol

Hold CLK low at every zpg flip-flop from before SLEEP rises until wake-up has completed. A raw clock that is high when SLEEP falls reaches the flip-flop as a rising edge while D still holds its sleep level, and a clock edge that meets SLEEP's rising edge can leave a runt pulse. Both lose the stored state (`benches/retention_illegal.sp`). The block holds CLK low with a forcing-low cell on its clock input until the always-on clock gate of release 2 exists.

## Characterisation

`char/` characterises each cell at the corners tt (1.80 V, 25 C) and ss (1.60 V, 100 C) of the specification into `lib/zpg12_tt.lib` and `lib/zpg12_ss.lib`. It simulates the netlist that `signoff extract` writes, with the kit's combined models and the ngspice options of `[spice]` in `signoff/zpg.toml`. Each cell and corner is one ngspice process on one thread.

| figure | how it is measured |
|---|---|
| delay | input 50% to output 50%, with a straight input ramp |
| transition | output 20% to 80% |
| grid | 7 input slews from 0.01 to 1.5 ns by 7 loads from 0.0005 to 0.155 pF, with a midpoint added on each axis wherever linear interpolation misses it by more than 1% |
| pin capacitance | charge drawn from the input source over one edge, divided by VDD |
| internal energy | energy from the supplies over one edge, less leakage, and less the load's C VDD squared on a rising output |
| flip-flop pin energy | energy of a D edge with CLK low and with CLK high, and of a CLK edge while D and Q hold the same level, in `internal_power` groups of D and CLK with `when` conditions; a CLK edge that moves Q is counted in Q's arc |
| setup and hold | the offset at which clock-to-Q exceeds its value with a long setup (or hold) by 10% (`violation_delay_degrade_pct`), and Q still settles within 10% of its rail 3 ns after CLK, for both D edges on a 3 by 3 grid of D slew by CLK slew, found by 12 halvings and stated as the least passing offset, with a load of four D inputs |
| minimum pulse width | the shortest CLK pulse after which Q settles within 10% of its new rail 3 ns later |
| leakage | supply power in each static input state |

The characteriser tightens ngspice's time-step control beyond the `[spice]` options (reltol=1e-5, trtol=0.3), because a 10 ps output edge needs sub-picosecond steps for its 20 to 80% time. The Verilog models in `cells/NAME/NAME.v` are written by `char/verilog.py` and take their delays from the tt Liberty file at 50 ps input slew and a load of four of the cell's own inputs. `reports/kit_comparison.md` sets each library cell that has a kit counterpart beside it: zpg_inv_1, zpg_buf_1, zpg_buf_4, zpg_nand2_1, zpg_nor2_1, zpg_conb_1 and zpg_dff_d0q0_1 beside the kit's cells of the same names, and zpg_bufao_1 and zpg_bufao_4 beside sky130_fd_sc_hd__lpflow_clkbufkapwr_1 and _4. Its ratios come from one ngspice run a corner in which both cells of a pair share the same input ramp, and it gives each library's Liberty figures beside them, because the kit's Liberty and the installed models disagree. It also judges each pair against the library's targets (area at most 1.5 times, delay of each edge at most 1.1 times, rise plus fall energy at most 1.2 times). You write it again with `PYTHONPATH=. python3 -m char.kit_comparison` after `make extract`.

## Block flow

`flow/` places and routes a block of the library's cells in header-connected (H) and footer-connected (F) rows with the library's own power network. You describe a block in `flow/blocks/NAME.toml` and build it with `make block BLOCK=NAME` (default `ci`), which runs `python3 -m flow.block flow/blocks/NAME.toml --out build/block/NAME` and writes `block.odb`, `block.def`, `block.v` and `block.gds` there. `make block-report` writes `reports/block.md` from the last run.

| key | meaning |
|---|---|
| netlist, top | a gate-level Verilog netlist of the library's cells and its module |
| pattern | row types from the bottom row up, H and F, with spaces between groups, such as `HFHF FFFH` |
| utilisation | the target share of each row type's area outside the fixed columns |
| density | the target density of global placement |
| maximum_width_um | the widest core the flow may make |
| [sleep] | the level of every primary input in sleep, as the power controller outside the block drives it |

The flow runs these steps, and each prints its progress and time.

| step | what it does |
|---|---|
| sleep levels | zero-delay simulation of the netlist in sleep; a gate whose output is low goes to an H row, one whose output is high to an F row; each flip-flop goes to the type whose rows it leaves the less full |
| rows | the core width in sites at which each type's cells fit their rows at the target utilisation, after the fixed columns |
| floorplan | rows on site zpg12, flipped in turn; power columns of eight sites with a zpg_tap_1 at most 24 um apart; a switch column with a zpg_hdr_4 in every H row and a zpg_ftr_4 in every F row, locked |
| first power pass | met1 lines over every rail and track with the row's nets; in A columns stacks onto VDD and VSS rails and the taps' KAPWR and KAGND landings, in B columns stacks onto VDDV and VSSV rails; met3 bars over the arrays' met2 source strips; met4 straps over the columns and met5 straps across, with vias only where a strap meets its own net |
| placement | global and detailed placement with a fence of all H rows and one of all F rows |
| second power pass | a met2 stub from each flip-flop's VDDV and VSSV pin to the nearest rail of that net that it can reach without nearing another cell's met2; a flip-flop with no such stub moves to the nearest free place in rows of its type where it has both |
| routing | global and detailed routing on met1 to met4, then zpg_fill_1 in every gap |
| GDS | KLayout reads the DEF over the LEF views and puts each cell's drawn GDS in place |
| checks | every cell in a row of its type, no via on metal of another net, each supply net's wiring in one piece, and exactly one stub on each flip-flop supply pin with no other cell's met2 within spacing |

The power network is the flow's own (`flow/power.py`), because OpenROAD's pdngen draws followpins centred on the row edges, which would join two abutting rows with different nets, and it draws nothing for KAPWR and KAGND. The flow's placement uses one fence for each row type, because detailed placement cannot legalise cells in overlapping regions. The whole sign-off judges the CI block in its routed item (DRC in Magic and KLayout, and LVS with every transistor's body).

## Cells

| cell | function | width (sites) | width (um) | pins |
|---|---|---|---|---|
| zpg_inv_1 | Y = !A | 3 | 1.38 | A, Y, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_tap_1 | ties the n-well to KAPWR and the substrate to KAGND | 1 | 0.46 | VPWR, VGND, KAPWR, KAGND |
| zpg_fill_1 | filler without devices | 1 | 0.46 | VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_hdr_4 | header switch, 24 pfet_01v8_hvt fingers from KAPWR to VPWR, on while SLEEP is low | 28 | 12.88 | SLEEP, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_ftr_4 | footer switch, 16 nfet_01v8 fingers from KAGND to VGND, on while SLEEP_B is high | 20 | 9.20 | SLEEP_B, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_dff_d0q0_1 | D flip-flop, D low in sleep, Q forced low while SLEEP is high, state kept through sleep | 21 | 9.66 | D, CLK, SLEEP, Q, VPWR, VGND, KAPWR, KAGND, VDDV, VSSV, VPB, VNB |
| zpg_buf_1 | X = A, first stage on KAPWR and KAGND, output stage on VPWR and VGND | 3 | 1.38 | A, X, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_buf_4 | X = A, four times the drive, supplied as zpg_buf_1 | 6 | 2.76 | A, X, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_bufao_1 | X = A, both stages on KAPWR and KAGND, switching in sleep | 3 | 1.38 | A, X, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_bufao_4 | X = A, four times the drive, both stages on KAPWR and KAGND | 5 | 2.30 | A, X, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_conb_1 | HI = 1 and LO = 0 through devices on KAPWR and KAGND, held through sleep | 3 | 1.38 | HI, LO, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_nand2_1 | Y = !(A & B) on VPWR and VGND | 3 | 1.38 | A, B, Y, VPWR, VGND, KAPWR, KAGND, VPB, VNB |
| zpg_nor2_1 | Y = !(A \| B) on VPWR and VGND | 3 | 1.38 | A, B, Y, VPWR, VGND, KAPWR, KAGND, VPB, VNB |

Combinational cells keep met2 free. You place a gate on VPWR and VGND in the row type of its output's level in sleep; zpg_buf_1 and zpg_buf_4 serve in either row type with one layout, because their inner node hangs from KAPWR and KAGND. zpg_bufao_1 and zpg_bufao_4 are the only cells that may drive SLEEP and SLEEP_B, and the block flow fails when another cell does. `benches/retention_gates.sp` holds the buffers' inner nodes, the always-on buffer and the tie cell through sleep in both row types.

A switch array is an end cell, four slices and a mirrored end cell (zpg_hdr_slice, zpg_hdr_end, zpg_ftr_slice and zpg_ftr_end, drawn by `layout/switch.py`). Neighbouring slices share their outer diffusion, so a lone slice is not a legal cell and signoff checks the slices inside their array. You place header arrays only in header-connected rows and footer arrays only in footer-connected rows. The true supply enters each array on met2 straps over its source columns as well as on the KAPWR or KAGND track, and the block's power network must reach those straps. The datasheets in `doc/cells/` give the on-resistance and off current measured by `benches/switch.sp`. Logic cells have no well ties, so you must place a zpg_tap_1 at most 15 um from any cell along each well.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one folder for each cell with its schematic, exported netlist, layout script and Verilog model |
| layout/ | template constants, layout primitives and the Magic driver |
| char/ | the characteriser, the Liberty and Verilog writers and the kit comparison |
| benches/ | ngspice benches and their post scripts, which signoff runs |
| flow/ | the block flow: sleep levels, rows, floorplan, power network, OpenROAD run, GDS merge, own checks, and the block configurations in flow/blocks/ |
| lef/ | LEF of each cell and of the zpg12 site |
| lib/ | Liberty files written by the characteriser |
| reports/ | short generated reports, each naming the run that made it |
| signoff/ | sign-off configuration, locked limits, the pending list and the one-cell configuration writer of `make cell` |
| tests/ | unit tests, own test cases, fixtures and fault patches |
| doc/ | datasheets and the design review table |
| build/ | everything that `make` generates, which is not committed |
