===================
Pirvel design notes
===================

The notes below keep each design failure met while Pirvel was built, with its
cause and the fix. Every figure names the run that made it. Notes 1.1 to 1.12
come from the first transistor cut, on the schematic (leaf netlists from
xschem with junction areas and the estimated wire loads of pv_line). From note
1.22 on, the line is drawn, and figures named as extracted come from its
extracted netlist.

1 Design failures
=================

1.1 Step spread over the corners
--------------------------------

The plan expected both lines to scale by about 0.7 (fast) and 1.45 (slow)
over the corners. The step scales by more, because it is the difference of
two delays whose ratio itself drifts by about 0.5 % between the extremes. The
pair bench (``signoff sim signoff/pirvel.toml pair --samples 0``) gave 8.09 ps
at fast_cold and 20.16 ps at slow_cold with the first start-stage PMOS at
1.14 um, a spread of 2.49 against the 2.5 that the lsb row allows. In the
pair bench both extremes are cold, since the temperature dependence inverts
between 1.08 V and 1.32 V, and in the line bench the slow extreme is
slow_hot. Widening or narrowing the PMOS (1.14 um to 1.40 um) moved the step
but left the spread between 2.45 and 2.49.

The fix for this cut is to centre the step on the line bench rather than on
the pair. With the PMOS at 1.16 um the line bench gives 8.14 ps at fast_cold,
12.04 ps at typical, 19.21 ps at slow_cold and 19.54 ps at slow_hot (final CI
run), which leaves 1.8 % and 2.3 % of margin. That margin is too small to
survive extraction, so a step that tracks the corners less (a regulated VVDD,
or a step that does not come from a width ratio) is needed before the layout.

1.2 Line bench read the step low at a 20 ps step
------------------------------------------------

With a 20 ps ceiling on the time step and ngspice's default trtol the line
bench gave a DNL of 0.16 LSB at typical with no mismatch, and a stage that
switched while the STOP edge entered the macro read 2 ps fast. A run of the
same deck at a 1 ps ceiling gave a DNL of 0.029 LSB and a smooth profile, and
the per-stage difference reached 0.148 LSB, above the 0.05 LSB allowed. The
cause is the truncation-error control, which let 20 ps steps through active
edges. trtol=1 at the same 20 ps ceiling agrees with the 1 ps run within
0.017 LSB per stage (Section 2).

1.3 Operating points of the macro
---------------------------------

An operating point of the powered-down macro failed at slow_cold, because
VVDD floated behind the off header. The header now holds VVDD at VSS through
a small NMOS while PD is high. An operating point of the powered macro still
fails at fast_cold (gmin and source stepping both fail), so every macro bench
starts powered down and waits for LRST to fall.

1.4 ENB of the stop stage
-------------------------

The plan gives pv_stop_stage both F and ENB as ports, but they are one net:
the isolation inverter drives the footer and the PMOS feedback enable alike.
A SPICE subcircuit can't bring one internal net out on two ports without an
element between them, so pv_stop_stage has the ports A Y F EN VVDD VSS, and
pv_line ties the ENB port of each start stage to F.

1.5 Header ramp at the slow corners
-----------------------------------

The plan's 10 ns ramp cannot hold at the slow corners. A 10 mA inrush limit
into 100 pF needs at least 13 ns at the fast corner, and the header current
varies by about 2.6 over the corners, so the slow corners ramp for 25 to 28 ns.
The header was made wider (47 ohm at slow_hot against 80 ohm in the plan) so
that VVDD is within 2 % 41.7 ns after PD falls at slow_hot, measured on the
header alone in plain ngspice.

1.6 Long lv NMOS leak more
--------------------------

At fast_hot a long lv NMOS leaks more than a short one (1.9 nA/um at 0.13 um
against 13 nA/um at 0.5 um), the opposite of the lv PMOS. The header's
always-on logic therefore uses minimum-length NMOS and 0.18 um PMOS, for
10.3 nA of always-on leakage at fast_hot.

1.7 Unequal loads on SA and SB
------------------------------

SB drives the first stop stage and its isolation inverter, about 2.5 um of
gate, against 1.94 um on SA, so the STOP buffer is 1.3 to 2.2 ps slower than
the START buffer. That is about 0.1 LSB of offset, inside the half LSB that
the convert row's underflow case allows. It is left as it is until the layout
sets the real wire loads.

1.8 Control in d_cosim
---------------------

The Icarus shim of d_cosim packs each port into one 32-bit word, and a single
68-bit input port gave scrambled bits. The wrapper pirvel_cosim therefore has
three input ports (control, the upper and the lower half of the inverted
thermometer code) and one 12-bit output port. Icarus keeps the declaration
order, so the deck's bit order is fixed. Verilator, whose vlnggen reorders
ports, is not used.

d_cosim outputs read 0 in the operating point, so PD came up low and the
header was on with VVDD forced low (about 10 mA). The wrapper now drives PD
inverted and its bridge inverts it back, so the macro starts powered down.

Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, which
multiplies the time points of the lines. With trtol at 7 the cold start
stopped with a time step too small while VVDD ramped, so the decks with the
control set xtrtol to 3. A .tran card together with a control-section run
simulated twice, and the second run was dead because the Icarus simulation
cannot restart, so those decks run tran from the control section only.

1.9 Start-up bench read codes low
---------------------------------

The first start-up bench let the step grow to 100 ps during the conversions
and read a settled code of 17 for 250 ps, against 20 in the convert bench. It
now holds the step at 20 ps while a conversion can run, as the convert bench
does. Code bits that stayed at 0 were read with a max measure, which ngspice
reports at time 0, so sign-off took them for windows outside the run. They
are now read as averages over 1 ns.

1.10 First conversion after the header releases LRST
----------------------------------------------------

The start-up bench sends a 250 ps event every 10 ns from 7 ns after the first
clock. At typical LRST falls 32.8 ns after en, and the event 0.3 ns later
reads code 15 against a settled 19, so the first conversion within 1 LSB is
the one after the next re-arm, 153 ns after en (final CI run). The same run with the events
moved 3 ns later converts at 36 ns after en with code 18 (a copy of the
typical start-up run with the event and step windows shifted, run once in
plain ngspice). VVDD was at 98.7 % of VDD 3 ns after the release and at 99.7 %
10 ns later. An event that arrives within about a nanosecond of the release of
the input buffers, or while VVDD is still rising, is therefore converted
wrongly and flagged as valid. The startup row stays open. The fix needs the
release of LRST to wait until VVDD has settled, and the capture that follows
the release inside the hazard window to be marked, for example by bringing
power-good into the control so that ready and valid can take it into account.

1.11 Offset at zero interval
----------------------------

The plan kept the offset at zero interval within half an LSB. The best-fit
lines of the convert bench put it at -0.8 to -2.2 codes over the corners
(final CI run), so the stop edge freezes the start line about one to two
stages early. The underflow case still reads code 0 and 500 ps stays below
overflow at every corner, and the fit takes the offset out of the convert and
transfer rows, so no row fails. The isolation inverter's delay against the
freeze inverter's trip time is to be rebalanced with the layout, because the
wire loads on F set it.

1.12 Bench timing at the slow corners
-------------------------------------

Three bench faults showed only at the slow corners. The overflow case of the
convert bench was 900 ps, which reads code 45 at slow_cold with an LSB of
19 ps, so it is now 2000 ps. The start-up bench ended at 265 ns, before the
strobe of its third capture at the slow corners, and its later events at 137
and 227 ns came while ready was still low there. The run now ends at 310 ns
and those events come at 157 and 247 ns, after ready has risen at every
corner (second whole CI run, then ``signoff sim`` at slow_hot).

1.13 Power-good released LRST too early
---------------------------------------

The detector tripped at half its reference current, so it released LRST at
97.6 to 98.6 % of VDD. With the sense sink widened from 0.3 um to 0.4 um it
trips at two thirds of the reference current and releases at 98.97 %
(fast_cold) to 99.65 % (slow_cold), measured on the header with the release
delay and the buffers alone in plain ngspice at each corner. The trip is PTAT,
so it lies closest to VDD in the cold. A sink of 0.5 um never tripped at
slow_cold within 120 ns.

1.14 Slow-corner ramp too long for the start-up row
---------------------------------------------------

With en seen a clock late, LRST fell 47.7 ns after PD at slow_hot, which left
no time for a guard inside 60 ns. The tail from 90 % to 99 % took 13.6 ns,
set by the header resistance and the decap. The header is now 1.5 times wider
(255 um) and the soft-start resistor is 8.5 um, so LRST falls 42.3 ns after
PD at slow_hot. Peak inrush is 10.1 mA at fast_cold, against the 10 mA of the
plan, and the power-down current rose from 79 nA to 124 nA at fast_hot
(powerdown bench, ``signoff sim`` at fast_hot).

1.15 Start-seen latched on DONE accepted a lone STOP
----------------------------------------------------

With the flag taken on the rising edge of DONE, a straddling event whose STOP
fired alone was strobed valid at slow_hot. The next START, one clock after the
first, fired the start buffer 8 ns after the lone STOP but before its DONE,
because the stop line takes up to 8.7 ns there (startup bench, slow_hot, first
version). The flag now samples SA through an RC delay in pv_seen after the
stop buffer fires, and reads high only while DONE is high. The delay moves
with the corners, so a STOP that comes ahead of its START reads code 0 or
gives no strobe, depending on the corner.

1.16 Start-up events mapped to the wrong DONE
---------------------------------------------

Pairing each DONE with the last STOP before it gave the straddling event's
DONE to the next event's STOP, which the set stop buffer ignores. The bench
now lists the events whose STOP can fire the stop buffer, and fails unless it
sees exactly one DONE for each of them.

1.17 Input buffer skew behind a weak driver
-------------------------------------------

The buffer skew bench (two pv_inbuf cells loaded by the first pairs of the
line, 40 mismatch samples at typical, ``signoff sim`` of the buffers bench)
gave a skew sigma of 2.60 ps against the 1.5 ps row with the first cut's
buffer and a kit buf_1 driver. Widening the devices of the timed path gave
2.13 ps, widening every device 2.41 ps, a length of 0.2 um 1.95 ps, and a
two-gate timed path (an AND-OR-invert set gate and a wide output inverter)
1.94 ps. Runs with mismatch on one group of devices at a time (20 seeds each,
plain ngspice) put 1.69 ps on the set gate's input NMOS alone, and the input
edge from the buf_1 took 124 ps from 20 to 80 %, so the skew was the input
threshold's mismatch over a slow edge. A smaller input device made it worse
(2.43 ps), since the buf_1 edge is slow even unloaded. Behind a kit buf_4 the
two-gate buffer gives 1.00 ps, so START and STOP must be driven by a buf_4 or
stronger, and every bench now drives them so.

1.18 Offset rebalanced with a stacked isolation inverter
--------------------------------------------------------

