# zpg_dff_d0q0_1 ZPG flip-flop

zpg_dff_d0q0_1 is a positive-edge master-slave D flip-flop for zigzag power gating, after Figure 4 (a) of "Cell-Based Semicustom Design of Zigzag Power Gating Circuits" (Shin and Kim). Q takes D at the rising edge of CLK while SLEEP is low, and Q is forced low while SLEEP is high. You use it where the sleep vector wants the flip-flop's output low and its D input is low in sleep. The slave latch hangs from the always-on rails, so the state survives sleep and Q shows it again when SLEEP falls.

## Function

| SLEEP | CLK | Q |
|---|---|---|
| 0 | rising edge | D |
| 0 | otherwise | the stored state |
| 1 | any | 0, and the state is kept |

In the Liberty file Q's function is `IQ & !SLEEP`, the stored state forced low while SLEEP is high.

## Pins

| pin | direction | layer | what it is |
|---|---|---|---|
| D | input | li1 | data, low in sleep |
| CLK | input | li1 | clock, held low from before SLEEP rises until wake-up completes |
| SLEEP | input | li1 | forces Q low and marks sleep |
| Q | output | li1 | the flip-flop's output |
| VPWR | inout, power | met1 rail | passes through; no device uses it |
| VGND | inout, ground | met1 rail | passes through; no device uses it |
| KAPWR | inout, power | met1 track | true VDD, through landings where track 9 is kept empty |
| KAGND | inout, ground | met1 track | true VSS, through landings where track 2 is kept empty |
| VDDV | inout, power | met2 | the header's virtual supply |
| VSSV | inout, ground | met2 | the footer's virtual ground |
| VPB | inout | n-well | body of the p-devices, on KAPWR through the taps |
| VNB | inout | p-well | body of the n-devices, on KAGND through the taps |

The cell draws on VDDV and VSSV through two met2 pins, so you can place it in a row of either type. The block's second power pass joins each of them to the nearest rail of its net with a met2 stub (Wakerail architecture, section Row types and the power network). The cell uses met2 inside, away from the rail bands, for these pins and for the two jumpers of the master transmission gate's clocks.

## Clock protocol

Hold CLK low from before SLEEP rises until wake-up has completed. A raw clock that is high when SLEEP falls reaches the flip-flop as a rising edge while D still holds its sleep level, and a clock edge that meets SLEEP's rising edge can leave a pulse shorter than the minimum width. `benches/retention_illegal.sp` shows both losses, and they stay listed in `signoff/pending` until the always-on clock gate of release 2.

## Nodes in sleep

In sleep D is low, CLK is low and SLEEP is high. Each stage hangs from the supply pair that holds its output at its sleep level, as the method asks (Cell-Based Semicustom Design of Zigzag Power Gating Circuits, Section 3.1).

| node | what drives it | level in sleep | supply pair |
|---|---|---|---|
| ckb | clock inverter 1 | high | KAPWR and VSSV |
| ck | clock inverter 2 | low | VDDV and KAGND |
| db | input inverter | high | KAPWR and VSSV |
| m1 | master transmission gate from db, on while CLK is low, so in sleep | high | db's pair, KAPWR and VSSV |
| m1 | master feedback, on while CLK is high, so off in sleep | high | KAPWR and KAGND |
| m2 | master inverter | low | VDDV and KAGND |
| s1 | slave input stage, on while CLK is high, so off in sleep | the stored state | KAPWR and KAGND |
| s1 | slave keeper | the stored state | KAPWR and KAGND |
| s2 | slave forward inverter | the stored state, inverted | KAPWR and KAGND |
| Q | output NOR with SLEEP | low | VDDV and KAGND |

The master feedback pulls down to KAGND rather than VSSV, because it is off in sleep and the diffusion break that VSSV would need does not fit in the cell's 21 sites. Its two stacked off n-devices are the only leakage this adds. The keeper's pull-down is clocked off while CLK is high, so the slave input stage never fights it. An unclocked keeper could not be written at tt or ss (pre-layout check, `tests/cases/dff/prelayout_check.py`).

## Devices

