======================================
mintree changes to the architecture
======================================

The design departs from the block plan in the places below. Each change
gives what the plan said, what was built and why. The figures quoted come
from schematic runs at the typical corner unless a corner is named.

1. Dynamic mirror
=================

The follower mirror of Releases 1 to 3, with its slew assist and its
compensation, is replaced by the dynamic mirror of the plan: two cascoded
PMOS copiers in each channel, one sampling while the other delivers. The
follower's design changes and its thirteen history attempts are kept in
doc/design_failures.rst, sections 3 and 5. The copier follows the plan in
its devices, and the points below are where the built circuit adds to it
or differs. The figures come from the copier, ramp_slope, mirror_loop and
mirror_step benches on the schematic.

1.1 Copier sizes
----------------
The copier device is the plan's pfet_01v8 of 40/2 um in weak inversion.
It puts the pin at 0.46 V at 5.5 uA at ss_cold and at 0.43 V at the worst
crossing (sf, 1.62 V, 0 C), against the 0.4 V of input_headroom. The input
switch is 2/0.5 um instead of the sketch's 1/0.5 um, which halves its drop
at 5.5 uA. The diode switch is 0.84/0.15 um with a 0.42/0.15 um dummy on
the hold node, so the dummy is half its size as the plan asks while both
stay at the kit's minimum width. The output switch is the plan's first
lever, a low-VT NMOS of 1/0.5 um. With these sizes the gain error lies
between -0.01% and +0.63% over the sign-off corners and the crossings, and it
moves by at most 0.005 points across a 2% step (copier_gain, limit 0.05).
The sampling loop keeps 64 to 75 deg of phase margin (mirror_loop, double
injection), and the pin stays at 0.434 V or more at 5.5 uA (sf, 1.62 V,
0 C). These figures come from the copier benches at the crossings
(doc/crossings.rst 3.1) and the CI run.

1.2 Switch lines and their order
--------------------------------
The plan names the copiers' switch phases without their number. Each
copier has four switches, so the tree drives eight lines along the array
(SIA, SIB, SDA, SDB, SDAN, SDBN, SOA and SOB) from PHASE and SAMPLE. Four
taps of PHASE order every swap: the delivering copier leaves the ramp, the
other copier's input switch closes, the sampling copier's input switch
opens, and then its output switch closes. A diode switch opens at the
first tap, and it may close only once SAMPLE has been high for 28 long
inverters, about 1 to 3 ns after clock 0, so it never closes while its
copier is still on the ramp, even with SAMPLE a nanosecond ahead of PHASE
(doc/design_failures.rst 9.1, doc/design_review.rst 9, finding 34).
SAMPLE's fall at clock 15 opens the sampling copier's diode switch after
two gates.

The copier's hold node has two ports, G on the copier device and H on the
diode switch and its dummy, which the mirror ties together. The sampling
loop can then be opened between them for mirror_loop.

1.3 VBN stays inside the bias generator
---------------------------------------
The plan removes VBN with the follower's sinks if nothing else uses it.
The cascode diode that sets VBPC and the VBPC catch still need an NMOS
bias, so VBN remains an internal node of lta_bias, off every port. The
VBN boost and the VBN decoupling, which served the sinks of eight
followers, are removed. The catch stays, because VBPC still rises to VDD
while the reference is lost and must come down within a frame of its
return.

1.4 Detector unchanged, ramp slope missed
-----------------------------------------
The plan keeps the two-inverter detector. Its first inverter's NMOS comes
into inversion at the trip, so its gate capacitance and Miller
capacitance bend the ramp there by 2.8 to 16.4% at 5.5 uA, against the 1%
of ramp_slope, while the copier's own current stays straight
(doc/design_failures.rst 9.3). The row needs a detector with a constant
input capacitance, which is left to a later release, and ramp_slope
stands pending.

2. Bias generator
=================