A 14-pair line with both input buffers, swept over the interval in 5 ps steps
(plain deck through ``signoff sim``, not committed), put the first code step
at 27.5 ps at typical with the first cut's isolation inverter, an intercept
of about -1.7 codes. A longer isolation NMOS (0.36 um) brought typical to
about -0.6 but left slow_hot at about -1.05 codes, because a single long
device slows more than the freeze inverter's stack at the slow corner. A
pull-down of two stacked 0.25 um NMOS, the lower one held on as in the freeze
inverter, tracks the stack over the corners and gives about -0.5 (typical),
-0.7 (slow_hot) and -0.4 codes (fast_cold) on the short line. The whole macro
in the convert bench gives -0.44 codes at typical (``signoff sim`` of the
convert bench).

1.19 Step comb breakpoints
--------------------------

In a convert run at typical the 20 ps step comb took 43 % of the accepted
time points. Each comb corner is a breakpoint, after which ngspice cuts the
next step to a tenth of the gap and drops to first order, so a 20 ps comb
gives steps of 2 to 8 ps. The comb now runs from 0.2 ns before START for
1 ns plus nine times the interval (at most 4.8 ns), and the truncation
tolerance is switched per segment with ``stop when`` and ``resume``: xtrtol 3
while the lines convert and during power-up, 7 for the clocks and both line
resets. Accepted points fell from 9,185 to 7,103 and Newton iterations by
19 %. A reltol given in the control section before ``resume`` had no effect.

1.20 Convert codes near a code boundary
---------------------------------------

At typical, 400 ps read 32 with both the first cut's settings and the cut of
1.19, and 31 in a tight run (10 ps comb over 5 ns, xtrtol 1), with the fit at
31.76. The conversion window's step control is therefore not converged where
an interval lies within a fraction of a picosecond of a code boundary. The
convert and transfer rows take the code error against a best-fit line with a
1 LSB limit, so such a flip costs at most one code there, but it is left open
whether a tighter window changes the figures by more.

1.21 Power-up without a step ceiling
------------------------------------

The line bench run with a 1 ns maximum step in power-up stopped with a time
step too small at the supply inductor, about where LRST is released, at trtol
1, 3 and 7, with Sparse and with KLU. The 20 ps ceiling of the line bench
carries it through. A bench supply with the 1 nH inductor and no decap rings
at a few GHz and drives the step down for the whole run, so every plain deck
here feeds the line through the header and its decap.

1.22 Magic kept an old cell
---------------------------

``load pv_line_pair`` read an existing .mag from the output folder and the
script then painted over it, so a moved contact left a ghost behind (Cnt.b and
M1.b errors in Magic's DRC). The script now deletes both .mag files before
drawing.

1.23 First extracted line had a 30 ps step
------------------------------------------

The line bench of the line alone (``signoff sim signoff/pv_line.toml line``
at typical) gave 105 ps start stages and 75 ps stop stages on the first
drawing, and the stop edge caught the start edge at stage 52. The start stage
carried far more wiring than the stop stage: N1 ran on a Metal2 track across
the whole pair to the T gate, beside LRST and the chain track, and T ran
beside A. LRST moved to Metal3 above the PMOS row, N1 to its own Metal1 track
and T to Metal1 below the chain track, and the stop row's F track moved away
from B. The step then fell to 18.86 ps (93.0 ps start, 74.1 ps stop).

1.24 Junction areas of the leaves against the drawn ones
--------------------------------------------------------

On the line-alone bench the schematic without wire loads gives 85.4 and
73.5 ps stages (an 11.90 ps step), and the extracted netlist with every wire
capacitor removed gives 61.4 and 53.4 ps (7.95 ps), so the drawn diffusions
are much smaller than the leaves' estimates. With the wiring coupling tied to
VSS the start stage gains 29 ps and the stop stage 19.5 ps (17.9 ps step), and
coupling between switching nets adds about 3 ps more to the step (plain ngspice
runs on copies of the sign-off deck).

1.25 Step spread on the extracted line
--------------------------------------

The start stage's first PMOS was narrowed to recentre the step on the
extracted line: 15.19 ps at 0.80 um and 13.15 ps at 0.60 um at typical, and at
0.55 um 12.28 ps (typical), 8.29 ps (fast_cold), 20.43 ps (slow_hot) and
21.09 ps (slow_cold). At 0.52 um the line alone gives 8.07 ps at fast_cold and
20.55 ps at slow_cold (``signoff run signoff/pv_line.toml``), a ratio of 2.55
against the 2.5 that 8 to 20 ps allows. Both lines' stage delays spread by
2.46 to 2.47 between those corners, and slow_cold, not slow_hot, is now the
slow extreme. The step is the start line's extra delay on its N1 nodes, driven
through the NMOS stack, less the stop line's extra delay on its heavier input
nodes, driven by PMOS. The stack slows more at slow_cold than a PMOS does, and
subtracting the PMOS share widens the step's spread beyond that of either
line. No width ratio of the first PMOS meets both ends, so the lsb row on the
extracted line stays open. A step built from extra NMOS-driven load on the
stop line's N1 nodes, with equal input loads in both lines, or a supply that
tracks the corners less, is the next change.

1.26 Power-up flip in the macro's line bench
--------------------------------------------

On the extracted line, A14 and later nodes crossed half VVDD at 18.4 ns while
VVDD ramped, and the post script refused the crossing table as out of order.
The line benches now take their crossings from START.

1.27 Offset and step on the extracted line
------------------------------------------

The isolation stack tuned on the schematic (two 0.25 um NMOS) gave a best-fit
intercept of +1.44 codes on the extracted line at typical (convert bench,
``signoff sim`` at typical), so STOP 5 ps before START read code 1. The drawn
F node carries 2.9 fF of wiring against the 1 fF estimated, and the footer is
cut late. Two stacked 0.55 um NMOS moved the intercept to -2.0 codes but
loaded every stop node, and the step at typical fell from 10.3 ps to 8.3 ps.
Only the held-on lower device is widened now (0.26 um input device over a
0.8 um and then 0.6 um held-on device), which speeds F without loading the
stop node, and the start stage's first PMOS went from 0.52 um to 0.66 um to
recentre the step. With the 0.8 um device the convert bench gave an intercept
of -0.80 codes and a fitted step of 11.45 ps at typical, and the macro's line
bench gave 11.61 ps (typical), 7.80 ps (fast_cold), 8.50 ps (fast_hot) and
19.14 ps (slow_hot). The 0.6 um device moves the intercept up by about a
quarter code.

1.28 Jitter over the step of the schematic chain
------------------------------------------------

With the start stage's PMOS narrowed for the drawn line, the jitter bench's
chain of schematic leaves gave a step of 1.2 ps at typical, since most of the
drawn line's node capacitance is wiring, and the jitter read 2.5 LSB. The
chain now carries the drawn line's per-node wiring means (A 2.41 fF, B
1.72 fF, F 2.94 fF, EN 1.51 fF, start N1 1.94 fF, stop N1 1.31 fF, T 0.69 fF),
which still gives only 6.7 ps because the leaves' junction estimates are
larger than the drawn diffusions. The bench is now a command bench that takes
the step from a short run of the extracted line (pairs 2 to 5) and keeps the
noise and the slopes of the leaf chain, because a 1 ps step over the whole
extracted line took more than 11 CPU minutes.

1.29 CPU time of the extracted line
-----------------------------------

On the extracted line a convert run of three captures took 443 to 590 s of CPU
time at typical, against 367 to 374 s on the schematic (single ``signoff sim``
runs with other runs beside them). The extracted netlist adds about 4,950
capacitors, many of them coupling between nets. Transfer therefore stays at
three captures a run, and the whole run no longer fits 200 CPU minutes
(Section 3).

1.30 Sparse solver on the extracted line
----------------------------------------

The line bench of the line alone at typical took 157 s of analysis time with
ngspice's default sparse solver and 61 s with KLU (the same deck run twice by
hand), and its crossings agreed within 0.15 ps a stage (0.012 LSB). The
extracted line's coupling capacitors make the matrix factorisation, not the
device evaluation, the larger cost. Every transient deck that holds the line
now sets KLU. The jitter bench's noise run keeps the default solver, because
KLU breaks .noise.

1.31 Start-up pilot without the line
------------------------------------

The start-up bench places its events against PG found by a short pilot run
of the header, guard and buffers with a 3.5 pF stand-in for the line. On the
extracted line at slow_cold PG came 0.73 ns later than the pilot said, so the
first phase's START fell before PG and the straddling event's STOP before the
release, and the bench gave its failing figure (``signoff sim`` of the startup
bench at slow_cold). The pilot now powers the whole macro, extracted line
included, with no event.

1.32 Start-up margin at slow_cold
---------------------------------

With the new input buffer and the release guard the start-up bench gave
59.2 ns at slow_cold on the schematic line (``signoff sim`` at slow_cold), with
en seen a clock late. The control now lowers PD as soon as en rises, qualified
by the released reset, and still raises both ARMs on the next clock, so the
header's ramp starts up to a clock earlier. The same run then gave 49.4 ns,
and the final CI run gives 50.17 ns on the extracted line.

1.33 False capture hidden by the start-seen flag
-----------------------------------------------

Re-arming without waiting for the synchronised DONE to read low no longer
gives the false code 0 of the first plan. The second capture of the same
event finds SEEN low and is rejected without a strobe, so a bench that
counts strobes and codes alone passes the slip. Every event then costs two
captures and a late re-arm. The logic bench therefore counts the captures
(ARM_START falling while en is high) and requires exactly one for each
event, and the planted logic fault is this slip (37 failed checks in the
logic bench, ``signoff sim`` of the logic bench on a patched copy). The
control itself passed every case of the logic bench unchanged.

1.34 Power-up in the line, zero and energy benches
-------------------------------------------------

With the model, logic and flow benches added, the whole run no longer fitted
200 CPU minutes. In the line, zero and energy benches the header's ramp cost
as much as the conversion (68 of 173 s of the typical line run, 45 of 87 s
of the zero run, measured with ``rusage`` on single runs). These benches now
start from the powered operating point, with a nodeset that steers the
power-good latch into the state that the detector reaches after its ramp, and
the start-up bench alone simulates the ramp. The operating point converged at
typical and at fast_cold, where the first cut's had failed. Single
``signoff sim`` runs gave these changes against the previous CI run:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Before
     - After
     - CPU before (s)
     - CPU after (s)
   * - line, typical, LSB
     - 12.035 ps
     - 12.210 ps
     - 177
     - 83
   * - line, fast_cold, LSB
     - 8.093 ps
     - 8.198 ps
     - 235 (analysis)
     - 87
   * - zero, typical and fast_cold, code
     - 0
     - 0
     - 94
     - 49 and 47
   * - energy, typical
     - 3.262 pJ
     - 3.150 pJ
     - 227
     - 72

Every stage delay moved by about 0.2 % (start stages 88.45 to 88.63 ps, stop
stages unchanged at 77.67 ps, mean over the active stages at typical), which
is inside the 0.02 LSB a stage that the 20 ps step allows but adds up in the
step, so the LSB reads 1.4 % higher. The energy falls by 3.4 % because the
previous leakage window still held the end of the decap's charge. The energy
bench also takes a 100 ps step ceiling, which gave 3.153 pJ against 3.150 pJ
at 20 ps. The start-up pilot now stops once PG is up, which gave the same PG
time (49.364 ns at typical) in 45 s in place of 80 s.

1.35 Start-up events at the buffers' release and before PG
----------------------------------------------------------

