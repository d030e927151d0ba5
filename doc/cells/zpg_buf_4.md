# zpg_buf_4 buffer

zpg_buf_4 is a non-inverting buffer on the zpg12 template with four times the drive of zpg_buf_1, the counterpart of the kit's sky130_fd_sc_hd__buf_4. One layout serves in rows of both types. Its first stage hangs from the always-on rails KAPWR and KAGND, so its inner node xb keeps its level in sleep whatever the row's virtual rail does. Its output stage hangs from the row's VPWR and VGND. The block flow uses it with zpg_buf_1 to build the clock tree (Wakerail architecture, sections Cells and Block flow). It must not drive SLEEP or SLEEP_B, which only the zpg_bufao cells may drive.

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
| X | output | li1, x 1.555 to 1.725 um, y 0.235 to 3.855 um | the output stage's shared drain column |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | the output stage's p-sources |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | the output stage's n-sources |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, with a landing down to y 3.35 um at x 0.115 to 0.405 um | the first stage's p-source, true VDD |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, with a landing up to y 0.73 um at x 0.115 to 0.405 um | the first stage's n-source, true VSS |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

You reach X on any of the tracks 2 to 9, and under the met2 track at x 1.61 um. A lies under track 5 and the met2 track at x 0.23 um. The landings of KAPWR and KAGND are part of those pins in the LEF, so a router keeps track 9 and track 2 free over them, as the template asks (Wakerail architecture, section Template). The cell wires on li1 alone and leaves met1 between the rails and met2 free. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells). The n-well overhangs both sides by 0.19 um, so that the p-diffusion 0.135 um from each side stays enclosed at a row's end.

## Row type and nodes in sleep

You may place the cell in a row of either type. The block flow places it by X's level in sleep, in a header-connected row when X is low and in a footer-connected row when X is high (Wakerail architecture, section Row types and the power network). In both cases each node is held from a true rail.

| row | VPWR | VGND | A in sleep | xb | held by | X | held by |
|---|---|---|---|---|---|---|---|
| header-connected | VDDV | VSS | low | high | the first stage's p-device from KAPWR | low | the output n-devices from VGND |
| footer-connected | VDD | VSSV | high | low | the first stage's n-device from KAGND | high | the output p-devices from VPWR |

A sleep check on the extracted netlist held each row's virtual rail at its worst case, as the retention benches do (Wakerail architecture, section Benches). In the header-connected row VPWR was held at 0 V through 1 kohm and VGND was at 0 V. In the footer-connected row VGND was held at VDD through 1 kohm and VPWR was at VDD. KAPWR and VPB were at VDD, KAGND and VNB at 0 V, and the rails collapsed 1 ns into a 10 us run. The table gives the levels at the end of the run. This check was run from the author's own deck, which is not committed. The project's bench for the same case, `benches/retention_gates.sp`, is written separately and was not run for this datasheet.

| row | A | xb, tt | X, tt | xb, ss | X, ss |
|---|---|---|---|---|---|
| header-connected | 0 | 1.800 V | 0.000 V | 1.600 V | 0.000 V |
| header-connected | 1, not a legal sleep level there | 0.000 V | 0.534 V | 0.000 V | 0.419 V |
| footer-connected | 1 | 0.000 V | 1.800 V | 0.000 V | 1.600 V |
| footer-connected | 0, not a legal sleep level there | 1.800 V | 1.390 V | 1.600 V | 1.262 V |

xb stayed within 0.1 uV of its rail from 100 ns after the collapse to the end of the run in all eight cases. X keeps its rail only in the row that its sleep level selects. In the other row it hangs from the collapsed rail, which is why the flow places the cell by that level.

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| M1 | pfet_01v8_hvt | 1.0 / 0.15 | KAPWR and xb, gate A |
| M2 | nfet_01v8 | 0.75 / 0.15 | xb and KAGND, gate A |
| M3 | pfet_01v8_hvt | two fingers of 1.665 / 0.15 | VPWR and X, gate xb |
| M4 | nfet_01v8 | two fingers of 1.35 / 0.15 | X and VGND, gate xb |

