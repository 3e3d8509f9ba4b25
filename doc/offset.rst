==============================
mintree channel offset
==============================

The channel-to-channel offset is the relative difference between the
input-referred currents of two channels, untrimmed. The offset testbench
(bench/offset.spice) measures it between channels 0 and 7, which lie at the
two ends of the array, with one mismatch sample for each run.

1. Testbench
============

The array is built in the deck from eight itc_channel instances, with the
bias generator and the time-comparator tree as schematics. The deck drives
RAMP_RESET, CLEAR, PHASE and SAMPLE through 50 Ohm at the sequencer's
times, and the tree makes RST and the copiers' switch lines from them. It
stays on the schematic after the array is drawn, because an extracted
array renumbers its devices and so redraws every fixed-seed sample.

The estimated wire loads of the schematic are added by node name in the
deck. They are listed in the table below.

=====================  ===================  ========
load                   node                 value
=====================  ===================  ========
input node             iin0                 20 fF
ramp                   xch0.ramp            8 fF
=====================  ===================  ========

The loads are repeated on each of the eight channels. Every input is a
current source with 100 MOhm and 100 fF and 1 ns edges.

Copier A samples frames 0 and 2 and copier B frame 1, and each frame is
converted in the next. Channels 0 and 7 hold the same current through
frames 0 and 1, so the conversions of frames 1 and 2 give the offset of
copier A and of copier B, and channel 0 steps by 2% at the start of frame
2, which refers the crossing difference to the input. The step is read
against channel 7's crossing in the same conversion, so that a drift
common to both channels does not enter it. A positive offset means that
channel 0 converts as the larger current. The figure offset_pct of each
sample is the copier of larger magnitude, and offset_a_pct and
offset_b_pct are printed beside it.

The deck starts in the sequencer's reset state (ramps in reset, PHASE and
SAMPLE low), in which every hold node has a DC path through its open diode
switch, so its operating point converges without ngspice's transient
fallback.

The parameter others sets the current of channels 1 to 6 and defaults to
the current of channels 0 and 7.

2. Rows
=======

The offset is judged by the sigma of 30 fixed-seed samples at the typical
corner, as the table below gives.

====================  ======================  ============  ==========
row                   channels 0 and 7        channels 1-6  sigma
====================  ======================  ============  ==========
offset_sigma          1 uA and 5 uA           same          1.5% max
offset_sigma_stretch  1 uA and 5 uA           same          0.8% max
offset_spread         1 uA                    5 uA          1.5% max
====================  ======================  ============  ==========

offset_spread is a project row of signoff/mintree.toml on its own bench
entry, which runs the same deck.

3. Results
==========

The CI run of commit de5f9ca gave the figures in the table below (30
samples each, tt, schematic).

=================================  =================  =======  ======
row                                point              samples  sigma
=================================  =================  =======  ======
offset_sigma                       1 uA               30       0.47%
offset_sigma                       5 uA               30       0.43%
offset_spread                      1 uA, others 5 uA  30       0.47%
=================================  =================  =======  ======

All three meet the specification's 1.5%, and offset_sigma meets the 0.8%
stretch row at both points. The copier's own threshold mismatch drops out,
so the offset is left to the ramp capacitor, the detector's trip and the
diode switch's charge. Copiers A and B of one channel differ by 0.3% rms
at 1 uA in a development run of 30 samples (B against A of the
channel 0 to 7 offset), more than the 0.1% that the plan expected, which
is why each sample reports the worse of the two. One sample (1000 ns of
simulation) took about 85 s in that CI run, by its run folder's times,
with eight ngspice processes at a time on 8 cores.

4. Long run
===========

`make offset300` runs the offset testbench with 300 samples at 1 uA and 5 uA
at tt and writes the count, mean and sigma of each point to
build/offset300/summary.txt. `make offset300-plot` draws the histogram
below from the same runs. The last run (OFFSET_JOBS=4, 286 CPU-minutes,
schematic) was made on the follower mirror of Release 3 and gave the
figures in the table below. It has not been rerun on the dynamic mirror.

=======  =======  ======  =======  ================
point    samples  sigma   mean     range
=======  =======  ======  =======  ================
1 uA     300      1.20%   +0.04%   -3.20 to +3.13%
5 uA     300      0.66%   +0.04%   -2.07 to +2.11%
=======  =======  ======  =======  ================

Both points of that run met the specification's 1.5%, and 1 uA missed
the 0.8% stretch row.

.. image:: plots/offset_300.png