The release set of the start-up bench (``make release-phase``, outside CI,
49.6 CPU minutes on the extracted line) places a 480 ps event with START 0.3 ns
after LRSTB falls and one with START 0.3 ns before PG rises, each followed by a
settled 480 ps event. The release leads PG by 0.42 ns (fast_cold) to 1.23 ns
(slow_cold). Every strobed event read within 1 LSB of its settled code except
at fast_cold, where the event 0.21 ns after the release was strobed valid at
code 58 against 60. The cause is thought to be the line still settling just
after the release, and it was not verified. The item stays open under
startup_release_phase.

1.36 Offset of the model from the pair runs
-------------------------------------------

Taking the model's offset as the difference of the start and stop crossings at
stage 2 in the bisection's boundary run put the model's intercept at +0.52
codes instead of about -0.4, because with STOP that close the early footers
are already partly cut and the start edge reaches stage 2 about 9.5 ps late.
The model bench now takes the offset as the difference that the model itself
gives when it propagates the pair delays to the boundary STOP delay, and still
prints the crossed value (7.4 ps at typical). The short decks also start out
of reset from the operating point, which halved their analysis time and moved
the crossings by 0.014 ps at typical.

1.37 Model record re-armed with DONE still high
----------------------------------------------

The model bench failed at slow_cold and slow_hot with "not a clean thermometer
with DONE high" from about code 4 up, at typical and the fast corners it
passed. Its interval record (benches/model_record.sv) dropped ARM_STOP 6 ns
after the capture and armed the next one 5 ns later, but the stop line's
falling edge takes 66 stop stages to clear DONE, 8.1 ns at slow_cold (123 ps a
stage). The wait for DONE then returned at once on the previous capture's DONE,
and the code was read 2 ns later, just as that DONE fell. The record now waits
for DONE low before the next arming, as the control does. A
``signoff sim`` of the model bench then met model_lsb at all five corners
(0.19 % at slow_cold and 0.07 % at slow_hot, schematic leaves with the
extracted line).

1.38 Verilator for the model's records
--------------------------------------

