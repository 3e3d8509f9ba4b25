=====================================================
ravel_mintree eight-input loser-take-all macro
=====================================================

ravel_mintree reports, every 250 ns, the 3-bit address of the smallest of
eight input currents between 1 and 5 uA. It is built in SKY130 for a
1.8 V supply and is specified from 1.62 to 1.98 V and 0 to 70 C. Each
input is copied onto a 150 fF MIM ramp by a dynamic mirror of two
cascoded PMOS copiers in ping-pong: one samples the input through a whole
frame while the other delivers the current it sampled in the frame before,
and they swap at every frame start. The smallest current crosses the
detector's threshold last. Two
inverters turn each crossing into a flag, and a three-layer tree of time
comparators passes the later flag of each pair upward while a flip-flop
arbiter records which flag came last. No analog signal is copied between
layers. A SystemVerilog sequencer at 64 MHz frames the conversions and
hands the address to the host.

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted array. The CI run is one
`signoff run` of signoff/mintree.toml and signoff/itc_array.toml on a clean
clone of commit de5f9ca, whose circuits, benches and rows are those of this
release. In the macro's benches the converter array is its capacitance-only
extraction and the bias generator, the tree and the sequencer (in d_cosim)
are schematics or RTL.

1. Block diagram
================

::

            VBPC, BIAS_OK            eight switch lines from PHASE and SAMPLE
 IBIAS ──► lta_bias ──────┐            │
                          ▼            ▼
 IIN[k] ─────────────► itc_mirror (copiers A and B) ──► RAMP[k] ──► itc_detector ──► FLAG[k]   (k = 0..7)
                                               │
                                         itc_integrator ◄── RST
                                         (MIM, NMOS reset)

 FLAG[7:0] ──► lta_tree (4 + 2 + 1 time comparators, decision latch, encoder, drivers)
                 │     ▲  RAMP_RESET, CLEAR, PHASE, SAMPLE
                 ▼     │
 DONE, VALID, ADDR_Q[2:0], BIAS_OK ──► lta_sequencer (64 MHz) ──► address, ready, timeout, frame

The mirror, integrator and detector of each channel are drawn as one
channel cell, and eight of them with a dummy channel at each end form the
drawn array itc_array.

2. Pins
=======

The analog macro (mintree) has the pins in the table below.

==============  =========  ===================================================================
pin             direction  description
==============  =========  ===================================================================
IIN[7:0]        analog     input currents of 1.0 to 5.0 uA drawn out of the pin (5.5 uA converts)
IBIAS           analog     2 uA reference drawn out of the pin
RAMP_RESET      input      ramps in reset while high, from the sequencer
CLEAR           input      decision latch cleared while high, from the sequencer
PHASE           input      copier A samples while low and copier B while high, from the sequencer
SAMPLE          input      the sampling copier's diode switch closes while high, from the sequencer
DONE            output     the latest flag, through the tree's AND gates
VALID           output     the decision latch holds a result
ADDR_Q[2:0]     output     latched address of the latest flag
BIAS_OK         output     high while the reference current is present
VDD, VSS        supply     1.62 to 1.98 V
==============  =========  ===================================================================

The sequencer (lta_sequencer) has the ports in the table below.

==========  =========  =====  ===================================================================
port        direction  width  description
==========  =========  =====  ===================================================================
clk         input      1      64 MHz
rst_n       input      1      reset, active low, asserted at once and released after two clocks
enable      input      1      frames run while high, a frame in progress completes
bias_ok     input      1      from BIAS_OK, asynchronous
valid       input      1      from VALID, asynchronous
addr_q      input      3      from ADDR_Q
ramp_reset  output     1      to RAMP_RESET
clear       output     1      to CLEAR
phase       output     1      to PHASE, toggles at clock 0
sample      output     1      to SAMPLE, high from clock 0 to clock 15, high while stopped
address     output     3      address of the inputs held two frames before
ready       output     1      one-clock strobe, address holds a new result
timeout     output     1      one-clock strobe, that conversion reached no decision
frame       output     1      one-clock strobe at the frame start, when the inputs may change
==========  =========  =====  ===================================================================

The input pin is the sampling copier's gate, so it moves with the input
current. It sits at the voltages in the table below at the end of a
sampling frame (copier bench, schematic); the lowest crossing of the
ranges is 0.434 V at 5.5 uA (sf, 1.62 V, 0 C).

=======  ============  ============
corner   1 uA          5.5 uA
=======  ============  ============
tt       0.80 V        0.69 V
ss_cold  0.56 V        0.46 V
ff_hot   1.07 V        0.94 V
=======  ============  ============

3. Frame timing
===============

A frame is 16 clocks of 15.625 ns. The inputs held through frame n are
sampled in frame n, converted in frame n + 1 and reported at clock 2 of
frame n + 2, so the latency is two frames and 31.25 ns. The events of a
frame are given in the table below.

=====  ==================================================================================
clock  event
=====  ==================================================================================
0      frame strobe, inputs may change; PHASE toggles, the copier frozen at clock 15
       takes the ramp and the other copier takes the input; SAMPLE and ramp_reset rise
