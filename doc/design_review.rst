=======================================
Pirvel design review
=======================================

1 Findings
==========

The plan was reviewed against the specification before design work started,
by working concrete cases through it at the worst corner. A later reading of
the plan added the re-arming case (11). Each fault that could be shown is kept
in the table below with its severity, the fix, and the bench, row or test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Costing a run by edge time alone put convert with seven captures
       through the control at 50 to 90 CPU minutes a corner, and flip-flop
       loads added 2,100 devices.
     - blocks convert, transfer
     - Runs are costed as devices times simulated time. The step grows while
       nothing switches, outputs are loaded by kit inverters, the clock's
       corners cut no step (design notes 1.41), convert and transfer make up
       to six captures per ngspice run, and powerdown starts from a transient.
     - CPU time of every bench at its slowest corner, and the line bench
       against a 1 ps step, in the design notes (Sections 2 and 3).
   * - 2
     - Arming only when ready rose (80 ns after en) left no code by 60 ns.
     - blocks startup
     - PD falls and both ARMs rise on the first clock after en. LRST holds the
       input buffers until VVDD is good. The header is sized at slow_hot.
     - Row startup at every corner (startup bench, control in d_cosim, time
       from en).
   * - 3
     - A stack in the start line only slowed it more than the stop line at
       the slow corner (LSB 20 to 21 ps), and a 40 ps stop stage was below the
       kit's fan-out-of-one floor.
     - risks lsb
     - Both lines switch through equal stacks, and the step comes from the
       width of the freeze PMOS.
     - Row lsb at every corner (line bench). In CI the pair bench runs at
       typical only, for its mismatch row. Its step at the corners, from
       single runs, is in the design notes (Section 1.1).
   * - 4
     - With the footer cut from the stop stage's output, the offset at zero
       interval was -20 to -45 ps, so STOP just before START read code 1 to 3
       and 500 ps could overflow at the fast corner.
     - risks convert
     - Footer i is cut through the isolation inverter of the stop node that
       enters stage i.
     - Row convert at every corner (STOP 5 ps before START gives code 0,
       500 ps gives no overflow).
   * - 5
     - Re-arming while the synchroniser still held DONE high captured a false
       code 0 and cut the next conversion.
     - risks convert, transfer, logic
     - T is captured on the rising edge of the synchronised DONE, and the
       ARMs rise again only once it reads low.
     - Back-to-back captures in rows convert and transfer, and the
       back_to_back case of the logic bench (one capture and one strobe for
       each event, row logic_bench).
   * - 6
     - A 30 mV droop of VVDD moved the LSB by 4.6 to 6.2 % along the line.
     - risks model_lsb, convert, transfer
     - 100 pF of MOS decap behind the header, droop 1.5 % or less for a
       250 ps conversion.
     - The line bench prints the droop (line.droop_pct) and the LSB of the
       first and last quarters. Row model_lsb at every corner (model bench,
       its reference a whole run of the extracted line).
   * - 7
     - A .noise run with a whole stage at its switching point amplified the
       first inverter's noise through the second and gave a false 0.9 LSB.
     - blocks jitter
     - One .noise per inverter at its own trip point, with the next one held
       off trip, summed in quadrature over every crossing.
     - Row jitter at typical and slow_hot (jitter bench), which also prints
       one inverter's noise beside its kT/C estimate.
   * - 8
     - No isolated node could drive the NMOS feedback enable EN.
     - minor
     - An inverter from F to EN inside pv_stop_stage.
     - Present in every bench that holds the stop stage (pair, line).
   * - 9
     - A power-down during a capture reset both lines at once and left the
       control armed without DONE.
     - minor
     - On en falling the control runs the ordered reset before PD rises, and
       clears its capture state.
     - The power_down case of the logic bench (row logic_bench).
   * - 10
     - ARM_START, ARM_STOP, START and STOP cross into the VVDD domain as well
       as PD and LRST.
     - minor
     - They land on gates only.
     - Row powerdown, whose bench holds those inputs high and low.
   * - 11
     - The timer could not tell when the converter had re-armed. A START
       rising just before ARM_START was lost (edge input) and STOP alone gave
       a valid code 0, with no flag.
     - risks convert
     - ready falls when a capture is taken and rises again only once both
       ARMs are high. The timer waits for ready to fall and rise after each
       STOP, and holds START and STOP low at arming. pv_inbuf sets on an edge
       only, so a level present at arming is never taken.
     - A run of pv_inbuf alone at typical, with IN rising 100 ps before ARM,
       kept OUT at 0.2 mV and set it on the next edge, so the case held for
       the plan's control. The convert and transfer benches check at every
       capture that ready is high at the event and low after the capture.
       The rearm case of the logic bench covers the timer side (row
       logic_bench).
   * - 12
     - The power-good detector released LRST with VVDD at 97.6 to 98.6 % of
       VDD, and an event 0.3 ns after the release read code 15 against a
       settled 19 and was strobed valid.
     - blocks startup, wrong code flagged valid
     - The detector releases LRST at 98.97 to 99.65 % of VDD. pv_guard holds
       the input buffers for another 1.4 to 3.3 ns and raises PG once they
       have settled, and the control validates each capture on the
       synchronised PG.
     - Row startup at every corner (startup bench, worst over the phase of
       the first event against PG).
   * - 13
     - The start-up bench sent its events on one 10 ns grid, so each corner
       saw one phase, and no event had a high code.
     - startup figure optimistic
     - Short runs place the first 480 ps event 0.2 ns and 2.0 ns after PG.
       The first-valid rule is Python in pirvel.measure.
     - Row startup. tests/test_startup.py runs the rule on a known sequence
       and on a garbled one.
   * - 14
     - An event whose START came before the release and whose STOP came after
       it froze every stage and gave a valid code 0.
     - wrong code flagged valid
     - pv_seen flags whether the start buffer had fired when the stop buffer
       fired, and the control strobes valid only with that flag high.
     - The straddling event of the startup bench at every corner, which must
       give no valid strobe.
   * - 15
     - The offset at zero interval was -0.8 to -2.2 codes, a dead zone of up
       to 2 LSB at the bottom of each slot.
     - loses resolution
     - The isolation inverter's pull-down is a stack like the freeze
       inverter's, sized so that the first code step lies near 1 LSB at every
       corner.
     - Row offset of the project's configuration (offset.offset_code, the
       bisected 0-to-1 transition in codes, from -1.0 to 0.0) at every corner.
       The offset bench gave -0.25 (typical), -0.15 (fast_cold) and -0.95
       codes (slow_cold), and slow_hot and fast_hot have not been run with it
       (design notes, Sections 1.18, 1.27 and 1.42).
   * - 16
     - The late-footer fault left the dummy's footer alone, was caught only by
       the 15 ps point, and reran the transfer row.
     - fault caught by chance
     - The fault now wires every isolation inverter, the dummies' included,
       from its stage's output, and is aimed at the underflow row, whose bench
       costs about a minute and a half of CPU time a corner.
     - The fault entry footers_one_stage_late, which changes the stop stage's
       schematic and the drawn line alike, caught by row underflow (zero
       bench, code 46 against 0 at typical on the extracted line in a single
       ``signoff sim`` run).
   * - 17
     - transfer_error fitted its own slope, so half-scale codes passed.
     - figure blind to a factor of 2
     - The figure is 99 when the fitted LSB lies outside 8 to 20 ps.
     - tests/test_measure.py, halved and doubled LSB ramps, and ramps at
       8.5 and 19.5 ps that pass.
   * - 18
     - The energy bench printed its figure without checking that a
       conversion happened.
     - figure can pass a broken macro
     - benches/energy_post.py prints the energy only once DONE rose and T
       holds a clean thermometer code that fits 250 ps with an LSB of 8 to
       20 ps.
     - tests/test_measure.py, good, dead-line, failed-measure, bubble,
       mid-rail and misfit cases of conversion_energy.
   * - 19
     - rst_n was released asynchronously, so a release near a clock edge
       could leave the sequencer armed with PD high.
     - product fault, rare
     - rst_n is asserted at once and released through two flip-flops.
     - The reset_release and reset cases of the logic bench (rows
       logic_bench and logic_reset).
   * - 20
     - DONE was not driven in power-down, and en<i> and LRST had no wire load.
     - minor
     - pv_seen clamps DONE low while LRST is high. LRST carries 40 fF of
       estimated wire in pv_afe until the line's extraction replaces it.
     - Row powerdown, whose bench checks that DONE, PG and SEEN stay low.
   * - 21
     - CI took 318 CPU minutes, with up to 18 ngspice processes on 8 cores.
     - blocks the 30-minute aim
     - The fault moved to a short bench, the command benches run one ngspice
       run at a time (the transfer bench four), and everything outside the
       conversion windows and the power-up runs at a looser truncation
       tolerance (design notes 1.41).
     - The CPU table of the design notes (Section 3), from the final CI run
       of commit 037d417: 34.5 minutes on 8 cores (28.2 minutes in the run
       of commit ef77e66, before the line was widened).
   * - 22
     - A start-seen flag sampled at the capture took a START that fired
       during a lone STOP's flight, and an event just after the release read
       three codes low.
     - wrong code flagged valid
     - SEEN samples SA an RC delay after SB rises and reads high only while
       DONE is high. The buffers take no edge before LRSTB falls.
     - The straddling event of the startup bench at every corner, whose next
       START rises before the lone STOP's DONE at slow_hot.
   * - 23
     - Taking the start-up row over every phase counted the straddling event,
       whose rejection costs a capture.
     - blocks startup
     - The row is the worst over events whose START follows PG. The straddling
       event is checked only for having no valid strobe. The control
       validates on PG and arms on the first clock after en.
     - Row startup at every corner.
   * - 24
     - ready rose on the eighth clock while a capture was in flight.
     - wrong code accepted by the timer
     - ready rises on the eighth clock only while both DONE and both SEEN
       flip-flops are low, otherwise on the clock after the re-arm.
     - The ready case of the logic bench and its monitor on every rise of
       ready (row logic_bench). The datasheet's Section 3.1 gives the rule.
   * - 25
     - An intercept of +1.0 code put the first step at -6 ps, so STOP 5 ps
       before START read 1.
     - risks convert
     - The offset window is -1.0 to 0.0 codes.
     - Row offset, and the underflow case of rows convert and underflow.
   * - 26
     - On the first cut's costs, 52 captures and a ten-phase start-up sweep
       exceeded 200 CPU minutes.
     - blocks the CPU budget
     - Two start-up phases a corner, the fault on a short bench, one
       power-up per convert corner, a clock whose corners cut no step, and
       looser tolerances outside the conversion windows (design notes 1.41).
     - The CPU table of the design notes (Section 3), from the final CI run
       of commit 037d417, which includes the model's reference runs and every
       fault's reruns: 215.3 CPU minutes, over the budget, and open as
       cpu_budget in signoff/pending. The run of commit ef77e66, before the
       line was widened, took 189.4 CPU minutes.

