# Cell datasheets

Each datasheet here tells you what a cell is, its pins, the row type it may sit in, its size and gate capacitance, and its measured figures with the run that made them.

| cell | what it is | row type | datasheet |
|---|---|---|---|
| zpg_hdr_4 | header switch array of four slices, pfet_01v8_hvt, gate SLEEP | header-connected only | [zpg_hdr_4](zpg_hdr_4.md) |
| zpg_ftr_4 | footer switch array of four slices, nfet_01v8, gate SLEEP_B | footer-connected only | [zpg_ftr_4](zpg_ftr_4.md) |
| zpg_dff_d0q0_1 | ZPG D flip-flop, D low in sleep, Q forced low | either | [zpg_dff_d0q0_1](zpg_dff_d0q0_1.md) |
