Flip-flop retention under the two illegal clock phases

* Flip-flop ports: D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB
* Header ports: SLEEP VPWR VGND KAPWR KAGND VPB VNB; its VPWR is VDDV
* Footer ports: SLEEP_B VPWR VGND KAPWR KAGND VPB VNB; its VGND is VSSV

* The two clock phases that the clock protocol forbids (design review finding 2).
* They are expected to lose the state: listed misses, not a bar.
* Each run stores 1, with the sleep, holds and rails of benches/retention_cell.sp:
*   clock_high_at_wake    the raw clock rises in sleep and is still high when SLEEP falls
*   edge_at_sleep_LEADps  the raw clock rises LEAD ps before SLEEP (both at half VDD)
*                         and falls in mid-sleep, leaving a pulse of about LEAD on CLK;
*                         LEAD runs from 0 to 1000 ps, from a runt to a full pulse
* CLK comes through the same stand-in for zpg_isolo_1 as in benches/retention_cell.sp.

* Each run writes NAME.txt with the columns of benches/retention_cell.sp:
*   time d clk sleep q ckb ck db m1 m2 s1 s2 vddv vssv
* The post script takes each run with the value it stores (one line):
*   post = "python3 benches/retention_post.py clock_high_at_wake:1 edge_at_sleep_0ps:1
*     edge_at_sleep_100ps:1 edge_at_sleep_200ps:1 edge_at_sleep_300ps:1
*     edge_at_sleep_500ps:1 edge_at_sleep_1000ps:1"

* Set the sequence
.param edge = 100p
.param sleep_start = 15n
.param sleep_length = 10u
.param sleep_end = {sleep_start + sleep_length}
.param sleep_middle = {sleep_start + sleep_length / 2}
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

* Build one run: flip-flop, header and footer arrays, and the holds on their rails
.subckt sleeping_flop d clk q vddv vssv sleep sleep_b hold vdd
Xflop d clk sleep q vddv vssv vdd 0 vddv vssv vdd 0 zpg_dff_d0q0_1
Xheader sleep vddv 0 vdd 0 vdd 0 zpg_hdr_4
Xfooter sleep_b vdd vssv vdd 0 vdd 0 zpg_ftr_4
Bhold_vddv vddv 0 I = v(hold) * v(vddv) / {hold_resistance}
Bhold_vssv vssv 0 I = v(hold) * (v(vssv) - {vdd}) / {hold_resistance}
.ends

* Stand in for zpg_isolo_1, not built yet: an ideal behavioural AND of the raw clock
* and NOT SLEEP, switching at VDD/2 with edges about seven times faster than its inputs'
.subckt clock_stand_in raw sleep clk
Bclk clk 0 V = {vdd} * 0.25
+ * (1 + tanh((v(raw) - {vdd} / 2) / ({vdd} / 20)))
+ * (1 - tanh((v(sleep) - {vdd} / 2) / ({vdd} / 20)))
.ends

* Clock in 0, then 1; lower D before SLEEP
Vclock_in clock_in 0 PWL(0 0 2n 0 {2n + edge} {vdd} 4n {vdd} {4n + edge} 0
+ 7n 0 {7n + edge} {vdd} 9n {vdd} {9n + edge} 0)
Vdata data 0 PWL(0 0 5n 0 {5n + edge} {vdd} 11n {vdd} {11n + edge} 0)

* Raise the raw clock in mid-sleep and keep it high
Vclock_high_at_wake_late clock_high_at_wake_late 0 PWL(0 0 {sleep_middle} 0
+ {sleep_middle + edge} {vdd})

