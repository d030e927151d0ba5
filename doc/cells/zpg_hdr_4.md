# zpg_hdr_4 header switch array

zpg_hdr_4 is a header power switch. It joins the true supply on KAPWR to the row's VPWR rail, which carries VDDV in a header-connected row. It conducts while SLEEP is low and is off while SLEEP is high. The array is an end cell, four header slices and a second end cell, drawn as one cell with the left end cell mirrored.

A slice is one unit of current switch that abuts into larger switches. Each slice holds six fingers of pfet_01v8_hvt, and its diffusion runs to both of its sides, so the last finger of one slice is closed by the first source contact of the next slice or of the end cell. An end cell adds no device. It closes the diffusion and carries the SLEEP pin.

| property | value |
|---|---|
| device | pfet_01v8_hvt, L = 0.15 um |
| finger width | 1.66 um |
| fingers | 6 in a slice, 24 in the array |
| total device width | 39.84 um (24 x 1.66 um) |
| body | n-well on VPB |

## Pins

| pin | direction | layer | connects to |
|---|---|---|---|
| SLEEP | input | li1, one shape in each end cell | the gates of all 24 fingers through the poly gate bar. High turns the switch off. |
| KAPWR | inout, power | met1 track at y 3.47 to 3.61 um, and 12 met2 straps over the source columns | the sources, on true VDD |
| VPWR | inout, power | met1 rail at y 3.75 to 4.01 um, with met2 jumpers over the 12 drain columns | the drains, on VDDV in a header-connected row |
| VGND | inout, ground | met1 rail at y 0.07 to 0.33 um | no device. It carries the row's VSS past the cell. |
| KAGND | inout, ground | met1 track at y 0.47 to 0.61 um | no device. It carries true VSS past the cell. |
| VPB | inout | n-well | the body of the fingers |
| VNB | inout | p-well | no device |

The true supply enters on the met2 straps over the source columns as well as on the KAPWR track, because a 0.14 um track cannot carry a row's switch current (Wakerail architecture, section Template). The block flow lands a via2 on every source strap under a met3 bar at y 0.85 to 1.55 um, below the drain jumpers of an unflipped row, and joins the bar to met4 straps of the true net (`flow/power.py`). The two SLEEP shapes are joined inside the cell by the poly gate bar, so you may reach either one. The array has no well tie, so you place a zpg_tap_1 at most 15 um from it along each well, as for every row cell (Wakerail architecture, section Wells). The tap holds the n-well on KAPWR.

## Row type

You place zpg_hdr_4 only in a header-connected row, where VPWR carries VDDV and VGND carries VSS (Wakerail architecture, section Row types and the power network). In a footer-connected row its VPWR rail would carry true VDD, so the array would join VDD to itself and switch nothing. The array keeps its switch current inside its own row, from KAPWR to that row's VPWR.

## Size

| property | value |
|---|---|
| slice width | 6 sites, 2.76 um |
| end cell width | 2 sites, 0.92 um |
| array size | 28 sites, 12.88 um by 4.08 um |
| array area | 52.55 um2 |

## Gate pin capacitance

The Liberty views give SLEEP a capacitance, and no timing arcs, because a switch has no logic.

| corner | SLEEP capacitance (pF) |
|---|---|
| tt, 1.80 V, 25 C | 0.0438 |
| ss, 1.60 V, 100 C | 0.0432 |

## On-resistance and off current

The switch bench runs on the netlist that signoff extracts from the layout, wire resistance included. For the on-resistance it drives SLEEP at 0 V and holds KAPWR and VPB at the corner's VDD and VPWR 50 mV below it. For the off current it drives SLEEP at VDD and holds VPWR at 0 V, so the full VDD lies across the array. The limits are those of the Wakerail library specification (section Switch arrays of four slices), and they hold for the array.

| figure | tt | ss | limit |
|---|---|---|---|
| array on-resistance (ohm) | 126.8 | 162.2 | at most 200 |
| array off current (nA) | 0.0320 | 0.0286 | at most 1 |
| slice on-resistance (ohm), derived | 507.3 | 648.8 | none |
| slice off current (nA), derived | 0.00800 | 0.00715 | none |

The slice figures are derived from the array figures and were not simulated on a lone slice. The slice on-resistance is the array figure times four, and the slice off current is the array figure divided by four.

The figures come from the runs `signoff sim signoff/zpg.toml switch --corner tt` and `signoff sim signoff/zpg.toml switch --corner ss` at commit 3591a12.

## What signoff checks

Signoff does not check the lone slice or the end cell alone, because a slice's diffusion runs to both of its sides and is only closed by its neighbours. Signoff checks slices that abut, as their array zpg_hdr_4.
