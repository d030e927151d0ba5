# zpg_nor2_1 two-input NOR

zpg_nor2_1 is a static CMOS two-input NOR on the zpg12 template, with the drive of the kit's sky130_fd_sc_hd__nor2_1. It hangs from the row's VPWR and VGND rails. KAPWR and KAGND pass through the cell untouched, as in zpg_inv_1. The block flow uses it, with zpg_nand2_1, zpg_inv_1 and zpg_buf_1, to map the ISCAS'89 circuits (Wakerail architecture, section Block flow).

## Function

Y = !(A | B)

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| A | input | li1, x 0.945 to 1.295 um, y 1.445 to 2.295 um | the gate next to VPWR in the p-stack |
| B | input | li1, x 0.085 to 0.435 um, y 1.445 to 2.295 um | the gate next to Y in the p-stack |
| Y | output | li1, the middle column at x 0.605 to 0.775 um from y 0.59 to 3.555 um, and a strip over the left p-contacts | the output |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | the source of the upper p-device |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | the sources of both n-devices |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um | no device. It carries true VDD past the cell. |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um | no device. It carries true VSS past the cell. |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

Each input pad spans the met1 tracks 4, 5 and 6 (y 1.53, 1.87 and 2.21 um), and A, Y and B each lie under their own met2 track (x 1.15, 0.69 and 0.23 um), so a router finds on-grid access to every pin. The cell uses li1 only for its wiring and leaves met1 between the rails and met2 free. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells).

## Row type

The cell may sit in a row of either type. The block flow places it in a header-connected row when Y is low in sleep and in a footer-connected row when Y is high (Wakerail architecture, section Row types and the power network). In both cases Y is held from the true rail of its row: a low Y through an n-device to VGND on VSS, a high Y through the p-stack to VPWR on VDD. The cell has one stage, so it has no inner node that sleep could lose; the p-stack node between the two p-devices is a stack node and is not counted by the retention benches.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| MPA | pfet_01v8_hvt | 1.00 / 0.15 | VPWR and the stack node, gate A |
| MPB | pfet_01v8_hvt | 1.00 / 0.15 | the stack node and Y, gate B |
| MNA | nfet_01v8 | 0.65 / 0.15 | Y and VGND, gate A |
| MNB | nfet_01v8 | 0.65 / 0.15 | Y and VGND, gate B |

These are the kit's sizes. The simulated comparison below met every target with them, so the template's room went into pin access rather than wider devices. Three sites leave no room across the cell: the diffusion keeps 0.135 um from each side and every diffusion contact 0.055 um from its gate, the rules' least. Each p-contact column holds three contacts and each n-contact column two, as many as the devices' widths take and as in the kit's cell. The poly contacts keep 0.32 um from the cell's sides, so that the nitride poly cut that Magic grows around them keeps its 0.27 um spacing (npc.2) to the cell beside, mirrored or not. The n-well overhangs both sides by 0.19 um, so the p-diffusion 0.135 um from the cell's edges stays enclosed whatever sits beside it.

Y rises slowly, through two pfet_01v8_hvt in series, as the kit's cell does. The template's height would take wider p-devices, up to about 1.3 um with smaller input pads, but the delay targets hold without them, and they would add input capacitance and energy.

## Size

| property | value |
|---|---|
| width | 3 sites, 1.38 um |
| area | 5.6304 um2 |
| kit's sky130_fd_sc_hd__nor2_1 | 1.38 by 2.72 um, 3.7536 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_nor2_1 --corners tt ss --build build/nandnor --jobs 2` wrote from the netlist of `signoff extract signoff/zpg.toml zpg_nor2_1`, on the working tree of 7b6c948. lib/ was not written; the library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of the arc's own input (10.5 fF for A and 10.8 fF for B at tt, 10.3 and 10.6 fF at ss). Internal energy is the energy drawn from the supplies over one output edge, less leakage and less the load's C VDD squared on a rising output.

| figure | tt, A | tt, B | ss, A | ss, B |
|---|---|---|---|---|
| delay, Y rising | 237.0 ps | 226.8 ps | 334.2 ps | 319.7 ps |
| delay, Y falling | 67.9 ps | 64.7 ps | 95.2 ps | 90.2 ps |
| transition, Y rising | 262.8 ps | 267.8 ps | 369.5 ps | 376.4 ps |
| transition, Y falling | 56.4 ps | 53.7 ps | 85.7 ps | 81.5 ps |
| internal energy, Y rising | 10.60 fJ | 8.55 fJ | 8.54 fJ | 7.00 fJ |
| internal energy, Y falling | 1.09 fJ | -0.09 fJ | 1.17 fJ | 0.07 fJ |
| internal energy, rise + fall | 11.69 fJ | 8.45 fJ | 9.71 fJ | 7.07 fJ |
| pin capacitance | 2.63 fF | 2.69 fF | 2.58 fF | 2.64 fF |

