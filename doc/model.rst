===========================================
Model of conversion, errors and noise
===========================================

The model (mintree/model.py) gives the crossing time of every channel from
parameters that block runs measure at the same corner, and the address that
the tree reports for those times. The model bench (mintree/model_bench.py,
bench ``model`` in signoff/mintree.toml) makes the block runs in CI at every
corner and compares the model's conversion delay with the extracted array.

1. Equations
============

Channel k crosses at

.. math::

   t_k = t_\mathrm{start} + \frac{C_k V_\mathrm{trip}}{G_k I_k (1 + e_{\mathrm{hist},k})}
         + t_\mathrm{det} + t_{\mathrm{jit},k}

after the ramp start (RST falling through VDD/2). The effective capacitance
and gain come from the measured curves C(V) of the ramp node and I(V) of the
copy current:

.. math::

   C_k = \frac{1}{V_\mathrm{trip}} \int_0^{V_\mathrm{trip}} C_k(V)\,dV, \qquad
   G_k = \frac{C_k V_\mathrm{trip}}{I_k \int_0^{V_\mathrm{trip}} C_k(V) / I_{\mathrm{out},k}(V)\,dV}

The history term e is input-referred and is read from a table of the
history bench's errors, one entry for each final current (1.03, 2.0 and
5.0 uA) and previous current (1.0, 2.0, 3.5 and 5.5 uA). It is
interpolated bilinearly in log current and held at the edges of that grid.
A negative entry reads as a smaller input and crosses late. The tree passes the later flag
of each pair upward. An arbiter reads B as the later input when
t_B − t_A exceeds its decision offset, and either input is taken at random
when the two lie within half its decision window of that point.

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the jitter comes from .noise at fixed
bias points. The noise current of the copy into the held ramp (0.3 V) is
integrated over the ramp time T with the window sin²(πfT)/(πf)², and the
first inverter's output noise at the trip is integrated from 1 kHz to
10 GHz and referred to its input by its low-frequency gain. The two voltages
add in quadrature and are divided by the ramp's slope.

2. Parameters and their runs
============================

Every parameter below comes from a block run of the model bench at the
corner, except the three recorded figures at the end of the table.

.. table:: Parameters and the runs that give them

   ======================  ==========================  ===================================================================================================================================
   parameter               run (deck)                  circuit
   ======================  ==========================  ===================================================================================================================================
   C_k(V), I_out,k(V)      bench/model_gain.spice      extracted array, ramps held 0 to 0.9 V, op and 1 MHz AC each 25 mV
   copy noise              bench/model_gain.spice      extracted array, .noise of channel 0
   V_trip, detector noise  bench/model_trip.spice      schematic detector, DC sweep and .noise
   t_start, t_det          bench/model_detector.spice  schematic channel with the extracted wiring of channel 0, one ramp
   measured delay          bench/model_delay.spice     extracted array, bias and tree, all inputs at IIN, second frame
   gain sigma              recorded                    offset bench, 1.10% / 0.60% at 1 / 5 uA (CI run of 0cadf60, follower mirror, 30 samples, tt, schematic), over √2
   history table           recorded                    history bench, 12 steps a corner, the larger magnitude of the two backgrounds (CI run of 0cadf60, follower mirror, extracted array)
   arbiter offset, window  comparator_skew bench       tree schematic, decision points swept up and down
   ======================  ==========================  ===================================================================================================================================

The wiring of channel 0 (ramp, detector, mirror and pin nets) is read from
the extracted netlist and added to the schematic channel, coupling
capacitors included. The extracted ramp wiring is 15.6 fF at every corner
(CI run of de5f9ca).
The history table holds only the twelve steps of the history bench, so a
step between its grid points is an interpolation, and its edges are held
for inputs outside 1.03 to 5.0 uA. The gain sigma is the typical figure at
every corner. Both recorded tables are still those of the follower mirror
and have not been measured again on the dynamic mirror, whose offset is
0.47% / 0.43% and whose history error is at most 0.29% in the CI run of
de5f9ca; sections 3 and 4 use them.

The model bench printed the values in the table below in the CI run of
commit de5f9ca (extracted array, schematic detector, tree and bias).

.. table:: Model bench results per corner

   ================================  ===========  ===========  ===========  ===========  ===========  ===========
   figure                            tt, 1 uA     tt, 5 uA     ss_cold, 1u  ss_cold, 5u  ff_hot, 1u   ff_hot, 5u
   ================================  ===========  ===========  ===========  ===========  ===========  ===========
   gain error (%)                    1.67         0.87         1.30         0.76         2.13         0.99
   effective ramp capacitance (fF)   213.1        213.4        232.2        232.6        195.9        196.1
   static trip (V)                   0.594        0.594        0.557        0.557        0.613        0.613
   ramp start lag (ns)               0.25         -0.25        0.04         -0.39        0.38         -0.17
   detector delay (ns)               38.77        11.96        52.68        15.90        32.57        9.88
   jitter estimate (ps)              94           21           94           21           94           20
   model delay (ns)                  142.65       32.63        157.42       36.59        131.44       29.65
   extracted array delay (ns)        142.26       32.37        156.85       36.22        131.02       29.44
   delay_error_pct (limit 3%)        0.28         0.80         0.37         1.03         0.32         0.74
   ================================  ===========  ===========  ===========  ===========  ===========  ===========