* Raise the raw clock just before SLEEP, lower it in mid-sleep
Vedge_at_sleep_0ps_late edge_at_sleep_0ps_late 0 PWL(0 0 {sleep_start} 0
+ {sleep_start + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)
Vedge_at_sleep_100ps_late edge_at_sleep_100ps_late 0 PWL(0 0 {sleep_start - 100p} 0
+ {sleep_start - 100p + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)
Vedge_at_sleep_200ps_late edge_at_sleep_200ps_late 0 PWL(0 0 {sleep_start - 200p} 0
+ {sleep_start - 200p + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)
Vedge_at_sleep_300ps_late edge_at_sleep_300ps_late 0 PWL(0 0 {sleep_start - 300p} 0
+ {sleep_start - 300p + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)
Vedge_at_sleep_500ps_late edge_at_sleep_500ps_late 0 PWL(0 0 {sleep_start - 500p} 0
+ {sleep_start - 500p + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)
Vedge_at_sleep_1000ps_late edge_at_sleep_1000ps_late 0 PWL(0 0 {sleep_start - 1000p} 0
+ {sleep_start - 1000p + edge} {vdd} {sleep_middle} {vdd} {sleep_middle + edge} 0)

* Place the runs, each with its raw clock through the stand-in
Bclock_high_at_wake_raw clock_high_at_wake_raw 0 V = v(clock_in) + v(clock_high_at_wake_late)
Xclock_high_at_wake_stand_in clock_high_at_wake_raw sleep clock_high_at_wake_clk clock_stand_in
Xclock_high_at_wake data clock_high_at_wake_clk clock_high_at_wake_q
+ clock_high_at_wake_vddv clock_high_at_wake_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_0ps_raw edge_at_sleep_0ps_raw 0 V = v(clock_in) + v(edge_at_sleep_0ps_late)
Xedge_at_sleep_0ps_stand_in edge_at_sleep_0ps_raw sleep edge_at_sleep_0ps_clk clock_stand_in
Xedge_at_sleep_0ps data edge_at_sleep_0ps_clk edge_at_sleep_0ps_q
+ edge_at_sleep_0ps_vddv edge_at_sleep_0ps_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_100ps_raw edge_at_sleep_100ps_raw 0 V = v(clock_in) + v(edge_at_sleep_100ps_late)
Xedge_at_sleep_100ps_stand_in edge_at_sleep_100ps_raw sleep edge_at_sleep_100ps_clk clock_stand_in
Xedge_at_sleep_100ps data edge_at_sleep_100ps_clk edge_at_sleep_100ps_q
+ edge_at_sleep_100ps_vddv edge_at_sleep_100ps_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_200ps_raw edge_at_sleep_200ps_raw 0 V = v(clock_in) + v(edge_at_sleep_200ps_late)
Xedge_at_sleep_200ps_stand_in edge_at_sleep_200ps_raw sleep edge_at_sleep_200ps_clk clock_stand_in
Xedge_at_sleep_200ps data edge_at_sleep_200ps_clk edge_at_sleep_200ps_q
+ edge_at_sleep_200ps_vddv edge_at_sleep_200ps_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_300ps_raw edge_at_sleep_300ps_raw 0 V = v(clock_in) + v(edge_at_sleep_300ps_late)
Xedge_at_sleep_300ps_stand_in edge_at_sleep_300ps_raw sleep edge_at_sleep_300ps_clk clock_stand_in
Xedge_at_sleep_300ps data edge_at_sleep_300ps_clk edge_at_sleep_300ps_q
+ edge_at_sleep_300ps_vddv edge_at_sleep_300ps_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_500ps_raw edge_at_sleep_500ps_raw 0 V = v(clock_in) + v(edge_at_sleep_500ps_late)
Xedge_at_sleep_500ps_stand_in edge_at_sleep_500ps_raw sleep edge_at_sleep_500ps_clk clock_stand_in
Xedge_at_sleep_500ps data edge_at_sleep_500ps_clk edge_at_sleep_500ps_q
+ edge_at_sleep_500ps_vddv edge_at_sleep_500ps_vssv sleep sleep_b hold vdd sleeping_flop
Bedge_at_sleep_1000ps_raw edge_at_sleep_1000ps_raw 0 V = v(clock_in) + v(edge_at_sleep_1000ps_late)
Xedge_at_sleep_1000ps_stand_in edge_at_sleep_1000ps_raw sleep edge_at_sleep_1000ps_clk
+ clock_stand_in
Xedge_at_sleep_1000ps data edge_at_sleep_1000ps_clk edge_at_sleep_1000ps_q
+ edge_at_sleep_1000ps_vddv edge_at_sleep_1000ps_vssv sleep sleep_b hold vdd sleeping_flop

* Simulate through sleep and wake-up
* (the step, 1 ns, also caps the time step; the sources' corners set finer ones)
.tran 1n {stop_time}

.control
run
set wr_singlescale
set wr_vecnames

* Write each run's waveforms
let d = v(data)
let sleep = v(sleep)
foreach run clock_high_at_wake edge_at_sleep_0ps edge_at_sleep_100ps
+ edge_at_sleep_200ps edge_at_sleep_300ps edge_at_sleep_500ps edge_at_sleep_1000ps
  let clk = v({$run}_clk)
  let q = v({$run}_q)
  let ckb = v(x{$run}.xflop.ckb)
  let ck = v(x{$run}.xflop.ck)
  let db = v(x{$run}.xflop.db)
  let m1 = v(x{$run}.xflop.m1)
  let m2 = v(x{$run}.xflop.m2)
  let s1 = v(x{$run}.xflop.s1)
  let s2 = v(x{$run}.xflop.s2)
  let vddv = v({$run}_vddv)
  let vssv = v({$run}_vssv)
  wrdata {$run}.txt d clk sleep q ckb ck db m1 m2 s1 s2 vddv vssv
end
.endc
.end