The first stage sits left of a diffusion break and the output stage right of it, with its two fingers on either side of one shared drain column. The output fingers are as tall as the row allows. The p-diffusion runs from the n-well's enclosure at y 2.18 um to the poly end cap's limit at y 3.845 um, and the n-diffusion from y 0.235 um up to y 1.585 um, where the poly contacts between the rows begin to need their room (0.19 um from n-diffusion and 0.235 um from p-diffusion). The output stage has 3.33 um of p-device and 2.70 um of n-device, against the kit's 4.0 and 2.6 um in four fingers. Sizing runs of the comparison deck below with three output fingers gave internal energy ratios of 1.12 (fingers of 1.45 and 0.95 um) and 1.36 (fingers as tall as the row allows) at delay ratios of 0.91 to 0.93. Two tall fingers give delays within 0.02 of those at 0.92 of the kit's energy, with six transistors in place of eight, which also shortens the characterisation. The output columns hold four or five p-contacts and three or four n-contacts each. The first stage is sized near the kit's 1.0 and 0.65 um, so that A's capacitance stays close to the kit's. A first stage of 1.2 and 0.9 um was 7% to 10% faster but raised A's capacitance to 1.22 times the kit's. The diffusion ends 0.565 um from the cell's right side. Five sites would need 0.03 um less than the two stages and the diffusion break take.

## Size

| property | value |
|---|---|
| width | 6 sites, 2.76 um |
| area | 11.2608 um2 |
| kit's sky130_fd_sc_hd__buf_4 | 2.76 by 2.72 um, 7.5072 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Timing and energy

These figures are read from the Liberty files that `python3 -m char.characterise --cells zpg_buf_1 zpg_buf_4 --corners tt ss --build build/buffers --jobs 2` wrote from the netlists of `signoff extract signoff/zpg.toml zpg_buf_1 zpg_buf_4`, on the working tree of a214be2. lib/ was not written. The library's own Liberty files come from the owner's next whole run. Delays are 50% to 50% and transitions 20% to 80%, interpolated at 50 ps input slew and a load of four of A's capacitance (11.02 fF at tt, 10.79 fF at ss). Internal energy is the energy drawn from all supplies over one output edge, less leakage and less the load's C VDD squared on a rising output.

| figure | tt | ss |
|---|---|---|
| delay, X rising | 102.5 ps | 145.2 ps |
| delay, X falling | 138.3 ps | 193.2 ps |
| transition, X rising | 47.9 ps | 65.9 ps |
| transition, X falling | 32.9 ps | 45.9 ps |
| internal energy, X rising | 19.77 fJ | 16.22 fJ |
| internal energy, X falling | 29.26 fJ | 23.21 fJ |
| internal energy, rise + fall | 49.03 fJ | 39.42 fJ |
| A capacitance | 2.75 fF | 2.70 fF |
| leakage, A low | 5.06 pW | 10.29 pW |
| leakage, A high | 4.23 pW | 23.13 pW |

A's related supplies in the Liberty file are KAPWR and KAGND, and X's are VPWR and VGND. X falls later than it rises, because xb's rise through the first stage's pfet_01v8_hvt is the slow edge, as in the kit's cell.

## Comparison with sky130_fd_sc_hd__buf_4

Both extracted netlists were simulated side by side, one ngspice run a corner, with the kit's combined models and the options of the `[spice]` table. Both cells had the same straight input ramp of 50 ps from 20% to 80% and the same load, four of the kit cell's A inputs from the kit's Liberty (9.60 fF at tt, 9.66 fF at ss), as the report "Kit comparison" measures its pairs (section How the figures are made). Every supply pin of zpg_buf_4 was on VDD or ground. The deck is the author's own and is not committed. Each ratio is ours over the kit's, and the targets are those of the project's issue 12.

| figure | zpg_buf_4, tt | kit, tt | ratio | zpg_buf_4, ss | kit, ss | ratio | target |
|---|---|---|---|---|---|---|---|
| delay, X rising | 99.3 ps | 106.6 ps | 0.932 | 141.7 ps | 155.5 ps | 0.911 | at most 1.1 |
| delay, X falling | 136.5 ps | 149.9 ps | 0.911 | 191.6 ps | 212.1 ps | 0.904 | at most 1.1 |
| internal energy, rise + fall | 48.85 fJ | 53.37 fJ | 0.915 | 39.31 fJ | 42.90 fJ | 0.916 | at most 1.2 |
| transition, X rising | 43.6 ps | 40.8 ps | 1.067 | 61.3 ps | 59.2 ps | 1.035 | none |
| transition, X falling | 31.7 ps | 35.3 ps | 0.898 | 44.5 ps | 50.1 ps | 0.887 | none |
| A capacitance, charge over swing | 2.75 fF | 2.58 fF | 1.068 | 2.70 fF | 2.53 fF | 1.067 | none |
| area | 11.2608 um2 | 7.5072 um2 | 1.5 | | | | at most 1.5 |

Every target is met. With each cell loaded by four of its own inputs instead, the delay ratios are 0.950 and 0.918 at tt and 0.927 and 0.911 at ss, and the internal energy ratios 0.917 and 0.918.
