# zpg_buf_1 buffer

zpg_buf_1 is a non-inverting buffer on the zpg12 template with the drive of the kit's sky130_fd_sc_hd__buf_1. One layout serves in rows of both types. Its first stage hangs from the always-on rails KAPWR and KAGND, so its inner node xb keeps its level in sleep whatever the row's virtual rail does. Its output stage hangs from the row's VPWR and VGND. The block flow uses it to buffer logic nets and, with zpg_buf_4, to build the clock tree (Wakerail architecture, sections Cells and Block flow). It must not drive SLEEP or SLEEP_B, which only the zpg_bufao cells may drive.

## Function

X = A

| A | xb | X |
|---|---|---|
| 0 | 1 | 0 |
| 1 | 0 | 1 |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| A | input | li1, x 0.185 to 0.435 um, y 1.695 to 2.025 um | the first stage's gate |
| X | output | met1, x 1.005 to 1.235 um, y 0.75 to 3.33 um, over the two li1 drain columns | the output |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | the output stage's p-source |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | the output stage's n-source |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, with a landing down to y 3.35 um at x 0.115 to 0.405 um | the first stage's p-source, true VDD |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, with a landing up to y 0.73 um at x 0.115 to 0.405 um | the first stage's n-source, true VSS |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

X lies on met1, because three sites leave no li1 path from the p-drain to the n-drain past the inner node's contact. You reach X on any of the tracks 2 to 9 over its strip, which also lies under the met2 track at x 1.15 um. A lies under track 5 and the met2 track at x 0.23 um. The landings of KAPWR and KAGND are part of those pins in the LEF, so a router keeps track 9 and track 2 free over them, as the template asks (Wakerail architecture, section Template). The cell leaves met2 free. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells). The n-well overhangs both sides by 0.19 um, so that the p-diffusion 0.135 um from each side stays enclosed at a row's end.

## Row type and nodes in sleep

You may place the cell in a row of either type. The block flow places it by X's level in sleep, in a header-connected row when X is low and in a footer-connected row when X is high (Wakerail architecture, section Row types and the power network). In both cases each node is held from a true rail.

| row | VPWR | VGND | A in sleep | xb | held by | X | held by |
|---|---|---|---|---|---|---|---|
| header-connected | VDDV | VSS | low | high | the first stage's p-device from KAPWR | low | the output n-device from VGND |
| footer-connected | VDD | VSSV | high | low | the first stage's n-device from KAGND | high | the output p-device from VPWR |

A sleep check on the extracted netlist held each row's virtual rail at its worst case, as the retention benches do (Wakerail architecture, section Benches). In the header-connected row VPWR was held at 0 V through 1 kohm and VGND was at 0 V. In the footer-connected row VGND was held at VDD through 1 kohm and VPWR was at VDD. KAPWR and VPB were at VDD, KAGND and VNB at 0 V, and the rails collapsed 1 ns into a 10 us run. The table gives the levels at the end of the run. This check was run from the author's own deck, which is not committed. The project's bench for the same case, `benches/retention_gates.sp`, is written separately and was not run for this datasheet.

| row | A | xb, tt | X, tt | xb, ss | X, ss |
|---|---|---|---|---|---|
| header-connected | 0 | 1.800 V | 0.000 V | 1.600 V | 0.000 V |
| header-connected | 1, not a legal sleep level there | 0.000 V | 0.534 V | 0.000 V | 0.439 V |
| footer-connected | 1 | 0.000 V | 1.800 V | 0.000 V | 1.600 V |
| footer-connected | 0, not a legal sleep level there | 1.800 V | 1.324 V | 1.600 V | 1.182 V |

xb stayed within 0.1 uV of its rail from 100 ns after the collapse to the end of the run in all eight cases. X keeps its rail only in the row that its sleep level selects. In the other row it hangs from the collapsed rail, which is why the flow places the cell by that level. The same check on a copy of the netlist with the first stage moved onto VPWR and VGND lost xb in two cases at each corner (0.488 V in place of 1.8 V in the header-connected row with A low, and 1.370 V in place of 0 V in the footer-connected row with A high, at tt). That is the failure of the case "buffer inner node" in the project's Design review.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| M1 | pfet_01v8_hvt | 0.65 / 0.15 | KAPWR and xb, gate A |
| M2 | nfet_01v8 | 0.53 / 0.15 | xb and KAGND, gate A |
| M3 | pfet_01v8_hvt | 0.715 / 0.15 | VPWR and X, gate xb |
| M4 | nfet_01v8 | 0.52 / 0.15 | X and VGND, gate xb |

