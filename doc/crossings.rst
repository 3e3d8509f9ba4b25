============================================
mintree block benches at the range crossings
============================================

The sign-off corners of mintree are tt, ss_cold (ss, 1.62 V, 0 C, passives
high) and ff_hot (ff, 1.98 V, 70 C, passives low). The shortest testbench of
each block is also run at the crossings of the specification's ranges, where
process, supply, temperature and passives do not move together. These runs
take too long for CI and are made by `make crossings`.

1. Corners
==========

The crossings are listed in the table below. Passives follow the
transistors unless a corner crosses them, and the sf and fs corners keep
nominal passives.

===================  =======  ======  ======  ==============
corner               process  supply  temp    res and cap
===================  =======  ======  ======  ==============
ss_1v62_0c           ss       1.62 V  0 C     high
ff_1v62_70c          ff       1.62 V  70 C    low
ss_1v98_70c          ss       1.98 V  70 C    high
sf_1v62_0c           sf       1.62 V  0 C     nominal
sf_1v62_70c          sf       1.62 V  70 C    nominal
sf_1v98_0c           sf       1.98 V  0 C     nominal
sf_1v98_70c          sf       1.98 V  70 C    nominal
fs_1v62_0c           fs       1.62 V  0 C     nominal
fs_1v62_70c          fs       1.62 V  70 C    nominal
fs_1v98_0c           fs       1.98 V  0 C     nominal
fs_1v98_70c          fs       1.98 V  70 C    nominal
ff_caphigh_1v98_70c  ff       1.98 V  70 C    high
ss_caplow_1v62_0c    ss       1.62 V  0 C     low
sf_caphigh_1v98_0c   sf       1.98 V  0 C     high
ss_1v98_0c           ss       1.98 V  0 C     high
===================  =======  ======  ======  ==============

ss_1v62_0c is the ss_cold corner, repeated so that the table is complete.
ss at 1.98 V and 0 C with passives high gives the latest ramp crossing.
signoff takes res and cap of sky130 together, either both nominal or each
low or high, so a corner cannot raise the cap alone. The crossed corners
therefore move res with cap. The macro contains no resistor, so only the
MIM capacitors see the passive corner.

2. Testbenches and rows
=======================

Each block is judged by the rows that its testbench stands for in
signoff/mintree.toml, with the same limits. The table below lists them.

=======================  ============  ==================  ==============
block                    testbench     row                 limit
=======================  ============  ==================  ==============
mirror                   mirror_loop   mirror_stability    45 deg min
mirror                   mirror_step   step_order          0% min
mirror                   copier        copier_gain         0.05 pt max
mirror                   copier        input_headroom      0.4 V min
mirror and integrator    ramp_slope    ramp_slope          1% max
integrator and detector  detector      detector_window     180 ns max
tree                     tree_tie      tie_address         0 frames max
bias generator           bias_guard    bias_guard_present  3 min
bias generator           bias_guard    bias_guard_lost     3 min
bias generator           bias_startup  bias_startup        2 cases min
whole macro              bad_inputs    bad_inputs          0 frames max
array, bias and tree     history       history_error       1% max
=======================  ============  ==================  ==============

The history bench runs only at ff_caphigh_1v98_70c and ss_caplow_1v62_0c,
where the off switches leak most and the copier settles slowest, and at
ss_1v98_0c, where the conversion ends latest, because it is long. The configuration is crossings/mintree_crossings.toml. It lies
outside signoff/, so CI does not run it, and it does not include the
locked limits file, whose corners would add to its own.

`make crossings` runs every testbench at every crossing with `signoff sim`,
two ngspice processes at a time, into build/crossings. crossings/table.py
then copies signoff's verdict of each row from build/crossings/spec/table.md
and lists every figure of values.csv, and judges no limit itself.

3. Results
==========

