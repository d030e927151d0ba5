# zpg_ftr_4 footer switch array

zpg_ftr_4 is a footer power switch. It joins the true ground on KAGND to the row's VGND rail, which carries VSSV in a footer-connected row. It conducts while SLEEP_B is high and is off while SLEEP_B is low. The array is an end cell, four footer slices and a second end cell, drawn as one cell with the left end cell mirrored.

A slice is one unit of current switch that abuts into larger switches. Each slice holds four fingers of nfet_01v8, and its diffusion runs to both of its sides, so the last finger of one slice is closed by the first source contact of the next slice or of the end cell. An end cell adds no device. It closes the diffusion and carries the SLEEP_B pin.

| property | value |
|---|---|
| device | nfet_01v8, L = 0.15 um |
| finger width | 1.42 um |
| fingers | 4 in a slice, 16 in the array |
| total device width | 22.72 um (16 x 1.42 um) |
| body | p-well on VNB |

## Pins

| pin | direction | layer | connects to |
|---|---|---|---|
| SLEEP_B | input | li1, one shape in each end cell | the gates of all 16 fingers through the poly gate bar. Low turns the switch off. |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um, and 8 met2 straps over the source columns | the sources, on true VSS |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um, with met2 jumpers over the 8 drain columns | the drains, on VSSV in a footer-connected row |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um | no device. It carries the row's VDD past the cell. |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um | no device. It carries true VDD past the cell. |
| VPB | inout | n-well | no device |
| VNB | inout | p-well | the body of the fingers |

The true ground enters on the met2 straps over the source columns as well as on the KAGND track, because a 0.14 um track cannot carry a row's switch current (Wakerail architecture, section Template). The block flow lands a via2 on every source strap under a met3 bar at y 2.30 to 3.00 um, above the drain jumpers of an unflipped row, and joins the bar to met4 straps of the true net (`flow/power.py`). The two SLEEP_B shapes are joined inside the cell by the poly gate bar, so you may reach either one. The array has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well, as for every row cell (Wakerail architecture, section Wells). The tap holds the p-well on KAGND.

## Row type

You place zpg_ftr_4 only in a footer-connected row, where VGND carries VSSV and VPWR carries VDD (Wakerail architecture, section Row types and the power network). In a header-connected row its VGND rail would carry true VSS, so the array would join VSS to itself and switch nothing. The array keeps its switch current inside its own row, from that row's VGND to KAGND.

## Size

| property | value |
|---|---|
| slice width | 4 sites, 1.84 um |
| end cell width | 2 sites, 0.92 um |
| array size | 20 sites, 9.20 um by 4.08 um |
| array area | 37.54 um2 |

## Gate pin capacitance

The Liberty views give SLEEP_B a capacitance, and no timing arcs, because a switch has no logic.

| corner | SLEEP_B capacitance (pF) |
|---|---|
| tt, 1.80 V, 25 C | 0.0314 |
| ss, 1.60 V, 100 C | 0.0304 |

## On-resistance and off current

The switch bench runs on the netlist that signoff extracts from the layout, wire resistance included. For the on-resistance it drives SLEEP_B at the corner's VDD and holds KAGND and VNB at 0 V and VGND at 50 mV. For the off current it drives SLEEP_B at 0 V and holds VGND at VDD, so the full VDD lies across the array. The limits are those of the Wakerail library specification (section Switch arrays of four slices), and they hold for the array.

| figure | tt | ss | limit |
|---|---|---|---|
| array on-resistance (ohm) | 51.0 | 72.4 | at most 100 |
| array off current (nA) | 0.00750 | 0.111 | at most 1 |
| slice on-resistance (ohm), derived | 204.1 | 289.7 | none |
| slice off current (nA), derived | 0.00187 | 0.0277 | none |

The slice figures are derived from the array figures and were not simulated on a lone slice. The slice on-resistance is the array figure times four, and the slice off current is the array figure divided by four.

The figures come from the runs `signoff sim signoff/zpg.toml switch --corner tt` and `signoff sim signoff/zpg.toml switch --corner ss` at commit 3591a12.

## What signoff checks

Signoff does not check the lone slice or the end cell alone, because a slice's diffusion runs to both of its sides and is only closed by its neighbours. Signoff checks slices that abut, as their array zpg_ftr_4.
