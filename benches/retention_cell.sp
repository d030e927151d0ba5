Flip-flop retention through sleep

* Flip-flop ports: D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB
* Header ports: SLEEP VPWR VGND KAPWR KAGND VPB VNB; its VPWR is VDDV
* Footer ports: SLEEP_B VPWR VGND KAPWR KAGND VPB VNB; its VGND is VSSV

* Three runs share one transient, each with its own flip-flop, arrays and holds:
*   store_zero    clocks in 0, sleeps 10 us, wakes
*   store_one     clocks in 1, sleeps 10 us, wakes
*   clock_toggle  clocks in 1, toggles the raw clock during sleep, wakes
* Each run clocks in the other value first, so the state is not a DC leftover.
* CLK stays low from before SLEEP rises until wake-up completes (the clock protocol).
* The pass-through rails VPWR and VGND go to VDDV and VSSV: each carries a virtual
* net in one row type, so both collapse here.

* Each run writes NAME.txt for benches/retention_post.py (wrdata, one time column,
* a header of names) with these columns:
*   time d clk sleep q ckb ck db m1 m2 s1 s2 vddv vssv
* d to q are pins, ckb to s2 the inner nets labelled in the layout, vddv and vssv the
* run's virtual rails. The post script takes each run with the value it stores:
*   post = "python3 benches/retention_post.py store_zero:0 store_one:1 clock_toggle:1"

* Set the sequence
.param edge = 100p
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

* Build one run: flip-flop, header and footer arrays, and the holds on their rails
.subckt sleeping_flop d clk q vddv vssv sleep sleep_b hold vdd
Xflop d clk sleep q vddv vssv vdd 0 vddv vssv vdd 0 zpg_dff_d0q0_1
Xheader sleep vddv 0 vdd 0 vdd 0 zpg_hdr_4
Xfooter sleep_b vdd vssv vdd 0 vdd 0 zpg_ftr_4
Bhold_vddv vddv 0 I = v(hold) * v(vddv) / {hold_resistance}
Bhold_vssv vssv 0 I = v(hold) * (v(vssv) - {vdd}) / {hold_resistance}
.ends

* Clock in twice, then hold CLK low
Vclock_in clock_in 0 PWL(0 0 2n 0 {2n + edge} {vdd} 4n {vdd} {4n + edge} 0
+ 7n 0 {7n + edge} {vdd} 9n {vdd} {9n + edge} 0)

* Store 0: D high at the first edge, low at the second
Vstore_zero_d store_zero_d 0 PWL(0 {vdd} 5n {vdd} {5n + edge} 0)
Vstore_zero_clk store_zero_clk clock_in 0
Xstore_zero store_zero_d store_zero_clk store_zero_q store_zero_vddv store_zero_vssv
+ sleep sleep_b hold vdd sleeping_flop

* Store 1: D low at the first edge, high at the second, low before SLEEP
Vstore_one_d store_one_d 0 PWL(0 0 5n 0 {5n + edge} {vdd} 11n {vdd} {11n + edge} 0)
Vstore_one_clk store_one_clk clock_in 0
Xstore_one store_one_d store_one_clk store_one_q store_one_vddv store_one_vssv
+ sleep sleep_b hold vdd sleeping_flop

* Toggle the raw clock every 20 ns from 20 ns after SLEEP rises to 20 ns before it falls
* (the window opens and closes while the burst is low)
Vburst burst 0 PULSE(0 {vdd} 0 {edge} {edge} {10n - edge} 20n)
Vburst_window burst_window 0 PWL(0 0 35n 0 {35n + edge} 1 {sleep_end - 20n} 1
+ {sleep_end - 20n + edge} 0)
Bclock_toggle_raw clock_toggle_raw 0 V = v(clock_in) + v(burst) * v(burst_window)

* Stand in for zpg_isolo_1, not built yet: an ideal behavioural AND of the raw clock
* and NOT SLEEP, switching at VDD/2 with edges about seven times faster than its inputs'
Bclock_toggle_clk clock_toggle_clk 0 V = {vdd} * 0.25
+ * (1 + tanh((v(clock_toggle_raw) - {vdd} / 2) / ({vdd} / 20)))
+ * (1 - tanh((v(sleep) - {vdd} / 2) / ({vdd} / 20)))

* Store 1 with the toggling clock
Vclock_toggle_d clock_toggle_d store_one_d 0
Xclock_toggle clock_toggle_d clock_toggle_clk clock_toggle_q clock_toggle_vddv
+ clock_toggle_vssv sleep sleep_b hold vdd sleeping_flop

* Simulate through sleep and wake-up
* (the step, 1 ns, also caps the time step; the sources' corners set finer ones)
.tran 1n {stop_time}

.control
run
set wr_singlescale
set wr_vecnames

* Write each run's waveforms
let sleep = v(sleep)
foreach run store_zero store_one clock_toggle
  let d = v({$run}_d)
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