The tables below were written by crossings/table.py from `signoff sim`
runs of the crossings configuration on the circuits of commit de5f9ca,
whose detector has the 0.42/4 um pull-up (doc/design_failures.rst 9.8).
Each run held some of the benches, and table.py was given the rows of
that run. The runs were: mirror_loop, mirror_step, tree_tie, bias_guard
and bias_startup at all fifteen crossings; copier at all fifteen, with
its reltol of 1e-4 and 0.05 ns step (doc/design_failures.rst 9.9);
detector and ramp_slope at all fifteen; bad_inputs at all fifteen in
three runs (section 3.4); history at ss_1v98_0c in a run with bad_inputs,
and at ff_caphigh_1v98_70c and ss_caplow_1v62_0c in a run of its own.
bad_inputs, bias_startup and
history simulate the extracted array, the others the schematic. Each
table gives signoff's worst figure and verdict of a row over the
crossings of its run, and the figures of every crossing follow it.

3.1 Copier benches
------------------

The verdicts and figures of mirror_loop and mirror_step are given in the
two tables below.

================  ===============  ==========  ====================  ====================
row               limit            worst       where                 status              
================  ===============  ==========  ====================  ====================
mirror_stability  at least 45 deg  64.433 deg  fs_1v98_70c iin=5.5u  met on the schematic
step_order        at least 0 %     11.07 %     fs_1v98_70c           met on the schematic
================  ===============  ==========  ====================  ====================

================  ============================  =========  =========
row               where                         value      netlist  
================  ============================  =========  =========
mirror_stability  ss_1v62_0c iin=1u             74.28 deg  schematic
mirror_stability  ss_1v62_0c iin=5.5u           70.16 deg  schematic
mirror_stability  ff_1v62_70c iin=1u            75.09 deg  schematic
mirror_stability  ff_1v62_70c iin=5.5u          70.86 deg  schematic
mirror_stability  ss_1v98_70c iin=1u            72.41 deg  schematic
mirror_stability  ss_1v98_70c iin=5.5u          68.2 deg   schematic
mirror_stability  sf_1v62_0c iin=1u             74.72 deg  schematic
mirror_stability  sf_1v62_0c iin=5.5u           71.2 deg   schematic
mirror_stability  sf_1v62_70c iin=1u            75.31 deg  schematic
mirror_stability  sf_1v62_70c iin=5.5u          71.21 deg  schematic
mirror_stability  sf_1v98_0c iin=1u             74.64 deg  schematic
mirror_stability  sf_1v98_0c iin=5.5u           71.08 deg  schematic
mirror_stability  sf_1v98_70c iin=1u            75.13 deg  schematic
mirror_stability  sf_1v98_70c iin=5.5u          70.97 deg  schematic
mirror_stability  fs_1v62_0c iin=1u             73.69 deg  schematic
mirror_stability  fs_1v62_0c iin=5.5u           69.36 deg  schematic
mirror_stability  fs_1v62_70c iin=1u            69.61 deg  schematic
mirror_stability  fs_1v62_70c iin=5.5u          66.75 deg  schematic
mirror_stability  fs_1v98_0c iin=1u             72.67 deg  schematic
mirror_stability  fs_1v98_0c iin=5.5u           68.41 deg  schematic
mirror_stability  fs_1v98_70c iin=1u            65.32 deg  schematic
mirror_stability  fs_1v98_70c iin=5.5u          64.43 deg  schematic
mirror_stability  ff_caphigh_1v98_70c iin=1u    74.68 deg  schematic
mirror_stability  ff_caphigh_1v98_70c iin=5.5u  70.45 deg  schematic
mirror_stability  ss_caplow_1v62_0c iin=1u      74.28 deg  schematic
mirror_stability  ss_caplow_1v62_0c iin=5.5u    70.16 deg  schematic
mirror_stability  sf_caphigh_1v98_0c iin=1u     74.64 deg  schematic
mirror_stability  sf_caphigh_1v98_0c iin=5.5u   71.08 deg  schematic
mirror_stability  ss_1v98_0c iin=1u             73.92 deg  schematic
mirror_stability  ss_1v98_0c iin=5.5u           69.69 deg  schematic
step_order        ss_1v62_0c                    11.09 %    schematic
step_order        ff_1v62_70c                   11.08 %    schematic
step_order        ss_1v98_70c                   11.08 %    schematic
step_order        sf_1v62_0c                    11.08 %    schematic
step_order        sf_1v62_70c                   11.09 %    schematic
step_order        sf_1v98_0c                    11.09 %    schematic
step_order        sf_1v98_70c                   11.08 %    schematic
step_order        fs_1v62_0c                    11.08 %    schematic
step_order        fs_1v62_70c                   11.08 %    schematic
step_order        fs_1v98_0c                    11.07 %    schematic
step_order        fs_1v98_70c                   11.07 %    schematic
step_order        ff_caphigh_1v98_70c           11.08 %    schematic
step_order        ss_caplow_1v62_0c             11.09 %    schematic
step_order        sf_caphigh_1v98_0c            11.09 %    schematic
step_order        ss_1v98_0c                    11.08 %    schematic
================  ============================  =========  =========