2.1 Bias-lost guard
-------------------
The plan expects the mirrors to turn off when IBIAS is absent. The guard
senses the reference current itself, because the bias lines alone do not
fall far enough to stop the copies. A copy of the reference (XGC, the size of the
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

After the reference returns, a catch switch pulls VBPC down while its
diode is starved, and it is held off while the guard is tripped. The VBN
boost of the follower mirror is removed with the followers' sinks.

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
The plan runs one more frame after enable falls, to convert the last
sample. The sequencer does this with two states beyond RUNNING. FLUSHING
is a whole frame without a frame strobe, in which PHASE toggles, the ramps
run on the last sample and SAMPLE falls at clock 15 as usual. CLOSING runs
clocks 0 to 2 of the next frame, gives ready or timeout at its clock 2,
and then disarms and holds clear high. If enable is high at that clock 2,
a new frame starts at the next clock with two silent frames, because the
copier that sampled during the flush saw no frame strobe. Enable is
sampled at frame boundaries and taken as synchronous to the clock.

While frames are stopped, SAMPLE stays high and PHASE keeps its value, so
the copier on the input stays diode-connected and the pin keeps its
working voltage. The first toggle after a start hands that copier to the
ramps. In reset both outputs are low.

4.2 Report window
-----------------
The plan asks VALID to rise before clock 16 and discards a conversion
that has not finished by clock 15. The VALID synchroniser now takes VALID
at the edge into clock 15, where SAMPLE falls, so a conversion that ends
after the sample freezes is reported as a timeout. The latest 1 uA
conversion of the ranges, at ss, 1.98 V, 0 C with passives high, latches
17.0 ns before that edge (proof_pin, extracted array, 1.00 uA at the pin).

4.3 Hold after the bias returns
-------------------------------
The bias generator drives BIAS_OK from its guard, and the sequencer keeps
the ramps in reset in any frame whose sample, or the eight clocks before
it, saw the bias lost. Such a frame reports a timeout. A low level on
BIAS_OK sets a catch flop (bias_catch) at once, so a loss of any length is
kept. The catch is shifted into a three-bit history (bias_lost) at the
edges into clocks 0 and 8, and any set bit at clock 3 holds the ramps. In
consecutive frames the hold covers BIAS_OK low from 27 to 3 clocks before
the ramp start, which is the whole sampling frame and the eight clocks
before it. A start moves the phase of the shifts, so frame 1, the first
whose conversion is reported, covers from 9 to 16 clocks before its
sampling frame. A loss that begins in clocks 0 to 2 falls in the next
frame's sample, and that frame is held instead.

The frame counter, the catch and the history have no reset, so a loss
during reset or while stopped holds the frames after it. Their power-up
value is arbitrary until four shifts have passed, which is why rst_n must
be held for 32 clocks after power-up (doc/design_review.rst 7, finding 28).

rst_n clears two synchroniser flops at once and is released through them
in two clocks, so every register leaves reset at the same edge. Frame 0
starts at the third clock edge after rst_n rises. The frame benches
release rst_n at 70 ns, so frame 0 starts at 7 clocks (109.4 ns).

4.4 Clock gating
----------------
The sequencer clocks its registers through sky130_fd_sc_hd__dlclkp_1
clock gates. The RTL instantiates the cell when SYNTHESIS is defined, and
Icarus and Verilator run a latch-and-AND model of it. The registers fall
into groups by the clocks at which they can change in a running frame.

.. table:: Clock groups of the sequencer

   =========  ===================================================  ======================
   group      registers                                            clocked at
   =========  ===================================================  ======================
   counter    count                                                every clock
   start      mode, loaded, armed, ramp_reset, phase, frame        0, 1 and 3
              strobe, reset synchroniser
   read       sample, VALID synchroniser, clear, ready, timeout,   15, 0, 2 and 3
              address
   bias       bias_catch, bias_lost                                0 and 8
   =========  ===================================================  ======================

The counter is clocked through a gate held open, so its clock arrives with
the gated registers' clocks and its paths to them need no hold cells. The
start group is clocked at every edge while frames are stopped, and the
read group at every edge while stopped and at clocks 0, 2 and 3 of the
closing frame. Each register is clocked at every edge at which the ungated
design could change it, so every frame event keeps its clock-exact
timing. The sequencer's own supply current still misses the 15 uA of the
plan (doc/design_failures.rst 7).

The self-checking testbench (make sequencer-sim) checks every report
against the inputs of frame n-2 and PHASE and SAMPLE at every clock. Its
bias rule is exact, from a model of the free-running counter, so a ramp
start is either held or converts, with no band of accepted outcomes. It
runs losses of 2 ns at every clock of the frame and at every clock of the
flush, losses during reset and while stopped, a one-frame enable, enable
rising at every clock of the flush and the closing frame, reset during a
conversion, reset released 20 ps before and after a clock edge, and random
losses during random enable.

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
   copier_gain       copier.gain_step_pts                         0.05 points
   input_headroom    copier.pin_v, 5.5 uA                         at least 0.4 V
   ramp_slope        ramp_slope.slope_error_pct, 5.5 uA           1%
   sequencer_supply  sequencer_flow.sequencer_ua, tt only         15 uA
   sequencer_*       sequencer_flow.recovery_slack_ns,            0 ns
                     removal_slack_ns (sequencer_recovery,
                     sequencer_removal)
   macro_supply_ua   goal: supply_budget plus sequencer_supply    80 uA
   ================  ===========================================  ==========

The rows of the slew assist (assist_margin, assist_settle, assist_idle)
left with the follower mirror. Each case they held now falls to another
row. A channel whose mirror lags a rising input is history_error's case
(the history bench steps each copier from 1.0 to 5.0 uA) and step_order's
(mirror_step steps one channel from 1 to 5 uA beside a 4.5 uA channel).
A mirror that disturbs its own steady frames shows in history_error's held
reference frames and in copier_gain, and a copy that depends on mismatch
in offset_sigma and offset_spread.

6. Converter array layout
=========================

The array is drawn by layout/itc_array.py as the plan describes. Each
channel's two copier devices share one diffusion in the order D A A B B B
B A A D (10/2 um fingers, gate-tied dummies at both ends), A's gates are
contacted on a bar above the row and B's below it, and each copier's
switches sit on its own side as a mirror image of the other's. The hold
nodes are drawn in li only and shielded by VDD lines, a slotted VDD lid
and a VSS tap from the drains, the ramp and the phase lines, so the two
hold nodes of a channel differ by 0.13 fF of wiring and each meets the
ramp through less than 0.01 fF. The ramp spine, the reset switch and the
detector sit beside and under the channel's own MIM, which holds the ramp
wiring to 15.7 fF in every channel. The twelve buses run the length of the
array on met3.

signoff/mintree.toml lists the drawn itc_array with its layout, so every
bench that includes circuit/itc_array.spice (proof, pair, slew,
bad_inputs, history, bias_startup, the model's sample, gain and delay
runs) simulates its capacitance-only extraction. The benches that hold one
channel or build the array from channel instances (copier, ramp_slope,
mirror_loop, mirror_step, detector, offset, offset_spread) stay on the
schematic with their estimated wire loads, because the offset must keep
its fixed-seed samples and a single channel has no drawn cell of its own.

7. History bench
================

Each copier samples every second frame, so the history bench holds each
previous value for two frames before the final one (P, P, F), and every
measured frame and its references fall on one copier. Channels 7, 6 and 5
run the same 21 frames at once, each to its own final current (1.03, 2.0
and 5.0 uA): the final current through frames 0 to 3, 2% above it in
frames 4 and 5, then each previous value of 1.0, 2.0, 2.3, 3.5 and 5.5 uA
for two frames followed by the final current. Frames 2 and 3 are the held
references of copiers A and B and frames 4 and 5 their steps. The other
five inputs hold the background current, a deck parameter, so the row runs
two points at each corner instead of six, and each point reports the
worst of its three channels.
