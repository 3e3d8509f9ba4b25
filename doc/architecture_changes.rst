======================================
mintree changes to the architecture
======================================

The first release departs from the block plan in the places below. Each
change gives what the plan said, what was built and why. The figures quoted
come from schematic runs at the typical corner unless a corner is named.

1. Mirror gate drive
====================

1.1 Slew assist on the follower
-------------------------------
The plan drives the matched gates of each mirror from an NMOS source
follower with a constant 3 uA sink. A follower pulls the gates up hard but
down only with its sink, and a 1 to 5 uA step of an input needs the gates
to fall by about 0.23 V. With 1.3 pF of gate and a 3 uA sink that takes
about 100 ns, so after a frame with one input at 1 uA and the others at
5 uA that channel still delivers about 3 uA when the next frame's ramps
start, and it can be reported instead of a true winner 10% below the
others. Equalising the input nodes does not help, because it only cuts the
followers off.

A plain stronger sink during equalisation was rejected. When it turns off,
the follower's gate-source voltage must fall by tens of millivolts, the
gates jump up by that much and only the small sink can bring them back,
which leaves a slow tail into the ramp.

Each mirror therefore carries a slew assist. A PMOS diode in the follower's
drain carries the follower current, and a quarter-size copy of it works
against a 0.6 uA sink at node SENSE. While the follower conducts, SENSE is
high and the assist is off. When the follower is cut off (the gates lag a
rising input, or the equalised input node has fallen below them), SENSE
falls, an inverter turns on a pull-down of the gates, and a current limit
of about 15 uA from VBN bounds it. The SENSE branch draws 0.58 uA in every
channel at all times. The assist stops by itself as soon as
the follower conducts again, so it leaves no step in the follower's
operating point. Its pull-down is off in steady state, and it draws nothing
without VBN.

1.2 Sense devices of the slew assist
------------------------------------
The diode and its copy (XPD, XPS) were drawn 0.5 um long. Thirty mismatch
samples at ss_cold and a steady 5.5 uA (assist_margin bench, schematic) put
the copy between 0.83 and 1.97 times the 0.55 uA reference, so in four
samples the assist was on in steady state and fired at every ramp reset
(up to three pulses in the steady frames of assist_step). Both devices are
now 2 um long at the same W/L (8/2 and 2/2), which leaves the copy 1.91 to
2.44 times the reference over the same samples. With the copy about twice
the reference the assist trips when the follower current falls to about
half its steady value instead of three quarters of it. The drawn channel
keeps its size.

1.3 Follower current and compensation
-------------------------------------
The plan's follower runs at about 3 uA with a 0.4 pF capacitor on the input
node. The 110 um2 input device adds a right-half-plane zero through its
drain charge, worth about 20 deg, and a plain 0.52 pF capacitor gave 39 to
44 deg at 5.5 uA with a time constant near 65 ns at 1 uA. The follower now
carries about 4 uA, and the input node holds an 8 x 8 um MIM in parallel
with an 8 x 8 um low-VT PMOS capacitor to VDD. The MOS capacitor adds about
0.18 pF at 1 uA and 0.41 pF at 5.5 uA, so the loop stays fast at 1 uA and
stable at 5.5 uA. The matched pair is W/L 1.0 rather than 1.5, because the
models give gm/I of 11.8 at W/L 1.5 and the headroom at ss_cold stops it
going lower.

1.4 No equalisation of the input nodes
--------------------------------------
The plan shorts the eight mirror input nodes to a shared bus (EQBUS) at
clock 0 of every frame, so that each mirror starts from the frame's mean.
The history bench with a settled reference (frames 1 and 3 held before any
step) showed that this costs far more than it saves. With the other six
inputs at 5.5 uA, a channel held at 1.03 uA is pulled to the 5.5 uA level
at every frame start, its input node stays low for about 30 ns after EQ
falls, and the slew assist then pulls its gates down as for a rising input.
The channel recovers only during its own ramp, so its crossing depends
mostly on the other inputs. A 2% step of its own input moved its crossing
by 0.48 ns where about 1.9 ns was due, and the history bench read 204% at
tt (extracted array, a development run with the settled reference). The
same mechanism sets offset_spread, since each channel's recovery from the
mean depends on its own mismatch.

