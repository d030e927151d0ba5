Gate retention through sleep

* Buffer ports: A X VPWR VGND KAPWR KAGND VPB VNB (zpg_buf_1, zpg_buf_4, zpg_bufao_1)
* Tie ports: HI LO VPWR VGND KAPWR KAGND VPB VNB (zpg_conb_1)
* Header ports: SLEEP VPWR VGND KAPWR KAGND VPB VNB; its VPWR is VDDV
* Footer ports: SLEEP_B VPWR VGND KAPWR KAGND VPB VNB; its VGND is VSSV

* Two rows share one transient, each with its own array and hold:
*   header row  VPWR on VDDV, VGND on VSS, from a zpg_hdr_4
*   footer row  VPWR on VDD, VGND on VSSV, from a zpg_ftr_4
* KAPWR and VPB are on VDD and KAGND and VNB on VSS in both rows, as the taps tie them.
* Each placement below is a run with its own file:
*   buf_1_header, buf_4_header        A low in sleep, so X is low, as in a header row
*   buf_1_footer, buf_4_footer        A high in sleep, so X is high, as in a footer row
*   bufao_1_header_sleep              A on SLEEP, in the header row
*   bufao_1_header_sleep_b            A on SLEEP_B, in the header row
*   bufao_1_footer_sleep              A on SLEEP, in the footer row
*   bufao_1_footer_sleep_b            A on SLEEP_B, in the footer row
*   conb_1_header, conb_1_footer      one tie cell in each row
* A buffer with X high in a header row, or low in a footer row, loses X by its row
* alone, so the flow never places one there and the bench does not run it. Each
* buffer's A takes its sleep level at 5 ns, from the other level, so the levels are
* not a DC leftover. Outputs are unloaded.

* Each run writes RUN.txt for benches/retention_gates_post.py (wrdata, one time column,
* a header of names) with the columns time sleep vddv vssv and then the run's nets: the
* cell's pins and the inner nodes of each cell, by the schematic's names: xb of zpg_buf_1
* and zpg_buf_4, ab of zpg_bufao_1, and the gates hi_gate and lo_gate of zpg_conb_1's
* output devices. The post script takes each run with its nets' levels, awake and asleep;
* see the bench's post line in signoff/zpg.toml.

* Set the sequence
.param edge = 100p
.param input_change = 5n
.param sleep_start = 15n
.param sleep_length = 10u
.param sleep_end = {sleep_start + sleep_length}
.param hold_start = {sleep_start + edge + 0.5n}
.param hold_ramp = 0.5n
.param hold_resistance = 1k
.param wake_settle = 100n
.param stop_time = {sleep_end + edge + wake_settle}

* Supply the always-on rails
Vsupply vdd 0 {vdd}

* Raise SLEEP for 10 us
Vsleep sleep 0 PWL(0 0 {sleep_start} 0 {sleep_start + edge} {vdd}
+ {sleep_end} {vdd} {sleep_end + edge} 0)
Bsleep_b sleep_b 0 V = {vdd} - v(sleep)

* Hold the rails once the switches are off, until SLEEP falls
* (hold is 0 or 1; each hold is a 1 kohm conductance scaled by it)
Vhold hold 0 PWL(0 0 {hold_start} 0 {hold_start + hold_ramp} 1
+ {sleep_end} 1 {sleep_end + edge} 0)

* Build the header row's rail
Xheader sleep vddv 0 vdd 0 vdd 0 zpg_hdr_4
Bhold_vddv vddv 0 I = v(hold) * v(vddv) / {hold_resistance}

* Build the footer row's rail
Xfooter sleep_b vdd vssv vdd 0 vdd 0 zpg_ftr_4
Bhold_vssv vssv 0 I = v(hold) * (v(vssv) - {vdd}) / {hold_resistance}

