# Pirvel

Pirvel is a 6-bit fine time-to-digital converter hard macro for IHP SG13G2
(sg13_lv devices, 1.2 V). It resolves where an external event falls inside one
500 ps slot of a microcontroller's capture timer, with a nominal step of 12 ps.
The converter is a Freeze Vernier delay line, so it needs no arbiter on any
stage. Each stop-line node cuts the NMOS footer of a start-line freeze inverter
through an isolation inverter, so the stop edge freezes the start line at the
stage where it catches up, and a latch in every start stage regenerates the
frozen nodes into a thermometer code.

## 1 Block diagram

```
 VDD ──┬────────────────────────────────────────────────────┐
       │ pv_header: stacked PMOS header, soft start,        │ VVDD, 100 pF MOS decap
 PD ───┤ power-good detector ─── LRST ──► pv_guard ─► LRSTB, PG
       │                                                    │
 ARM_START ─┐                                               │
 START ─────┤ pv_inbuf ── SA ──► start stages 0..65 (freeze, latch) ──► T[63:0]
            │                        ▲ footer F, enables EN/ENB (isolated side)
 ARM_STOP ──┐                        │
 STOP ──────┤ pv_inbuf ── SB ──► stop stages 0..65 (isolation, EN) ──► pv_seen ──► DONE, SEEN

 clk, rst_n, en ──────────► pirvel_ctrl ──► PD, ARM_START, ARM_STOP
 T[63:0], DONE, PG, SEEN ─►             ──► code[5:0], overflow, valid, ready
```

The six analog leaf cells are xschem schematics (xschem/): the two stages,
the input buffer, the header, the release guard (pv_guard) and the DONE clamp
with the start-seen flag (pv_seen). The line (spice/pv_line.spice, one dummy
pair, 64 active pairs, one dummy pair) and the macro (spice/pv_afe.spice) are
hand-written SPICE above them. Most of the step comes from a kit rppd
(0.5 um by 2.3 um) in series between each start stage and the next. The line
is drawn by one Magic script (layout/pv_line.tcl) as 66 identical stage-pair
cells at a 5.15 um pitch, and every macro bench simulates its extracted
netlist. The pair and buffer benches take pairs 0 to 6 cut from that netlist. The control is
synthesisable SystemVerilog (rtl/pirvel_ctrl.sv) and runs inside ngspice through
d_cosim with Icarus (spice/pv_ctrl.spice).

## 2 Results

Every figure below comes from the final CI run, `.ci/run` of commit 037d417 in
a fresh clone with an empty HOME on 2026-12-25 (`signoff run` of
signoff/pirvel.toml and signoff/pv_line.toml, whose logs are in build/signoff;
both ended SIGNOFF PASS). Every bench that holds the line simulates the line's
extracted netlist (C only, from Magic) with the other blocks as xschem
schematics with junction areas. signoff's own table labels these rows
"schematic", because the other blocks are schematics, although the line in
them is the extracted one. The pair and buffers benches hold pairs 0 to 6 cut
from the extracted line, and the jitter noise runs hold leaves only. The model
rows come from the real-number model in Icarus, its delays taken from runs of
the extracted line. The rows are listed in the following table at their worst
corner, with the margin left to the limit.

