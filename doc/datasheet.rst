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
clone. In the macro's benches the converter array is its capacitance-only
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

The figures below come from the CI run unless the table names another run.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and
ff_hot (ff, 1.98 V, 70 C, passives low).

==============================================  ================  ==========  ==========  ==========  ========
characteristic                                  bench             tt          ss_cold     ff_hot      limit
==============================================  ================  ==========  ==========  ==========  ========
correct frames, 3% ladders, 1.00 / 4.00 uA      proof             10 / 10     10 / 10     10 / 10     10
correct frames, 2% pair at 5 uA                 pair              4           4           4           4 at tt
latch delay after the decisive flag             proof             1.58 ns     2.69 ns     1.12 ns     6 ns
1 uA conversion, ramp start to flag             model bench run   157.5 ns    170.1 ns    150.3 ns
5 uA conversion, ramp start to flag             model bench run   37.7 ns     41.2 ns     35.3 ns
model delay against the array, 1 / 5 uA         model             0.2 / 2.2%  0.5 / 1.8%  1.3 / 1.3%  3%
arbiter decision point                          comparator_skew   7.5 ps      2.5 ps      7.5 ps      50 ps
follower phase margin, 1 / 5.5 uA               mirror_loop       57 / 52°    54 / 51°    61 / 54°    45°
jitter estimate at 1 / 5 uA (.noise)            model             156 / 23 ps 153 / 22 ps 159 / 24 ps
history error, worst point                      history           30.5%       39.5%       24.5%       1%
history error, 1.03 uA final                    history           1.6%        6.0%        10.5%       1%
==============================================  ================  ==========  ==========  ==========  ========

The proof, pair and history benches run the extracted array with the
schematic bias generator and tree, and the conversion times come from the
model bench's own run of the extracted array (doc/model.rst). The
detector, arbiter and follower figures are schematic. The worst history error is that of a channel whose
input rose from 1.0 to 5.0 uA, which crosses early and so cannot take a
decision from a smaller input. The figures for a final of 1.03 uA, near
which decisions are made, are given in the last row.

5. Supply current
=================

The supply current is the average current of VDD over the scored proof
frames, less the eight input currents and the reference, at typical and
4 MS/s. The sequencer runs in d_cosim during the macro's benches and draws
nothing there, so its share comes from its routed netlist. The breakdown
is given in the table below.

========================================  ===========  ===================================
consumer                                  current      run
========================================  ===========  ===================================
analog macro, 1.00 uA ladder              60.4 uA      proof, CI, extracted array
analog macro, 4.00 uA ladder              74.4 uA      proof, CI, extracted array
analog macro, pair frames near 5 uA       77.1 uA      pair, CI, extracted array
sequencer at 64 MHz                       28.4 uA      sequencer_flow, routed netlist
macro, 4.00 uA ladder and sequencer       102.8 uA     sum of the two runs above
========================================  ===========  ===================================

The specification's 80 uA row (supply_current) judges the analog part and
is met. The plan's budgets of 60 uA for the analog part on the 4 uA ladder,
65 uA near 5 uA and 15 uA for the sequencer are all missed, so the macro as
a whole draws 103 uA. The sequencer's figure leaves out the 27 fF clock pin
net (about 3 uA), which the host's clock driver charges.

6. Matching
===========

The channel-to-channel offset of the 300-sample run (make offset300, tt,
schematic) is 1.20% at 1 uA and 0.66% at 5 uA, against the specification's
1.5% (doc/offset.rst). That run was made before the equalisation was
removed. The CI run of the present mirror gives 1.10% at 1 uA and 0.60%
at 5 uA (30 samples, tt, schematic), and 1.13% at 1 uA with the other six
inputs at 5 uA (offset_spread), against 2.87% with the equalisation.

.. image:: plots/offset_300.png

7. Wrong-winner probability
===========================

The model (doc/model.rst) predicts the probability that a frame reports
another address than that of the smallest input, against the relative gap
between the two smallest inputs, over random records of 10^5 frames a gap
and corner. Its parameters come from block runs at each corner, and its
conversion delay agrees with the extracted array within 2.3% at 1 uA and
5 uA at every corner (model bench, CI run). The run below was made after
the equalisation was removed (make wrong-winner).

=======  ======  ======  ======
corner   n = 1%  n = 2%  n = 3%
=======  ======  ======  ======
tt       43.8%   35.0%   28.7%
ss_cold  48.2%   41.7%   37.2%
ff_hot   27.5%   16.4%   12.3%
=======  ======  ======  ======