The equalising transmission gates, their inverters, EQBUS, the EQ driver
of the tree and the macro's EQUALISE pin are removed, and the sequencer
loses its equalise output, which was a copy of the frame strobe. The drawn
array shrinks from 94.3 x 356.8 um to 90.0 x 326.8 um. Each mirror now
tracks its own input through every frame. The runs behind the change are
listed below. "all" stands for tt, ss_cold and ff_hot, whose figures are
given in that order.

.. table:: Runs without equalisation (development runs)

   =================================================  ========  ================  ===============================
   bench                                              corners   netlist           result
   =================================================  ========  ================  ===============================
   history, worst of six points                       tt        extracted array   30.8% (5.0 uA after 1.0 uA), against 204% with EQ
   history, 1.03 uA final, others at 5.5 / 1.0 uA     tt        extracted array   1.42% / 1.59%
   history, 2.0 uA final, others at 5.5 / 1.0 uA      tt        extracted array   5.71% / 5.80%
   proof, both bases                                  all       schematic         10 / 10 correct frames
   pair                                               all       schematic         4 correct frames
   slew                                               all       schematic         3 correct frames
   bad_inputs                                         all       schematic         0 wrong reports
   offset_spread, sigma of 30 samples                 all       schematic         1.13 / 1.20 / 1.13%, against 2.87% at tt with EQ
   proof supply current, 4.00 uA ladder               tt        schematic         71.1 uA, against 72.5 uA
   =================================================  ========  ================  ===============================

The CI run of this release repeated the proof, pair, slew, bad_inputs and
history benches on the extracted array at every corner (README, results).
Without the equalisation the remaining history error comes from the mirror
loop itself. A rise from 1.0 to 5.0 uA overshoots through the slew assist
and crosses early, and a fall to 2.0 uA is not settled at the ramp start,
so history_error stays unmet. Nothing now resets an input node that an
open input has let float up, so a channel returning from an open input
next to the winner can be reported (doc/design_review.rst 7, finding 27).

2. Bias generator
=================

2.1 Bias-lost guard
-------------------
The plan expects the mirrors to turn off when IBIAS is absent. Without the
reference, VBN sags only to between 0.1 and 0.45 V and the followers still
hold the gates, so the mirrors would keep converting. The guard senses the
reference current itself. A copy of the reference (XGC, the size of the
reference diode) is compared with a fixed current of 0.18 to 0.52 uA from
twelve 0.42/15 um NMOS in series with their gates on VDD. The kit's models
stop at 20 um of length, and 0.42/20 fails the slow model's parameter check,
so the long device is a stack. When the copy falls below the fixed current
the detect node falls, BIASOK falls and a PMOS lifts VBPC to VDD, which cuts
every cascode, so each frame times out.

The trip lies between 170 and 480 nA of pin current over the corners and
the crossings of the ranges, against about 9 nA that the bench's 100 MOhm
source still draws with the reference removed. It sits above the geometric
mean of the window because a higher trip catches a lost reference sooner.
The devices on the IBIAS pin are small and short (0.15 pF in all), so that a
removed reference discharges the pin within a frame.

After the reference returns, a small reference copy boosts VBN while it is
more than about 60 mV low, and a catch switch pulls VBPC down while its
diode is starved. The catch is held off while the guard is tripped. The
bias recovers in 0.2 to 0.75 us instead of about 3 us. The bias block draws
4.92 uA at typical, 0.46 uA more than before.

3. Time-comparator tree
=======================

3.1 Setup compensation by a dummy load
--------------------------------------
The arbiter's clock (flag B) passes the flag's receiver inverter and one
more inverter loaded by a small dummy gate. The dummy load sets the delay
that moves the decision point to zero skew, instead of a delay element of
its own. The decision point lies within 10 ps of zero at every corner
(comparator_skew bench).

3.2 Balanced AND gates
----------------------
Every AND gate is a balanced NAND, each input once at the top and once at
the bottom of a two-high stack, with an inverter after it, so the later
flag reaches the next layer with the same delay from either input.

4. Sequencer
============

4.1 Flush after enable falls
----------------------------
In the plan a host that raises enable, waits for the frame strobe and
lowers enable never receives its result. The last frame's VALID is read only
at clock 2 of a following frame, which never runs, and clear, held high
while frames are stopped, erases VALID. When enable falls, the frame in
progress completes, and the sequencer then runs clocks 0 to 2 of one more
frame with the ramps held in reset and with no frame strobe.
At that clock 2 it gives ready or timeout for the last armed frame, then
disarms and holds clear high. If enable rises during the flush, the flush
completes and reports, and a new frame starts right after it with the armed
flag cleared.