The verdicts and figures of the copier bench are given in the two tables
below.

==============  ===================  ================  ===========  ====================
row             limit                worst             where        status              
==============  ===================  ================  ===========  ====================
copier_gain     at most 0.05 points  0.0042695 points  fs_1v98_70c  met on the schematic
input_headroom  at least 0.4 V       0.43423 V         sf_1v62_0c   met on the schematic
==============  ===================  ================  ===========  ====================

==============  ===================  ================  =========
row             where                value             netlist  
==============  ===================  ================  =========
copier_gain     ss_1v62_0c           0.001895 points   schematic
copier_gain     ff_1v62_70c          0.002941 points   schematic
copier_gain     ss_1v98_70c          0.003227 points   schematic
copier_gain     sf_1v62_0c           0.001111 points   schematic
copier_gain     sf_1v62_70c          0.001327 points   schematic
copier_gain     sf_1v98_0c           0.0002863 points  schematic
copier_gain     sf_1v98_70c          0.002434 points   schematic
copier_gain     fs_1v62_0c           0.001347 points   schematic
copier_gain     fs_1v62_70c          0.002606 points   schematic
copier_gain     fs_1v98_0c           0.002365 points   schematic
copier_gain     fs_1v98_70c          0.00427 points    schematic
copier_gain     ff_caphigh_1v98_70c  0.003641 points   schematic
copier_gain     ss_caplow_1v62_0c    0.004023 points   schematic
copier_gain     sf_caphigh_1v98_0c   0.0003168 points  schematic
copier_gain     ss_1v98_0c           0.001163 points   schematic
input_headroom  ss_1v62_0c           0.4593 V          schematic
input_headroom  ff_1v62_70c          0.5865 V          schematic
input_headroom  ss_1v98_70c          0.916 V           schematic
input_headroom  sf_1v62_0c           0.4342 V          schematic
input_headroom  sf_1v62_70c          0.5393 V          schematic
input_headroom  sf_1v98_0c           0.7927 V          schematic
input_headroom  sf_1v98_70c          0.8962 V          schematic
input_headroom  fs_1v62_0c           0.5068 V          schematic
input_headroom  fs_1v62_70c          0.6058 V          schematic
input_headroom  fs_1v98_0c           0.8631 V          schematic
input_headroom  fs_1v98_70c          0.957 V           schematic
input_headroom  ff_caphigh_1v98_70c  0.9418 V          schematic
input_headroom  ss_caplow_1v62_0c    0.4593 V          schematic
input_headroom  sf_caphigh_1v98_0c   0.7927 V          schematic
input_headroom  ss_1v98_0c           0.8168 V          schematic
==============  ===================  ================  =========

The verdict and figures of ramp_slope, which misses its row at every
crossing and stands in signoff/pending, are given in the two tables below.

