# zpg_conb_1 tie cell

zpg_conb_1 gives a constant 1 on HI and a constant 0 on LO, held from the always-on KAPWR and KAGND, so both levels stay through sleep in a row of either type. Each output comes from a device, as in a tie cell, so that no gate of the block is wired straight to a supply. VPWR and VGND pass through the cell untouched. Its counterpart in the kit is sky130_fd_sc_hd__conb_1, which ties its outputs to VPWR and VGND through short poly resistors.

## Function

| output | level |
|---|---|
| HI | 1, at KAPWR |
| LO | 0, at KAGND |

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| HI | output | li1, x 1.035 to 1.205 um, y 2.465 to 3.685 um (tracks 7 and 8) | the drain of the pull-up M1 |
| LO | output | li1, x 0.175 to 0.345 um, y 0.25 to 1.275 um (track 3) | the drain of the pull-down M4 |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | no device. It carries the row's VPWR past the cell. |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | no device. It carries the row's VGND past the cell. |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, with a landing over the middle column | the sources of both p-devices, on true VDD |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, with a landing over the middle column | the sources of both n-devices, on true VSS |
| VPB | inout | n-well | the body of the p-devices |
| VNB | inout | p-well | the body of the n-devices |

HI lies under the met2 track at x 1.15 um and LO under the one at x 0.23 um. The landings on KAPWR and KAGND keep track 9 and track 2 empty above and below the middle column (Wakerail architecture, section Template). The cell uses no met2. It has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well (Wakerail architecture, section Wells).

## Devices

| device | type | W / L (um) | between |
|---|---|---|---|
| M1 | pfet_01v8_hvt | 1.30 / 0.15 | HI and KAPWR, gate hi_gate |
| M2 | nfet_01v8 | 1.00 / 0.15 | hi_gate and KAGND, gate hi_gate (diode) |
| M3 | pfet_01v8_hvt | 1.30 / 0.15 | lo_gate and KAPWR, gate lo_gate (diode) |
| M4 | nfet_01v8 | 1.00 / 0.15 | LO and KAGND, gate lo_gate |

M2 holds hi_gate at KAGND, so M1 is fully on and pulls HI up; M3 holds lo_gate at KAPWR, so M4 pulls LO down. The two outputs are independent. A first draft had two devices, HI's pull-up gated by LO and LO's pull-down gated by HI, as many tie cells have. Under a resistive load it has a second state: with 100 kohm from HI to ground and from LO to VDD, the operating point found HI at 0 V and LO at VDD at both corners, and with 1 Mohm at tt HI at 0.65 V. The four-device cell has no such feedback, and its operating point found the right levels under every load in the comparison below. The n-row holds M4 and M2, the p-row M3 and M1, so each gate line serves one net in both rows, and the devices take all the height that the gate contacts between the rows leave them.

## Row type and sleep

You may place the cell in a row of either type. No device touches VPWR or VGND. A run of the extracted cell with VPWR held at 0 V and VGND at VDD, the reverse of their awake levels, gave HI at VDD and LO at 0 V to 0.1 mV at tt and at ss, as with the rails awake. The deck of that run is a design aid of this change and is not in the repository.

## Size

| property | value |
|---|---|
| width | 3 sites, 1.38 um |
| area | 5.6304 um2 |
| kit's sky130_fd_sc_hd__conb_1 | 1.38 by 2.72 um, 3.7536 um2 |
| ratio | 1.5, the height ratio of the two templates |

## Liberty

The group comes from `python3 -m char.characterise --cells zpg_bufao_1 zpg_bufao_4 zpg_conb_1 --corners tt ss --build build/alwayson --jobs 2`, run on the netlist of `signoff extract signoff/zpg.toml zpg_conb_1` on the working tree of a214be2. lib/ was not written. As in the kit's conb_1, the group holds the area, the footprint, one leakage figure, the pg pins and the two outputs with their functions, and no arcs.