| Row | Limit | Worst figure | Corner | Margin | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| lsb | 8 to 20 ps | 19.34 ps (11.39 ps at fast_hot, 14.14 ps at typical) | slow_cold | 3.3 % | line | extracted line | met |
| dnl | 0.5 LSB | 0.059 LSB | slow_hot | 0.441 LSB | line | extracted line | met |
| stage_sigma | 2.4 ps | 1.41 ps (sigma of 40 samples) | typical | 41 % | pair | pairs cut from the extracted line | met |
| jitter | 0.3 LSB | 0.190 LSB (estimate from .noise) | slow_hot | 37 % | jitter | leaf noise over the extracted line's step | met |
| energy | 8 pJ | 5.44 pJ for one 250 ps conversion (code 17) with one kit inverter input on each T pin, input drivers and leakage excluded; more at higher codes or T loads | typical | 32 % | energy | extracted line | met |
| energy_low (stretch) | 4 pJ | 5.44 pJ (the energy row's conversion and loads) | typical | -36 % | energy | extracted line | not met, stretch |
| powerdown | 200 nA | 123.9 nA | fast_hot | 38 % | powerdown | extracted line | met |
| startup | 60 ns | 50.05 ns | slow_cold | 9.9 ns | startup | extracted line | met |
| transfer | 1 LSB | 0.53 LSB | typical | 0.47 LSB | transfer | extracted line | met |
| convert | 1 LSB | 0.35 LSB | typical | 0.65 LSB | convert | extracted line | met |
| model_lsb | 4 % | 0.78 % (0.02 % at fast_cold) | typical | 3.2 points | model | model against the extracted line | met |
| model_inl (stretch) | 1 LSB | 1.71 LSB (1 of 8 samples over 1 LSB, best 0.29) | typical, sample 2 | -71 % | model | model, mismatch runs of the extracted line | not met, stretch |
| logic_bench, logic_reset | 0, 0 | 0, 0 | one run | | logic | model and control in Icarus | met |
| flow_route, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, +0.359 ns, +0.127 ns | slow and fast Liberty | 0.127 ns | flow | routed control | met |
| underflow (project) | code 0 | 0 | every corner | | zero | extracted line | met |
| offset (project) | -1.0 to 0.0 codes | -0.05 codes (-0.85 at slow_cold) | fast_hot | 0.05 codes | offset | extracted line | met |
| model_offset (project) | -1.0 to 0.0 codes | -0.42 codes | typical | 0.42 codes | model | model against the extracted line | met |
| buffer_skew (project) | 1.5 ps | 1.20 ps (sigma of 40 samples) | typical | 20 % | buffers | pairs cut from the extracted line | met |
| lsb of the line alone | 8 to 20 ps | 19.99 ps (11.70 ps at fast_hot) | slow_cold | 0.04 % | line (pv_line.toml) | extracted line | met |

The lsb row holds at every corner, but with 0.007 ps to spare on the line
alone at slow_cold (19.993 ps), and the typical step is 14.1 ps against the
nominal 12 ps; the offset row holds with 0.05 codes to spare at fast_hot, the offset
bench's own resolution. Re-centring the step and the isolation stack together
is the next change (design notes 1.56). The drawn line is clean in DRC (the
kit's KLayout deck) and matches its schematic in LVS, with 6,486 um2 of area
at a pair pitch of 5.15 um. The four planted faults were caught in the same
run: the late-footer fault reads codes 4 to 8 in place of 0 in the underflow
row, the narrow isolation footer moves the model's offset to +1.72 codes, the
logic fault fails 37 checks of the logic bench, and the layout fault fails
LVS. The whole CI run took 12,918 s of CPU time (user plus system, 215.3
minutes) and 34.5 minutes on 8 cores, over the project's 200-minute budget;
that is open in signoff/pending (cpu_budget, design notes 1.66 and Section
3). No single ngspice run took more than 613 s. The CI run of commit a8d197d,
which changed only documents and comments, gave the same figure in every row
of the table above, caught the four planted faults and took 17,746 s of CPU
time (295.8 minutes) and 44.1 minutes, with no ngspice run over 890 s (design
notes Section 3). At typical the whole macro
with its control converts 250 ps to code 17, with a best-fit step of 14.36 ps
and an intercept of -0.77 codes.

## 3 Ports

The macro's ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V timer supply |
| PD | in | power-down, high turns the header off and holds LRST |
| ARM_START, ARM_STOP | in | arm the input buffers; ARM_START falls a clock before ARM_STOP |
| START, STOP | in | rising edges bound the interval; low when armed; each driven by a kit sg13g2_buf_4 or stronger |
| T[63:0] | out | thermometer code of the frozen start line, low in power-down |
| DONE | out | stop edge at the far end of the stop line, low while LRST is high |
| PG | out | high once VVDD is within about 1 % and the input buffers have left reset and settled, low in power-down |
| SEEN | out | high while DONE is high if the start buffer fired before, or within a short window after, the stop buffer; the window is an RC delay and moves with the corners; low in power-down |

The control's ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz bench clock |
| rst_n | in | reset, active low, asserted at once and released through two flip-flops |
| en | in | enable; PD falls as en rises and both ARMs rise on the next clock, once rst_n has been released for two clocks |
| pg, seen | in | PG and SEEN of the macro, synchronised in two flip-flops each |
| code[5:0] | out | ones in T[62:0], held until the next capture |
| overflow | out | T[63], held with the code |
| valid | out | one-clock strobe with each new code, given only when pg and seen were high at the capture |
| ready | out | high eight clocks after en if no capture is in flight, otherwise at the re-arm after it; falls with each capture and rises once both ARMs are high again |

The timer must wait for ready to fall and rise after each STOP before it sends
the next START, and START and STOP must be low while ready is low. Before
ready first rises it may send events at any time, but it sends no START in
the two clocks before the eighth, and a capture without a valid strobe holds
no code. Events whose START comes after PG convert within 1 LSB.

## 4 Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD with Yosys and OpenSTA, the stock OpenROAD-flow-scripts under
`$FLOW_HOME`, python3 with numpy and pytest, GNU make, patch, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the machine. Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off. Rows that are not met yet are
listed with their best figure and reason in signoff/pending, which CI prints.

## 5 Commands

On a fresh machine, `make convert` builds everything and runs the typical
conversions of the whole macro with its control, printing the interval, code
and flags of each conversion. `.ci/run` installs what it uses and then runs
`make test`, the test command: the pytest tests, `signoff run` on every
configuration in signoff/ (the macro in pirvel.toml and the drawn line alone
in pv_line.toml), and a print of signoff/pending. `make crossings` runs the
blocks' shortest benches at the corner crossings outside CI, `make release-phase`
runs the start-up events just after the input buffers' release and just
before PG at the five corners, also outside CI, and `make plot`
redraws doc/pv_line_layout.png. `make logic` runs the control's bench around
the model, `make flow` runs the stock OpenROAD flow of the control (its work
folder, route report and pictures stay in build/flow), and `make datasheet`
regenerates the datasheet's tables and plots from the CI run's values and the
model's code-density record, installing matplotlib into build/venv. `make
loads` extracts the drawn line and rewrites the generated wire loads of the
jitter bench's leaf chain (layout/node_loads.py), which are committed with
it, and `make pair-slice`, part of `make all`, cuts pairs 0 to 6 out of the
extracted line for the pair and buffer benches (layout/pair_slice.py, into
build/layout). The
datasheet of commit 037d417 was made with

```
make datasheet DATASHEET_RUN="CI run of commit 037d417" \
    DATASHEET_RECORD=build/signoff/pirvel/spec/model/typical_sample_2/record.csv
```

`make model-record MODEL_PARAMS=FILE` writes a longer code-density record of
the model (1,000,000 intervals) from a parameter file that the model bench
left in its run folder, to build/model/record.csv.