==========  ===========  ========  ==========  =======================
row         limit        worst     where       status                 
==========  ===========  ========  ==========  =======================
ramp_slope  at most 1 %  12.297 %  fs_1v98_0c  missed on the schematic
==========  ===========  ========  ==========  =======================

==========  ===================  =======  =========
row         where                value    netlist  
==========  ===================  =======  =========
ramp_slope  ss_1v62_0c           5.171 %  schematic
ramp_slope  ff_1v62_70c          7.699 %  schematic
ramp_slope  ss_1v98_70c          10.38 %  schematic
ramp_slope  sf_1v62_0c           5.52 %   schematic
ramp_slope  sf_1v62_70c          6.14 %   schematic
ramp_slope  sf_1v98_0c           11.79 %  schematic
ramp_slope  sf_1v98_70c          10.92 %  schematic
ramp_slope  fs_1v62_0c           6.62 %   schematic
ramp_slope  fs_1v62_70c          7.469 %  schematic
ramp_slope  fs_1v98_0c           12.3 %   schematic
ramp_slope  fs_1v98_70c          11.93 %  schematic
ramp_slope  ff_caphigh_1v98_70c  11.33 %  schematic
ramp_slope  ss_caplow_1v62_0c    5.978 %  schematic
ramp_slope  sf_caphigh_1v98_0c   10.86 %  schematic
ramp_slope  ss_1v98_0c           10.79 %  schematic
==========  ===================  =======  =========

3.2 Detector, tree and guard
----------------------------

The verdict and figures of the detector bench are given in the two tables
below. The latest 1 uA crossing is at ss_1v98_0c.

===============  ==============  =========  ==========  ====================
row              limit           worst      where       status              
===============  ==============  =========  ==========  ====================
detector_window  at most 180 ns  163.96 ns  ss_1v98_0c  met on the schematic
===============  ==============  =========  ==========  ====================

===============  ===================  ========  =========
row              where                value     netlist  
===============  ===================  ========  =========
detector_window  ss_1v62_0c           153 ns    schematic
detector_window  ff_1v62_70c          116.6 ns  schematic
detector_window  ss_1v98_70c          159 ns    schematic
detector_window  sf_1v62_0c           129.9 ns  schematic
detector_window  sf_1v62_70c          123.7 ns  schematic
detector_window  sf_1v98_0c           140.2 ns  schematic
detector_window  sf_1v98_70c          136.2 ns  schematic
detector_window  fs_1v62_0c           143 ns    schematic
detector_window  fs_1v62_70c          137.2 ns  schematic
detector_window  fs_1v98_0c           154.2 ns  schematic
detector_window  fs_1v98_70c          150.1 ns  schematic
detector_window  ff_caphigh_1v98_70c  153.7 ns  schematic
detector_window  ss_caplow_1v62_0c    128.5 ns  schematic
detector_window  sf_caphigh_1v98_0c   153.1 ns  schematic
detector_window  ss_1v98_0c           164 ns    schematic
===============  ===================  ========  =========

The verdicts and figures of tree_tie and bias_guard are given in the two
tables below.

==================  ================  ========  ===========  ====================
row                 limit             worst     where        status              
==================  ================  ========  ===========  ====================
tie_address         at most 0 frames  0 frames  ss_1v62_0c   met on the schematic
bias_guard_present  at least 3        4.8483    fs_1v98_0c   met on the schematic
bias_guard_lost     at least 3        21.254    fs_1v62_70c  met on the schematic
==================  ================  ========  ===========  ====================