| entry | value |
|---|---|
| area | 5.6304 |
| cell_leakage_power | 0 at tt and at ss |
| pin HI | direction output, function "1", related to KAPWR and KAGND, power_down_function "(!KAPWR + KAGND)" |
| pin LO | direction output, function "0", related to KAPWR and KAGND, power_down_function "(!KAPWR + KAGND)" |

No device of the cell has a voltage across it, so its supply current in the operating point is rounding, up to about 5e-17 A either way (-3.7e-8 nW at tt in the characterisation run). The characteriser writes a tie cell's leakage below 0.1 pW as zero, and fails on a negative leakage of 0.1 pW or more. The kit's Liberty gives its conb_1 3.2 pW at tt and 3.0 pW at ss; in our simulation with the kit's models it too draws nothing. The output pins carry no max_capacitance, because no table bounds their load. Characterising the cell takes 5 to 8 s a corner, one operating point each.

Signoff's logic check holds HI and LO to their functions at tt and ss, and its liberty check passed the group. Its arcs check notes that the cell has no arc to simulate and does not compare the leakage, so `tests/test_char_tie.py` holds the group and the leakage rule.

## Comparison with the kit's conb_1

Both cells ran side by side in one ngspice process a corner, on the netlists that `signoff extract signoff/zpg.toml zpg_conb_1 sky130_fd_sc_hd__conb_1` wrote, with the kit's combined models (`char.config.model_library()`) and the options of `char.config.spice_options()`. Each copy of a cell had its own VDD source on every power pin. A load either drew a current out of HI to ground and pushed the same into LO from VDD, or put a resistor from HI to ground and one from LO to VDD. The figures are operating points. The deck is a design aid of this change and is not in the repository.

| load | tt, ours, HI / LO | tt, kit, HI / LO | ss, ours, HI / LO | ss, kit, HI / LO |
|---|---|---|---|---|
| none | 1.8000 V / 0.0 mV | 1.8000 V / 0.0 mV | 1.6000 V / 0.0 mV | 1.6000 V / 0.0 mV |
| 1 uA | 1.7969 V / 0.8 mV | 1.8000 V / 0.005 mV | 1.5958 V / 1.3 mV | 1.6000 V / 0.006 mV |
| 10 uA | 1.7679 V / 8.1 mV | 1.7999 V / 0.05 mV | 1.5565 V / 13.3 mV | 1.5999 V / 0.06 mV |
| 1 Mohm | 1.7943 V / 1.5 mV | 1.8000 V / 0.009 mV | 1.5933 V / 2.1 mV | 1.6000 V / 0.009 mV |
| 100 kohm | 1.7432 V / 14.6 mV | 1.7999 V / 0.09 mV | 1.5323 V / 21.2 mV | 1.5999 V / 0.09 mV |
| 10 kohm | 1.2118 V / 149.6 mV | 1.7991 V / 0.9 mV | 0.9035 V / 220.0 mV | 1.5991 V / 0.9 mV |

| figure | tt, ours | tt, kit | ss, ours | ss, kit |
|---|---|---|---|---|
| leakage, simulated | rounding, 0 in Liberty | 0 | rounding, 0 in Liberty | 0 |
| output resistance of HI at 10 uA | 3.2 kohm | 5 ohm | 4.3 kohm | 6 ohm |
| output resistance of LO at 10 uA | 0.8 kohm | 5 ohm | 1.3 kohm | 6 ohm |

The kit's poly resistors are a few ohms, so its outputs hardly move under any load. Ours come through devices and move by kohms: they are made for gate inputs, which draw no current, and they stay within 0.5% of VDD of their rails down to 1 Mohm of load, and within 3.2% at tt and 4.2% at ss with 100 kohm. A load of 10 kohm pulls HI down to 67% of VDD at tt and 56% at ss. Leakage, the other figure the comparison asks for, is zero in the simulation for both cells.
