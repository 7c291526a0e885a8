=====================
Design review record
=====================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below carries its failing case, its
severity, the fix taken and the test or run that covers it. Findings R2-1 and
R2-2 came from a second reading of the plan, and S-1 and S-2 from the first
simulations of the core. A test marked pending is listed in signoff/pending
under the row named.

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Sixteen sense inputs on ref draw gate charge as the tails turn on, so
       ref drops about 4.4 times as far as an rbl and stored 1s read as 0.
     - Serious
     - Each kls_sense isolates both inputs onto equal private nodes as sae
       rises, and turns its tail on only afterwards.
     - project row kick (column.kick_mv, at most 20 mV), taken on the
       latch's private nodes from sae to its decision or 100 ps, because the
       lines no longer reach the latch once isolated; met at ss, sf and fs,
       pending at tt and ff; the function rows, met at every corner
   * - DR-2
     - In hold the read device has no channel, the written 1 at ss ends near
       1.05 V and the read overdrive is about 0.2 V.
     - Serious
     - The storage node carries a 9 fF MIM capacitor (finding S-1), the read
       device is 1.0 x 0.5 um.
     - column bench prints sn_written_v, sn_held_v and sn_read_v at every
       corner; margin rows
   * - DR-3
     - The read device's sigma Vth of 55 mV at 0.42 x 0.15 um makes about 30%
       of cells miss the stored-1 margin.
     - Serious
     - Read device 1.0 x 0.5 um, reference at about 40% of a stored 1's swing
       from four replica cells a line, swing at sense enable 400 mV or more.
     - margin_mismatch (column.margin_mv, 10 samples at every corner); the
       100-sample run at ss and fs is pending
   * - DR-4
     - A 0.42 x 0.5 um write device passes 131 pA at ff, so a stored value
       moves 1.3 V in 10 us.
     - Serious
     - Write device L 4 um.
     - retention and retention_read rows; retention bench prints
       write_off_pa at ff
   * - DR-5
     - A replica held at a static level misses the wwl step of a real 1,
       passes 1.9 times its current and leaves about 15 mV of stored-1 margin.
     - Serious
     - The replica cells are emptied and rewritten in every write cycle
       through a half-width copy of a row's level shifter and driver (wwlr),
       for as long as the data wwl is up (findings R2-1 and FR-8).
     - project row replica_match (column.replica_offset_mv, at most
       30 mV, every corner); margin_one
   * - DR-6
     - The kit's section sf is fast nMOS with slow pMOS, so the first corners
       put the level shifter's worst conditions on its easiest skew.
     - Serious
     - The locked corners put 1.62 V, 0 C and vwl 3.6 V on fs.
     - decoder bench prints wwl_delay_ns at fs; function at every corner
   * - DR-7
     - With din registered every cycle, wbl swings beside a floating rbl during
       a read and moves it by 55 to 135 mV.
     - Serious
     - kls_ctrl loads din only in write cycles, so wbl moves only then. The
       drawn core will run a vss shield between wbl and rbl.
     - macro bench complements din at every read edge; in the extracted core
       each rbl couples 8.4 aF to its own wbl and 11.9 aF to all write
       bitlines (layout section, signoff run of signoff/kls_core.toml)
   * - DR-8
     - With sae held to the falling edge, the evaluation duty is 0.33 at ff
       and the aging shift reaches about 3 mV.
     - Serious
     - kls_saegen ends sae once every column has resolved, and rel releases
       rwl_b and rwlr_b at the same moment.
     - aging.offset_shift_mv at every corner with each value held, with each
       device's duty and abs(Vgs) printed
   * - DR-9
     - An input pair of 1 um2 gives 6.1 to 6.4 mV of offset sigma after the
       kit's size factor.
     - Moderate
     - Input pair of at least 2 um2 per device.
     - offset_sigma (30 samples at every corner)
   * - DR-10
     - Wordlines held to the falling edge let unselected 1s feed a low rbl,
       and the checkerboard toggles every wbl, about 0.43 mW.
     - Moderate
     - Early release of the read wordlines.
     - power row, pending (see FR-1)
   * - DR-11
     - Reads that carry the same data as the one before, and the first read
       after reset, have no output edge, so a crossing count pairs reads with
       the wrong edges.
     - Moderate
     - One unmeasured priming read, the inverse read back in descending order,
       and every read measured in its own cycle window, failing on a missing
       edge.
     - tests/test_reads.py (known access, worst in both orders, wrong bit,
       cut run), tests/test_wave.py (known ramp, swapped edge, truncated
       raw file); macro.access_ns
   * - DR-12
     - The macro at five corners, 150 offset samples and 50 column samples
       come to about 230 of 240 core-minutes.
     - Moderate
     - One macro run timed before CI relies on it, offset bisection inside one
       ngspice run, mismatch kept on the column bench.
     - README gives the CPU time of one macro run at tt (8.8 core-minutes)
       and of the CI run (19 minutes, 136 core-minutes on 8 cores); the CI
       log shows each check's time
   * - R2-1
     - A replica cell rewritten with a 1 every cycle creeps up in weak
       inversion to near vdd, far above a data cell written once, so the
       reference falls too fast and sae fires early.
     - Serious
     - The replica is emptied by wrep at the start of every write and then
       written once, so every read sees a 1 written once from 0, like the
       weakest data 1. No replica write happens in a read or while the clock
       stands low (finding S-2).
     - column.replica_offset_mv; project row replica_high_vdd
       (column.margin_mv at ss with vdd 1.98 V and vwl 3.0 V)
   * - R2-2
     - The aging shift and the model's margin error carry a sign, so a large
       negative value passes a lone maximum.
     - Moderate
     - The aging figure is the larger magnitude of the shifts with a held 0
       and a held 1. The model's margin error will be a magnitude.
     - aging.offset_shift_mv; model pending (model_agreement)
   * - S-1
     - The read device's gate (about 4 fF with a channel) on a 1.5 fF storage
       node takes most of the overdrive as rwl_b falls; one cell at ss read
       0.5 uA.
     - Serious
     - A 2 x 2 um MIM capacitor (about 9 fF) on each storage node.
     - column bench sn_read_v; margin rows
   * - S-2
     - With the clock stopped low, wwlr stays high and the replica 1 climbs
       towards vdd.
     - Serious
     - The replica is now written only in write cycles, from the same row
       select and reset as the data row, so wwlr falls 2.2 to 3.8 ns after
       the clock edge and stays low through a stopped clock. The timer is
       gone.
     - stopped-clock bench (stopped_read, stopped_margin) at the five
       corners and the four crossings, recorded outside CI in the sweeps
       section