The kit's cell uses 0.79 um for both p-devices and 0.52 um for both n-devices, and shares one source column between its stages. Here the stages have different supplies, so the middle column of the three holds the first stage's drains (xb) in the bands next to the well edge and the output stage's sources in the bands next to the rails, on separate diffusions 0.30 um apart. The output gate steps 0.06 um to the right past the inner bands, to keep 0.075 um from xb's diffusion. The bands leave 1.365 um of p-device height and 1.05 um of n-device height for the two stages together. The poly end caps keep 0.105 um from the row edges, and the poly contacts between the n- and p-diffusions keep 0.19 um from the n-diffusion and 0.235 um from the p-diffusion. The p-height is split toward the first stage's pull-up, because that device sets X's falling delay. The output stage's p-columns and xb's p-drain hold two contacts each. The first stage's p-source takes one contact at the top of its diffusion, which keeps its li1 clear of A's pad. The n-devices take one contact in each column, as their widths allow with the 0.06 um enclosure at a diffusion's end.

## Size

| property | value |
|---|---|
| width | 3 sites, 1.38 um |
| area | 5.6304 um2 |
| kit's sky130_fd_sc_hd__buf_1 | 1.38 by 2.72 um, 3.7536 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_buf_1 zpg_buf_4 --corners tt ss --build build/buffers --jobs 2` wrote from the netlists of `signoff extract signoff/zpg.toml zpg_buf_1 zpg_buf_4`, on the working tree of a214be2. lib/ was not written. The library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of A's capacitance (7.47 fF at tt, 7.28 fF at ss). Internal energy is the energy drawn from all supplies over one output edge, less leakage and less the load's C VDD squared on a rising output.

| figure | tt | ss |
|---|---|---|
| delay, X rising | 142.5 ps | 202.2 ps |
| delay, X falling | 128.3 ps | 186.5 ps |
| transition, X rising | 129.4 ps | 180.1 ps |
| transition, X falling | 55.0 ps | 83.9 ps |
| internal energy, X rising | 5.88 fJ | 4.92 fJ |
| internal energy, X falling | 11.39 fJ | 9.17 fJ |
| internal energy, rise + fall | 17.27 fJ | 14.08 fJ |
| A capacitance | 1.87 fF | 1.82 fF |
| leakage, A low | 2.74 pW | 7.03 pW |
| leakage, A high | 2.71 pW | 6.62 pW |

A's related supplies in the Liberty file are KAPWR and KAGND, and X's are VPWR and VGND. X's falling edge draws the larger energy, because xb's rise charges the output stage's gates from KAPWR.

## Comparison with sky130_fd_sc_hd__buf_1

Both extracted netlists were simulated side by side, one ngspice run a corner, with the kit's combined models and the options of the `[spice]` table. Both cells had the same straight input ramp of 50 ps from 20% to 80% and the same load, four of the kit cell's A inputs from the kit's Liberty (8.41 fF at tt, 8.24 fF at ss), as the report "Kit comparison" measures its pairs (section How the figures are made). Every supply pin of zpg_buf_1 was on VDD or ground. The deck is the author's own and is not committed. Each ratio is ours over the kit's, and the targets are those of the project's issue 12.

| figure | zpg_buf_1, tt | kit, tt | ratio | zpg_buf_1, ss | kit, ss | ratio | target |
|---|---|---|---|---|---|---|---|
| delay, X rising | 152.7 ps | 144.2 ps | 1.059 | 216.5 ps | 203.8 ps | 1.062 | at most 1.1 |
| delay, X falling | 132.5 ps | 125.5 ps | 1.056 | 193.4 ps | 180.7 ps | 1.070 | at most 1.1 |
| internal energy, rise + fall | 17.24 fJ | 17.78 fJ | 0.969 | 14.09 fJ | 14.60 fJ | 0.965 | at most 1.2 |
| transition, X rising | 143.2 ps | 127.8 ps | 1.121 | 199.8 ps | 176.4 ps | 1.133 | none |
| transition, X falling | 59.8 ps | 57.8 ps | 1.035 | 91.6 ps | 88.5 ps | 1.035 | none |
| A capacitance, charge over swing | 1.87 fF | 2.23 fF | 0.836 | 1.82 fF | 2.19 fF | 0.832 | none |
| area | 5.6304 um2 | 3.7536 um2 | 1.5 | | | | at most 1.5 |

Every target is met. X rises 12% to 13% more slowly than the kit's output, because the output pull-up is 0.715 um against the kit's 0.79 um. With each cell loaded by four of its own inputs instead, zpg_buf_1 carries the lighter load, and the delay ratios are 0.958 and 1.004 at tt and 0.961 and 1.014 at ss.