A is the slower input on both edges, because it switches the p-device next to VPWR, and its energy is the larger, because the stack node charges and discharges with it. A slightly negative internal energy means the supplies took back a little more charge than they gave over that edge, through the input's coupling to Y; the Liberty file keeps it as measured.

| leakage | tt | ss |
|---|---|---|
| A low, B low | 0.415 pW | 10.49 pW |
| A low, B high | 2.71 pW | 3.84 pW |
| A high, B low | 0.133 pW | 4.33 pW |
| A high, B high | 2.70 pW | 3.55 pW |
| mean of the four states | 1.49 pW | 5.55 pW |

## Comparison with the kit's nor2_1

Both cells ran side by side in one ngspice process a corner, on the netlists that `signoff extract signoff/zpg.toml zpg_nor2_1 sky130_fd_sc_hd__nor2_1` wrote, with the kit's combined models (`char.config.model_library()`), the options of `char.config.spice_options()` and the characteriser's time-step control (gear, reltol 1e-5, trtol 0.3). Each input switched with the other held low, on a straight ramp of 50 ps from 20% to 80%. The load is four of the cell's own inputs: each cell's mean input capacitance over A and B, rise and fall, measured by the charge from the input source in the same deck (ours 10.64 fF and the kit's 9.89 fF at tt, 10.43 and 9.68 fF at ss). The second table gives both cells the same load, four of the kit's A inputs from the kit's Liberty (9.49 fF at tt, 9.52 fF at ss), as reports/kit_comparison.md does. Each ratio is ours over the kit's; the worst input is the slower one of each cell for delay and the one of larger energy.

Load of four of each cell's own inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio | target |
|---|---|---|---|---|---|---|---|
| delay, Y rising, worst input (A) | 238.2 ps | 223.5 ps | 1.066 | 335.7 ps | 314.2 ps | 1.068 | at most 1.1 |
| delay, Y falling, worst input (A) | 68.3 ps | 65.0 ps | 1.049 | 95.7 ps | 90.8 ps | 1.054 | at most 1.1 |
| internal energy rise + fall, A | 11.58 fJ | 10.99 fJ | 1.054 | 9.59 fJ | 9.10 fJ | 1.054 | at most 1.2 |
| internal energy rise + fall, B | 8.46 fJ | 7.94 fJ | 1.064 | 7.08 fJ | 6.66 fJ | 1.062 | at most 1.2 |
| input capacitance, A | 2.63 fF | 2.44 fF | 1.075 | 2.58 fF | 2.39 fF | 1.077 | none |
| input capacitance, B | 2.69 fF | 2.50 fF | 1.076 | 2.64 fF | 2.45 fF | 1.078 | none |

Same load for both, four of the kit's A inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio |
|---|---|---|---|---|---|---|
| delay, Y rising, worst input (A) | 220.6 ps | 217.4 ps | 1.015 | 315.6 ps | 310.7 ps | 1.016 |
| delay, Y falling, worst input (A) | 64.5 ps | 63.7 ps | 1.012 | 91.2 ps | 90.0 ps | 1.013 |
| internal energy rise + fall, A | 11.55 fJ | 10.98 fJ | 1.052 | 9.58 fJ | 9.10 fJ | 1.053 |
| internal energy rise + fall, B | 8.40 fJ | 7.93 fJ | 1.060 | 7.05 fJ | 6.66 fJ | 1.059 |

With the same devices, the two cells differ only in their wiring. Under the same load ours is within 2% in delay and 6% in energy. The energy comes from Y's longer li1, which runs over the p-stack and down the middle of the taller cell (0.58 fF of wiring on Y in the extracted netlist, against the kit's 0.47 fF), and from the p-stack node's diffusion, which is 0.28 um wide between the gates where the kit's is 0.21 um, because the kit jogs its poly closer in the p-row and this cell keeps its gates straight. Its inputs are 8% larger, because its gates run 0.7 um further through the taller cell, past input pads that span three tracks, so with four of its own inputs as load it is 5% to 7% slower than the kit's cell. Every figure meets its target at both corners, and the area is 1.5 times the kit's, the largest the target allows.
