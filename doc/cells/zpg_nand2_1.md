# zpg_nand2_1 two-input NAND

zpg_nand2_1 is a static CMOS two-input NAND on the zpg12 template, with the drive of the kit's sky130_fd_sc_hd__nand2_1. It hangs from the row's VPWR and VGND rails. KAPWR and KAGND pass through the cell untouched, as in zpg_inv_1. The block flow uses it, with zpg_nor2_1, zpg_inv_1 and zpg_buf_1, to map the ISCAS'89 circuits (Wakerail architecture, section Block flow).

## Function

Y = !(A & B)

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| A | input | li1, x 0.945 to 1.295 um, y 1.445 to 2.295 um | the gate next to Y in the n-stack, the faster input |
| B | input | li1, x 0.085 to 0.435 um, y 1.445 to 2.295 um | the gate next to VGND in the n-stack |
| Y | output | li1, the middle column at x 0.605 to 0.775 um from y 0.59 to 3.555 um, and a strip over the right n-contacts | the output |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | the sources of both p-devices |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | the source of the lower n-device |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um | no device. It carries true VDD past the cell. |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um | no device. It carries true VSS past the cell. |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

Each input pad spans the met1 tracks 4, 5 and 6 (y 1.53, 1.87 and 2.21 um), and A, Y and B each lie under their own met2 track (x 1.15, 0.69 and 0.23 um), so a router finds on-grid access to every pin. The cell uses li1 only for its wiring and leaves met1 between the rails and met2 free. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells).

## Row type

The cell may sit in a row of either type. The block flow places it in a header-connected row when Y is low in sleep and in a footer-connected row when Y is high (Wakerail architecture, section Row types and the power network). In both cases Y is held from the true rail of its row: a low Y through the n-stack to VGND on VSS, a high Y through a p-device to VPWR on VDD. The cell has one stage, so it has no inner node that sleep could lose; the n-stack node between the two n-devices is a stack node and is not counted by the retention benches.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| MPA | pfet_01v8_hvt | 1.00 / 0.15 | VPWR and Y, gate A |
| MPB | pfet_01v8_hvt | 1.00 / 0.15 | VPWR and Y, gate B |
| MNA | nfet_01v8 | 0.65 / 0.15 | Y and the stack node, gate A |
| MNB | nfet_01v8 | 0.65 / 0.15 | the stack node and VGND, gate B |

These are the kit's sizes. The simulated comparison below met every target with them, so the template's room went into pin access rather than wider devices. Three sites leave no room across the cell: the diffusion keeps 0.135 um from each side and every diffusion contact 0.055 um from its gate, the rules' least. Each p-contact column holds three contacts and each n-contact column two, as many as the devices' widths take and as in the kit's cell. The poly contacts keep 0.32 um from the cell's sides, so that the nitride poly cut that Magic grows around them keeps its 0.27 um spacing (npc.2) to the cell beside, mirrored or not. The n-well overhangs both sides by 0.19 um, so the p-diffusion 0.135 um from the cell's edges stays enclosed whatever sits beside it.

## Size

| property | value |
|---|---|
| width | 3 sites, 1.38 um |
| area | 5.6304 um2 |
| kit's sky130_fd_sc_hd__nand2_1 | 1.38 by 2.72 um, 3.7536 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_nand2_1 --corners tt ss --build build/nandnor --jobs 2` wrote from the netlist of `signoff extract signoff/zpg.toml zpg_nand2_1`, on the working tree of 7b6c948. lib/ was not written; the library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of the arc's own input (10.8 fF for A and 10.5 fF for B at tt, 10.6 and 10.3 fF at ss). Internal energy is the energy drawn from the supplies over one output edge, less leakage and less the load's C VDD squared on a rising output.

