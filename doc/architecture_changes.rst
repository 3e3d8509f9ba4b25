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

1.2 Follower current and compensation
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

1.3 Equalising switch
---------------------
The plan names an NMOS switch. The input node sits between about 0.6 and
1.6 V over corners and currents, where a standard NMOS at 1.62 V and 0 C is
nearly off. The switch is a low-VT transmission gate with its own inverter,
at most 6.5 kOhm over that range at ss_cold.

2. Bias generator
=================

2.1 Bias-lost guard
-------------------
The plan expects the mirrors to turn off when IBIAS is absent. Without the
reference, VBN sags only to between 0.1 and 0.45 V, and the followers still
hold the gates, so the mirrors would keep converting. A detector on VBN
(a strong NMOS against a weak long PMOS) drives an inverter that pulls VBPC
to VDD when VBN is low, which turns every cascode off, so each frame times
out as the plan's table of defined behaviour requires.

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
frame with the ramps held in reset, with no frame strobe and no equalise.
At that clock 2 it gives ready or timeout for the last armed frame, then
disarms and holds clear high. If enable rises during the flush, the flush
completes and reports, and a new frame starts right after it with the armed
flag cleared.

Enable is sampled at frame boundaries and is taken as synchronous to the
clock, so a dip inside a frame has no effect.

5. Project rows
===============

The configuration adds rows of its own for cases that no specification row
shows. Each holds at every corner.

.. table:: Rows added by the project

   ================  ===========================================  ==========
   row               figure                                       limit
   ================  ===========================================  ==========
   gate_slew         slew.correct_frames                          at least 3
   step_order        mirror_step.order_margin_pct                 above 0%
   detector_window   detector.crossing_1u_ns                      180 ns
   arbiter_decision  comparator_skew.decision_abs_ps              50 ps
   tie_address       tree_tie.wrong_frames                        0
   ================  ===========================================  ==========