Enable is sampled at frame boundaries and is taken as synchronous to the
clock, so a dip inside a frame has no effect.

4.2 Hold after the bias returns
-------------------------------
The plan has the macro report a timeout while IBIAS is lost and lets the
first frame after its return convert. In that frame the input pins, which
the input sources had pulled to about -0.5 V while the cascodes were cut,
recharge through the mirrors, and every flag rises within about 15 ns of
the ramp start, so one wrong address was reported at every corner. The
bias generator now drives a pin BIAS_OK from the guard's state, through an
inverter of its own. The sequencer passes it through two flip-flops and
takes it at every frame start. The ramps stay in reset in any frame whose
start, or the previous frame's start, saw the bias lost, and such a frame
reports a timeout. The mirrors therefore get at least one whole frame with
the cascodes on before a conversion counts. The frame timing is otherwise
unchanged, and the synchroniser leaves reset in the present state, so
frame 0 after reset converts as before. The synchroniser and the two-bit
hold were later replaced by the catch and history of 4.4.

The macro gains one output and the sequencer one input.

.. table:: Added pins

   =========  ====================  =========  ==========================================
   pin        block                 direction  description
   =========  ====================  =========  ==========================================
   BIAS_OK    mintree, lta_bias     output     high while the reference current is present
   bias_ok    lta_sequencer         input      from BIAS_OK, asynchronous to clk
   =========  ====================  =========  ==========================================

4.3 Clock gating
----------------
The sequencer clocks its registers through sky130_fd_sc_hd__dlclkp_1
clock gates. The RTL instantiates the cell when SYNTHESIS is defined, and
Icarus and Verilator run a latch-and-AND model of it. The registers fall
into groups by the clocks at which they can change in a running frame.

.. table:: Clock groups of the sequencer

   =========  ==================================================  ===================
   group      registers                                           clocked at
   =========  ==================================================  ===================
   counter    count                                               every clock
   start      mode, armed, VALID synchroniser, ramp_reset,        0, 1 and 4
              frame strobe, reset synchroniser
   read       clear, ready, timeout, address                      2 and 3
   bias       bias_catch, bias_lost (4.4)                         2 and 10
   =========  ==================================================  ===================