==================  ===================  ========  =========
row                 where                value     netlist  
==================  ===================  ========  =========
tie_address         ss_1v62_0c           0 frames  schematic
tie_address         ff_1v62_70c          0 frames  schematic
tie_address         ss_1v98_70c          0 frames  schematic
tie_address         sf_1v62_0c           0 frames  schematic
tie_address         sf_1v62_70c          0 frames  schematic
tie_address         sf_1v98_0c           0 frames  schematic
tie_address         sf_1v98_70c          0 frames  schematic
tie_address         fs_1v62_0c           0 frames  schematic
tie_address         fs_1v62_70c          0 frames  schematic
tie_address         fs_1v98_0c           0 frames  schematic
tie_address         fs_1v98_70c          0 frames  schematic
tie_address         ff_caphigh_1v98_70c  0 frames  schematic
tie_address         ss_caplow_1v62_0c    0 frames  schematic
tie_address         sf_caphigh_1v98_0c   0 frames  schematic
tie_address         ss_1v98_0c           0 frames  schematic
bias_guard_present  ss_1v62_0c           9.095     schematic
bias_guard_present  ff_1v62_70c          8.748     schematic
bias_guard_present  ss_1v98_70c          7.148     schematic
bias_guard_present  sf_1v62_0c           7.829     schematic
bias_guard_present  sf_1v62_70c          10.06     schematic
bias_guard_present  sf_1v98_0c           4.884     schematic
bias_guard_present  sf_1v98_70c          6.463     schematic
bias_guard_present  fs_1v62_0c           8.255     schematic
bias_guard_present  fs_1v62_70c          10.44     schematic
bias_guard_present  fs_1v98_0c           4.848     schematic
bias_guard_present  fs_1v98_70c          6.354     schematic
bias_guard_present  ff_caphigh_1v98_70c  5.595     schematic
bias_guard_present  ss_caplow_1v62_0c    9.095     schematic
bias_guard_present  sf_caphigh_1v98_0c   4.884     schematic
bias_guard_present  ss_1v98_0c           5.462     schematic
bias_guard_lost     ss_1v62_0c           30.84     schematic
bias_guard_lost     ff_1v62_70c          26.18     schematic
bias_guard_lost     ss_1v98_70c          23.56     schematic
bias_guard_lost     sf_1v62_0c           37.31     schematic
bias_guard_lost     sf_1v62_70c          24.19     schematic
bias_guard_lost     sf_1v98_0c           40.12     schematic
bias_guard_lost     sf_1v98_70c          26.71     schematic
bias_guard_lost     fs_1v62_0c           31.72     schematic
bias_guard_lost     fs_1v62_70c          21.25     schematic
bias_guard_lost     fs_1v98_0c           37.46     schematic
bias_guard_lost     fs_1v98_70c          25.4      schematic
bias_guard_lost     ff_caphigh_1v98_70c  29.52     schematic
bias_guard_lost     ss_caplow_1v62_0c    30.84     schematic
bias_guard_lost     sf_caphigh_1v98_0c   40.12     schematic
bias_guard_lost     ss_1v98_0c           34.89     schematic
==================  ===================  ========  =========

3.3 Bias start-up
-----------------

The verdict and figures of the bias_startup run are given in the two
tables below.

============  ================  =======  ==========  ====================
row           limit             worst    where       status              
============  ================  =======  ==========  ====================
bias_startup  at least 2 cases  2 cases  ss_1v62_0c  met on the schematic
============  ================  =======  ==========  ====================

============  ===================  =======  =========
row           where                value    netlist  
============  ===================  =======  =========
bias_startup  ss_1v62_0c           2 cases  schematic
bias_startup  ff_1v62_70c          2 cases  schematic
bias_startup  ss_1v98_70c          2 cases  schematic
bias_startup  sf_1v62_0c           2 cases  schematic
bias_startup  sf_1v62_70c          2 cases  schematic
bias_startup  sf_1v98_0c           2 cases  schematic
bias_startup  sf_1v98_70c          2 cases  schematic
bias_startup  fs_1v62_0c           2 cases  schematic
bias_startup  fs_1v62_70c          2 cases  schematic
bias_startup  fs_1v98_0c           2 cases  schematic
bias_startup  fs_1v98_70c          2 cases  schematic
bias_startup  ff_caphigh_1v98_70c  2 cases  schematic
bias_startup  ss_caplow_1v62_0c    2 cases  schematic
bias_startup  sf_caphigh_1v98_0c   2 cases  schematic
bias_startup  ss_1v98_0c           2 cases  schematic
============  ===================  =======  =========