The start lag is negative at 5 uA because the copy lifts the ramp above
0 V across the reset switch's resistance before the reset opens. The
detector delay is large on a slow ramp, because the long first inverter
has little gain to spare, and it is measured at the same input as the
delay it enters. One run of the model bench took 65 to 76 s of
CPU time (tt, on a shared machine).

3. Wrong winners
================

``make wrong-winner`` reruns the model bench and the comparator_skew bench
at tt, ss_cold and ff_hot, then runs the model over 10^5 random frames a
gap and corner (fixed seeds, inputs and previous inputs uniform in 1 to
5 uA, the two smallest set n apart). It writes doc/plots/wrong_winner.png
and the table of the probability at n = 1%, 2% and 3%. One run of the
target after the equalisation was removed (19 minutes, model bench and
comparator_skew at each corner, then the model, with the history table of
the CI run) gave the probabilities in the table below.

.. table:: Wrong-winner probability of the model

   =======  ======  ======  ======
   corner   n = 1%  n = 2%  n = 3%
   =======  ======  ======  ======
   tt       43.8%   35.0%   28.7%
   ss_cold  48.2%   41.7%   37.2%
   ff_hot   27.5%   16.4%   12.3%
   =======  ======  ======  ======

.. image:: plots/wrong_winner.png

The history term dominates these figures. The smallest of eight inputs lies
mostly between 1 and 2 uA, where the history bench gives errors of a few
percent that depend on the previous input (for a final of 2.0 uA, +5.6%
after 1.0 uA and -9.1% after 5.5 uA at ss_cold), so two close inputs with
different pasts swap on a large share of frames. ss_cold is the worst
corner and ff_hot the best, following those entries. With the history term
at zero the model would be set by the offset (1.1% sigma at 1 uA) and the
jitter estimate, and that case was not run. The run before the
equalisation was removed gave 44.4%, 32.9% and 51.8% at n = 1% for tt,
ss_cold and ff_hot, from a history term fitted to one step.

4. Transistor record
====================

``make model-record`` runs bench/model_record.spice (the whole macro with
the extracted array and the sequencer, configuration bench/model_record.toml)
at typical on 16 random frames whose two smallest inputs lie 1 to 3% apart
(fixed seed, mintree/frames.py; stimulus generated by ``python3 -m
mintree.stimulus model_record``). The model predicts every frame from its
own and the previous frame's inputs with the tt parameters, without
mismatch or jitter, because the transistor run has neither.

The record run after the equalisation was removed (signoff sim, tt,
extracted array) reported the right address on 10 of the 16 frames. The
model with the tt parameters of the make wrong-winner run and the history
table of the CI run predicted the same 6 wrong frames, and its address
agreed with the transistors on all 16 frames.

.. table:: Record frames where the transistors were wrong

   ===== ====== ========= ============
   frame winner model     transistors
   ===== ====== ========= ============
   3     7      1         1
   5     0      6         6
   8     5      1         1
   13    3      1         1
   15    3      0         0
   16    3      5         5
   ===== ====== ========= ============

The wrong frames come from the mirror's history, which moves two inputs 1
to 3% apart by more than their gap. The run before the equalisation was
removed was also right on 10 of 16, and its model, with a history term
fitted to one step, agreed on 14.

5. Planted fault
================

The model's planted fault is arbiter_delay_load
(tests/faults/arbiter_delay_load.patch). It draws the dummy gate that
delays each arbiter's clock by the setup time five times too wide, which
moves the arbiter's decision offset, a parameter of the model, from 7.5 ps
to 57.5 ps at tt (comparator_skew on a patched copy, schematic tree). The
row arbiter_decision (at most 50 ps) catches it. Twice the width gave
22.5 ps and three times 37.5 ps at tt, which that row would not catch.

A first fault, detector_low_vt_pullup, draws the pull-up of the detector's
first inverter as a low-VT PMOS. On the 0.42/4 um pull-up detector_window
still holds under it, at 161.3 ns at ss_cold and 174.7 ns at ss_cold moved
to 1.98 V against 180 ns (detector bench on a patched copy, schematic,
development runs). Under
it the model bench stops at every corner, because the drawn array no longer
matches its schematic and the extraction loses the net names that the
bench probes. That is no catch, so the patch is kept in tests/faults/ as a
listed miss in signoff/pending and is not a [[fault]] entry.
