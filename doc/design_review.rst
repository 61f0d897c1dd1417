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
       nothing switches, outputs are loaded by kit inverters, convert and
       transfer run at most three captures per ngspice run, and powerdown
       starts from a transient.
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
     - Back-to-back captures in rows convert and transfer. The case in the
       logic bench is pending (row logic_bench).
   * - 6
     - A 30 mV droop of VVDD moved the LSB by 4.6 to 6.2 % along the line.
     - risks model_lsb, convert, transfer
     - 100 pF of MOS decap behind the header, droop 1.5 % or less for a
       250 ps conversion.
     - The line bench prints the droop (line.droop_pct) and the LSB of the
       first and last quarters. Row model_lsb is pending.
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
     - The power-down-during-capture case of the logic bench is pending (row
       logic_bench).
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
       The timer-side case in the logic bench is pending (row logic_bench,
       open item rearm_case).