2      the synchronised VALID of the conversion is read: ready and address, or timeout;
       clear pulses
3      ramp_reset falls and the ramps start
3-15   conversion window of 187.5 ns; DONE rises with the latest flag
15     SAMPLE falls and the sampling copier freezes; VALID is taken by the synchroniser
=====  ==================================================================================

::

   clk        _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_
   clock        0   1   2   3   4        15   0
   frame      _|‾‾‾|_________________________|‾‾‾
   phase      _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___   (toggles every frame)
   sample     _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___|‾‾‾
   ramp_reset ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________|‾‾‾
   clear      _________|‾‾‾|____________________
   DONE       ____________________|‾‾‾‾‾‾‾‾‾‾|__
   ready      _________|‾‾‾|____________________   (inputs of frame n - 2)

Frame 0 starts at the third clock edge after rst_n rises. The first two
frames after reset or after enable rises report nothing. When enable
falls, one more frame converts the last sample and reports it at clock 2
of the frame after, then the ramps stay in reset and clear stays high. A
conversion whose sample, or the eight clocks before it, saw BIAS_OK low
keeps the ramps in reset and reports a timeout, however short the loss.

4. Electrical characteristics
=============================

The figures below come from the CI run of this release unless the table
names another run. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
passives high) and ff_hot (ff, 1.98 V, 70 C, passives low).

==============================================  ================  ============  ============  ============  ========
characteristic                                  bench             tt            ss_cold       ff_hot        limit
==============================================  ================  ============  ============  ============  ========
correct frames, 3% ladders, 1.00 / 4.00 uA      proof             10 / 10       10 / 10       10 / 10       10
correct frames, 2% pair at 5 uA                 pair              4             4             4             4 at tt
correct frames, 1 to 5 uA steps held 2 frames   slew              6             6             6             6
latch delay after the decisive flag             proof             1.57 ns       2.59 ns       1.11 ns       6 ns
last flag to SAMPLE's fall, 1.00 uA ladder      proof             44.5 ns       29.2 ns       55.8 ns       10 ns
model delay against the array, 1 / 5 uA         model             0.3 / 0.8%    0.4 / 1.0%    0.3 / 0.7%    3%
history error, worst point                      history           0.28%         0.27%         0.29%         1%
copier gain error, 1 / 5 uA                     copier            0.37 / 0.31%  0.26 / 0.18%  0.47 / 0.34%
copier gain change across a 2% step             copier            0.002 pt      0.002 pt      0.004 pt      0.05 pt
input pin at 5.5 uA                             copier            0.69 V        0.46 V        0.94 V        0.4 V
sampling loop phase margin, 1 / 5.5 uA          mirror_loop       75 / 70 deg   74 / 70 deg   75 / 70 deg   45 deg
ramp slope at the trip against 0.2 V, 5.5 uA    ramp_slope        9.4%          5.2%          12.7%         1%
1 uA ramp start to flag                         detector          139.4 ns      153.0 ns      128.8 ns      180 ns
arbiter decision point                          comparator_skew   7.5 ps        2.5 ps        7.5 ps        50 ps
==============================================  ================  ============  ============  ============  ========

The table is from the CI run of commit de5f9ca, whose circuits are those
of this release. A 1 uA input converts latest at ss, 1.98 V, 0 C with
passives high, ss_cold moved to the top of the supply range. There, in
the same run, the 3% ladder from 1.00 uA with 10 GOhm sources, so that
each pin carries the programmed current (proof_pin), gave 10 of 10
frames right with the last flag 18.6 ns before SAMPLE's fall and the
latch 17.0 ns before the edge into clock 15, and the detector bench's
1 uA crossing was 164.0 ns against 180 ns. With mismatch (four fixed-seed
samples, development runs of de5f9ca) proof_pin gave 10 of 10 frames in
each sample and the last flag 17.9 to 18.1 ns before SAMPLE's fall. A
5.5 uA input crosses 24.8 ns after the ramp starts at ff, 1.62 V, 70 C
(detector bench on a copy with a 5.5 uA source, schematic,
doc/design_failures.rst 9.8).

The proof, pair, slew, history and model benches run the extracted array
with the schematic bias generator and tree. The copier, mirror_loop,
ramp_slope and comparator_skew figures are schematic. The worst history
point is a fall to 1.03 uA from 3.5 uA, held two frames. The ramp slope
misses its row because the detector's first inverter bends the ramp at
the trip (doc/design_failures.rst 9.3), while the copier's own current
stays straight.

5. Supply current
=================

The supply current is the average current of VDD over the frames in which
the scored inputs are converted, less the eight input currents and the
reference, at typical and 4 MS/s. The sequencer runs in d_cosim during the
macro's benches and draws nothing there, so its share comes from its routed
netlist. The breakdown is given in the table below.