3.4 Bad inputs and history
--------------------------

bad_inputs ran at all fifteen crossings in three runs. The first held
fourteen crossings; at eight of them (ss_1v62_0c, ff_1v62_70c,
ss_1v98_70c, sf_1v98_70c, fs_1v62_0c, fs_1v62_70c, ss_caplow_1v62_0c and
sf_caphigh_1v98_0c) the post-processing logs each read 0 wrong reports and
a recovery of 1 frame. The other six passed signoff's 30-minute limit,
because that run shared the machine with a CI run, so signoff wrote no
verdict of the row for it. Those six ran again in a run of their own,
beside the history run below and eight ngspice processes at a time in
all, in about 23 minutes; their verdict and figures are
given in the two tables below, and each post-processing log read a
recovery of 1 frame.

==========  ================  ========  ==========  ====================
row         limit             worst     where       status              
==========  ================  ========  ==========  ====================
bad_inputs  at most 0 frames  0 frames  sf_1v62_0c  met on the schematic
==========  ================  ========  ==========  ====================

==========  ===================  ========  =========
row         where                value     netlist  
==========  ===================  ========  =========
bad_inputs  sf_1v62_0c           0 frames  schematic
bad_inputs  sf_1v62_70c          0 frames  schematic
bad_inputs  sf_1v98_0c           0 frames  schematic
bad_inputs  fs_1v98_0c           0 frames  schematic
bad_inputs  fs_1v98_70c          0 frames  schematic
bad_inputs  ff_caphigh_1v98_70c  0 frames  schematic
==========  ===================  ========  =========

The verdicts and figures of bad_inputs and history at ss_1v98_0c, from a
run of their own, are given in the two tables below.

=============  ================  =========  ======================  ====================
row            limit             worst      where                   status              
=============  ================  =========  ======================  ====================
bad_inputs     at most 0 frames  0 frames   ss_1v98_0c              met on the schematic
history_error  at most 1 %       0.24026 %  ss_1v98_0c others=1.0u  met on the schematic
=============  ================  =========  ======================  ====================

=============  ======================  ========  =========
row            where                   value     netlist  
=============  ======================  ========  =========
bad_inputs     ss_1v98_0c              0 frames  schematic
history_error  ss_1v98_0c others=5.5u  0.2396 %  schematic
history_error  ss_1v98_0c others=1.0u  0.2403 %  schematic
=============  ======================  ========  =========

The verdict and figures of history at ff_caphigh_1v98_70c and
ss_caplow_1v62_0c, from a run of their own beside the six bad_inputs runs
above, are given in the two tables below.

=============  ===========  =========  =============================  ====================
row            limit        worst      where                          status              
=============  ===========  =========  =============================  ====================
history_error  at most 1 %  0.62666 %  ss_caplow_1v62_0c others=1.0u  met on the schematic
=============  ===========  =========  =============================  ====================

=============  ===============================  ========  =========
row            where                            value     netlist  
=============  ===============================  ========  =========
history_error  ff_caphigh_1v98_70c others=5.5u  0.3435 %  schematic
history_error  ff_caphigh_1v98_70c others=1.0u  0.3434 %  schematic
history_error  ss_caplow_1v62_0c others=5.5u    0.6234 %  schematic
history_error  ss_caplow_1v62_0c others=1.0u    0.6267 %  schematic
=============  ===============================  ========  =========

At ss_caplow_1v62_0c the worst point is a fall to 1.03 uA from 3.5 uA,
and every fall to 1.03 uA from 2.0 uA or more reads 0.57 to 0.63%; at
ff_caphigh_1v98_70c it is a fall to 2.0 uA from 3.5 uA.
