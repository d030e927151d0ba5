# zpg_bufao_1 always-on buffer

zpg_bufao_1 is a buffer whose two stages both hang from the always-on KAPWR and KAGND, so X follows A in sleep as well as awake, in a row of either type. It has the drive and the devices of the kit's sky130_fd_sc_hd__lpflow_clkbufkapwr_1. VPWR and VGND pass through the cell untouched. zpg_bufao_1 and zpg_bufao_4 are the only cells that the block flow may put on SLEEP and SLEEP_B, the nets that drive the switch arrays' gates and the flip-flops' SLEEP pins (Design review, case "sleep buffers"; Wakerail architecture, section Block flow).

## Function

X = A

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| A | input | li1 bar, x 0.175 to 0.775 um, y 1.785 to 1.955 um (track 5) | the gate of both first-stage devices |
| X | output | met1 strip, x 1.005 to 1.235 um, y 1.045 to 2.695 um (tracks 3 to 7), over the li1 drain columns of both rows | the output |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | no device. It carries the row's VPWR past the cell. |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | no device. It carries the row's VGND past the cell. |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, with a landing over the middle column | the sources of both p-devices, on true VDD |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, with a landing over the middle column | the sources of both n-devices, on true VSS |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

The landings on KAPWR and KAGND are 0.29 um wide and keep track 9 and track 2 empty above and below the middle column, as the template asks of every cell that contacts the always-on tracks (Wakerail architecture, section Template). A lies under the met2 tracks at x 0.23 and 0.69 um and X under the one at x 1.15 um, so a router finds on-grid access to both. The cell uses no met2. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells).

## Row type and sleep

You may place the cell in a row of either type. Neither stage touches VPWR or VGND, so the inner node ab and X are both held from the true rails whatever the row's rails do in sleep, and the cell keeps switching. This is the difference from the kit's counterpart, whose pull-downs sit on VGND: in a footer-connected row they would hang from VSSV, and a SLEEP_B net driven from there could not pull low when the rails have collapsed.

A run of the extracted cell with VPWR held at 0 V and VGND at VDD, the reverse of their awake levels, gave the same delays as with the rails awake, to 0.01 ps, at tt (153.1 ps rising, 130.3 ps falling) and at ss (218.5 ps, 189.2 ps), with 50 ps input slew and a load of 9.33 fF. The deck of that run is a design aid of this change and is not in the repository.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| M1 | nfet_01v8 | 0.52 / 0.15 | ab and KAGND, gate A |
| M2 | pfet_01v8_hvt | 0.79 / 0.15 | ab and KAPWR, gate A |
| M3 | nfet_01v8 | 0.52 / 0.15 | X and KAGND, gate ab |
| M4 | pfet_01v8_hvt | 0.79 / 0.15 | X and KAPWR, gate ab |

These are the kit cell's sizes. Each row is one diffusion of three contact columns, ab, the shared source and X, with the two gates between them. Both stages have the same widths, because three sites leave no room for the wider column that a step in the diffusion needs (poly.7, 0.25 um of diffusion past a gate). ab reaches the output gate's poly pad twice, on track 4 from the n-row and on track 6 from the p-row, around the A bar on track 5, and the two rows of X meet on met1. The layout is drawn by `layout/alwayson.py`, which zpg_bufao_4 shares.

The sizes came from a sweep on the drawn and extracted layout against the kit cell, in the comparison deck described below, with both stages alike:

| n / p width (um) | tt delay rise | tt delay fall | tt energy | ss delay rise | ss delay fall | ss energy |
|---|---|---|---|---|---|---|
| 0.42 / 0.64 | 1.089 | 1.076 | 0.863 | 1.126 | 1.127 | 0.864 |
| 0.42 / 0.79 | 1.006 | 1.054 | 0.938 | 1.028 | 1.094 | 0.939 |
| 0.52 / 0.79, chosen | 1.028 | 1.021 | 1.005 | 1.028 | 1.022 | 1.006 |
| 0.52 / 1.00 | 0.957 | 1.012 | 1.121 | 0.951 | 1.007 | 1.123 |
| 0.65 / 1.00 | 0.976 | 0.972 | 1.217 | 0.959 | 0.953 | 1.220 |

Each figure is ours over the kit's, at four of each cell's own inputs. The chosen size is the one that meets every target at both corners with margin on all three figures.

## Size