The history term, a table of the history bench's twelve steps on the
extracted array, dominates these figures. A short transistor record of 16
close frames at typical on the extracted array was right on 10, and the
model agreed with it on all 16 frames (make model-record).

.. image:: plots/wrong_winner.png

8. Layout
=========

The converter array is drawn by layout/itc_array.py. It measures 90.0 by
326.8 um (29,402 um2), passes DRC in KLayout and Magic and matches its
schematic in LVS (signoff run of signoff/itc_array.toml). Each channel's
ramp carries 20.5 fF of extracted wiring (model bench). The sequencer's routed block comes from the stock OpenROAD
flow on sky130hd (sequencer_flow).

.. image:: plots/itc_array_layout.png

9. Behaviour on bad inputs
==========================

Inputs outside the range give the behaviour in the table below (bad_inputs
bench, extracted array, tt, ss_cold and ff_hot).

=======================================  ================================================================
condition                                behaviour
=======================================  ================================================================
an input open or at 0.5 uA               no DONE in the window, timeout, address keeps its last value
two smallest inputs equal                one of the tied addresses
IBIAS removed                            mirrors off, timeout every frame
IBIAS restored                           timeout in the frame of its return and the next, then normal reports (recovery 2 frames)
enable low                               the frame completes and is reported, then ramps in reset and clear high
rst_n low                                ramps in reset, clear high, outputs low, no report from the first frame after release
=======================================  ================================================================

An input that was open in one frame and returns just above the smallest
input in the next can be reported in that frame, because its pin floats
up while open and only its own current brings it back (doc/design_review.rst
7, finding 27, a run on a copy with 1.25 uA against 1.2 uA at tt and
ss_cold). The bench itself does not hold that case.

At the crossings of the ranges (make crossings, doc/crossings.rst), in a
run made before the equalisation was removed and the bias catch was
added, the bench gave one or two wrong reports at ff, 1.62 V, 70 C and at sf, 70 C. A
0.5 uA input converts inside the window at ff, 1.62 V, 70 C, where the
ramp is fastest, and reports its own address. The frame in which the
reference is removed still converts at the hot crossings, because the
guard needs up to 191 ns to detect the loss, and it reports the right
address instead of a timeout.

10. Limits of use
=================

The macro remembers the previous frame. A channel whose input fell to
1.03 uA reads by up to 1.6% at typical, 6.0% at ss_cold and 10.5% at
ff_hot off its settled value, and one that rose from 1.0 to 5.0 uA reads
up to 40% high (history bench, extracted array), so a decision between
close inputs can go wrong after large input changes. The wrong-winner
figures of section 7 include this history as the model takes it from the
history bench. Inputs must change only at the frame strobe. After
power-up, frames can report a timeout until the bias has been present for
32 clocks, and rst_n should be held that long (doc/design_review.rst 7,
finding 28).
The supply current of the analog part on the 4 uA ladder and that of the
sequencer exceed the budgets of the plan, so the macro as a whole draws
more than the specification's 80 uA.

11. Not verified
================

The following were not run or are not met.

- The CI run takes 33.9 minutes on 8 cores, against an aim of 30.
- Findings 23 and 27 to 29 of doc/design_review.rst are open: the return
  of IBIAS at the worst phase for the first frame after a start was not
  run, an input returning from open next to the winner is reported, the
  bias history has no reset at power-up, and the sequencer testbench does
  not check the hold's exact bounds.
- The history error (limit 1%), the analog supply budgets (60 and 65 uA),
  the sequencer's supply share (15 uA) and the macro's total (80 uA) are
  not met, and each stands in signoff/pending with its figure.
- The crossings of the ranges (doc/crossings.rst) and the 300-sample
  offset were run before the equalisation was removed and were not rerun.
  The history bench and the pair bench were not run at the crossings. The
  mirror's phase margin at 5.5 uA was 44.97 deg at sf, 1.98 V, 0 C,
  against 45 deg.
- Noise is an estimate from .noise at fixed bias points, because ngspice
  has no periodic noise analysis and its devices are silent in transient.
- The sequencer's timing and power come from OpenROAD's own RC extraction
  of the routed block. The routed sequencer was not simulated with the
  analog macro.
- The mismatch runs are on the schematic. No mismatch run used the
  extracted array.