The counter is clocked through a gate held open, so its clock arrives with
the gated registers' clocks and its paths to them need no hold cells. Every
register of the start and read groups is clocked while frames are stopped
or flushing, and the bias group keeps its two edges in every mode. Each register is
clocked at every edge at which the ungated design could change it, so
every frame event at the pins keeps its clock-exact timing. The
self-checking testbench and the reset test pass, and a d_cosim run of the
ungated and the gated sequencer in one deck gave the same times for all
150 output edges (a scratch run, not kept). The routed sequencer draws
28.8 uA at typical against 62.3 uA ungated (sequencer_flow, routed netlist
with OpenROAD's RC, 64 MHz, activity of a 40-frame run), so the 15 uA
share of the plan is not met. The counter and its gate alone draw 12.4 uA.

4.4 Bias-loss capture and reset synchroniser
--------------------------------------------
A low level on BIAS_OK sets a catch flop (bias_catch) at once through its
asynchronous set, so a loss of any length is kept. The catch is shifted
into a three-bit history (bias_lost) and cleared every eight clocks, at the
edges into clocks 2 and 10. The ramps stay in reset in any frame that finds
a bit of the history set at clock 4, and such a frame reports a timeout as
in 4.2. In consecutive frames the history covers BIAS_OK from 26 clocks to
2 clocks before the ramp start.

The frame counter has no reset and keeps counting while frames are stopped
and during reset. The shifts therefore go on every eight clocks in every
mode, and a loss during reset, while stopped or while flushing ages in the
same way as one in a running frame. A start sets the counter to 0, which
moves the phase of the shifts, so the first frame after a start covers
BIAS_OK from between 21 and 28 clocks to 2 clocks before its ramp start.
A frame therefore converts only after at least 21 clocks with the bias
present, apart from a loss that begins in the last two clocks.
The history is sampled two clocks before the ramp start, which gives
bias_lost[0] two clock periods to settle before the ramps use it. A loss
that begins within those two clocks is seen by the next frame instead.

The hold rule below is what the self-checking testbench requires of every
ramp start.

.. table:: Bias hold at a ramp start (clock 4)

   ==============================================================  ===================
   BIAS_OK at the ramp start                                       frame
   ==============================================================  ===================
   low, or high again for less than 16 clocks                      held
   low interval began or ended less than 2 clocks before it        may convert, the
                                                                   next frame is held
   high for 16 to 32 clocks                                        held or converts
   high for more than 32 clocks                                    converts
   ==============================================================  ===================

The design holds a frame for up to 26 clocks after a loss ends in
consecutive frames and up to 28 clocks in the first frame after a start.

rst_n clears two synchroniser flops (reset_meta and reset_sync) at once and
is released through them in two clocks. Every other register with a reset
takes reset_sync, so all of them leave reset at the same clock edge. The
synchroniser is clocked by the start group's gate, which is open while the
mode is held stopped. Frame 0 now starts at the third clock edge after rst_n
rises, two clocks later than before, and no other frame event moves. The
frame benches release rst_n at 70 ns instead of 101 ns (bench/macro_frame.spice),
so frame 0 still starts at 7 clocks (109.4 ns).

The registers that were added or changed are listed below.

.. table:: Bias and reset registers of the sequencer

   ==========  ====  ============  ====================  ===========================================
   register    bits  clock group   reset                 function
   ==========  ====  ============  ====================  ===========================================
   reset_meta  1     start         cleared by rst_n      first reset synchroniser stage
   reset_sync  1     start         cleared by rst_n      internal reset, released two clocks late
   bias_catch  1     bias          set by BIAS_OK low    loss seen since the last shift
   bias_lost   3     bias          none                  loss in each of the last three windows
   count       4     counter       none                  frame position, free-running when stopped
   ==========  ====  ============  ====================  ===========================================

The former bias synchroniser (bias_meta, bias_sync) and the two-bit
bias_lost of 4.2 are removed, so the sequencer gains two registers in all.
The bias group of 4.3 is now clocked only at its shifts, into clocks 2 and
10, in every mode, and the shift is decoded from the present count.

Because the history and the counter have no reset, their power-up value is
arbitrary until four shifts have passed, about 26 clocks. A start sooner
than that after power-up can hold frame 0. Verilator starts every register
at 0 and Icarus at an unknown value, which the counter resolves at its
first clock. The routed netlist's frame run (flow/activity_tb.sv) lets two
frames pass without conversions before it counts reports.

The flow keeps the 4 ns port budget on rst_n, so recovery and removal are
checked from rst_n into the synchroniser and from reset_sync into every
asynchronous pin, at the slow and the fast corner. bias_ok reaches only the
asynchronous set of bias_catch and is not timed. Its release may fall at a
shift edge, where bias_lost[0] still takes the set value and the catch then
has eight clocks to settle.

The figures of the routed sequencer are given below, before this change
and after it. Both come from the flow's run with OpenROAD's RC at 64 MHz
and the activity of a 40-frame run, the first on a scratch copy of the
previous RTL and the second in the CI run of this release, which also has
the equalise output removed. The worst hold figure of OpenSTA includes the
removal checks.

.. table:: Routed sequencer figures (sequencer_flow)

   ==================  ==========  =========
   figure              before      after
   ==================  ==========  =========
   setup slack         8.2566 ns   8.2469 ns
   hold slack          0.0672 ns   0.0513 ns
   recovery slack      9.4393 ns   10.5916 ns
   removal slack       0.2384 ns   0.0513 ns
   route violations    0           0
   supply current      28.82 uA    28.41 uA
   ==================  ==========  =========

The recovery and removal figures before the change are those of rst_n into
every asynchronous pin, taken by OpenSTA from the routed netlist of the
committed RTL. The supply current still exceeds the 15 uA share of the
plan.

The self-checking testbench (make sequencer-sim) passes with 0 failures and
0 unknown outputs, and accepts either outcome where a loss ends 16 to 32
clocks before a ramp start, so the exact bounds above are not checked
(doc/design_review.rst 7, finding 29). It adds scenarios for a 2 ns loss at every clock of the
frame, a loss ending 1 to 19 clocks before a start from stop, a loss at the
last frame start before a stop, losses at each flush clock, a loss during
reset, a loss early in a long reset, reset released 20 ps before and after
a clock edge, and random losses of 2 to 402 ns during random enable. The
proof bench at tt with the 1.00 uA ladder gives 10 correct frames with the
new release time.

5. Project rows
===============

The configuration adds rows of its own for cases that no specification row
shows. Each holds at every corner unless the table names one.

.. table:: Rows added by the project

   ================  ===========================================  ==========
   row               figure                                       limit
   ================  ===========================================  ==========
   gate_slew         slew.correct_frames                          at least 3
   step_order        mirror_step.order_margin_pct                 above 0%
   detector_window   detector.crossing_1u_ns                      180 ns
   arbiter_decision  comparator_skew.decision_abs_ps              50 ps
   tie_address       tree_tie.wrong_frames                        0
   history_error     history.error_pct                            1%
   supply_budget     proof.supply_ua, 4.00 uA, tt only            60 uA
   supply_top        pair.supply_ua, tt only                      65 uA
   offset_spread     offset_spread.offset_pct, sigma, tt          1.5%
   bias_guard_*      bias_guard.present_margin, lost_margin       3
   bias_startup      bias_startup.started                         2
   bad_inputs        bad_inputs.wrong_reports                     0
   assist_margin     assist_margin.trip_ratio, 30 samples,        1.1
                     ss_cold, 5.5 uA
   assist_settle     assist_step.pulses_rise                      1
   assist_idle       assist_step.pulses_steady                    0
   sequencer_supply  sequencer_flow.sequencer_ua, tt only         15 uA
   sequencer_*       sequencer_flow.recovery_slack_ns,            0 ns
                     removal_slack_ns (sequencer_recovery,
                     sequencer_removal)
   macro_supply_ua   goal: supply_budget plus sequencer_supply    80 uA
   ================  ===========================================  ==========

6. Converter array layout
=========================

The array is drawn by layout/itc_array.py as the plan describes, with two
departures. Both capacitors of a channel sit over the output end of its
matched row on one VSS met3 plate, which puts the output cascode, the
detector and the reset switch next to the ramp capacitor and holds the
ramp wiring to 20.7 fF (20.5 fF without the equalising switch). The buses run the length of the array on met3 only,
fed from each channel's met2 tracks, because met2 cannot run along the bus
column where the IIN and bias tracks cross it. The estimated wire loads of
the schematic benches are lower than the extracted wiring (8 against
20.7 fF on the ramp, 20 against 39.5 fF on the input node, 10 against
50.7 fF on the gate).

signoff/mintree.toml lists the drawn itc_array with its layout in place of
the mirror, integrator and detector, so every bench that includes
circuit/itc_array.spice (proof, pair, slew, bad_inputs, history,
bias_startup, the model's delay and gain runs) simulates its
capacitance-only extraction. The rail estimates of circuit/mintree.spice
are gone. The benches that hold a single mirror or build the array from
channel instances (mirror_loop, mirror_step, detector, offset,
offset_spread, assist_margin, assist_step) stay on the schematic with
their estimated wire loads, because the offset must keep its fixed-seed
samples and a single mirror has no drawn cell of its own. One extracted
proof run took 1.16 times the CPU time of the schematic run at tt.

7. History bench
================

One channel (7) steps to its final current from 1.0, 2.0, 3.5 and 5.5 uA in
frames 1, 3, 5 and 7, holds it in frame 8, steps by 2% in frame 9 and holds
that in frame 10. Each crossing counts from its own ramp start. The shift
against frame 8 is referred to the input through the difference between
frames 8 and 10, so the 2% reference carries no history of its own. The
other six inputs and channel 0 sit at the background current. The final
current and the background are deck parameters, so the row runs six points
at each corner.

8. Mirror redesign not built
============================

The plan asks for a mirror that forgets the previous frame to 1%. The
attempts recorded in doc/design_failures.rst, section 5, found two causes:
the equalisation at clock 0 and a gate kick at every ramp reset whose size
follows the previous ramp. The most promising form drops the equalisation
and splits the output fingers' gates from the input fingers' gates with a
switch that opens at the channel's own crossing and closes after the reset.
It reached 4.8% on a scratch copy and is not built into the product,
because the follower loop's own landing still misses the row by a factor of
five and the change reaches the channel's ports, the layout and every
bench that holds a mirror. The product keeps the Release 1 mirror, and
history_error, supply_budget and supply_top stand pending with their
figures.