| stage | p-devices (pfet_01v8_hvt) | n-devices (nfet_01v8) |
|---|---|---|
| clock inverters, input inverter | 0.64 / 0.15 | 0.42 / 0.15 |
| master transmission gate | 0.64 / 0.15 | 0.42 / 0.15 |
| master inverter | 0.64 / 0.15 | 0.42 / 0.15 |
| master feedback | two of 0.64 / 0.15 | two of 0.42 / 0.15 |
| slave input stage | two of 0.64 / 0.15 | two of 0.64 / 0.25 |
| slave forward inverter | 0.64 / 0.15 | 0.42 / 0.15 |
| slave keeper | 0.42 / 0.15 | two of 0.42 / 0.15, one clocked |
| output NOR | two of 0.64 / 0.15 in series | two of 0.65 / 0.15 |

## Timing

These figures are read from lib/zpg12_tt.lib and lib/zpg12_ss.lib as committed in ea6e42c, which char/characterise.py wrote from the netlist of signoff extract. Delays are 50% to 50% and transitions 20% to 80%. The clock-to-Q and SLEEP-to-Q figures are interpolated at 50 ps input slew and a load of four D inputs (7.7 fF at tt, 7.5 fF at ss). Setup, hold and pulse width are the table points at 10 ps on both slews.

| figure | tt | ss |
|---|---|---|
| CLK to Q, Q rising | 608 ps | 953 ps |
| CLK to Q, Q falling | 379 ps | 604 ps |
| Q rise / fall transition after CLK | 315 / 86 ps | 462 / 132 ps |
| SLEEP to Q, Q falling | 55 ps | 76 ps |
| SLEEP to Q, Q rising (SLEEP falls with a stored 1) | 277 ps | 406 ps |
| setup, D rising / D falling | 74.6 / 148.8 ps | 140.2 / 256.4 ps |
| hold, D rising / D falling | -62.7 / -44.1 ps | -115.9 / -63.9 ps |
| minimum pulse width, CLK high / low | 227.1 / 230.0 ps | 388.9 / 363.3 ps |
| pin capacitance D / CLK / SLEEP | 1.92 / 1.92 / 2.18 fF | 1.88 / 1.88 / 2.13 fF |
| leakage, mean of seven states | 12.8 pW | 30.5 pW |

Setup and hold are the offsets at which clock-to-Q has grown by 10% over its value with a long setup or hold, under a load of four D inputs. Setup with D falling is the longer one, because a falling D must pull the master node up through the input inverter and the transmission gate before CLK closes them. Q rises slowly, because its pull-up is two pfet_01v8_hvt of 0.64 um in series, the widest that the cell's 21 sites allow.

## Energy

Energies are internal energies from the cell's supplies, less leakage, at 50 ps input slew. A CLK edge that moves Q is counted in Q's arc, and the CLK pin's own groups hold only edges with D and Q at the same level.

| figure | Liberty condition | tt | ss |
|---|---|---|---|
| CLK rise + fall, D and Q low | `!D & !SLEEP & !Q` | 48.4 fJ | 38.7 fJ |
| CLK rise + fall, D and Q high | `D & !SLEEP & Q` | 48.8 fJ | 41.2 fJ |
| D rise + fall, CLK low | `!CLK` | 45.8 fJ | 38.2 fJ |
| D rise + fall, CLK high | `CLK` | 6.5 fJ | 5.7 fJ |

## Size

| property | value |
|---|---|
| width | 21 sites, 9.66 um |
| area | 39.413 um2, within the specification's goal of 40 um2 |

## Retention

`benches/retention_cell.sp` runs the flip-flop with a zpg_hdr_4 on VDDV and a zpg_ftr_4 on VSSV. It stores 0, and in a second run 1, sleeps 10 us with VDDV held at VSS and VSSV at VDD through 1 kohm, and wakes. A third run toggles the raw clock through sleep behind an ideal stand-in for the forcing-low cell. `benches/retention_post.py` counts a net as lost when it leaves 10% of VDD of its rail in sleep or comes back at another value.

| corner | lost nets | worst net | its deviation | band |
|---|---|---|---|---|
| tt | 0 | s1, storing 0 | 5.6 mV | 180 mV |
| ss | 0 | s1, storing 0 | 6.5 mV | 160 mV |

These figures come from the whole sign-off run of CI on commit 797278f (`bash .ci/run`, its `signoff run signoff/zpg.toml`, post script output of the retention_cell bench). The fault `tests/faults/retention_on_virtual_rail.patch`, which moves the slave latch onto VDDV and VSSV, loses 6 nets at tt and at ss in the same run.