The code-density record of a mismatch sample (100,000 intervals) took 47 to
58 s of CPU time in Icarus in the CI run of commit f32c41c. The same record
(benches/model_record.sv with the model, sample 6's parameters and intervals)
was built once with ``verilator --binary --timing``: it gave the same codes,
line for line, but took 182 s to run after a 29 s build, because each
delayed assignment becomes a coroutine. Verilator 5.046 also stopped with a
null pointer at a fork inside an automatic task that Icarus runs. The records
stay in Icarus.

1.39 Transfer bench past its 30 minutes in CI
---------------------------------------------

The CI run of commit f32c41c (``.ci/run`` in a fresh clone with an empty HOME,
8 cores) failed: the transfer bench had not finished after its 30 minutes, and
the whole run took 15,401 s of CPU time (256.7 minutes) in 36.5 minutes.
Sign-off ran eight benches at a time, but the convert, transfer and start-up
benches started two or three ngspice runs each, so about 22 runs shared the 8
cores (load average 21). Each run then took more CPU time than with fewer
beside it: a convert run took 386 to 518 s against 337 s on average in the CI
run of commit 79f4ed9, and the model bench took 115 s at fast_hot against
84 s run alone with ``signoff sim``. The transfer bench's last two runs started
after 27 minutes. The convert, start-up and model benches now run their
ngspice runs one after another, and only the transfer bench keeps four at a
time; the model bench also searches its offset at typical alone, where the
model_offset row is judged, which saves six runs at each other corner. In the
CI run of commit e58c2a3 the transfer bench then finished in 20 minutes and
the run was green, but the CPU time did not fall: 275.2 minutes, with each
run taking about what it took before (a convert run 373 to 512 s). The time
of a run therefore depends on the machine's load as a whole rather than on
the number of runs beside it, and the whole run took 42.8 minutes in place of
36.5.

A transfer run of the CI run of commit f32c41c (its deck, three captures) was
profiled segment by segment at typical, run again with one variant of it
beside it: the power-up to 60 ns took 67 s (in the variant split there), each
conversion window 10 to 50 s
and each stretch of capture, line reset and idle clocks at trtol 7 about 65 s,
376 s in all. Raising reltol to 1e-3 in the loose stretches saved nothing
(404 s with other runs beside it), and at 1e-3 the power-up stopped with a
time step too small at 28 ns. Running 60 to 95 ns loose saved 12 s. The
start-up bench's straddling run (248 ns, tight from start to end) was run
loose from one clock before its held START to the settled event's window
with ``signoff sim`` at typical, slow_cold and fast_cold, three benches at a
time: it took 412, 403 and 472 s against 454, 444 and 476 s in the CI run, so
it saved little, and the run stays tight throughout.

1.40 Datasheet script against the model bench's record
------------------------------------------------------

The first ``make datasheet`` from a CI run's record stopped twice. The script
read a header of code, hits, dnl, inl and codes 0 to 63, while the model bench
writes code, hits, dnl_lsb, inl_lsb and a row for code 64 (overflow); its
tests had used a record typed to the script's own form, and it also stopped
on the model_inl row's per-sample figures ("typical sample 3"). The script now
reads the bench's header and overflow row, takes per-sample figures as their
mean with the extremes as Min and Max, and a test passes a ramp of known LSB
through the bench's own writer (pirvel.model.density_table) into the script.

1.41 Time steps of the whole-macro benches
------------------------------------------

A convert run of six captures at typical was profiled with ``rusage`` at each
segment and a dump of its time points. Matrix load (the PSP devices) took 89 %
of the analysis, about 40 ms a time point, so the CPU time follows the number
of points. The conversion windows took about 45 % of them, the three edge waves
of each capture (the rest of the stop line, then both line resets) most of the
rest, the power-up about 1,000, and each clock edge about 25, because the
corners of the clock's pulse source are breakpoints after which ngspice cuts
the step to a tenth of the gap. The following changes were made, each checked
with ``signoff sim`` at one corner against the CI run of commit e58c2a3.

* The bench clock is an XSPICE square oscillator into the same kit buffer. Its
  corners are XSPICE breakpoints, which the step lands on without the tenfold
  cut. A digital clock source straight into d_cosim saved more (7,385 against
  9,075 points for a run of three captures), but the Icarus shim then reported
  time reversals when a rejected step backed up behind a clock event, so it is
  not used.
* The convert bench makes its six captures in one run and the transfer bench
  its 22 in four, so each corner pays for one power-up.
* The captures, line resets and idle clocks of convert and transfer run at
  xtrtol 50 in place of 7. The six-capture deck at typical gave the same codes
  at 7, 20 and 50 with 17,243, 13,071 and 10,721 time points.
* Their power-up runs at xtrtol 5 in place of 3. At 7 a convert deck's
  power-up stopped with a time step too small at 24 ns at fast_cold (it ran at
  the other four corners).
* The start-up bench runs at xtrtol 3 through the power-up (to 5 ns after the
  pilot's PG) and its events' windows, which now follow their 480 ps interval,
  and at 20 elsewhere. Before, it ran at 3 throughout with 1 ns windows.

The CI run of commit d763284 took 173.1 CPU minutes and 25.9 minutes, but the
start-up bench failed at two corners with a time step too small. Its phase runs
at slow_cold stopped at 61.7 ns, just before the buffers' release, with xtrtol 5
in the power-up from a discharged VVDD, and its straddling run at slow_hot
stopped at 256.9 ns, in the last line reset, with the loose xtrtol at 50. The
start-up bench now keeps 3 in its power-up and 20 in its loose stretches, as
run at every corner with ``signoff sim``; convert and transfer, which passed at
every corner at 5 and 50, keep those values.
The CI run of commit ef77e66 then passed in 189.4 CPU minutes and 28.2
minutes, with every figure equal to that of the CI run of commit e58c2a3.

Three changes to the conversion windows were tried on one 250 ps capture at
typical and compared, stage by stage, with a reference run (5 ps step ceiling,
xtrtol 1) on the lead of the stop edge over the start edge at stages 10 to 20.
The 20 ps comb at xtrtol 3 agreed within 0.37 ps. An oscillator in place of
the comb gave a true 20 ps ceiling but more points and 1.5 ps, no comb at all
3 to 5 ps, and xtrtol 5 or 7 in the window 0.46 or 0.80 ps for 5 to 7 % fewer
points, so the window keeps its comb and xtrtol 3. reltol 1e-3 for the whole
deck (xtrtol 1 tight) gave 0.94 ps, and with xtrtol 7 in the loose stretches it
stopped with a time step too small in a line reset, so reltol stays 1e-4.

1.42 Drain junctions of the widened stages
-----------------------------------------

When the rows were first drawn from the width table, every contacted region
took its device's full width so that it held a column of contacts. The stop
stage's N1 then had 1.02 um2 of drain under XM1 and 0.68 um2 under XM2
(``signoff extract`` of the line), against 0.74 and 0.51 um2 on the start
stage's N1, whose regions lie between XM1 or XM2 and a narrow feedback device
and kept 0.30 um. Only the sources now take the full width. Every drain (F,
N1, EN, Y, YI and T) keeps 0.30 um beside its gates' own strips and one
contact, as in the first drawing, and the stop stage's N1 has 0.72 and
0.49 um2.

1.43 Step of the line with the step resistor
--------------------------------------------

With XM1 to XM5 of both stages at the first widened sizes (start and stop
alike, 3.0 um and 2.25 um PMOS, 2.0, 2.0 and 1.5 um NMOS) and the rppd at
l = 4 um, about 2.1 kOhm, the line-alone bench at typical (``signoff sim
signoff/pv_line.toml line --corner typical``) gave 90.33 ps start stages and
63.15 ps stop stages, a step of 27.18 ps against the 20 ps limit, with a DNL
of 0.025 LSB. The resistor delays the next stage's whole input load and is
too long. Its length (res_length in layout/pv_line.tcl and l of R1 in
pv_start_stage) must come down when the sizes are tuned. Lines drawn at 2 um
and 8 um pass DRC and LVS.

1.44 Pair bench on the first cut's wire estimates
-------------------------------------------------

The pair bench still carried the first cut's wire estimates (1 fF on A, B and
F, 2 fF on T and SA, nothing on EN or N1), and the jitter bench's chain and
fixtures carried means typed in from an older extraction (B 1.72 fF and F
2.94 fF, where the drawn line now gives 1.92 fF and 3.27 fF). On today's
leaves the old pair stepped 4.01 ps (83.4 ps start, 79.4 ps stop stages) at
typical, against the line's 12.21 ps, so the stage_sigma row judged a circuit
that is not the line. Both benches now take their loads from
layout/node_loads.py (``make loads``), which sums every capacitor on each
stage net of pairs 1 to 64 of the extracted line, coupling included, and
writes the class means between marked lines of each bench. The generated
loads are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Net class
     - Mean load (fF)
   * - A (start line)
     - 2.388
   * - B (stop line)
     - 1.924
   * - F (footer)
     - 3.272
   * - EN
     - 1.516
   * - T
     - 0.687
   * - start stage N1
     - 1.943
   * - stop stage N1
     - 1.306
   * - start stage X, P, Q, R and stop stage X, FX
     - 0.013 to 0.018

Inner nets of a leaf are loaded by their flattened names (xstart3.n1), which
ngspice resolves to the node inside that instance. A misspelt name makes a
new floating node without a warning, so the generator checks every inner name
against the leaf netlist. SA and SB are now driven by a buf_4, as the START and
STOP pins ask. At typical the pair steps 11.67 ps (105.8 ps start, 94.2 ps
stop) and the macro's line bench 12.21 ps (88.8 ps and 76.6 ps), 4.4 % apart
(``signoff sim`` of the pair with ``--samples 0`` and of the line). A buf_1
driver gives 11.54 ps. Both of the pair's stages are about 17 ps slower than
the line's because the leaves' junction areas exceed the drawn diffusions
(note 1.24), and the two excesses nearly cancel in the step.

1.45 Stage sigma with the drawn loads
-------------------------------------

With the generated loads the 40 mismatch samples of the pair bench at typical
gave a Vernier sigma of 2.79 ps against the 2.4 ps of the stage_sigma row
(``signoff sim signoff/pirvel.toml pair --corner typical``), where the lightly
loaded pair gave 2.30 ps in the CI run of commit ef77e66. The start stage's
delay has a sigma of 2.03 ps (1.9 % of 105.8 ps) and the stop stage's 1.98 ps
(2.1 % of 94.2 ps). The step's sigma is that of two nearly independent
delays, each of which spreads in proportion to its length. The lightly loaded
pair's stages took 83.4 ps and 79.4 ps, so the drawn loads scale the sigma by
about 1.23, to the 2.8 ps found. The row stays open until the stage devices
are widened, which is the next change to the leaves.

1.46 Noise band cut the series resistor's noise
-----------------------------------------------

A copy of the start stage with a kit rppd (0.5 um by 2 um, 1.16 kOhm) from the
second inverter's output to Y was run through the jitter bench by hand at
typical. The second start fixture is read at Y, after the resistor, so its
noise holds the resistor's, but the band ended at 100 GHz, near the pole of
the resistor between the inverter's output and the load on Y. The resistor's
generators then gave 282 uV at Y, and 441 uV with the band taken to 10 THz.
A plain resistor of the same value, noisy and then noiseless, changed the
fixture's noise by 418 uV, which confirms the figure. The band now runs to
10 THz in every fixture, and the bench prints the resistor's share
(resistor_noise_ps, 0.20 ps over the 64 start stages on that copy). Behind
the resistor a hold on Y no longer holds the second inverter of the freeze
fixture, so that inverter's own output is held as well. ngspice 45 prints an
OSDI device's input-referred noise under the name of its output total, so the
share is the sum in power of the resistor's generators.

On today's leaves the wider band raised the jitter at slow_hot from 0.2963 to
0.3004 LSB, against the 0.3 LSB of the jitter row, and the drawn loads had
raised it from 0.295 LSB (CI run of commit ef77e66) to 0.2963 LSB. At typical
the row gives 0.2817 LSB. The row misses by 0.0004 LSB at slow_hot and stays
open until the stages are resized.

1.47 Offset from the fitted intercept
------------------------------------

The offset row took the intercept of the best-fit line through the convert
bench's four in-range codes (100, 250, 400 and 500 ps). For an ideal
rounding-down converter that intercept errs by up to 0.7 codes, depending on
where the four intervals fall inside their codes, so the figure could not
resolve the row's window of one code. The CI run of commit ef77e66 gave +0.84
codes at fast_hot and -1.20 at slow_cold. The row now takes its figure from
the offset bench (benches/offset.py), which bisects the STOP delay at which
the whole macro's code turns from 0 to 1, to within 0.05 LSB, and expresses
it in steps of the same corner. Single ``signoff sim`` runs of the bench gave
the figures in the following table, next to the fitted intercepts of that CI
run. slow_hot and fast_hot were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Transition (ps)
     - Offset (codes)
     - Fitted intercept (codes)
   * - typical
     - 12.056
     - 9.04
     - -0.25
     - -0.44
   * - fast_cold
     - 8.130
     - 5.28
     - -0.15
     - +0.03
   * - slow_cold
     - 20.430
     - 29.62
     - -0.95
     - -1.20

Two earlier runs of the same search decks with other search ranges agree
with these, and together they narrow the transition to 9.21 to 9.64 ps at
typical, 4.88 to 5.08 ps at fast_cold and 28.60 to 30.01 ps at slow_cold.

1.48 Run time of the offset bench
---------------------------------

Every run of the offset bench holds the whole macro from its operating point
until DONE rises, 5.8 ns after START at typical. A search run profiled there
took 25.7 s of CPU time: 4.1 s to read the netlist and models, 343 Newton
iterations for the operating point (gmin stepping), 635 for the tight window
up to the stop edge at node b5 (trtol 1, 140 accepted points) and 714 for
the stop edge's run to DONE (85 points at trtol 50). Each iteration costs
about 12.8 ms, nearly all of it in the PSP devices, so the time follows the
iteration count. A corner of one step run and four search runs took 128 to
136 s with other runs on the machine, about twice the 60 s that was aimed at.
The following changes were tried on single runs at typical and dropped.

* Without an XSPICE device ngspice ignored xtrtol, and the stop edge's run
  to DONE took 266 accepted points at the default trtol in place of 79. The
  deck therefore holds an idle XSPICE gain block, and the tolerance is
  switched with ``stop when`` and ``resume`` as in the convert bench.
* A nodeset of 1,000 nodes from a saved operating point took 439 iterations
  in place of 343, and with all 1,036 nodes ngspice stopped with "out of
  memory". noopiter, itl1=20 and gmin=1e-10 saved at most 4 % of the
  iterations, and source stepping took 385.
* snsave, which would have let every run start from one saved operating
  point, is not implemented for XSPICE devices.
* reltol 1e-3 with a 300 ps step ceiling took 17 s, but DONE rose at 2.37 ns
  with the stop edge half-way down the line, so reltol stays 1e-4.
* Ending the tight window at node b3 took 37 s in place of 21 s, and the
  cause was not looked into. xtrtol 3 or 7 in the window read the same codes
  at 9.206 and 9.769 ps and saved less than the run-to-run spread. xtrtol 200
  after the window saved 4 s but moved DONE by 0.6 ns.
* Two runs in one ngspice process, with ``reset`` and ``alter`` between them,
  saved about 2 s on the second.
* The step run gave 12.056 ps with the line bench's 20 ps ceiling at trtol 1,
  12.024 ps with a 100 ps ceiling and 11.820 ps (2 % low) at trtol 3, so it
  keeps the line bench's settings.

No run was compared with a reference of a finer step ceiling, so the
transition's own error from step control is not known (note 1.20).

1.49 Knob table of the step
---------------------------

The step of the drawn line spread by 2.52 from fast_cold to slow_cold, so no
width ratio of the two stacks kept it inside 8 to 20 ps (notes 1.25 and 1.27).
Both lines' delays spread alike, and the step, a small difference of the two,
spreads more. A kit rppd in series between each start stage and the next adds
a delay that follows the resistor and the next stage's input load, which
spread less over the corners than the transistors. The design was chosen from
the table below, made with leaf chains (12 pairs of parametrised leaves with
junction areas like the drawn ones and the first drawing's per-node wiring
scaled by 1.3 for the taller rows, kit buf_4 drivers, stages 3 to 8 timed with
START 1.5 ns ahead of STOP, plain ngspice outside the project). The sigma
comes from 8 fixed seeds of 7 stages each at typical, and the charge is the
supply charge of one run, a stand-in for the energy. Scale 2.5 is every main
device of both stages at 2.5 times the first drawing's widths; slow_bcs is ss,
1.08 V and 85 C with bcs resistors.

.. list-table::
   :header-rows: 1

   * - Design
     - fast_cold (ps)
     - typical (ps)
     - slow_cold (ps)
     - slow_hot (ps)
     - slow_bcs (ps)
     - Spread
     - Sigma (ps)
     - Charge (pC)
   * - first drawing, no resistor
     - 7.21
     - 10.67
     - 17.97
     - 17.70
     -
     - 2.49
     - 2.69
     - 0.379
   * - scale 2.5, stacks matched, no resistor
     - 3.93
     - 5.83
     - 9.39
     - 9.42
     - 9.42
     - 2.39
     -
     -
   * - scale 2.5, start stack 2.4 um, no resistor
     - 0.74
     - 1.20
     - 1.82
     - 1.95
     -
     - 2.46
     -
     -
   * - scale 2.5, stacks matched, rppd 4 um
     - 28.22
     - 32.73
     - 44.07
     - 39.78
     - 34.57
     - 1.56
     -
     -
   * - scale 2.5, start stack 2.4 um, rppd 1.5 um
     - 10.53
     - 11.90
     - 15.77
     - 13.99
     - 12.18
     - 1.50
     -
     -
   * - scale 2.5, start stack 2.4 um, rppd 1.8 um
     - 12.25
     - 13.80
     - 18.23
     - 16.14
     - 13.93
     - 1.49
     - 1.72
     - 0.680
   * - scale 2.0, start stack 1.92 um, rppd 1.8 um
     - 11.89
     - 14.02
     - 19.13
     - 17.45
     - 15.60
     - 1.61
     - 1.88
     - 0.594

The resistor's own share of the step spreads by 1.43 from fast_cold to
slow_cold in these chains, against 2.4 for the transistors' share, and a small
transistor share of either sign keeps the total near 1.5. Jitter accumulates in
picoseconds and is judged in LSB, so the smaller slow-corner step needs less
jitter: scaling the jitter of the CI run of commit ef77e66 (5.96 ps at
slow_hot) by the stage delay over the square root of the charge gave about
3.7 ps at scale 2.5 and 4.2 ps at scale 2.0, or 0.24 and 0.26 LSB of the
chains' slow_hot steps. Scale 2.5 with the start stack at 2.4 um was chosen,
because it keeps sigma and jitter inside their rows with margin for an energy
of about 1.8 times the first drawing's (3.15 pJ). The jitter bench later gave
3.49 ps at slow_hot on the drawn line (Section 3).

1.50 Step on the extracted line
-------------------------------

The widened line was drawn with the resistor at the chosen sizes and the
isolation inverter at 0.6 um (PMOS) and 1.2 um over 1.4 um (NMOS). On the
line-alone bench (``signoff sim signoff/pv_line.toml line``) a 2.0 um rppd
gave 10.18 ps (fast_cold), 11.78 ps (typical), 15.86 ps (slow_cold) and
14.29 ps (slow_hot), and a 2.3 um rppd 11.39, 13.17, 17.66 and 15.87 ps, with
10.77 ps at fast_hot, a spread of 1.64 over the five corners. The 2.3 um
resistor was kept, since a larger slow-corner step leaves more margin on the
jitter row. The macro's line bench then gave 11.05 ps (fast_cold), 12.71 ps
(typical), 16.97 ps (slow_cold), 15.32 ps (slow_hot) and 10.43 ps (fast_hot).

1.51 Schematic leaves against the drawn line
--------------------------------------------

With the drawn wiring on every node (note 1.44) and the leaves' junctions read
from the drawing, the pair bench still gave 98.1 ps and 83.9 ps stages at
typical, where the same stimulus on the extracted line gave 79.2 ps and
65.6 ps. The kit's MOS models take pre_layout=1 in a schematic, which adds
gate overlap and fringe estimates that the extracted netlist (pre_layout=0)
leaves out, and the extracted line without any wiring gave 58.3 ps and
52.3 ps against 78.8 ps and 70.6 ps for the leaves without loads. Setting
pre_layout=0 on the leaves brought the stages to 76.5 ps and 64.5 ps, but the
step to 12.02 ps against 13.59 ps, because coupling between nets that switch
together or in opposition is not a load to VSS. The pair and buffer benches
therefore take pairs 0 to 6 cut from the extracted line itself (``make
pair-slice``, layout/pair_slice.py), with coupling to later pairs taken to
VSS. The pair then steps 12.97 ps at typical against 12.71 ps in the macro's
line bench (2.0 %), and its 40 mismatch samples give a sigma of 1.70 ps. The
jitter bench keeps the leaf chain with the generated loads, whose slower
stages make its estimate pessimistic.

1.52 Operating point of the widened line at slow_cold
-----------------------------------------------------

The line, zero and offset benches start from the powered operating point. With
the widened line it failed at slow_cold (gmin and source stepping and the
transient operating point all failed, the first singular node being the
dummy stage's T output). A shunt of 1 TOhm on every node (``rshunt``) lets it
converge, and adds about 1 nA over the whole macro. The line bench at
slow_cold then gave 16.97 ps. The convert bench's power-up at slow_cold then
stopped with a time step too small at 61.4 ns, after a node of the stop
buffer had gone singular, and its decks (shared by transfer and start-up)
take the same shunt.

With the shunt, the operating point of the offset bench at typical settled
twice with the power-good latch unreleased (LRST at 1.14 V and PG low), once
the isolation stack had been resized, although the nodesets named the
released state. The powered benches now hold the header's latch, LRST, LRSTB,
PG and VVDD at their released values with ``.ic``, which ngspice applies
while it solves the operating point and then lets go, and the offset bench
arms its buffers 0.7 ns before START in the transient, because an armed
buffer's set latch is bistable in the operating point too.

1.53 Loads on SA and SB
-----------------------

SB drives the stop stage's isolation inverter besides its first inverter, and
its drawn wiring is 2.9 fF against 1.4 fF on SA, so the buffer bench on the
drawn pairs gave a nominal skew of 2.27 ps at typical (``signoff sim`` of the
buffers bench with ``--samples 0``). A dummy inverter input on SA (0.8 um PMOS
and 0.6 um NMOS, in pv_afe) brings it to 0.20 ps, and the 40-sample sigma of
the buffer_skew row to 1.21 ps. The model bench's decks carry the same load.

1.54 Offset of the line with the step resistor
----------------------------------------------

With the step moved into the resistor, the isolation stack of the first
widened drawing (0.6 um PMOS, 1.2 um input NMOS over a 1.4 um held-on NMOS)
gave -0.65 codes at typical, -0.35 at fast_hot, -0.45 at fast_cold and -1.25
at slow_cold in the offset bench (``signoff sim`` one corner at a time), so
slow_cold missed. Leaf chains (12 pairs, the first transition bisected in
plain ngspice) showed that the widths of the isolation stack move every
corner alike: over six sizings from 0.8 to 2.0 um input and 0.5 to 1.4 um
held-on device the offset moved by up to 1.4 codes while its spread from
fast_hot to slow_cold stayed at 0.89 to 0.90 codes. The footer turns off
once F falls below the NMOS threshold, which is a larger share of the supply
at slow_cold (ss, -40 C, 1.08 V) than at fast_hot, so the cut comes relatively
early there and the offset is lowest at slow_cold. A weaker isolation PMOS
narrowed the spread slightly (0.84 codes at 0.3 um in the chains). The
following sizings were run on the macro.

.. list-table::
   :header-rows: 1

   * - Isolation stack (PMOS, input, held-on)
     - typical
     - fast_hot
     - fast_cold
     - slow_hot
     - slow_cold
   * - 0.6, 1.2, 1.4 um
     - -0.65
     - -0.35
     - -0.45
     -
     - -1.25
   * - 0.3, 0.8, 1.4 um
     - -0.35
     - -0.05
     -
     -
     - stopped, not finished
   * - 0.3, 0.9, 1.2 um (kept)
     - -0.35
     - -0.05
     - -0.15
     - -0.75
     - -0.85

The kept stack leaves the offset inside -1.0 to 0.0 codes at every corner,
but with 0.05 codes of margin at fast_hot, the bench's own resolution. The
spread over the corners is set by the footer's threshold against the supply,
so a wider margin needs a footer cut that tracks the freeze inverter's trip
over temperature and supply, not another width of the stack.

The CI run of commit a718e49 gave the same five figures for the kept stack.

1.55 Power-up of the convert bench at slow_cold
-----------------------------------------------

In the CI run of commit a718e49 the convert run at slow_cold stopped with a
time step too small at 61.4 ns, in its power-up, after 104 s, with the power-up
at xtrtol 3 and the 1 TOhm shunt of note 1.52; at xtrtol 5 it had stopped at
the same time. A dump of the run up to the stop showed the release guard's
RC node X falling through 0.52 to 0.35 V and its inverter's output XB rising
through 0.47 V over the last three points, about 0.3 ns apart, just before
LRSTB falls; no node of the buffers or the line moved. The same deck was run
once up to 64 ns with one change each (plain ngspice, outside the project):
without the shunt it stopped the same way, and it ran through at xtrtol 1, at
xtrtol 7, with reltol 3e-5, with gmin at 1e-10, or with a 0.1 ns step
ceiling. The stop depends on where the points fall as the step
grows into the guard's switching, so the fix holds the step: the convert and
transfer decks put a comb corner every 0.1 ns from the arming edge (25 ns) to
the first conversion window, the same breakpoint mechanism as the 20 ps comb
of the windows. The 0.1 ns comb carried the slow_cold run through (``signoff
sim`` of convert at slow_cold, 0.14 LSB, 699 s of CPU time with the comb from
0 ns), and cost 78 s at typical (753 s against 675 s) and 120 s at fast_cold
(802 s against 683 s) in single runs on a machine with three other runs. The
comb now starts at the arming edge, before which PD holds the macro off; so
started, the slow_cold run gave the same codes in 613 s, and in the CI run of
commit cc89fa6 the five convert runs took 615 to 714 s and the four transfer
runs 615 to 684 s.
gmin at 1e-10 was not taken, because it puts 100 pS across every junction of
the macro.

1.56 Step after the isolation stack's resize
--------------------------------------------

The macro's line bench gave 11.05 to 16.97 ps over the five corners with the
isolation inverter at 0.6 um (PMOS) and 1.2 um (NMOS) (note 1.50). With the
stack of note 1.54 (0.3 um and 0.9 um) the stop line's nodes carry about
0.6 um less gate, so each stop stage is faster and the step larger: the CI
run of commit a718e49 gave 11.41 ps (fast_hot) to 19.28 ps (slow_cold) and
14.14 ps at typical in the macro, and 11.73 to 19.91 ps on the line alone,
a spread of 1.69 and 1.70. The lsb row is met at every corner in both
configurations, but with 0.09 ps (0.4 %) to spare on the line alone at
slow_cold, and the typical step lies 18 % above the nominal 12 ps. A shorter
resistor re-centres it (2.0 um gave 1.4 ps less at typical and 1.8 ps less at
slow_cold on the line alone, note 1.50), but the offset in codes then spreads
more, because its error in picoseconds does not follow the resistor (note
1.54), and fast_hot is already 0.05 codes from its limit. Re-centring the step
and the isolation stack together is the next change; it was not run here.

With the same stack the pair bench (pairs 0 to 6 cut from the extracted line,
``signoff sim`` of pair at typical with ``--samples 0``) steps 14.68 ps against
14.14 ps in the macro's line bench (3.8 %) and 14.57 ps on the line alone,
the 40 samples of the stage_sigma row give 1.41 ps in the CI run of commit
a718e49 (1.70 ps with the first stack, note 1.51), and the buffers' nominal
skew is -0.35 ps (``signoff sim`` of buffers at typical with ``--samples 0``)
with a sigma of 1.20 ps over 40 samples in that CI run.

1.57 Trip points of the jitter bench at slow_cold
-------------------------------------------------

``make crossings`` ran the jitter bench at slow_cold, and it stopped without a
figure: its own check found the two-inverter noise fixtures 6.1 mV and the
single ones 2.8 to 3.1 mV off mid-rail at the found trip points, against its
5 mV bound. The four fixtures share a supply with 1 ohm in series, each trip
point was found with the other fixtures at their default 0.6 V input, and the
final operating point holds all four at their trip points, so the supply and
mid-rail moved between the search and the check; at slow_cold the
two-inverter fixtures have a gain of several hundred, which turns microvolts
of input into millivolts of output. The bench now sets every fixture to its
trip point, takes mid-rail again, and sweeps 0.8 mV around each trip point in
5 uV steps with the others held there. The fixtures then sit 1 to 11 uV off
mid-rail at typical, slow_hot and slow_cold, and the jitter row reads
0.1388 LSB at typical and 0.1904 LSB at slow_hot (0.1388 and 0.1906 before),
and 0.137 LSB at slow_cold (``signoff sim`` of jitter, one corner each).

1.58 CPU time of the CI run
---------------------------

The CI run of commit a718e49 took 14,942 s of CPU time (249.0 minutes) and
38.9 minutes on 8 cores, against 11,363 s for the CI run of commit ef77e66,
although its convert run at slow_cold stopped after 104 s in place of about
700 s. The benches' own CPU times (command benches) and analysis times
(decks) in that run are listed in the following table, against the CI run of
commit ef77e66.

.. list-table::
   :header-rows: 1

   * - Bench
     - ef77e66 (s)
     - a718e49 (s)
     - Slowest run (s)
   * - convert (five corners)
     - 2,453
     - 2,662 (slow_cold stopped at 104 s)
     - 683 (fast_cold)
   * - transfer (four runs at typical)
     - 1,870
     - 2,475
     - 670
   * - startup (five corners, four runs each)
     - 3,133
     - 3,865
     - 409
   * - model (five corners, eight samples)
     - 1,671
     - 2,321
     - 289 (typical)
   * - offset (five corners, new)
     - 
     - 800
     - 37 a run
   * - line (macro, five corners)
     - 486
     - 529
     - 124
   * - line (line alone, five corners)
     - 437
     - 603
     - 139
   * - zero (five corners)
     - 219
     - 312
     - 73
   * - late-footer fault, zero rerun
     - 238
     - 285
     - 62
   * - energy, jitter, pair, buffers, powerdown
     - 307
     - 312
     - 104 (energy)

A convert run of the first three captures at typical was profiled with
``rusage`` after each tolerance segment (plain ngspice on the deck of that CI
run). The power-up and the first, underflow window up to 98 ns took 2,042
time points and 6,975 iterations in 99 s; each stretch of capture, line
resets and idle clocks at xtrtol 50 about 800 points and 3,500 iterations in
42 to 60 s; the window of a 100 ps event 712 points in 34 s and of a 250 ps
event 1,193 points in 64 s. An iteration costs about 14 ms, and a point 3.4
iterations. The 1 TOhm shunt changed neither (7,000 iterations without it),
and xtrtol 5 in the power-up saved 15 s of the 99. The whole-macro benches
hold 29 power-ups (five convert, four transfer, twenty start-up runs), about
2,300 s, and their captures most of the rest. No bench was cut to fit the
budget, so the run stays over it (signoff/pending, cpu_budget). The final CI
run of commit cc89fa6, with the 0.1 ns power-up steps of note 1.55, took
15,012 s (250.2 minutes, Section 3).

1.59 Time points of a convert run
---------------------------------

The convert deck of the CI run of commit cc89fa6 at typical was run again
with plain ngspice, outside the project, with ``rusage`` after each tolerance
segment and a dump of its time points. It took 53,282 iterations over 15,105
time points in 594 s, and the matrix load (the PSP devices) took 89 % of the
analysis. The power-up with the first window took 12,807 iterations, of which
the 0.1 ns comb of note 1.55 gave about 44 points a nanosecond from the arming
edge to the first window, PG included. Each stretch of capture, line resets
and idle clocks took about 800 points and 3,500 iterations, with about 11
points at every clock edge and about 200 in each line reset, and each window
712 to 1,676 points. ``perf`` on the same deck run up to 30 ns, parsing
included, put 44 % of the time in the PSP model's own evaluation.

The following variants of the same deck were run once each at typical, up to
the first window (bypass) or to the end. The codes were compared against the
CI run for the last variant only.

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - Comb corners from an XSPICE triangle source (no tenfold cut)
     - 54,586 iterations, no gain, more rejected points
   * - xtrtol 7 in the windows, or everywhere
     - 4 % or 8 % less CPU time (the window error of note 1.41 stands)
   * - 40 ps comb in the windows
     - 5 % less CPU time
   * - reltol 1e-3
     - time step too small at 98.5 ns
   * - bypass=1
     - the same iterations
   * - xtrtol 50 up to the arming edge, xtrtol 3 from there up to PG, no
       power-up comb, the last in-range code read 30 ns after its event and
       the intervals ordered longest first
     - 44,061 iterations (17 % fewer), the same codes at typical, slow_cold and
       fast_cold and in transfer run 1

The last variant stopped at fast_hot with a singular matrix at 23.6 ns, before
the arming edge, while PD still held the line's nodes floating. A second
version keeps xtrtol 3 from 0 ns up to PG; it saves less than the 17 % by the
pre-arm part, was started at every corner, and its runs were not read before
work stopped, so neither version was on the main line then (note 1.60 follows
the second). A 17 % cut of the convert and transfer
runs saves about 16 CPU minutes of the 250, which does not bring the CI run
within 200 minutes, so the cpu_budget row stays in signoff/pending. The
remaining cost is the 52 captures and 29 power-ups at about 9 to 14 ms an
iteration.

1.60 Convert power-up tight up to PG, comb over the release only
-----------------------------------------------------------------

The version of note 1.59 that keeps xtrtol 3 from 0 ns up to PG, with no
power-up comb, was run once at every corner and in transfer runs 1 and 2
(plain ngspice on decks made by the bench's own deck writer with the CI run
of commit cc89fa6's netlists, seven runs at a time on 8 cores). It read the
same codes at typical, slow_hot, fast_cold and fast_hot and in both transfer
runs, but at slow_cold it stopped with a time step too small at 61.4 ns, the
failure of note 1.55: a 0.3 ns step into the release guard's switching just
before the buffers' release at 61.98 ns.

The comb of 0.1 ns therefore stays, but only over the release, as the
start-up bench's pilot placed the buffers' release and PG at each corner in
the CI run of commit cc89fa6 (the table RELEASE_NS in benches/convert.py). A
first version ran it from 3 ns before the release to 3 ns after PG. It was
run once in the same way at every corner and in transfer runs 1 and 3: every
run ended, and the codes, flags and validity of every capture were the same
as in the CI run of commit cc89fa6 (compared capture by capture). At typical
the convert run took 45,570 iterations against 53,282 for the CI deck (14 %
fewer); the other corners took 41,473 (slow_hot) to 50,651 (fast_cold). The
CPU times of these runs (584 to 697 s) were taken beside eight other ngspice
runs and are not compared with the CI run's.

The same deck with the digital clock of note 1.62 stopped at typical with a
time step too small at 44.7 ns, 4 ns before the release, where a 0.8 ns step
met the power-good detector's regenerative switch (its node sb had begun to
fall; read from a raw dump of that run). A 3 ns margin therefore covers the
guard but not always the detector, so the comb now starts 10 ns before the
release and ends 2 ns after PG. A corner with no typed release stops the
bench. Should the release move by more than the margin, the comb misses it
and the run may stop with a time step too small, which fails the bench; it
does not pass unseen. The power-up runs at xtrtol 3 from 0 ns until PG passes
0.9 of the supply, the captures go underflow, overflow and then the intervals
from the longest down, and the last in-range code is read 30 ns after its
event.

This version was run once at every corner and in all four transfer runs,
nine runs at a time on 8 cores, in the same way. Every run ended, the logs
held no time reversal, and the code, flags and validity of every capture were
the same as in the CI run of commit cc89fa6. The convert runs took 41,872
(slow_hot) to 51,425 (fast_cold) iterations, 46,192 at typical (13 % fewer
than the CI deck's 53,282), and the transfer runs 40,530 to 45,965.

1.61 Model samples: an even ramp for the record, trtol 1 kept
-------------------------------------------------------------

A mismatch sample's code-density record was 100,000 intervals drawn
uniformly, about 50 s of Icarus a sample. It is now an even ramp of
intervals 0.1 ps apart over the same range (about 10,800 conversions), which
places every code edge within 0.007 LSB and has no sampling noise, where
the drawn record's INL had a noise of about 0.08 LSB. On the eight samples'
parameter files of the CI run of commit cc89fa6 the ramp gave an end-point
INL of 0.30 to 1.70 LSB against 0.35 to 1.71 LSB from the drawn records (at
most 0.10 LSB apart, sample 3 and sample 6), DNL within 0.04 LSB, and took
6 to 8 s a sample with other runs beside it. The long record for the
datasheet (``benches/model.py record``) keeps its drawn intervals.

The sample's whole-line run (trtol 1, 106 s) and the reference run at
typical were each run once more with trtol 7 (the default) on the CI run's
decks: 77 s and 69 s against 129 s and 120 s beside them, but the stage
delays moved by up to 1.4 ps, the Vernier differences by up to 0.9 ps and
their running sum by up to 0.29 LSB, so the model's INL would move by about
that much. Both runs keep trtol 1.

1.62 Digital clock and a longer step ceiling, tried again
---------------------------------------------------------

A dump of the time points of a convert run at typical (the first version of
note 1.60, up to 280 ns) showed about 16 accepted points in every idle 5 ns,
against 5 for the 1 ns ceiling alone, so each clock edge through the kit
buffer cost about 11 points. Two variants were run once at typical:

* The control's clock as a digital XSPICE oscillator straight into d_cosim,
  with no kit buffer and no bridge. With the comb of 3 ns before the release
  the typical run stopped in its power-up (note 1.60). With the comb from
  10 ns before it, the run at every corner and transfer runs 1 and 2 passed
  the power-up, but as in note 1.41 the Icarus shim reported time reversals
  when a rejected step backed up behind a clock event, in five of the seven
  runs (one to three each), so the control may have seen a clock edge out of
  order. Those runs were stopped after about 190 to 300 ns, and the clock stays
  analog.
* The same with a 3 ns ceiling: 34,303 iterations, but singular-matrix
  warnings at node xafe.xseen.sp1 and a time step too small at 485 ns, so the
  last two captures were lost. The ceiling stays 1 ns.

1.63 Clock without its kit buffer
---------------------------------

The control's clock is the XSPICE square oscillator of note 1.41, with its
30 ps edges, but it now drives the control's input bridge directly, without
the kit buf_1 that stood between them. The clock drives no transistor of the
macro: the buffer's only load was the bridge, and its own edge, resolved by
the step control, then left the step to grow back to the 1 ns ceiling over
about 11 time points at every clock edge (note 1.62). The bridge still sees
the oscillator's corners as breakpoints, so a clock edge costs little more
than the points that land on it, and no rejected step backs up behind a
clock event, as it did with the digital clock.

This version (with note 1.60's comb) was run once at every corner and in all
four transfer runs, beside the start-up bench at every corner, fourteen runs
on 8 cores. Every run ended, the logs held no time reversal, and every
capture's code, flags and validity were the same as in the CI run of commit
cc89fa6. The convert runs took 36,061 (slow_hot) to 46,289 (fast_cold)
iterations, 41,288 at typical, against 41,872 to 51,425 and 46,192 without
the change (10 to 14 % fewer), and the transfer runs 36,274 to 41,055. The
start-up bench, which shares the deck's drivers, ran at every corner with the
same codes and the same first valid times as in the CI run of commit
f7f1285; its PG moved by up to 6 ps and its re-arms came 15 to 46 ps
earlier, since the clock edge no longer waits for the buffer.

1.64 CPU time of the CI runs of commits f7f1285 and f33244b
-----------------------------------------------------------

The CI run of commit f7f1285 (notes 1.60 and 1.61) took 15,688 s of CPU time
(261.5 minutes) and 41.2 minutes on 8 cores, and the CI run of commit f33244b
(note 1.63) 15,524 s (258.7 minutes) and 41.2 minutes, against 15,012 s (250.2
minutes) and 38.0 minutes for the CI run of commit cc89fa6; each ran ``.ci/run``
in a fresh clone with an empty HOME under ``/usr/bin/time``, and each ended
with SIGNOFF PASS for both configurations. Their values were the same row by
row except model_inl, whose samples now read an even ramp. Between commits
cc89fa6 and f33244b the convert runs' iterations at typical fell from 53,282
to 41,288 (22 %), but the convert bench's CPU time fell only from 3,278 s to
3,003 s, and the benches whose decks did not change took 10 to 52 % more
(line 562 s, 693 s, 811 s; pair 56 s, 89 s, 85 s; energy 109 s, 142 s, 164 s;
Section 3). This machine's speed moved more from one run to the next than the
changes saved, so the iteration counts, not the CPU times, show what a change
gives. The budget stays open (cpu_budget in signoff/pending).

1.65 Integration method and stop of the transistor-level benches
----------------------------------------------------------------

Note 1.64 left the budget at 258.7 CPU minutes. Since the matrix load takes
most of the analysis (note 1.41), the knobs were judged on the number of
Newton iterations that ngspice prints, with the codes and figures compared
against the CI run of commit f33244b. Every run below was a ``signoff sim``
of one bench at one corner on the extracted line, taken beside about ten
other ngspice runs on the 8 cores, so its CPU times are only a guide.

Solver options of the convert bench (typical, gear, six captures, 41,288
iterations as in CI):

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations
     - Outcome
   * - vntol 1e-5 / 1e-4
     - 41,044 / 40,731
     - under 1.5 % fewer; not kept
   * - abstol 1e-10 / 1e-9
     - 40,650 / 40,540
     - under 2 % fewer; not kept
   * - maxord 3
     - 41,288
     - no change
   * - method=trap in every segment
     - 32,542
     - 21 % fewer and the same codes at typical, but a time step too small at
       23.7 ns (power-up) at fast_hot, a singular matrix in a loose stretch at
       slow_hot, one capture without its valid at slow_cold, and a singular
       matrix in the start-up bench's first phase run at slow_cold
   * - method=trap in the conversion windows after the power-up only, gear
       elsewhere
     - (see below)
     - kept

The failures of the trapezoidal rule all fell in the power-up, while VVDD
ramps and the line is released, or in the loose stretches at xtrtol 50; why it
failed there was not analysed. Inside the windows it ran at every corner.
benches/convert.py therefore writes ``option method=trap`` before each
window's resume and ``option method=gear`` before the others (WINDOW_METHOD,
OTHER_METHOD); a window that falls inside the power-up keeps gear. With this
split the convert bench passed at all five corners: worst capture error 0.3537
LSB at typical (offset -0.769, codes 0, 6, 17, 27, 34 and 63, the same as in
the CI run), 0.1429 at fast_hot, 0.2857 at slow_hot, 0.1429 at slow_cold and
0.3129 at fast_cold, in 2,224 s of CPU time in all against 3,003 s in the CI
run. The start-up bench passed at all five corners with the CI run's figures
(first valid 36.169, 28.834, 49.423, 50.050 and 27.393 ns at typical,
fast_hot, slow_hot, slow_cold and fast_cold; settled codes 33, 41, 26, 24 and
39) in 2,820 s against 3,796 s.

The line benches (line, line alone, and the model bench's line runs) were
compared at slow_cold, the corner whose lsb is closest to its limit, against
a run at trtol 0.05 of each method:

.. list-table::
   :header-rows: 1

   * - Method, trtol
     - lsb (ps)
     - Analysis time (s)
   * - gear, 1
     - 19.2836
     - 109.9
   * - gear, 0.2
     - 19.2964
     - 151.6
   * - gear, 0.05
     - 19.3322
     - 196.1
   * - trap, 1
     - 19.3401
     - 88.5
   * - trap, 0.2
     - 19.3288
     - 121.2
   * - trap, 0.05
     - 19.3444
     - 150.8

Gear at trtol 1 reads the step 0.25 to 0.3 % low against both references
(its running sum over the line 0.20 to 0.25 LSB short); the trapezoidal rule
at trtol 1 lies within 0.04 % of them (0.06 LSB over the line). At typical
the trapezoidal rule at trtol 1 gave 14.1375 ps against 14.1479 ps at trtol
0.05, in 88.9 s against 173 s. At typical, trtol 1, 2 and 3 took 6,851, 5,556
and 4,943 iterations, with stage steps up to 0.19, 0.40 and 0.55 ps from a
trtol 0.2 run; gear at trtol 1 took 9,004 (0.16 ps). The line benches keep
trtol 1 and take the trapezoidal rule, which reads the slow-corner step
closer to the tight references and so moves the line-alone figure at
slow_cold up, nearer its 20 ps limit. Both line decks now also stop once
DONE has risen (``stop when v(DONE) > 0.9 VDD``): gear at trtol 1 took 9,966
iterations without the stop and 9,004 with it.

The zero bench, on the same extracted macro at trtol 3, passed at all five
corners with either method (no underflow, the T levels in microvolts). Its
analysis took 264.9 s over the five corners with the trapezoidal rule
against 312.3 s with gear (typical 58.3 against 59.3 s, fast_cold 51.4
against 63.5, fast_hot 43.6 against 61.1, slow_cold 58.3 against 67.0,
slow_hot 53.5 against 61.5), and 3,572 against 4,515 iterations at typical;
it takes the trapezoidal rule.

The offset bench was tried with the trapezoidal rule in its tight part and
gear in its loose resume. At slow_cold its second search run (STOP 27.489 ps)
stopped with too many iterations without convergence and then a singular
matrix at the stop buffer; at fast_hot, typical and slow_hot it gave -0.05,
-0.35 and -0.75 codes, as before. The offset row's margin is 0.05 codes at
fast_hot, so the bench stays on gear.

The line alone (signoff/pv_line.toml) is the row closest to a limit. At
slow_cold its lsb read 19.91 ps with gear at trtol 1 in the CI run of commit
f33244b; with the trapezoidal rule at trtol 1 it reads 19.9929 ps, twice
(before and after a restart of the machine). Two reference runs at trtol 0.05
of the same deck gave 19.9898 ps with the trapezoidal rule and 19.9780 ps
with gear (dnl 0.038 LSB at code 20), so the step of the line alone at
slow_cold lies near 19.98 to 19.99 ps: the row holds, by 0.05 to 0.1 % of
its 20 ps limit, and gear at trtol 1 had read it about 0.4 % low. Nothing
was changed to gain that margin; re-centring the step (note 1.56) is what
would widen it.

With the trapezoidal rule in the windows the transfer bench at typical gave
a worst error of 0.5286 LSB and an intercept of -0.5756 codes, as in the CI
run (0.53 LSB), in 2,042 s of CPU time over its four runs against 2,350 s in
CI, and the model bench at typical gave model_lsb 0.779 % (CI 0.61 %),
model_inl 1.7092 LSB at sample 2 (CI 1.70) and model_offset -0.4246 codes
(CI -0.44), its nominal part in 255.5 s (pair 36.6 s, reference 83.2 s,
offset runs 133.4 s, model 2.2 s) and each of its eight samples in 94 to
115 s. These ran beside about fifteen other ngspice runs on the 8 cores.

A coarser comb for the windows (STEP_PS 30 ps in place of 20 ps, the
trapezoidal rule in both) was tried on the convert bench at the five
corners and on the transfer bench at typical. Typical, fast_cold and
slow_hot gave the same codes as the 20 ps comb, and the transfer bench a
worst error of 0.4947 LSB in 1,938 s, but at fast_hot the codes became 0, 9,
21, 34, 43 and 63 with a worst error of 0.4354 LSB (0.1429 with the 20 ps
comb) and at slow_cold 0, 4, 12, 19, 25 and 63 with 0.5238 LSB (0.1429): a
30 ps step moves the captured codes, so the comb stays at 20 ps.

How much the machine's load moves a run's CPU time was measured on the line
bench at typical (trapezoidal rule, trtol 1, 6,851 iterations): alone it took
112.3 s of analysis, and eight copies started together took 110.6 to 126.0 s
(116.6 s on average, 4 % more). Running CI's sign-off on fewer cores than
the machine has (``signoff run -j``) would therefore save little, and was not
adopted. The same deck, rerun alone from its run folder a few minutes later,
took 84.3 s, and gear at trtol 1 (9,004 iterations) 105.6 s in one rerun and
119.1 s in the next: on this machine one deck's CPU time moves by up to a
third from run to run, more than most changes save, so the CPU budget is
judged on the final CI run alone and the knobs above on iteration counts.
At every stop the line decks print ``doAnalyses: Too many iterations without
convergence`` and ``run simulation interrupted`` after ``condition met: stop
when v(done) > 1.08``, with either method; the crossings are all measured
(the 66th at 10.976 ns with the trapezoidal rule and 10.986 ns with gear),
and a small RC deck stopped the same way prints ``pause requested``, so the
message comes with the stop of this circuit. Why ngspice names it so was
not traced in its source.

1.66 CPU time of the CI run of commit 037d417
--------------------------------------------

The CI run of commit 037d417 (note 1.65) took 12,918 s of CPU time (215.3
minutes) and 34.5 minutes on 8 cores, with SIGNOFF PASS for both
configurations and the figures of the run of commit f33244b row by row,
except those of the line decks, which the trapezoidal rule moved (lsb at
slow_cold 19.34 ps against 19.28 ps, dnl 0.059 LSB at slow_hot against
0.058 LSB at slow_cold, the line alone 19.993 ps against 19.91 ps, model_lsb
0.779 % at typical, model_inl 1.709 LSB at sample 2, model_offset -0.42
codes). It is still 15 minutes over the budget, so four more knobs were
tried after it, each on decks of that run at typical with a few other runs
beside them on the 8 cores.

The convert run was first profiled segment by segment (``rusage`` after each
resume). Of its 41,288 Newton iterations, the power-up up to PG took 3,801
(9 %), the six conversion windows 19,688 (48 %, about 900 iterations for
each nanosecond of window) and the seven loose stretches of capture, line
reset and idle clocks 17,799 (43 %). The loose stretches spend their points
in two bursts a capture, the capture with its line reset and the re-arm;
their idle clocks take two or three points each 2 ns. Iterations cost
11.5 to 16.5 ms each. In a short run of the same deck (operating point and
0.5 ns of transient) the matrix load of the 1,900 or so PSP devices (1,518
of them in the extracted line) took 85 % of the analysis, and the netlist
parse and operating point about 10 s.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - No comb in the windows (corners only at each switch and window end),
       xtrtol 3 or 1
     - convert 524 s and 576 s against 541 s in CI and 613 s for the
       unchanged deck in a later run, the same codes; the transfer bench
       at xtrtol 3 gave a fitted step of 14.394 ps and an intercept of
       -0.442 codes against 14.326 ps and -0.576, in 1,886 s; not kept
   * - xtrtol 7 or 20 in the loose stretches in place of 50
     - convert 700 s at 20 against 613 s; the run at 7 was slower still and
       was stopped; not kept
   * - itl4 5, 20 or 50
     - the same 9,693 iterations and 2,843 points (346 rejected) over the
       power-up and the first two windows, so the limit changed nothing
   * - bypass=1
     - the same iterations, 148 s and 154 s against 140 s and 145 s; not kept

None of these gives the 7 % that the budget needs, and the run-to-run spread
of this machine (note 1.65) is larger than that. What sets the figure is the
locked work on the extracted line: 52 captures in the convert and transfer
benches (six at each corner, and the transfer's 20 intervals with an underflow
and an overflow) and 24 power-ups in the whole-macro benches (three start-up
runs a corner among them), the model's eight mismatch samples and five
reference lines, and the five-corner offset bisection, at about 900 Newton
iterations a nanosecond of conversion. The start-up pilot (about 40 s a
corner) repeats the release and PG times that benches/convert.py already types
in, and is the one run left that could go; at 1.5 % of the run it would not
close the budget alone, and was not changed. The budget stays open in
signoff/pending (cpu_budget).

2 Line bench time step
======================

The line bench runs with a 20 ps ceiling on the step, method=trap (note 1.65;
method=gear in the comparison below), reltol=1e-4 and trtol=1. It was compared
once against a 1 ps ceiling at typical, on the same deck with PD held low and
the first start-stage PMOS at 1.14 um (a version of the bench before the final
timing, on the schematic). The 1 ps reference was not repeated on the
extracted line; the KLU solver was compared against the default one on it
instead (note 1.30). The following table gives the first cut's result.

.. list-table::
   :header-rows: 1

   * - Run
     - LSB
     - DNL
     - Largest per-stage difference
     - CPU time
   * - 1 ps ceiling
     - 11.904 ps
     - 0.029 LSB
     - (reference)
     - 1082 s
   * - 20 ps, trtol=1
     - 11.914 ps
     - 0.037 LSB
     - 0.017 LSB
     - 212 s
   * - 20 ps, default trtol
     - 11.835 ps
     - 0.164 LSB
     - 0.148 LSB
     - 143 s

3 CPU time of the benches
=========================

The times below come from the last CI run (``.ci/run`` of commit a8d197d in a
fresh clone with an empty HOME, 8 cores). The whole run took 17,666 s of user
and 80 s of system time, 17,746 s or 295.8 CPU minutes in all
(``/usr/bin/time`` around ``.ci/run``), and 44.1 minutes of elapsed time, so it
is over the 200-minute budget, which stays open in signoff/pending
(cpu_budget, notes 1.64 to 1.66). The columns before it come from the CI runs
of commits f7f1285 (261.5 CPU minutes, 41.2 minutes elapsed), f33244b (258.7
CPU minutes, 41.2 minutes elapsed) and 037d417 (215.3 CPU minutes, 34.5
minutes elapsed), run the same way. The command benches (convert, transfer,
startup, model, offset) record the CPU time (user plus system) of each
ngspice, Icarus or iverilog run themselves. For the decks the table gives
ngspice's analysis time, which leaves out netlist parsing and model loading.
In the run of commit a8d197d the rows sum to about 17,403 s; the rest is the
flow, the builds, the layout checks, the tests and the decks' parsing. No
single ngspice run took more than 890 s (the second transfer run), 10 s
inside the 15 CPU minutes a run; in the three runs before, the slowest took
766 s, 660 s and 613 s.

Commit a8d197d changed only documents and comments, so its decks are those of
commit 037d417, and every figure that the README's table gives for that run
reads the same in this run's values.csv (both configurations). Its 37 % more
CPU time is therefore this machine's speed from one run to the next, which
moved more than note 1.64 recorded: against the run of commit 037d417 the
decks took from 0.77 times (buffers) to 2.6 times (jitter) as long, the line
374 s to 884 s and the energy 117 s to 274 s while the zero and line-alone
decks fell, the whole-macro benches rose 28 % (convert) to 73 % (transfer),
and the model and offset benches stayed within 6 %.

The following table gives the CPU time of each bench in the last four CI runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners or samples
     - f7f1285 (s)
     - f33244b (s)
     - 037d417 (s)
     - a8d197d (s)
     - Slowest run in a8d197d (s)
     - Kind
   * - convert
     - five corners, one run of six captures each
     - 3,234
     - 3,003
     - 2,738
     - 3,494
     - 888 (typical)
     - CPU
   * - transfer
     - typical, four runs of five or six captures, four at a time
     - 2,276
     - 2,350
     - 1,980
     - 3,418
     - 890
     - CPU
   * - startup
     - five corners, pilot and three runs each
     - 3,595
     - 3,796
     - 3,189
     - 5,133
     - 566 (fast_cold straddling run)
     - CPU
   * - model
     - five corners and eight samples at typical
     - 2,178
     - 2,142
     - 1,703
     - 1,812
     - 328 (typical, with the offset search)
     - CPU
   * - offset
     - five corners, one step run and four search runs each
     - 1,056
     - 818
     - 799
     - 803
     - 38
     - CPU
   * - narrow isolation footer fault, model rerun
     - typical
     - 439
     - 454
     - 397
     - 344
     - 344
     - CPU
   * - line
     - five corners
     - 693
     - 811
     - 374
     - 884
     - 207 (fast_cold)
     - analysis
   * - line of the line alone (pv_line.toml)
     - five corners
     - 669
     - 580
     - 431
     - 404
     - 92 (fast_cold)
     - analysis
   * - zero
     - five corners
     - 370
     - 333
     - 275
     - 232
     - 53 (slow_cold)
     - analysis
   * - late-footer fault, zero rerun
     - five corners
     - 316
     - 352
     - 281
     - 227
     - 49 (fast_cold)
     - analysis
   * - energy
     - typical
     - 142
     - 164
     - 117
     - 274
     - 274
     - analysis
   * - buffers
     - 40 samples at typical
     - 106
     - 98
     - 99
     - 76
     - about 2
     - analysis
   * - pair
     - 40 samples at typical
     - 89
     - 85
     - 55
     - 102
     - about 3
     - analysis
   * - jitter
     - typical and slow_hot, line and noise runs
     - 92
     - 97
     - 72
     - 184
     - 54 (slow_hot noise run)
     - analysis
   * - powerdown
     - fast_hot
     - 9
     - 10
     - 7
     - 16
     - 16
     - analysis
   * - sum of the rows above
     -
     - 15,264
     - 15,093
     - 12,516
     - 17,403
     -
     -
   * - flow
     - one run
     - not printed by the bench
     - not printed by the bench
     - not printed by the bench
     - not printed by the bench
     -
     - about 2.2 CPU minutes alone (signoff sim)
   * - logic and the logic fault
     - one run each
     - not printed by the bench
     - not printed by the bench
     - not printed by the bench
     - not printed by the bench
     -
     - seconds

The three benches of the whole macro with its control (convert, transfer,
startup) take 7,907 s in the run of commit 037d417, 61 % of it, against
9,149 s in the run of commit f33244b and 7,456 s in the CI run of commit ef77e66
(189.4 CPU minutes in all), before the line was widened and took its step
resistor. Between the runs of commits f33244b and 037d417 the conversion
windows and the line decks moved to the trapezoidal rule and the line decks
stop once DONE has risen (note 1.65), which shows in the line rows (811 s to
374 s). The benches whose decks did not change (buffers, pair, jitter, energy,
powerdown) took from 1 % more to 35 % less time than in the run of commit
f33244b, so part of the fall is this machine's speed and not the change (note
1.64). On a 2-core machine 215.3 CPU minutes give at least 108 minutes of
elapsed time, and the slowest bench (startup at one corner, about 11 CPU
minutes in a row) adds to the tail; CI was not run on 2 cores. In the run of
commit a8d197d the same three benches took 12,045 s, 68 % of the whole, and
its 295.8 CPU minutes would give at least 148 minutes on 2 cores, over the
two hours that CI must end within there.

4 Corner crossings
==================

``make crossings`` runs the shortest bench of each block once, without
mismatch, at the crossings that the specification's ranges allow: slow_cold
(ss, 1.08 V, -40 C, the locked corner), fast_low_hot (ff, 1.08 V, 85 C, bcs
passives), slow_bcs (ss, 1.08 V, 85 C, bcs passives) and fast_wcs (ff, 1.32 V,
-40 C, wcs passives). It was run first before the line was drawn (Section 4.1)
and then on the extracted line, as the leaves and the line now stand
(Section 4.2). Each run is one ``signoff sim`` without mismatch, so the
buffers' figure is the skew of the nominal pair and not the row's sigma.

4.1 Before the line was drawn
-----------------------------

The pair, buffers and powerdown benches ran on the leaves as they stood then
except the start stage's first PMOS (1.16 um then) and the isolation stack
(0.25 um devices then). The first three line runs used the first cut's line
with its estimated wire loads, and the fast_wcs line run started after the
drawn line was merged, so it simulated the schematic line without wire loads
and with a 0.52 um first PMOS. Its results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_low_hot
     - slow_bcs
     - fast_wcs
   * - pair, Vernier step (ps)
     - 20.39
     - 12.74
     - 19.96
     - 8.29
   * - buffers, skew (ps)
     - 1.15
     - 0.90
     - 1.26
     - 0.59
   * - powerdown, current (nA)
     - 0.06
     - 115.5
     - 5.83
     - 1.74
   * - line, LSB (ps)
     - 19.05
     - 13.15
     - 19.30
     - 7.01 (not the signed-off line)
   * - line, DNL (LSB)
     - 0.045
     - 0.054
     - 0.078
     - 0.080

4.2 On the extracted line
-------------------------

``make crossings`` was run again after the line benches started from the
powered operating point (Section 1.34), with the line bench on the extracted
line. Its results are given in the following table. The pair bench holds the
schematic leaves with the drawn line's mean wire loads, whose step is far below
the drawn line's (Section 1.28), so its figure tracks the leaves only.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_low_hot
     - slow_bcs
     - fast_wcs
   * - pair, Vernier step of the leaves (ps)
     - 7.90
     - 4.79
     - 7.35
     - 2.14
   * - buffers, nominal skew (ps)
     - 2.22
     - 1.69
     - 2.44
     - 1.15
   * - powerdown, current (nA)
     - 0.06
     - 115.2
     - 5.63
     - 1.69
   * - line, LSB (ps)
     - 20.68 (missed)
     - 13.00
     - 20.18 (missed)
     - 8.20
   * - line, DNL (LSB)
     - 0.073
     - 0.092
     - 0.068
     - 0.083

The extracted line misses the 20 ps bound at slow_cold and at slow_bcs, as it
does at the locked slow corners, and the step spreads from 8.20 ps at fast_wcs
to 20.68 ps at slow_cold. That is the open lsb row (Section 1.25 and
signoff/pending), which now names slow_bcs too. Every other figure met its row,
and no block stopped working at a crossing.

4.3 On the widened line with the step resistor
----------------------------------------------

``make crossings`` was run on commit 93ef47e, with the widened line, its step
resistor and the isolation stack of Section 1.54. The jitter bench stopped
without a figure at slow_cold there (Section 1.57), and the jitter runs of all
four crossings were then made again with the mended bench (commit 6233984,
``signoff sim`` of sweeps/crossings.toml, one corner each); the other figures
are from the ``make crossings`` run. The pair and buffers benches take pairs 0
to 6 cut from the extracted line, so their figures are those of the drawn
pairs without mismatch. The offset is the bisected 0-to-1 transition in codes.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_low_hot
     - slow_bcs
     - fast_wcs
   * - pair, Vernier step of pair 3 (ps)
     - 20.22
     - 13.07
     - 16.15
     - 13.88
   * - buffers, nominal skew (ps)
     - -0.25
     - -0.42
     - -0.33
     - -0.31
   * - powerdown, current (nA)
     - 0.06
     - 115.2
     - 5.63
     - 1.69
   * - line, LSB (ps)
     - 19.28
     - 12.91
     - 15.46
     - 14.02
   * - line, DNL (LSB)
     - 0.058
     - 0.054
     - 0.073
     - 0.029
   * - line, VVDD droop during the conversion (%)
     - 0.90
     - 1.10
     - 1.03
     - 1.01
   * - jitter (LSB)
     - 0.137
     - 0.181
     - 0.212
     - 0.094
   * - jitter (ps)
     - 2.74
     - 2.45
     - 3.41
     - 1.33
   * - offset (codes)
     - -0.85
     - -0.35
     - -0.85
     - -0.15

Every figure meets its row at every crossing. With ss transistors against bcs
resistors (slow_bcs) the step is 15.46 ps against 17.57 ps at slow_hot (0.88
of it), as design review finding 46 expected, and the jitter rises from 0.190
to 0.212 LSB, within the 0.3 LSB row. The step spreads from 12.91 ps
(fast_low_hot) to 19.28 ps (slow_cold) over the crossings, inside the five
locked corners' 11.41 to 19.28 ps. The offset spans -0.85 to -0.15 codes
there, inside the locked corners' -0.85 to -0.05.