| figure | tt, A | tt, B | ss, A | ss, B |
|---|---|---|---|---|
| delay, Y rising | 125.0 ps | 131.4 ps | 165.0 ps | 173.5 ps |
| delay, Y falling | 92.6 ps | 93.9 ps | 142.6 ps | 146.5 ps |
| transition, Y rising | 132.3 ps | 137.1 ps | 178.6 ps | 184.6 ps |
| transition, Y falling | 91.2 ps | 89.0 ps | 150.0 ps | 146.3 ps |
| internal energy, Y rising | 8.07 fJ | 8.65 fJ | 6.57 fJ | 7.13 fJ |
| internal energy, Y falling | 0.20 fJ | 2.31 fJ | 0.37 fJ | 1.95 fJ |
| internal energy, rise + fall | 8.26 fJ | 10.96 fJ | 6.94 fJ | 9.08 fJ |
| pin capacitance | 2.70 fF | 2.62 fF | 2.65 fF | 2.57 fF |

B is the slower input on both edges, because it switches the device next to VGND, and its energy is the larger, because the stack node charges and discharges with it.

| leakage | tt | ss |
|---|---|---|
| A low, B low | 0.021 pW | 3.47 pW |
| A low, B high | 0.208 pW | 6.58 pW |
| A high, B low | 0.166 pW | 6.92 pW |
| A high, B high | 5.42 pW | 3.24 pW |
| mean of the four states | 1.45 pW | 5.05 pW |

## Comparison with the kit's nand2_1

Both cells ran side by side in one ngspice process a corner, on the netlists that `signoff extract signoff/zpg.toml zpg_nand2_1 sky130_fd_sc_hd__nand2_1` wrote, with the kit's combined models (`char.config.model_library()`), the options of `char.config.spice_options()` and the characteriser's time-step control (gear, reltol 1e-5, trtol 0.3). Each input switched with the other held high, on a straight ramp of 50 ps from 20% to 80%. The load is four of the cell's own inputs: each cell's mean input capacitance over A and B, rise and fall, measured by the charge from the input source in the same deck (ours 10.63 fF and the kit's 9.80 fF at tt, 10.42 and 9.59 fF at ss). The second table gives both cells the same load, four of the kit's A inputs from the kit's Liberty (9.26 fF at both corners), as reports/kit_comparison.md does. Each ratio is ours over the kit's; the worst input is the slower one of each cell for delay and the one of larger energy.

Load of four of each cell's own inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio | target |
|---|---|---|---|---|---|---|---|
| delay, Y rising, worst input (B) | 132.5 ps | 125.4 ps | 1.056 | 175.0 ps | 165.2 ps | 1.059 | at most 1.1 |
| delay, Y falling, worst input (B) | 94.7 ps | 89.5 ps | 1.058 | 147.8 ps | 139.2 ps | 1.062 | at most 1.1 |
| internal energy rise + fall, A | 8.26 fJ | 7.97 fJ | 1.036 | 6.94 fJ | 6.71 fJ | 1.035 | at most 1.2 |
| internal energy rise + fall, B | 10.91 fJ | 10.61 fJ | 1.028 | 9.02 fJ | 8.77 fJ | 1.028 | at most 1.2 |
| input capacitance, A | 2.70 fF | 2.48 fF | 1.086 | 2.65 fF | 2.43 fF | 1.088 | none |
| input capacitance, B | 2.62 fF | 2.42 fF | 1.082 | 2.56 fF | 2.36 fF | 1.084 | none |

Same load for both, four of the kit's A inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio |
|---|---|---|---|---|---|---|
| delay, Y rising, worst input (B) | 122.3 ps | 121.4 ps | 1.008 | 163.2 ps | 161.8 ps | 1.009 |
| delay, Y falling, worst input (B) | 87.3 ps | 86.6 ps | 1.009 | 137.5 ps | 136.2 ps | 1.009 |
| internal energy rise + fall, A | 8.18 fJ | 7.94 fJ | 1.031 | 6.91 fJ | 6.70 fJ | 1.031 |
| internal energy rise + fall, B | 10.87 fJ | 10.59 fJ | 1.026 | 9.00 fJ | 8.76 fJ | 1.027 |

With the same devices, the two cells differ only in their wiring. Under the same load ours is within 1% in delay and 3% in energy. Its inputs are 8% larger, because its gates run 0.7 um further through the taller cell, past input pads that span three tracks, so with four of its own inputs as load it is 6% slower than the kit's cell. Every figure meets its target at both corners, and the area is 1.5 times the kit's, the largest the target allows.
