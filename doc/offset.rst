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
bias generator and the time-comparator tree as schematics. The tree drives
RST from 50 Ohm frame controls, as in the macro. The deck stays on
the schematic after the array is drawn, because an extracted array renumbers
its devices and so redraws every fixed-seed sample. The channels are placed
in the order of itc_array, so each seed draws the same sample as the array
did.

The estimated wire loads of the schematic are added by node name in the
deck. They are listed in the table below.

=====================  ===================  ========
load                   node                 value
=====================  ===================  ========
mirror gate            xch0.xmirror.gate    10 fF
input node             iin0                 20 fF
ramp                   xch0.ramp            8 fF
=====================  ===================  ========

The loads are repeated on each of the eight channels. Every
input is a current source with 100 MOhm and 100 fF and 1 ns edges.

Frame 0 settles. In frame A channels 0 and 7 are at the same current, and
in frame B channel 0 is raised by 2% at the start of the frame. The
difference of the two crossing times in frame A is referred to the input
through the shift that the 2% step gives channel 0 in frame B of the same
sample. A positive offset means that channel 0 converts as the larger
current.

The parameter others sets the current of channels 1 to 6 and defaults to
the current of channels 0 and 7. Until the equalisation of the input nodes
was removed (doc/architecture_changes.rst 1.4), each channel recovered from
the mean of the inputs at every frame start, which only others at 5 uA
shows.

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

The runs below were made with `signoff sim` at tt on the schematic, with the
mirror of Release 1 and its equalisation. No figure comes from an extracted
layout.

=================================  =================  =======  ======  =======
run                                point              samples  sigma   mean
=================================  =================  =======  ======  =======
offset, array instance             1 uA               30       1.266%  +0.089%
offset, eight channel instances    1 uA               30       1.293%  +0.080%
offset_spread                      1 uA, others 5 uA  30       3.20%   -0.52%
=================================  =================  =======  ======  =======

The CI run of this release, with the final bias generator, gave 0.95% at
1 uA and 0.58% at 5 uA for offset_sigma and 3.32% for offset_spread (30
samples each, tt, schematic). The new devices of the bias generator come
before the channels in the deck and so shift the order of the mismatch
draws, which is why these samples differ from those above.

The first two rows compare the deck built on the itc_array instance without
wire loads with the present deck, at the same seeds (1 to 30) and on the
same circuit files. The samples agree to within 0.10% each, with a
correlation of 0.9996, so the seeds draw the same devices and the wire loads
move the sigma by 2%, well inside the scatter of a 30-sample sigma (about
13%). The 5 uA point was not compared.

The CI run of the mirror without equalisation gave 1.10% at 1 uA and
0.60% at 5 uA for offset_sigma and 1.13% for offset_spread, which now
meets its row (30 samples each, tt, schematic).

offset_spread missed its limit by a factor of 2.1 with the mirror of
Release 1. It was run with the bias generator then in the working tree,
whose bias-lost guard was being revised. The row stands in signoff/pending
until the redesigned mirror meets it.

One offset sample takes about 21 s of CPU time on one thread (750 ns of
simulation).

4. Long run
===========

`make offset300` runs the offset testbench with 300 samples at 1 uA and 5 uA
at tt and writes the count, mean and sigma of each point to
build/offset300/summary.txt. `make offset300-plot` draws the histogram
below from the same runs. The run of this release (OFFSET_JOBS=4, 286
CPU-minutes, schematic, with the bias generator's BIAS_OK driver, the
2 um long assist sense devices and the equalisation still in place) gave
the figures in the table below. It was not rerun after the equalisation
was removed.

=======  =======  ======  =======  ================
point    samples  sigma   mean     range
=======  =======  ======  =======  ================
1 uA     300      1.20%   +0.04%   -3.20 to +3.13%
5 uA     300      0.66%   +0.04%   -2.07 to +2.11%
=======  =======  ======  =======  ================

Both points meet the specification's 1.5%, and 1 uA misses the 0.8%
stretch row. The 1 uA figure matches the 1.2% that the plan aims at. The
30-sample figures of CI lie within the scatter of a 30-sample sigma about
these.

.. image:: plots/offset_300.png