* Drive the buffers' inputs, one low in sleep and one high
Vinput_low input_low 0 PWL(0 {vdd} {input_change} {vdd} {input_change + edge} 0)
Vinput_high input_high 0 PWL(0 0 {input_change} 0 {input_change + edge} {vdd})

* Give each placement its own input net, so that its run can name it
Vbuf_1_header_a buf_1_header_a input_low 0
Vbuf_1_footer_a buf_1_footer_a input_high 0
Vbuf_4_header_a buf_4_header_a input_low 0
Vbuf_4_footer_a buf_4_footer_a input_high 0
Vbufao_1_header_sleep_a bufao_1_header_sleep_a sleep 0
Vbufao_1_header_sleep_b_a bufao_1_header_sleep_b_a sleep_b 0
Vbufao_1_footer_sleep_a bufao_1_footer_sleep_a sleep 0
Vbufao_1_footer_sleep_b_a bufao_1_footer_sleep_b_a sleep_b 0

* Place the buffers
Xbuf_1_header buf_1_header_a buf_1_header_x vddv 0 vdd 0 vdd 0 zpg_buf_1
Xbuf_1_footer buf_1_footer_a buf_1_footer_x vdd vssv vdd 0 vdd 0 zpg_buf_1
Xbuf_4_header buf_4_header_a buf_4_header_x vddv 0 vdd 0 vdd 0 zpg_buf_4
Xbuf_4_footer buf_4_footer_a buf_4_footer_x vdd vssv vdd 0 vdd 0 zpg_buf_4

* Place the always-on buffers on SLEEP and SLEEP_B
Xbufao_1_header_sleep bufao_1_header_sleep_a bufao_1_header_sleep_x vddv 0 vdd 0 vdd 0
+ zpg_bufao_1
Xbufao_1_header_sleep_b bufao_1_header_sleep_b_a bufao_1_header_sleep_b_x vddv 0 vdd 0 vdd 0
+ zpg_bufao_1
Xbufao_1_footer_sleep bufao_1_footer_sleep_a bufao_1_footer_sleep_x vdd vssv vdd 0 vdd 0
+ zpg_bufao_1
Xbufao_1_footer_sleep_b bufao_1_footer_sleep_b_a bufao_1_footer_sleep_b_x vdd vssv vdd 0 vdd 0
+ zpg_bufao_1

* Place the tie cells
Xconb_1_header conb_1_header_hi conb_1_header_lo vddv 0 vdd 0 vdd 0 zpg_conb_1
Xconb_1_footer conb_1_footer_hi conb_1_footer_lo vdd vssv vdd 0 vdd 0 zpg_conb_1

* Simulate through sleep and wake-up
* (the step, 1 ns, also caps the time step; the sources' corners set finer ones)
.tran 1n {stop_time}

.control
run
set wr_singlescale
set wr_vecnames

* Name the columns that every run shares
let sleep = v(sleep)
let vddv = v(vddv)
let vssv = v(vssv)

* Write each buffer run
foreach run buf_1_header buf_1_footer buf_4_header buf_4_footer
  let A = v({$run}_a)
  let xb = v(x{$run}.xb)
  let X = v({$run}_x)
  wrdata {$run}.txt sleep vddv vssv A xb X
end

* Write each always-on buffer run
foreach run bufao_1_header_sleep bufao_1_header_sleep_b bufao_1_footer_sleep bufao_1_footer_sleep_b
  let A = v({$run}_a)
  let ab = v(x{$run}.ab)
  let X = v({$run}_x)
  wrdata {$run}.txt sleep vddv vssv A ab X
end

* Write each tie cell run
foreach run conb_1_header conb_1_footer
  let HI = v({$run}_hi)
  let LO = v({$run}_lo)
  let hi_gate = v(x{$run}.hi_gate)
  let lo_gate = v(x{$run}.lo_gate)
  wrdata {$run}.txt sleep vddv vssv HI LO hi_gate lo_gate
end
.endc
.end
