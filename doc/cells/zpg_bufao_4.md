# zpg_bufao_4 always-on buffer

zpg_bufao_4 is the strong always-on buffer. Both of its stages hang from KAPWR and KAGND, so X follows A in sleep as well as awake, in a row of either type, and VPWR and VGND pass through the cell untouched. Its counterpart in the kit is sky130_fd_sc_hd__lpflow_clkbufkapwr_4. zpg_bufao_1 and zpg_bufao_4 are the only cells that the block flow may put on SLEEP and SLEEP_B (Design review, case "sleep buffers"; Wakerail architecture, section Block flow). You use zpg_bufao_4 where such a net is large: the gates of the switch arrays (44 fF for each zpg_hdr_4 at tt) and the SLEEP pins of the flip-flops.

## Function

X = A

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| A | input | li1, a bar at x 0.185 to 1.78 um and y 1.50 to 1.67 um, and a block at x 1.30 to 1.78 um and y 1.67 to 2.01 um over track 5 | the gate of both first-stage devices |
| X | output | met1, two strips at x 1.06 to 1.29 um and 1.92 to 2.15 um from y 0.76 um, joined along track 7 (y 2.435 to 2.665 um), over the li1 drain columns | the output |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | no device. It carries the row's VPWR past the cell. |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | no device. It carries the row's VGND past the cell. |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, with a landing over each of the two source columns | the sources of all p-devices, on true VDD |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, with a landing over each of the two source columns | the sources of all n-devices, on true VSS |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

The landings on KAPWR and KAGND keep track 9 and track 2 empty above and below the two source columns (Wakerail architecture, section Template). A router reaches A on track 5 under the met2 track at x 1.61 um, and X under the met2 tracks at x 1.15 and 2.07 um. X's strips meet two tracks above A's track, so that a via landing on A keeps the met1 spacing to them. The cell uses no met2. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells).

## Row type and sleep

You may place the cell in a row of either type. Neither stage touches VPWR or VGND, so the inner node ab and X are held from the true rails whatever the row's rails do in sleep. The kit's counterpart pulls down to VGND, which is VSSV in a footer-connected row, so it could not pull a SLEEP_B net low from there once the rails have collapsed.

A run of the extracted cell with VPWR held at 0 V and VGND at VDD, the reverse of their awake levels, gave the same delays as with the rails awake, to 0.01 ps, at tt (124.9 ps rising, 149.7 ps falling) and at ss (186.6 ps, 209.4 ps), with 50 ps input slew and a load of 12.1 fF. The deck of that run is a design aid of this change and is not in the repository.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| M1 | nfet_01v8 | 0.50 / 0.15 | ab and KAGND, gate A |
| M2 | pfet_01v8_hvt | 1.20 / 0.15 | ab and KAPWR, gate A |
| M3 | nfet_01v8 | 3 fingers of 0.63 / 0.15, 1.89 um | X and KAGND, gate ab |
| M4 | pfet_01v8_hvt | 3 fingers of 1.60 / 0.15, 4.80 um | X and KAPWR, gate ab |

Each row is one diffusion of five contact columns, ab, a source, X, a source and X, with the input gate and the three output fingers between them. The p-fingers take all the height that the row leaves them: the p-diffusion runs from 2.245 um, where the poly contact below keeps its 0.235 um to p-diffusion, to 3.845 um, where the gate's end cap keeps clear of the row above. Every output column carries a full column of diffusion contacts, two in each n-finger and four in each p-finger, and each source column lands on its always-on track through its own mcon. The column between the input gate and the first finger is 0.045 um wider than the others, so that the wider diffusion of the fingers runs 0.25 um past their gate (poly.7). ab reaches the output gates' poly twice, on y 1.245 um from the n-row and on y 1.925 um from the p-row, around the A bar, and a poly bar joins the three output gates. The layout is drawn by `layout/alwayson.py`, which zpg_bufao_1 shares.

The n-fingers are not as wide as the row allows. Output n-devices of the row's full height (3 x 1.4 um) would have cost about 1.5 times the kit's energy in a schematic-level estimate, so their width was swept on the drawn layout instead, with the p-fingers at full height:

| input n / p, finger n / p (um) | tt delay rise | tt delay fall | tt energy | ss delay rise | ss delay fall | ss energy |
|---|---|---|---|---|---|---|
| 0.42 / 1.0, 0.50 / 1.6 | 1.018 | 1.104 | 1.085 | 1.016 | 1.090 | 1.086 |
| 0.50 / 1.3, 0.50 / 1.6 | 0.966 | 0.976 | 1.120 | 0.924 | 0.954 | 1.124 |
| 0.50 / 1.2, 0.63 / 1.6, chosen | 0.993 | 0.991 | 1.177 | 0.950 | 0.958 | 1.179 |
| 0.50 / 1.3, 0.63 / 1.6 | 1.003 | 0.950 | 1.185 | 0.961 | 0.915 | 1.188 |
| 0.50 / 1.45, 0.63 / 1.6 | 1.022 | 0.903 | 1.200 | 0.979 | 0.866 | 1.204 |
| 0.42 / 1.6, 0.65 / 1.6 | 1.142 | 0.852 | 1.212 | 1.146 | 0.813 | 1.214 |

Each figure is ours over the kit's, at four of each cell's own inputs, in the comparison deck described below, on an earlier draft of the layout whose X strips met one track lower; the final layout moved the chosen size's figures by less than 0.3%. n-fingers of 0.50 um give the most margin on energy but hold only one contact each; 0.63 um is the narrowest finger with two, and with the input stage at 0.50 / 1.2 um it meets every target at both corners.

## Size