| property | value |
|---|---|
| width | 3 sites, 1.38 um |
| area | 5.6304 um2 |
| kit's sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 1.38 by 2.72 um, 3.7536 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_bufao_1 zpg_bufao_4 zpg_conb_1 --corners tt ss --build build/alwayson --jobs 2` wrote from the netlists of `signoff extract signoff/zpg.toml zpg_bufao_1 zpg_bufao_4 zpg_conb_1`, on the working tree of a214be2. lib/ was not written; the library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of the cell's own inputs (9.33 fF at tt, 9.15 fF at ss). Internal energy is the energy drawn from the supplies over one output edge, less leakage and less the load's C VDD squared on a rising output. A and X are related to KAPWR and KAGND in the Liberty files.

| figure | tt | ss |
|---|---|---|
| delay, X rising | 153.0 ps | 216.5 ps |
| delay, X falling | 130.7 ps | 188.6 ps |
| transition, X rising | 140.3 ps | 193.5 ps |
| transition, X falling | 62.7 ps | 96.1 ps |
| internal energy, X rising | 5.46 fJ | 4.63 fJ |
| internal energy, X falling | 12.59 fJ | 10.18 fJ |
| internal energy, rise + fall | 18.05 fJ | 14.80 fJ |
| pin capacitance, A | 2.33 fF | 2.29 fF |
| leakage, A low and A high alike | 2.76 pW | 6.85 pW |

| load, at 50 ps input slew | tt delay rise / fall | tt transition rise / fall | ss delay rise / fall | ss transition rise / fall |
|---|---|---|---|---|
| 50 fF | 530 / 300 ps | 677 / 283 ps | 750 / 453 ps | 943 / 444 ps |
| 155 fF, the tables' largest | 1503 / 736 ps | 2064 / 858 ps | 2118 / 1131 ps | 2871 / 1346 ps |

X rises slowly into a large load, because its pull-up is one pfet_01v8_hvt of 0.79 um. Past about 110 fF at tt and 80 fF at ss its rising transition exceeds the library's default_max_transition of 1.5 ns, so you drive a large SLEEP or SLEEP_B net with zpg_bufao_4.

Characterising this cell took 26 to 37 s a corner in the runs of this change, one ngspice process a corner with both corners at once (`--jobs 2`), within the budget of 1 minute for a combinational cell at two corners on 2 cores.

## Comparison with the kit's lpflow_clkbufkapwr_1

Both cells ran side by side in one ngspice process a corner, on the netlists that `signoff extract signoff/zpg.toml zpg_bufao_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_1` wrote, with the kit's combined models (`char.config.model_library()`), the options of `char.config.spice_options()`, gear integration and reltol 1e-5. A switched on a straight ramp of 50 ps from 20% to 80%. Every power pin of each cell was on its own VDD source and every ground pin on 0 V. The load is four of the cell's own inputs: each cell's input capacitance, measured in a first run by the charge from the input source, is 2.33 fF for ours and 2.23 fF for the kit's at tt, 2.29 and 2.18 fF at ss. Energy is rise plus fall from the supplies, less leakage and less the load's C VDD squared on the rising edge. The deck is a design aid of this change and is not in the repository. Each ratio is ours over the kit's.

Load of four of each cell's own inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio | target |
|---|---|---|---|---|---|---|---|
| delay, X rising | 153.3 ps | 149.1 ps | 1.028 | 216.4 ps | 210.5 ps | 1.028 | at most 1.1 |
| delay, X falling | 130.5 ps | 127.9 ps | 1.021 | 188.4 ps | 184.3 ps | 1.022 | at most 1.1 |
| internal energy, rise + fall | 17.96 fJ | 17.87 fJ | 1.005 | 14.76 fJ | 14.66 fJ | 1.006 | at most 1.2 |
| transition, X rising | 140.4 ps | 134.7 ps | 1.042 | 193.6 ps | 185.7 ps | 1.043 | none |
| transition, X falling | 62.7 ps | 60.5 ps | 1.037 | 96.1 ps | 92.6 ps | 1.037 | none |
| leakage, A low and A high alike | 2.76 pW | 2.76 pW | 1.000 | 6.85 pW | 6.81 pW | 1.006 | none |

Same load for both, four of the kit's A inputs from the kit's Liberty (8.39 fF at tt, 8.22 fF at ss):

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio |
|---|---|---|---|---|---|---|
| delay, X rising | 144.5 ps | 144.2 ps | 1.002 | 204.2 ps | 203.8 ps | 1.002 |
| delay, X falling | 126.4 ps | 125.5 ps | 1.007 | 182.1 ps | 180.8 ps | 1.007 |
| internal energy, rise + fall | 17.93 fJ | 17.85 fJ | 1.005 | 14.74 fJ | 14.65 fJ | 1.006 |

With the same devices the two cells differ only in their wiring, and under the same load ours is within 1% in delay and energy. Its input is 5% larger, so with four of its own inputs as load it is 2 to 3% slower. Every figure meets its target at both corners, and the area is 1.5 times the kit's, the largest the target allows.