2 Review of the start-up and validity change
=============================================

The changed plan for start-up, validity, the input buffers and the offset was
read against the specification alone, with the control's sequences worked
clock by clock and the start-up budget recomputed. The table below keeps each
fault that the reading showed, with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - At slow_hot en to PG and the first START sum to 57.4 ns, so the code
       is read only about 80 ns after en.
     - blocks startup (as read)
     - The start-up row stays counted to the START of the first good event,
       not to its strobe, as the architecture defines it (Section 3). PD now
       falls as soon as en rises (qualified by the released reset) rather than
       on the first clock, which gains up to 10 ns: slow_cold went from
       59.2 ns to 49.4 ns on the schematic line.
     - Row startup at every corner (50.17 ns at slow_cold in the final CI
       run).
   * - 28
     - The eighth clock counted from arming falls on clock 9 after en, and a
       START just before it can be in flight when ready rises.
     - blocks the ready rule
     - ready is decided on the eighth clock after en, with the in-flight
       check. The logic bench found the control already doing so.
     - The ready case of the logic bench (row logic_bench).
   * - 29
     - A START that rises just before the buffers' release and stays high,
       with its STOP after the release, could set SA at the release.
     - wrong code flagged valid (as read)
     - None needed: the buffer's ready latch is held clear while LRSTB is
       high and sets only on IN low after the release, so a START already
       high is ignored. The straddling event of the startup bench has its
       START before the release and must give no strobe.
     - Startup bench, straddling event, at every corner.
   * - 30
     - An event whose START and STOP both come while the buffers are held
       gives no capture, so ready never falls for it and a timer waiting for
       ready to fall and rise waits for ever.
     - blocks a timer
     - Timer rule: the first rise of ready answers any event sent before it.
     - The startup case of the logic bench, event before PG (row
       logic_bench). The datasheet's Section 3.1 gives the timer's rule.
   * - 31
     - A START between LRSTB falling and PG rising is converted and, because
       DONE lags, validated.
     - minor
     - VVDD is at 99 % or more by LRSTB. Events just after LRSTB and just
       before PG are to be added to the startup bench.
     - ``make release-phase``, outside CI (design notes 1.35). Open: one
       event at fast_cold was strobed valid 2 codes low (item
       startup_release_phase).
   * - 32
     - en falling while DONE is still in the synchroniser can load and strobe
       a code after the ordered reset began.
     - minor
     - Block capture and strobe once en is seen low.
     - The power_down case of the logic bench, with en falling at four
       times after STOP (row logic_bench).
   * - 33
     - An unlatched power-good detector would reset the line during every
       conversion, when VVDD droops by 17 to 33 mV.
     - blocks rows if unlatched
     - None needed: the detector's output is a latch cleared only by PD.
     - The overflow case of the convert bench at every corner, a full-range
       conversion that must read 63 with LRST low.
   * - 34
     - SB also clocks pv_seen's sample delay and SA feeds its sample input, so
       the buffers are loaded unequally.
     - minor
     - The buffer skew bench now carries pv_seen, and the systematic skew is
       inside the offset row.
     - Rows buffer_skew and offset.