| property | value |
|---|---|
| width | 5 sites, 2.30 um |
| area | 9.384 um2 |
| kit's sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 2.76 by 2.72 um, 7.5072 um2 |
| ratio | 1.25, below the 1.5 of the height ratio |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_bufao_1 zpg_bufao_4 zpg_conb_1 --corners tt ss --build build/alwayson --jobs 2` wrote from the netlists of `signoff extract signoff/zpg.toml zpg_bufao_1 zpg_bufao_4 zpg_conb_1`, on the working tree of a214be2. lib/ was not written; the library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of the cell's own inputs (12.1 fF at tt, 11.9 fF at ss). Internal energy is the energy drawn from the supplies over one output edge, less leakage and less the load's C VDD squared on a rising output. A and X are related to KAPWR and KAGND in the Liberty files.

| figure | tt | ss |
|---|---|---|
| delay, X rising | 124.7 ps | 185.8 ps |
| delay, X falling | 149.5 ps | 208.7 ps |
| transition, X rising | 44.9 ps | 64.2 ps |
| transition, X falling | 39.7 ps | 57.7 ps |
| internal energy, X rising | 24.47 fJ | 19.84 fJ |
| internal energy, X falling | 31.93 fJ | 25.54 fJ |
| internal energy, rise + fall | 56.40 fJ | 45.38 fJ |
| pin capacitance, A | 3.03 fF | 2.98 fF |
| leakage, A low | 7.39 pW | 11.58 pW |
| leakage, A high | 3.20 pW | 21.34 pW |

| load, at 50 ps input slew | tt delay rise / fall | tt transition rise / fall | ss delay rise / fall | ss transition rise / fall |
|---|---|---|---|---|
| 50 fF | 186 / 201 ps | 123 / 91 ps | 271 / 285 ps | 168 / 138 ps |
| 155 fF, the tables' largest | 346 / 321 ps | 347 / 239 ps | 488 / 467 ps | 468 / 369 ps |

The Liberty tables end at 155 fF, as every cell's do, so a tool that reads them limits one zpg_bufao_4 to 155 fF (max_capacitance), about three zpg_hdr_4 gates with their wiring.

Characterising this cell took 55 to 73 s a corner in the runs of this change, one ngspice process a corner with both corners at once (`--jobs 2`); alone, both corners took 73 s of wall time. That is over the budget of 1 minute for a combinational cell at two corners on 2 cores. Each ngspice process simulates eight devices a point, twice as many as zpg_bufao_1's, over the same grid.

## Comparison with the kit's lpflow_clkbufkapwr_4

Both cells ran side by side in one ngspice process a corner, on the netlists that `signoff extract signoff/zpg.toml zpg_bufao_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_4` wrote, with the kit's combined models (`char.config.model_library()`), the options of `char.config.spice_options()`, gear integration and reltol 1e-5. A switched on a straight ramp of 50 ps from 20% to 80%. Every power pin of each cell was on its own VDD source and every ground pin on 0 V. The load is four of the cell's own inputs: each cell's input capacitance, measured in a first run by the charge from the input source, is 3.03 fF for ours and 2.31 fF for the kit's at tt, 2.98 and 2.26 fF at ss. Energy is rise plus fall from the supplies, less leakage and less the load's C VDD squared on the rising edge. The deck is a design aid of this change and is not in the repository. Each ratio is ours over the kit's.

Load of four of each cell's own inputs:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio | target |
|---|---|---|---|---|---|---|---|
| delay, X rising | 125.0 ps | 125.8 ps | 0.994 | 186.3 ps | 195.8 ps | 0.951 | at most 1.1 |
| delay, X falling | 150.0 ps | 151.3 ps | 0.991 | 209.4 ps | 218.4 ps | 0.959 | at most 1.1 |
| internal energy, rise + fall | 56.43 fJ | 47.83 fJ | 1.180 | 45.43 fJ | 38.42 fJ | 1.182 | at most 1.2 |
| transition, X rising | 44.8 ps | 43.5 ps | 1.030 | 64.2 ps | 64.3 ps | 0.999 | none |
| transition, X falling | 39.8 ps | 39.0 ps | 1.019 | 57.8 ps | 59.6 ps | 0.970 | none |
| leakage, A low | 7.39 pW | 10.90 pW | 0.678 | 11.58 pW | 8.17 pW | 1.417 | none |
| leakage, A high | 3.20 pW | 2.94 pW | 1.087 | 21.34 pW | 6.77 pW | 3.153 | none |

Same load for both, four of the kit's A inputs from the kit's Liberty (8.46 fF at tt, 8.49 fF at ss):

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio |
|---|---|---|---|---|---|---|
| delay, X rising | 118.1 ps | 124.0 ps | 0.952 | 177.1 ps | 193.9 ps | 0.913 |
| delay, X falling | 143.6 ps | 149.7 ps | 0.959 | 200.6 ps | 216.6 ps | 0.926 |
| internal energy, rise + fall | 55.85 fJ | 47.69 fJ | 1.171 | 44.98 fJ | 38.34 fJ | 1.173 |

Large loads, the same for both:

| figure | tt, ours | tt, kit | tt, ratio | ss, ours | ss, kit | ss, ratio |
|---|---|---|---|---|---|---|
| delay rise / fall at 50 fF | 186.2 / 201.2 ps | 205.9 / 215.6 ps | 0.904 / 0.933 | 271.7 / 285.8 ps | 309.9 / 321.3 ps | 0.877 / 0.889 |
| transition rise / fall at 50 fF | 122.4 / 90.9 ps | 145.6 / 102.7 ps | 0.841 / 0.885 | 167.9 / 137.9 ps | 202.8 / 168.5 ps | 0.828 / 0.818 |
| delay rise / fall at 155 fF | 346.1 / 320.4 ps | 400.1 / 352.9 ps | 0.865 / 0.908 | 488.4 / 466.5 ps | 577.9 / 548.3 ps | 0.845 / 0.851 |
| transition rise / fall at 155 fF | 347.1 / 239.0 ps | 420.0 / 274.6 ps | 0.826 / 0.870 | 467.8 / 368.6 ps | 574.9 / 461.1 ps | 0.814 / 0.799 |

Every target is met at both corners, with the energy closest to its limit at 1.18. The cell spends that energy on more drive than the kit's: 4.8 um of pull-up against 4.0 um and 1.89 um of pull-down against 1.68 um, so at 50 to 155 fF it is 7 to 15% faster with 12 to 20% shorter transitions. Its leakage with A high at ss is 3.2 times the kit's, 21 pW against 7 pW. With A high the output n-fingers are off, and the kit's models give an nfet_01v8 of 0.63 um far more off current than one of 0.42 um, the kit cell's finger: 2.85 pA against 0.11 pA at 1.6 V and 100 C, measured on single devices at ss in a run of this change. No target bounds leakage. The area is 1.25 times the kit's, in 5 sites where the kit cell takes 6.
