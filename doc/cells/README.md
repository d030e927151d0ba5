# Cell datasheets

Each datasheet here tells you what a cell is, its pins, the row type it may sit in, its size and gate capacitance, and its measured figures with the run that made them.

| cell | what it is | row type | datasheet |
|---|---|---|---|
| zpg_hdr_4 | header switch array of four slices, pfet_01v8_hvt, gate SLEEP | header-connected only | [zpg_hdr_4](zpg_hdr_4.md) |
| zpg_ftr_4 | footer switch array of four slices, nfet_01v8, gate SLEEP_B | footer-connected only | [zpg_ftr_4](zpg_ftr_4.md) |
| zpg_dff_d0q0_1 | ZPG D flip-flop, D low in sleep, Q forced low | either | [zpg_dff_d0q0_1](zpg_dff_d0q0_1.md) |
| zpg_buf_1 | buffer, first stage on KAPWR and KAGND, output stage on VPWR and VGND | either, by X's level in sleep | [zpg_buf_1](zpg_buf_1.md) |
| zpg_buf_4 | buffer of drive 4, supplied as zpg_buf_1 | either, by X's level in sleep | [zpg_buf_4](zpg_buf_4.md) |
| zpg_nand2_1 | two-input NAND, the kit's nand2_1 devices | either, by Y's level in sleep | [zpg_nand2_1](zpg_nand2_1.md) |
| zpg_nor2_1 | two-input NOR, the kit's nor2_1 devices | either, by Y's level in sleep | [zpg_nor2_1](zpg_nor2_1.md) |
| zpg_bufao_1 | always-on buffer on KAPWR and KAGND, drive 1, for SLEEP and SLEEP_B | either | [zpg_bufao_1](zpg_bufao_1.md) |
| zpg_bufao_4 | always-on buffer on KAPWR and KAGND, drive 4, for large SLEEP and SLEEP_B nets | either | [zpg_bufao_4](zpg_bufao_4.md) |
| zpg_conb_1 | tie cell, HI = 1 and LO = 0 through devices on KAPWR and KAGND | either | [zpg_conb_1](zpg_conb_1.md) |
