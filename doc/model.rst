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

The history term is input-referred, with e = h ln(I / I_prev), so a channel
whose input fell reads low and crosses late. The tree passes the later flag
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

   ===================== ================================= ====================================
   parameter             run (deck)                        circuit
   ===================== ================================= ====================================
   C_k(V), I_out,k(V)    bench/model_gain.spice            extracted array, ramps held 0 to 0.9 V, op and 1 MHz AC each 25 mV
   copy noise            bench/model_gain.spice            extracted array, .noise of channel 0
   V_trip, detector noise bench/model_trip.spice           schematic detector, DC sweep and .noise
   t_start, t_det        bench/model_detector.spice        schematic channel with the extracted wiring of channel 0, one ramp
   measured delay        bench/model_delay.spice           extracted array, bias and tree, all inputs at IIN, second frame
   gain sigma            recorded                          offset bench, 0.95% / 0.58% at 1 / 5 uA (30 samples, tt, schematic), over √2
   history h             recorded                          history bench, worst point 1.03 uA after 5.5 uA (13.8 / 7.2 / 26.6% at tt / ss_cold / ff_hot)
   arbiter offset, window comparator_skew bench            tree schematic, decision points swept up and down
   ===================== ================================= ====================================

The wiring of channel 0 (ramp, detector, mirror and pin nets) is read from
the extracted netlist and added to the schematic channel, coupling
capacitors included. The extracted ramp wiring is 20.7 fF at every corner.
The history term is a fit to the history bench's worst figure alone, and
its logarithmic form is an assumption of the model. Its recorded figures
belong to the mirror with equalisation, before that was removed
(doc/architecture_changes.rst 1.4). The term was not refitted afterwards,
and the wrong-winner sweep and the transistor record below were not rerun,
so sections 3 and 4 describe that earlier mirror. The gain sigma is the
typical figure at every corner.

The model bench printed the following values (``signoff sim
signoff/mintree.toml model --corner X``, extracted array, schematic
detector, tree and bias).

.. table:: Model bench results per corner

   ============================== ============ ============ ============ ============ ============ ============
   figure                         tt, 1 uA     tt, 5 uA     ss_cold, 1u  ss_cold, 5u  ff_hot, 1u   ff_hot, 5u
   ============================== ============ ============ ============ ============ ============ ============
   gain error (%)                 1.46         0.27         1.14         0.24         1.86         0.37
   effective ramp capacitance (fF) 226.3       226.3        242.1        242.3        214.8        215.0
   static trip (V)                0.610        0.610        0.557        0.557        0.648        0.648
   ramp start lag (ns)            1.26         0            0.98         0            1.48         0
   detector delay (ns)            21.07        9.46         37.36        13.72        14.69        7.27
   jitter estimate (ps)           156          23           153          22           159          24
   model delay (ns)               158.48       37.01        171.53       40.62        152.77       35.02
   extracted array delay (ns)     157.01       37.65        169.23       41.08        150.35       35.41
   delay_error_pct (limit 3%)     0.94         1.70         1.36         1.12         1.61         1.09
   ============================== ============ ============ ============ ============ ============ ============

At 5 uA the ramp never dips below 0 V after its reset, so the start lag
reads zero. The detector delay is large on a slow ramp, because the long
first inverter has little gain to spare, and it is measured at the same
input as the delay it enters. One run of the model bench took 65 to 76 s of
CPU time (tt, on a shared machine).

3. Wrong winners
================

``make wrong-winner`` reruns the model bench and the comparator_skew bench
at tt, ss_cold and ff_hot, then runs the model over 10^5 random frames a
gap and corner (fixed seeds, inputs and previous inputs uniform in 1 to
5 uA, the two smallest set n apart). It writes doc/plots/wrong_winner.png
and the table of the probability at n = 1%, 2% and 3%. One run of the
target (21 minutes, model bench and comparator_skew at each corner, then
the model) gave the probabilities in the table below.

.. table:: Wrong-winner probability of the model

   =======  ======  ======  ======
   corner   n = 1%  n = 2%  n = 3%
   =======  ======  ======  ======
   tt       44.4%   35.0%   27.1%
   ss_cold  32.9%   18.2%   8.3%
   ff_hot   51.8%   46.3%   41.2%
   =======  ======  ======  ======

.. image:: plots/wrong_winner.png

The history term dominates these figures. It is fitted to the history
bench's worst point (13.8%, 7.2% and 26.6% at tt, ss_cold and ff_hot), so
the ranking of the corners follows it, and at gaps below about 0.5% the
systematic shift of the history makes a wrong winner more likely than a
coin toss. With the history term at zero the model would be set by the
offset (1.2% sigma at 1 uA) and the jitter estimate, and that case was not
run.

4. Transistor record
====================

``make model-record`` runs bench/model_record.spice (the whole macro with
the extracted array and the sequencer, configuration bench/model_record.toml)
at typical on 16 random frames whose two smallest inputs lie 1 to 3% apart
(fixed seed, mintree/frames.py; stimulus generated by ``python3 -m
mintree.stimulus model_record``). The model predicts every frame from its
own and the previous frame's inputs with the tt parameters, without
mismatch or jitter, because the transistor run has neither.

The record run (signoff sim, tt, extracted array) reported the right address
on 10 of the 16 frames. The model with the tt parameters of the model
bench, the arbiter offset set to zero because the comparator_skew run was
not made, predicted 5 wrong frames, and its address agreed with the
transistors on 14 of the 16 frames.

.. table:: Record frames where the transistors or the model were wrong

   ===== ====== ========= ============ ==================
   frame winner model     transistors  note
   ===== ====== ========= ============ ==================
   3     7      1         1            both wrong alike
   5     0      6         6            both wrong alike
   8     5      1         1            both wrong alike
   13    3      1         1            both wrong alike
   15    3      3         0            model right, transistors wrong
   16    3      3         5            model right, transistors wrong
   ===== ====== ========= ============ ==================

The wrong frames come from the mirror's history, which the history bench
shows at 13.8% at typical against gaps of 1 to 3%. The two frames that the
model misses suggest that the history term, fitted to one step, is too
simple for the channels that stay near their previous input while the
frame's mean moves.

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
first inverter as a low-VT PMOS. The trip moves from 0.61 to 0.75 V at tt
on the schematic, but detector_window still holds at 166.9 ns against
180 ns at ss_cold (detector bench on a patched copy, every corner). Under
it the model bench stops at every corner, because the drawn array no longer
matches its schematic and the extraction loses the net names that the
bench probes. That is no catch, so the patch is kept in tests/faults/ as a
listed miss in signoff/pending and is not a [[fault]] entry.