3 Review of the corners, the drawn line, the model and the control
===================================================================

The landed work was read as netlists, benches, logs and RTL, with short runs
of reduced benches, leaf chains with the drawn wiring, single mutations of the
control and the model's record, and the changed plan (a series rppd carrying
most of the step, wider devices, validity latched in the macro) was read once
more. The table below keeps each fault that those readings showed. Findings
35, 39 to 41, 43, 44, 47 and 48 are not built yet and stand in signoff/pending
under the keys named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 35
     - A START that meets the input buffers' release fires up to 80 ps late
       (fast_cold), and a synchronised PG is always high at the capture, so
       the wrong code is strobed valid.
     - wrong code flagged valid
     - Not built yet: a settled flag latched by each buffer at its own firing
       edge, the control validating on it, and the model raising PG a settle
       time after the release.
     - Open, item release_validity of signoff/pending.
   * - 36
     - The step spread 2.52 from fast_cold to slow_cold on the extracted line,
       against the 2.5 that 8 to 20 ps allows.
     - locked row missed
     - Most of the step is carried by a 2.3 um kit rppd in series between
       each start stage and the next, and every main device is 2.5 times
       wider (design notes 1.49 and 1.50).
     - Row lsb at every corner in both configurations on the extracted line,
       with jitter and stage_sigma; the knob table in design notes 1.49.
   * - 37
     - The offset row's four-point fit errs by up to 0.7 codes on an ideal
       converter.
     - figure cannot resolve its limit
     - The offset bench bisects the 0-to-1 transition on short runs at every
       corner and reads it in codes (design notes 1.47 and 1.48).
     - Row offset (offset.offset_code) at every corner.
   * - 38
     - The pair bench carried the first cut's wire estimates and stepped
       3.25 ps against the line's 12.2 ps.
     - locked row judged on another circuit
     - The pair bench takes pairs 0 to 6 cut from the extracted line (design
       notes 1.51). At typical it steps 14.68 ps against 14.14 ps in the
       macro's line bench (design notes 1.56).
     - Row stage_sigma on the pair bench; the steps in design notes 1.51
       and 1.56.
   * - 39
     - The code is cleared when en falls right after a strobe, although the
       README says it holds until the next capture.
     - valid code lost at power-down
     - Not built yet.
     - Open, item code_at_power_down of signoff/pending.
   * - 40
     - Six single mutations of the control pass the logic bench.
     - bench blind to control faults
     - Not built yet.
     - Open, item logic_mutations of signoff/pending.
   * - 41
     - The README and the datasheet word the pins and timer rules differently
       from each other and from the RTL.
     - integrator misled
     - Not built yet.
     - Open, item pin_wording of signoff/pending.
   * - 42
     - Cwlrst counted 40 fF that the extraction holds, SA and SB carried
       unequal loads, and the line bench's 1.5 ns lead left 135 ps at
       slow_cold.
     - minor
     - Cwlrst is removed, a dummy inverter input on SA balances SB (0.20 ps of
       nominal skew at typical, design notes 1.53), and both line benches
       lead by 2.5 ns, enough for a 37 ps step.
     - The line, line-alone and buffers benches; row buffer_skew.
   * - 43
     - From a clone whose path holds capitals ngspice lowercases the
       co-simulation path and every capture reads missing.
     - whole-macro benches unusable for such a user
     - Not built yet.
     - Open, item cosim_path_case of signoff/pending.
   * - 44
     - The transfer bench at slow_cold stopped with a time step too small on
       intervals other than its own.
     - designer's intervals can stop the benches
     - Not built yet.
     - Open, item transfer_any_interval of signoff/pending.
   * - 45
     - The plan's sigma budget (0.1 um2 a switching NMOS) was disproved by
       the drawn line, whose wiring holds about a third of each node.
     - locked row at risk
     - Devices sized from the drawn pair for sigma and jitter together, at
       about 1.8 times the first drawing's charge.
     - Rows stage_sigma (1.41 ps), jitter (0.190 LSB at slow_hot) and energy
       (5.44 pJ) on the resized line, in the CI run of commit 037d417.
   * - 46
     - With ss transistors and bcs resistors the step falls to 0.83 to 0.88
       of the aligned one while jitter barely moves.
     - locked row missed at a required crossing
     - Jitter sized with margin at slow_hot, and the crossing kept in
       ``make crossings``.
     - ``make crossings`` with the line, jitter and offset benches at
       slow_bcs and fast_wcs: 15.46 ps and 0.212 LSB at slow_bcs (design
       notes Section 4.3).
   * - 47
     - A re-arm edge that meets a START can fire a buffer late without bound
       while PG reads high.
     - wrong code flagged valid, rare
     - Not built yet.
     - Open, item release_validity of signoff/pending.
   * - 48
     - A guard in the control rejects nothing at a short power-down, because
       the decap holds VVDD and PG never falls.
     - wrong code flagged valid at re-enable
     - Not built yet.
     - Open, item release_validity of signoff/pending.
   * - 49
     - With the step moved into the resistor the freeze trips sooner, and the
       leftover isolation error scales like the transistors.
     - offset row at risk
     - The isolation stack was resized with the resistor (design notes
       1.54), and SA and SB are balanced.
     - Row offset at every corner; the offset bench at the crossings in
       ``make crossings`` (-0.85 to -0.15 codes, design notes Section 4.3).

4 Reading of the documents against the corners
===============================================

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The documents said a STOP up to 1 ns before START reads code 0, and
       gave the energy without interval or load.
     - integrator misled
     - Window withdrawn, energy conditions stated.
     - Reading only; no bench measures the window.
