Design review
=============

"Design review of the architecture" lists the findings against the plan of the
library ("Wakerail architecture"). This page keeps each finding with the fix that the plan took and
the test or run of this project that covers it. Where a finding belongs to a
part that is not built yet, its test comes with that part.

Findings of the first review
----------------------------

The nine findings of "Design review of the architecture" are listed below in
its order.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - number
     - severity
     - failing case
     - fix
     - test or run
   * - 1
     - high
     - With 0.23 um rails centred on track 0, facing rails of two abutting
       rows with different nets came 0.11 um apart, below the met1 spacing
       of 0.14 um. No rail or track was wide enough to land a via1.
     - VGND and VPWR are 0.26 um wide at 0.07 to 0.33 and 3.75 to 4.01 um.
       KAGND lies at 0.47 to 0.61 um and KAPWR at 3.47 to 3.61 um. Tracks 2
       to 9 stay free, and vias onto the always-on tracks are drawn only in
       cells that keep track 2 or 9 empty there ("Wakerail architecture",
       Template).
     - ``tests/test_template.py`` holds the rail and track numbers against
       the kit's met1 spacing, via1 landing and mcon enclosure rules, and a
       geometry just past each limit must fail. The routed item of the whole
       sign-off run passes DRC (Magic and KLayout) and LVS on the CI block,
       whose rows ``HFHF FFFH`` put VDDV against VDD and VSSV against VSS
       on facing rails, and the power network's vias land on those rails.
   * - 2
     - high
     - A clock that is high when SLEEP falls reaches the flip-flops as a
       rising edge while D still holds its sleep level, so a stored 1 wakes
       as 0. A clock edge close to the rise of SLEEP can leave a runt pulse.
     - CLK must be low from before SLEEP rises until wake-up has completed.
       The protocol goes into the datasheets and the README with the
       flip-flop, and an always-on clock gate follows in release 2.
     - ``benches/retention_cell.sp`` runs the protocol, and its clock_toggle
       run toggles the raw clock through sleep. ``benches/retention_illegal.sp``
       runs both illegal phases, ``tests/test_retention_post.py`` expects them
       to lose the state, and ``signoff/pending`` lists them as misses until
       the always-on clock gate exists.
   * - 3
     - high
     - A small load leaks about as much as the off switches, so the virtual
       rails hardly move in sleep. A retention latch moved onto them keeps
       its state and the fault escapes, while the switch-off kick at tt could
       fail a good design.
     - After the switches turn off, the retention benches hold VDDV at VSS
       and VSSV at VDD through 1 kohm until SLEEP falls. Only logic and
       storage nets are judged, and the retention fault must fail
       spec:retention_cell.
     - ``benches/retention_cell.sp`` holds the rails through 1 kohm and passes
       spec:retention_cell at tt and ss. The fault
       ``tests/faults/retention_on_virtual_rail.patch`` is caught by it at both
       corners in every whole sign-off run. retention_block comes with the
       block flow.
   * - 4
     - high
     - The rails of both forms stayed inside a 10% band, so the ZPG and the
       footer-only wake-up times were both zero and their ratio had no value.
     - Each form wakes from its own DC sleep state, checked against a 1 ms
       transient, and is timed until every virtual rail is within 5% of VDD,
       as the reference measures it ("Cell-Based Semicustom Design of Zigzag
       Power Gating Circuits", Section 1). A footer-only time of zero fails
       the bench. A second run from collapsed rails gives ratio_collapsed.
     - Comes with the wake-up bench, together with a hand estimate of rail
       recovery. Not covered yet.
   * - 5
     - high
     - Characterising nine cells, two blocks and two whole sign-off runs
       would take more than 60 minutes on 2 cores, partly because each
       ngspice process spends about 7 s loading the models.
     - One ngspice process for each cell and corner sweeps its whole grid,
       setup and hold use a 3 by 3 grid, and budgets hold on 2 cores. CI
       prints each step's time, and one CI block holds a 1:1 part and a 3:1
       part.
     - ``char/`` runs one ngspice process for each cell and corner, and CI
       prints the characterisation time of each cell and corner and the time
       of each CI step. The flip-flop's setup and hold use a 3 by 3 grid. The
       CI block's pattern ``HFHF FFFH`` holds a 1:1 part and a 3:1 part, and
       ``make block`` prints each step's time.
   * - 6
     - medium
     - Yosys's dfflibmap rejects a flip-flop that has an extra pin such as
       SLEEP.
     - Registers are mapped onto a stand-in flip-flop from a mapping-only
       Liberty, which is then replaced by the ZPG variant with SLEEP or
       SLEEP_B wired.
     - Comes with the block flow, with a test that no stand-in or
       ``$_DFF_`` cell is left. Not covered yet.
   * - 7
     - medium
     - The power network was drawn before placement, so the flip-flops'
       supply stubs had no position. At 3:1 a long stub could cross the met2
       pins of another flip-flop.
     - A second power pass runs after detailed placement and before global
       routing, drawn as special wiring that the router sees.
     - ``flow/power.py`` draws the stubs after detailed placement, and
       ``flow/checks.py`` fails the block unless every flip-flop supply pin
       has exactly one stub and no stub comes within met2 spacing of another
       cell's met2; ``tests/test_flow_checks.py`` holds both checks to cases
       just past their limits.
   * - 8
     - medium
     - The search score rewards a high D, which release 1 can only provide
       with an extra forcing-low cell in a header-connected row. That cell
       adds two row crossings and a transmission gate in the D path.
     - While only the D-low flip-flops exist, each flip-flop with a high D
       counts as a loss, and each vector reports its forcing cells
       ("Cell-Based Semicustom Design of Zigzag Power Gating Circuits",
       Section 3.2).
     - Comes with the sleep vector search, with a test on s27 with two
       vectors that differ only in one flip-flop's D level. Not covered yet.
   * - 9
     - medium
     - With ngspice's default gmin of 1e-12, leakage at tt reads 5.2 pA
       where the devices give 1.6 pA, and a DC sleep level moves from 1.44 V
       to 1.79 V through gmin alone.
     - The ``[spice]`` table of ``signoff/zpg.toml`` sets gmin=1e-15, and
       the characteriser reads the option from there.
     - ``tests/test_char_inputs.py`` reads gmin from ``[spice]``, and
       ``tests/test_char_reference.py`` compares zpg_inv_1's leakage in each
       input state with the off current of its devices at gmin=1e-15.
       ``tests/test_switch_bench.py`` compares the switch arrays' off
       current with lone devices, and ten 1 um nfet_01v8 fingers with ten
       times one at gmin=1e-15 and 1e-12. Its check of a single 10 um
       device against ten 1 um devices misses, because the kit's model bins
       are not linear in width; it is kept as an expected failure and listed
       in ``signoff/pending``.

Cases of the second review
--------------------------

A second review of the plan (issue 8) raised the four cases below. Each case
was judged by reading the plan only. Nothing was simulated, because none of
the parts involved is built yet. Each rule below must be met by its part when
that part is built.

.. list-table::
   :header-rows: 1
   :widths: 14 28 18 28 12

   * - case
     - failing case
     - holds for the plan
     - rule for the part
     - status
   * - sleep buffers
     - If repair_design buffers SLEEP and SLEEP_B with zpg_buf_1, a SLEEP
       buffer in a footer-connected row can pull low only to VSSV and a
       SLEEP_B buffer in a header-connected row can pull high only to VDDV.
       From collapsed rails, neither switch array turns on and the block
       stays asleep.
     - Yes. The flow buffers nets with repair_design and zpg_buf_1 and
       exempts neither net, and zpg_bufao_1 is left to release 2 ("Wakerail architecture", Block
       flow and Cells).
     - The block flow must drive SLEEP and SLEEP_B only from cells on the
       true supplies, keep repair_design off both nets, and fail when a cell
       on VPWR or VGND drives a switch gate. One way is to bring
       zpg_bufao_1 into release 1 as the only buffer allowed on them.
     - Built. The block flow puts a zpg_bufao_4 on each of SLEEP and
       SLEEP_B, keeps both nets from repair with ``set_dont_touch``, and
       fails a netlist in which any cell other than zpg_bufao_1 or
       zpg_bufao_4 drives a net that reaches a switch gate or a SLEEP pin
       (``flow/sleeptree.py``, ``tests/test_flow_sleeptree.py``); its own
       check repeats the rule on the routed block.
   * - wake-up time of zero
     - The ZPG rails droop less in sleep than the 5% band (90 mV at tt), so
       the timing ends as it starts and zpg_ns reads zero. The ratio then
       meets the 0.5 limit and even the 0.13 stretch, although the logic switches only afterwards and
       can still pull a rail out of its band.
     - Yes. The wake-up time ends at the first moment every rail is in its
       band, and only a footer-only time of zero voids the ratio
       ("Wakerail architecture", Benches).
     - In both forms, the wake-up bench must end the time at the last
       instant any virtual rail is outside its band after SLEEP falls, and
       no earlier than the moment the logic nets have settled.
     - Not built yet. Listed in ``signoff/pending`` under key
       wakerail:review:wakeup_zero.
   * - hold
     - repair_design buffers the clock for slew and load, not for equal
       delay, and no step checks hold. A flip-flop clocked through two
       buffers can capture its neighbour's new value one cycle early at any
       clock frequency. The never-slept reference run makes the same error,
       so a block with the wrong function can meet all the bench limits.
     - Yes. The block flow has no clock tree and no hold analysis, and the
       wake-up bench compares only with a run of the same block
       ("Wakerail architecture", Block flow and Benches).
     - After routing, the block flow must check hold with propagated
       clocks at each corner, repair it with buffers placed by their sleep
       level, and fail on any violation that remains. The wake-up bench must
       compare the never-slept run with zero-delay logic simulation.
     - Not built yet. Listed in ``signoff/pending`` under key
       wakerail:review:hold.
   * - buffer inner node
     - zpg_buf_1 is placed in both row types, but its inner node takes only
       one of KAPWR or KAGND. With KAPWR, a buffer that holds X high in a
       footer-connected row pulls its inner node low only to VSSV, which
       rises in sleep, so the output PMOS nearly turns off and X floats.
       KAGND moves the same fault to header-connected rows.
     - Yes. The Cells table gives zpg_buf_1 one of the two tracks, the flow
       places buffers by their sleep level in either row type, and the
       retention benches count only pin nets and latch nodes
       ("Wakerail architecture", Cells and Benches).
     - The inner node of zpg_buf_1 must be held from a true rail in either
       row type, and the retention benches must count it. One way is to
       supply the first stage from both KAPWR and KAGND.
     - Built. zpg_buf_1 and zpg_buf_4 take KAPWR and KAGND in their first
       stage, and ``benches/retention_gates.sp`` counts the inner node xb
       of each in a header-connected and a footer-connected row at tt and
       ss (spec:retention_gates). The fault
       ``tests/faults/buffer_inner_on_virtual_rail.patch`` moves the first
       stage onto VPWR and VGND and must fail that row.

Findings of the later reviews
-----------------------------

"Design review of the architecture" adds seven findings from two later
readings of the plan: one of the changes made after the second review's cases,
and one of the switch-sizing step. They are entered below in their order, in
this project's words. None of their parts is built yet, so each stands in
``signoff/pending`` under the key in its last column until the part and its
test exist.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26 10

   * - number
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - 10
     - high
     - With clock edges inside the wake-up window, the last logic net moves
       about 1 ns after the last edge, so the ZPG and footer-only times both
       end near that edge and their ratio reads about 1.0 whatever the
       switches do. "Hold CLK low until wake-up completes" then depends on
       its own result.
     - zpg_ns, footer_only_ns and settle_ns come from runs in which CLK is
       held low and every input is fixed. first_edge_ns comes from separate
       runs that each have a single clock edge.
     - A test of the wake-up bench in which a run with a late clock edge
       leaves zpg_ns unchanged, and a hand estimate of rail recovery
       (C over I) against the bench.
     - Not built yet; wakerail:review:wakeup_clock_edges.
   * - 11
     - high
     - zpg_isohi_1's inner inverted SLEEP hangs from VSSV in a
       footer-connected row. With VSSV held at VDD through 1 kohm it rises to
       about 1.1 V at tt and 0.9 V at ss, so the NOR's n-device pulls X down
       against the forcing p-device at a gate voltage near its threshold.
       Every block that uses the cell loses at least one net.
     - The inner SLEEP inverter of zpg_isohi_1 pulls down to KAGND.
     - A retention bench of the forcing cells, or retention_cell, that
       counts the inner node at tt and ss.
     - Not built yet; wakerail:review:isohi_inner_sleep.
   * - 12
     - medium
     - Hold repair after routing and fill moves a flip-flop by a site next
       to an inserted buffer. Its met2 stub, already fixed, then misses its
       VSSV pin, which opens it in the routed LVS, or lands on a clock
       jumper, which shorts it.
     - The clock tree and hold repair run on global-route parasitics before
       the second power pass. After detailed routing the flow only analyses
       setup and hold and fails on a violation.
     - A flow test that forces a hold buffer next to a flip-flop and checks
       that the stub still meets its pin, and the routed block's LVS.
     - Not built yet; wakerail:review:hold_after_stubs.
   * - 13
     - high
     - Switch sizing read the arrays' on-resistance from the switch bench,
       which only signoff runs, after the block is built. A fresh CI build
       has no such figure, so the flow would fail or have to run the bench
       itself.
     - The flow sizes with the specification's ss limits of 200 ohm for a
       header array and 100 ohm for a footer array. The switch bench holds
       every array to them in the same sign-off run.
     - A sizing test on a case worked out by hand.
     - Not built yet; wakerail:review:sizing_resistance.
   * - 14
     - medium
     - s298 at a 10 ns clock needs 0.22 of an array even with all current
       on the header, so the rounded count is always 1, and a factor of 2 or
       swapped resistances cannot show in it.
     - The flow reports the unrounded requirement of each rail.
     - A test that compares one unrounded requirement with a hand
       calculation from the cells' Liberty energies.
     - Not built yet; wakerail:review:sizing_unrounded.
   * - 15
     - medium
     - Sized on the cycle average, s1423 at ss draws about 1.4 pC from VDDV
       within 0.5 ns of a clock edge. Through one array of 162 ohm that is
       about 0.3 V of droop against an 80 mV budget, while timing on the
       ideal-rail Liberty still passes.
     - Each rail is also sized for the charge it delivers at a clock edge
       over one clock-to-Q window.
     - The active-mode droop bench holds the routed CI block's largest
       droop at ss within the configured drop.
     - Not built yet; wakerail:review:sizing_peak and wakerail:bench:droop.
   * - 16
     - medium
     - An ngspice run of s298 under random patterns (about 850 devices, 100
       cycles) takes 5 to 25 minutes on one thread, beyond the 8 minutes
       that the block may take.
     - The flow takes its currents from zero-delay toggle counts and the
       Liberty energies. The ngspice run becomes the second simulation of
       the average current, in ``make study``.
     - The study's comparison of the two currents.
     - Not built yet; wakerail:review:sizing_second_simulation.