========================================  ===========  ===================================
consumer                                  current      run
========================================  ===========  ===================================
analog macro, 1.00 uA ladder              29.4 uA      proof, CI, extracted array
analog macro, 4.00 uA ladder              34.5 uA      proof, CI, extracted array
analog macro, pair frames near 5 uA       35.1 uA      pair, CI, extracted array
sequencer at 64 MHz                       32.5 uA      sequencer_flow, routed netlist
macro, 4.00 uA ladder and sequencer       67.0 uA      sum of the two runs above
========================================  ===========  ===================================

The analog part meets its budgets of 60 uA on the 4 uA ladder and 65 uA
near 5 uA, and the macro as a whole meets the specification's 80 uA. The
sequencer alone misses the plan's 15 uA share (doc/design_failures.rst 7).
Its figure leaves out the 27 fF clock pin net (about 3 uA), which the
host's clock driver charges.

6. Matching
===========

The channel-to-channel offset of the CI run (30 fixed-seed samples, tt,
schematic, each sample the worse of copiers A and B) is 0.47% at 1 uA and
0.43% at 5 uA, against the specification's 1.5% and the stretch row's
0.8%, and 0.47% at 1 uA with the other six inputs at 5 uA
(offset_spread). The 300-sample run of doc/offset.rst was made on the
follower mirror of Release 3 and has not been rerun on the copier.

7. Wrong-winner probability
===========================

The model's wrong-winner curve of doc/model.rst was computed for the
follower mirror of Release 3, whose history dominated it, and has not been
rerun on the dynamic mirror. The model bench itself runs on the copier and
agrees with the extracted array within 1.1% at 1 uA and 5 uA at every
corner (CI run). The copier's frozen kT/C noise, about 0.2% of a 1 uA copy
by a hand estimate, is not in the model yet.

8. Layout
=========

The converter array is drawn by layout/itc_array.py. It measures 61.8 by
268.8 um (16,605 um2), passes DRC in KLayout and Magic and matches its
schematic in LVS (signoff run of signoff/itc_array.toml). Each channel's
ramp carries 15.7 fF of extracted wiring, the same in every channel, and
the two hold nodes of a channel differ by 0.13 fF of wiring. The two
copier devices share one interdigitated row, D A A B B B B A A D, with
gate-tied dummies. The sequencer's routed block comes from the stock
OpenROAD flow on sky130hd (sequencer_flow).

.. image:: plots/itc_array_layout.png

9. Behaviour on bad inputs
==========================

Inputs outside the range give the behaviour in the table below (bad_inputs
bench, extracted array, tt, ss_cold and ff_hot, CI run: 0 wrong
reports, recovery 1 frames).

=======================================  ================================================================
condition                                behaviour
=======================================  ================================================================
an input open or at 0.5 uA               no DONE in the window, timeout, address keeps its last value
an input open for two frames and back    its next whole sample converts right, so a return just above
                                         the smallest input is not reported
two smallest inputs equal                one of the tied addresses
IBIAS removed                            cascodes off, timeout for every conversion that used it
IBIAS restored                           a timeout or the right address in every frame until normal
                                         reports resume
enable low                               the last sample is converted and reported, then ramps in reset
                                         and clear high
rst_n low                                ramps in reset, clear high, outputs low, no report from the
                                         first two frames after release
=======================================  ================================================================

10. Limits of use
=================

Inputs must change only at the frame strobe, and the address of the
inputs held through frame n comes at clock 2 of frame n + 2. The pin sits
at the sampling copier's gate, 0.43 to 1.07 V over the corners and
crossings and 1 to 5.5 uA, so the classifier's sink must stay saturated
down to 0.4 V. After power-up, frames can report a timeout until the bias
has been present for 32 clocks, and rst_n should be held that long
(doc/design_review.rst 7, finding 28). The common gain of every copy moves
by up to 0.4% with the other channels' previous-frame currents, the same
in every channel (doc/design_review.rst 9, finding 33).

11. Not verified
================

The following were not run or are not met.

- ramp_slope (at most 1%) is missed at every corner and stands in
  signoff/pending with its figures and three attempts.
- The sequencer's supply share (15 uA) is missed, although the macro's
  total meets 80 uA.
- The block benches at the fifteen crossings of the ranges, ss at 1.98 V
  and 0 C with passives high among them, run outside CI (`make
  crossings`); their runs are recorded in doc/crossings.rst. There every
  row but ramp_slope is met, and history runs at three crossings only.
- The model's kT/C term is not built, and its recorded offset and history
  tables are still those of the follower mirror, so its wrong-winner curve
  and transistor record are not rerun on the dynamic mirror. Nor is the
  300-sample offset.
- Finding 23 of doc/design_review.rst (the bias return in the first frame
  after a start) and finding 28 (power-up history) are open.
- Noise is an estimate from .noise at fixed bias points, because ngspice
  has no periodic noise analysis and its devices are silent in transient.
- The sequencer's timing and power come from OpenROAD's own RC extraction
  of the routed block. The routed sequencer was not simulated with the
  analog macro.
- The mismatch runs are on the schematic. No mismatch run used the
  extracted array.