Review of the first landing
===========================

The first landing was read as netlists and run from a fresh clone. Its
findings FR-1 to FR-8 are listed in the next table with the fix taken and the
row, bench or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - Power read 1.77 mW at tt against 1 mW, 0.78 mW of it from vwl, because
       level-shifted clock nodes, the replica request and its timer toggled
       on vwl every cycle through ratioed shifters.
     - Serious
     - The replica write row follows wle and the shared foot like a data row,
       so no vwl node moves in a read cycle; the clock and wrep level
       shifters, the rstr latch and the replica timer are gone. See the
       decoder section for the block-by-block breakdown.
     - power row (power.power_mw, power.vdd_mw and power.vwl_mw at tt);
       pending at 1.17 mW (vdd 0.96 mW, vwl 0.21 mW), three attempts in the design failures, item 8; breakdown in the power section
   * - FR-2
     - After isolation the pair's gate charge pulls the latch's private
       nodes, so the latch holds 70 to 190 mV less than the lines (kick
       171 mV at ff, sampled stored-1 difference 107 mV).
     - Serious
     - Not fixed. Dummy copies of the input devices with their channel on en
       and drain-to-gate MIMs met the kick row, but removed the gate fall that
       attenuates the latch's own mismatch, so the offset bench lost its
       decision in 6 of 30 samples at tt. The change was withdrawn (design
       failures, item 24).
     - project rows kick (column.kick_mv, at most 20 mV) and sampled_margin
       (column.sampled_margin_mv, at least 80 mV) at every corner; the
       late_isolation fault; kick pending (183 mV at ff); sampled_margin met at every corner, lowest 117 mV at ff; late_isolation pending
   * - FR-3
     - The column bench left the unselected cells at 0, so a stored-1 read
       never met the slowest background.
     - Moderate
     - The column bench holds the storage nodes of rows 2 to 15 at 1.3 V,
       above the highest held 1 of any corner, and writes the opposite value
       in the row beside the read one, which couples a held 1 down through
       wbl (design failures, item 25). A stored 0 has no worse background,
       because rbl and every unselected rwl_b stay near vdd.
     - margin_mismatch (column.margin_mv, 10 samples at every corner) on
       that background
   * - FR-4
     - With vwl up before vdd, a row's level shifter can hold its wwl at vwl
       until the first clock-low phase, and rst_n does not reach the row
       reset.
     - Moderate
     - The row reset is taken at vdd level from rst, with no level-shifted
       clock latch; a power-up bench runs both supply orders with rst_n low.
     - project rows powerup_wwl (powerup.wwl_max_v, at most 0.2 V) and
       powerup_read (powerup.bits_correct, 32 bits), at every corner
   * - FR-5
     - CI took 24.5 minutes before the drawn core, its extraction and the
       rest of the specification were added.
     - Moderate
     - Each addition is timed; CI runs both configurations whole.
     - README, section on running the project: 28.5 minutes and 200
       core-minutes on 8 cores for both configurations, from a fresh clone
       of commit 2de940c
   * - FR-6
     - At ff with vwl 3.6 V some thin nodes of the decoder overshoot to
       2.12 V, and signoff does not check voltages across devices.
     - Moderate
     - Predecoder stack nodes are held by keepers while wle is low, the read
       row gates' inner nodes carry small MIMs, the level shifters' foot is
       replaced by write lines, and the replica windows are single capacitor
       stages (design failures, item 21).
     - project row thin_device_voltage (decoder.thin_max_v, at most the
       kit's 1.95 V), printed by benches/decoder_post.py from every thin
       device's own terminals; tests/test_stress.py; met at tt, ss, sf and fs; pending at ff (2.13 V), where vdd itself is 1.98 V, above the rating, and 151 mV of overshoot is left
   * - FR-7
     - The cell is two transistors and a MIM, and the MIM must stay within
       the cell's footprint.
     - Minor
     - The README and the layout section say 2T1C plainly. The drawn cell
       holds its 2 x 2 um MIM inside its 5.6 x 3.6 um footprint with the
       kit's MIM spacing.
     - drc of signoff/kls_core.toml (zero errors), lvs match; the layout
       section's cell table
   * - FR-8
     - wwl_delay at ss was 1.188 ns against 1.2 ns, and the data wwl stayed up
       1.6 ns into the clock-low phase, so replica_match read 38 mV at sf.
     - Minor
     - Both replica windows use the same capacitor stage, and the end window's
       capacitor is set so the replica 1 is written 0.10 to 0.29 ns shorter
       than a data 1 (design failures, item 22).
     - rows wwl_delay (decoder bench, every corner) and replica_match
       (column.replica_offset_mv, at most 30 mV, every corner); replica_match met at every corner at the old step (at most 24.5 mV, ss), missed at ff once the step was resolved, and met again after SL-3 (at most 26.2 mV, ff); wwl_delay 1.167 ns at ss (1.173 ns after SL-3), and 1.196 ns at the ss_hot crossing before SL-3, 1.206 ns after it (sweeps, section 10, listed in signoff/pending)

Review of the second landing
============================

The model, the logic testbenches and the stock flow were run on the macro
as it stood after the first landing, and the column bench was checked
against finer time steps. The findings SL-1 to SL-6 are listed in the next
table with the fix taken and the row, bench or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SL-1
     - The reset test counted 64 unknown output bits, every dout bit, because
       rst_n reached only kls_ctrl and the output latches of kls_sense held
       their power-up state until the first read.
     - Major
     - A pFET in each kls_sense pulls qb to vdd while rst_n is low, so dout
       is 0 under reset, and the behavioural model does the same (design
       failures, item 26).
     - rows logic_reset and logic_bench (logic bench), project row
       powerup_dout (powerup bench, every corner), which reads 1.80 V with
       the clear device removed
   * - SL-2
     - The kick read 58.9 mV at tt at a 50 ps step and 9.0 mV at 5 ps, and the
       stored-1 margin 23 mV high, because the default truncation tolerance
       stepped over the sae edge.
     - Major
     - The column and core benches run at trtol 1, within 3 mV of a 5 ps
       run. The macro bench keeps the default tolerance for CPU time, and its
       error at tt is recorded (design failures, item 28).
     - column bench (kick, sampled_margin, margins); the step table of
       design failures item 28
   * - SL-3
     - With the finer step, the replica storage node read 98 mV (trtol 1)
       to 133 mV (5 ps) below a data 1 at ff. The cause was a late write
       request, which let the decoder raise the last-written row's wwl in the
       read after a write and rewrite the row being read.
     - Major
     - The write lines are selected by a write enable timed like wle, so
       they cannot rise in a read or idle cycle (design failures, item 35,
       with the two withdrawn attempts).
     - project row replica_match (column bench, every corner), at most 26.2
       mV on the new decoder (ff, commit 75ab520)
   * - SL-4
     - Reading each trace of a raw file separately through spicelib ran the
       decoder post script out of memory.
     - Moderate
     - Every trace is read in one pass.
     - decoder bench at every corner; tests/test_wave.py
   * - SL-5
     - With the wwl-driver rail fault planted, the model bench stopped on a
       bit-error probability a rounding step above 1 instead of printing it.
     - Minor
     - The sum over the grid is held at 1 within rounding, and a clearly
       larger sum still stops the bench.
     - tests/test_model.py; the wwl_driver_rail fault
   * - SL-6
     - With the wwl-driver rail fault planted, the model bench hung in
       ngspice's transient operating point at ff, and where gmin stepping
       found the operating point it left every sense output latch
       metastable.
     - Moderate
     - The operating-point run steps gmin at its first value before trying
       others, and nodesets hold each output latch low (design failures,
       item 36).
     - the wwl_driver_rail fault on model_hold_margin; model bench at every
       corner

Review of the third landing
===========================

The third landing was read as netlists, and its macro bench was run with the
routed kls_ctrl in place of the synthesis netlist. Its findings R3-1 to R3-12
are listed in the next table. R3-2 to R3-4, R3-6, R3-10 and R3-12 concern
the model, the logic model and the retention bench, are not yet fixed, and
stand in signoff/pending under their own names, as does R3-9.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Power read 1.18 mW at tt against 1 mW, 23.6 pJ for a write and a read
       against about 14 pJ that the cell, rails and loads need.
     - Serious
     - The decoder's row enables start from ready and write-only lines carry
       the write selects (design failures, items 50 to 58). The replica row
       is rewritten only in writes for which kls_ctrl raises rep (items 80
       and 81). The read rows are released from sae (items 70 and 84). The
       sense input pair is 6.0/0.25 um, chosen from the candidate table of
       the sense section. The write-data flops are clock-gated (logic
       section 4).
     - row power (power bench, tt), 0.961 mW in the CI run of commit
       82ad2ef; the breakdown table of the power section (power_blocks
       testbench)
   * - R3-2
     - The model's margin starts from the same transistor read that it is
       compared with, so the agreement cannot fail.
     - Serious
     - Not fixed in this landing.
     - pending (R3-2)
   * - R3-3
     - The model's margin is taken on the lines, not on the latch inputs.
     - Serious
     - Not fixed in this landing.
     - pending (R3-3)
   * - R3-4
     - The ten-year bit error is a linearised tail far beyond the table,
       without the shared spreads.
     - Serious
     - Not fixed in this landing.
     - pending (R3-4)
   * - R3-5
     - With the routed kls_ctrl (clock tree and port buffers) in place of the
       synthesis netlist, the macro read 272 of 512 bits at tt and ss and 352
       at ff, because addr_q arrived after the read enable.
     - Serious
     - The decoder waits for ready, an output of kls_ctrl that rises after
       its command and address flops. The flow builds no clock tree, buffers
       no port, and constrains every output from the clk port with the
       decoder's budget. The macro's kls_ctrl is the flow's routed netlist,
       rebuilt by make (design failures, items 40 to 46).
     - rows function, function_tt, access_time and the margins (macro bench
       with the routed netlist, every corner); project row ready_lead (flow
       bench); the rebuilt check of cells/kls_ctrl.sp
   * - R3-6
     - rst_n falling in the high phase of a write writes the cleared din_q
       into the word, while the behavioural model keeps the old word.
     - Moderate
     - Not fixed in this landing.
     - pending (R3-6)
   * - R3-7
     - thin_device_voltage at ff cannot be met with vdd at 1.98 V, and the
       bench counted its own drivers.
     - Moderate
     - The decoder bench judges only the decoder's own thin-oxide devices.
       The overshoot above vdd was reduced at each node that showed it
       (decoder section 8), and a project row limits it.
     - project row thin_over_vdd (decoder bench, every corner);
       thin_device_voltage stays pending at ff
   * - R3-8
     - A stored 0 is stepped to -0.57 V by the falling wwl, which
       forward-biases its junction.
     - Moderate
     - The column bench prints the lowest storage-node voltage after a
       write. Slower wwl falls raised it at ff only from -0.593 to -0.525
       and -0.510 V (design failures, item 57), so the figure is listed.
     - column.sn_low_v (column bench, every corner); pending (sn-low)
   * - R3-9
     - The layout script carries a channel router, and the written replica
       cells have no dummy column beside the timing line.
     - Minor
     - Not fixed in this landing.
     - pending (R3-9)
   * - R3-10
     - The retention bench holds at ngspice's default gmin, which sets most
       of its droop.
     - Minor
     - Not fixed in this landing.
     - pending (retention-gmin)
   * - R3-11
     - The sense sizing table came from the first aging bench's budget
       waveforms and was never rerun on the column's own waveforms.
     - Serious
     - Candidates of pair, latch, tail and switch sizes were run through the
       present aging, offset and power benches at tt and ss, and the sizes
       were taken from that table (sense section 2.1).
     - rows offset_sigma and aging_offset_shift, project row
       sampled_margin; the small_input_pair fault on offset_sigma
   * - R3-12
     - The aging sensitivity sits inline in two benches without tests, and
       the sense section quoted an older aging figure.
     - Minor
     - The sense section's aging figures are those of the CI run of commit
       82ad2ef. The sensitivity is not moved into a module or tested.
     - pending (R3-12)

Control cells as drawn
======================

One finding came from the power bench once kls_ctrl's kit cells were
simulated from their extracted layouts. It is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - With kls_ctrl's cells extracted and its wire routed, the power
       bench reads 1.069 mW at tt.
     - Serious
     - Two-half count, lighter sense enable and output latch, smaller
       decoder enables (design failures, item 90).
     - row power, 0.961 mW in the CI run of commit 82ad2ef
