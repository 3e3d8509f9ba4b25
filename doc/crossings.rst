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
===================  =======  ======  ======  ==============

ss_1v62_0c is the ss_cold corner, repeated so that the table is complete.
sf_caphigh_1v98_0c gives the latest ramp crossing that the plan expects.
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
integrator and detector  detector      detector_window     180 ns max
tree                     tree_tie      tie_address         0 frames max
bias generator           bias_guard    bias_guard_present  3 min
bias generator           bias_guard    bias_guard_lost     3 min
bias generator           bias_startup  bias_startup        2 cases min
mirror slew assist       assist_step   assist_settle       1 pulse max
mirror slew assist       assist_step   assist_idle         0 pulses max
whole macro              bad_inputs    bad_inputs          0 frames max
=======================  ============  ==================  ==============

The configuration is crossings/mintree_crossings.toml. It lies outside
signoff/, so CI does not run it, and it does not include the locked limits
file, whose corners would add to its own. The history testbench is not part of the
crossings, because its row is not met at the sign-off corners.

`make crossings` runs every testbench at every crossing with `signoff sim`,
two ngspice processes at a time, into build/crossings. crossings/table.py
then reads the configuration and build/crossings/spec/values.csv and writes
build/crossings/table.rst, one line for each figure. A point with no figure
is listed and fails the target, as does a missed limit.

3. Results
==========

The table below was written by crossings/table.py from one run of `make
crossings` (55 minutes, two ngspice processes) after the bias hold and the
longer assist sense devices went in. The converter array is listed with its
layout in the crossings configuration, so bad_inputs simulates the
extracted array. The other benches hold the mirror, channel or tree as
schematics.

The run was made before the equalisation of the mirror input nodes was
removed and before the bias catch of the sequencer went in
(doc/architecture_changes.rst 1.4 and 4.4). It was not repeated after
them, so mirror_step and bad_inputs, whose decks changed, and the other
benches stand for the earlier design.

===================  ============  =========================  =========  ================  ======
corner               bench         figure                     value      limit             status
===================  ============  =========================  =========  ================  ======
ss_1v62_0c           mirror_loop   phase_margin_deg iin=1u    54.08 deg  at least 45 deg   met
ss_1v62_0c           mirror_loop   phase_margin_deg iin=5.5u  50.88 deg  at least 45 deg   met
ss_1v62_0c           mirror_step   order_margin_pct           78.57 %    at least 0 %      met
ss_1v62_0c           detector      crossing_1u_ns             151.2 ns   at most 180 ns    met
ss_1v62_0c           tree_tie      wrong_frames               0 frames   at most 0 frames  met
ss_1v62_0c           bias_guard    present_margin             9.095      at least 3        met
ss_1v62_0c           bias_guard    lost_margin                30.84      at least 3        met
ss_1v62_0c           bias_startup  started                    2 cases    at least 2 cases  met
ss_1v62_0c           bad_inputs    wrong_reports              0 frames   at most 0 frames  met
ss_1v62_0c           assist_step   pulses_rise                1 pulses   at most 1 pulses  met
ss_1v62_0c           assist_step   pulses_steady              0 pulses   at most 0 pulses  met
ff_1v62_70c          mirror_loop   phase_margin_deg iin=1u    64.09 deg  at least 45 deg   met
ff_1v62_70c          mirror_loop   phase_margin_deg iin=5.5u  54.54 deg  at least 45 deg   met
ff_1v62_70c          mirror_step   order_margin_pct           46.23 %    at least 0 %      met
ff_1v62_70c          detector      crossing_1u_ns             117.9 ns   at most 180 ns    met
ff_1v62_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
ff_1v62_70c          bias_guard    present_margin             8.748      at least 3        met
ff_1v62_70c          bias_guard    lost_margin                26.18      at least 3        met
ff_1v62_70c          bias_startup  started                    2 cases    at least 2 cases  met
ff_1v62_70c          bad_inputs    wrong_reports              2 frames   at most 0 frames  missed
ff_1v62_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
ff_1v62_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
ss_1v98_70c          mirror_loop   phase_margin_deg iin=1u    57.66 deg  at least 45 deg   met
ss_1v98_70c          mirror_loop   phase_margin_deg iin=5.5u  50.44 deg  at least 45 deg   met
ss_1v98_70c          mirror_step   order_margin_pct           85.47 %    at least 0 %      met
ss_1v98_70c          detector      crossing_1u_ns             166.4 ns   at most 180 ns    met
ss_1v98_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
ss_1v98_70c          bias_guard    present_margin             7.148      at least 3        met
ss_1v98_70c          bias_guard    lost_margin                23.56      at least 3        met
ss_1v98_70c          bias_startup  started                    2 cases    at least 2 cases  met
ss_1v98_70c          bad_inputs    wrong_reports              0 frames   at most 0 frames  met
ss_1v98_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
ss_1v98_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
sf_1v62_0c           mirror_loop   phase_margin_deg iin=1u    51.99 deg  at least 45 deg   met
sf_1v62_0c           mirror_loop   phase_margin_deg iin=5.5u  50.66 deg  at least 45 deg   met
sf_1v62_0c           mirror_step   order_margin_pct           56.71 %    at least 0 %      met
sf_1v62_0c           detector      crossing_1u_ns             128.7 ns   at most 180 ns    met
sf_1v62_0c           tree_tie      wrong_frames               0 frames   at most 0 frames  met
sf_1v62_0c           bias_guard    present_margin             7.829      at least 3        met
sf_1v62_0c           bias_guard    lost_margin                37.31      at least 3        met
sf_1v62_0c           bias_startup  started                    2 cases    at least 2 cases  met
sf_1v62_0c           bad_inputs    wrong_reports              0 frames   at most 0 frames  met
sf_1v62_0c           assist_step   pulses_rise                1 pulses   at most 1 pulses  met
sf_1v62_0c           assist_step   pulses_steady              0 pulses   at most 0 pulses  met
sf_1v62_70c          mirror_loop   phase_margin_deg iin=1u    57.47 deg  at least 45 deg   met
sf_1v62_70c          mirror_loop   phase_margin_deg iin=5.5u  52.14 deg  at least 45 deg   met
sf_1v62_70c          mirror_step   order_margin_pct           69.71 %    at least 0 %      met
sf_1v62_70c          detector      crossing_1u_ns             124.8 ns   at most 180 ns    met
sf_1v62_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
sf_1v62_70c          bias_guard    present_margin             10.06      at least 3        met
sf_1v62_70c          bias_guard    lost_margin                24.19      at least 3        met
sf_1v62_70c          bias_startup  started                    2 cases    at least 2 cases  met
sf_1v62_70c          bad_inputs    wrong_reports              1 frames   at most 0 frames  missed
sf_1v62_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
sf_1v62_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
sf_1v98_0c           mirror_loop   phase_margin_deg iin=1u    50.66 deg  at least 45 deg   met
sf_1v98_0c           mirror_loop   phase_margin_deg iin=5.5u  44.97 deg  at least 45 deg   missed
sf_1v98_0c           mirror_step   order_margin_pct           57.78 %    at least 0 %      met
sf_1v98_0c           detector      crossing_1u_ns             144.2 ns   at most 180 ns    met
sf_1v98_0c           tree_tie      wrong_frames               0 frames   at most 0 frames  met
sf_1v98_0c           bias_guard    present_margin             4.884      at least 3        met
sf_1v98_0c           bias_guard    lost_margin                40.12      at least 3        met
sf_1v98_0c           bias_startup  started                    2 cases    at least 2 cases  met
sf_1v98_0c           bad_inputs    wrong_reports              0 frames   at most 0 frames  met
sf_1v98_0c           assist_step   pulses_rise                1 pulses   at most 1 pulses  met
sf_1v98_0c           assist_step   pulses_steady              0 pulses   at most 0 pulses  met
sf_1v98_70c          mirror_loop   phase_margin_deg iin=1u    55.9 deg   at least 45 deg   met
sf_1v98_70c          mirror_loop   phase_margin_deg iin=5.5u  49.43 deg  at least 45 deg   met
sf_1v98_70c          mirror_step   order_margin_pct           75.68 %    at least 0 %      met
sf_1v98_70c          detector      crossing_1u_ns             143.6 ns   at most 180 ns    met
sf_1v98_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
sf_1v98_70c          bias_guard    present_margin             6.463      at least 3        met
sf_1v98_70c          bias_guard    lost_margin                26.71      at least 3        met
sf_1v98_70c          bias_startup  started                    2 cases    at least 2 cases  met
sf_1v98_70c          bad_inputs    wrong_reports              1 frames   at most 0 frames  missed
sf_1v98_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
sf_1v98_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
fs_1v62_0c           mirror_loop   phase_margin_deg iin=1u    60.72 deg  at least 45 deg   met
fs_1v62_0c           mirror_loop   phase_margin_deg iin=5.5u  55.42 deg  at least 45 deg   met
fs_1v62_0c           mirror_step   order_margin_pct           45.26 %    at least 0 %      met
fs_1v62_0c           detector      crossing_1u_ns             141.3 ns   at most 180 ns    met
fs_1v62_0c           tree_tie      wrong_frames               0 frames   at most 0 frames  met
fs_1v62_0c           bias_guard    present_margin             8.255      at least 3        met
fs_1v62_0c           bias_guard    lost_margin                31.72      at least 3        met
fs_1v62_0c           bias_startup  started                    2 cases    at least 2 cases  met
fs_1v62_0c           bad_inputs    wrong_reports              0 frames   at most 0 frames  met
fs_1v62_0c           assist_step   pulses_rise                1 pulses   at most 1 pulses  met
fs_1v62_0c           assist_step   pulses_steady              0 pulses   at most 0 pulses  met
fs_1v62_70c          mirror_loop   phase_margin_deg iin=1u    64.62 deg  at least 45 deg   met
fs_1v62_70c          mirror_loop   phase_margin_deg iin=5.5u  55.78 deg  at least 45 deg   met
fs_1v62_70c          mirror_step   order_margin_pct           54.1 %     at least 0 %      met
fs_1v62_70c          detector      crossing_1u_ns             137.8 ns   at most 180 ns    met
fs_1v62_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
fs_1v62_70c          bias_guard    present_margin             10.44      at least 3        met
fs_1v62_70c          bias_guard    lost_margin                21.25      at least 3        met
fs_1v62_70c          bias_startup  started                    2 cases    at least 2 cases  met
fs_1v62_70c          bad_inputs    wrong_reports              0 frames   at most 0 frames  met
fs_1v62_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
fs_1v62_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
fs_1v98_0c           mirror_loop   phase_margin_deg iin=1u    57.45 deg  at least 45 deg   met
fs_1v98_0c           mirror_loop   phase_margin_deg iin=5.5u  53.86 deg  at least 45 deg   met
fs_1v98_0c           mirror_step   order_margin_pct           41.88 %    at least 0 %      met
fs_1v98_0c           detector      crossing_1u_ns             157.8 ns   at most 180 ns    met
fs_1v98_0c           tree_tie      wrong_frames               0 frames   at most 0 frames  met
fs_1v98_0c           bias_guard    present_margin             4.848      at least 3        met
fs_1v98_0c           bias_guard    lost_margin                37.46      at least 3        met
fs_1v98_0c           bias_startup  started                    2 cases    at least 2 cases  met
fs_1v98_0c           bad_inputs    wrong_reports              0 frames   at most 0 frames  met
fs_1v98_0c           assist_step   pulses_rise                1 pulses   at most 1 pulses  met
fs_1v98_0c           assist_step   pulses_steady              0 pulses   at most 0 pulses  met
fs_1v98_70c          mirror_loop   phase_margin_deg iin=1u    62.29 deg  at least 45 deg   met
fs_1v98_70c          mirror_loop   phase_margin_deg iin=5.5u  55.22 deg  at least 45 deg   met
fs_1v98_70c          mirror_step   order_margin_pct           52.56 %    at least 0 %      met
fs_1v98_70c          detector      crossing_1u_ns             156.8 ns   at most 180 ns    met
fs_1v98_70c          tree_tie      wrong_frames               0 frames   at most 0 frames  met
fs_1v98_70c          bias_guard    present_margin             6.354      at least 3        met
fs_1v98_70c          bias_guard    lost_margin                25.4       at least 3        met
fs_1v98_70c          bias_startup  started                    2 cases    at least 2 cases  met
fs_1v98_70c          bad_inputs    wrong_reports              0 frames   at most 0 frames  met
fs_1v98_70c          assist_step   pulses_rise                1 pulses   at most 1 pulses  met
fs_1v98_70c          assist_step   pulses_steady              0 pulses   at most 0 pulses  met
ff_caphigh_1v98_70c  mirror_loop   phase_margin_deg iin=1u    63.2 deg   at least 45 deg   met
ff_caphigh_1v98_70c  mirror_loop   phase_margin_deg iin=5.5u  55.11 deg  at least 45 deg   met
ff_caphigh_1v98_70c  mirror_step   order_margin_pct           46.5 %     at least 0 %      met
ff_caphigh_1v98_70c  detector      crossing_1u_ns             161.9 ns   at most 180 ns    met
ff_caphigh_1v98_70c  tree_tie      wrong_frames               0 frames   at most 0 frames  met
ff_caphigh_1v98_70c  bias_guard    present_margin             5.595      at least 3        met
ff_caphigh_1v98_70c  bias_guard    lost_margin                29.52      at least 3        met
ff_caphigh_1v98_70c  bias_startup  started                    2 cases    at least 2 cases  met
ff_caphigh_1v98_70c  bad_inputs    wrong_reports              0 frames   at most 0 frames  met
ff_caphigh_1v98_70c  assist_step   pulses_rise                1 pulses   at most 1 pulses  met
ff_caphigh_1v98_70c  assist_step   pulses_steady              0 pulses   at most 0 pulses  met
ss_caplow_1v62_0c    mirror_loop   phase_margin_deg iin=1u    51.22 deg  at least 45 deg   met
ss_caplow_1v62_0c    mirror_loop   phase_margin_deg iin=5.5u  49.05 deg  at least 45 deg   met
ss_caplow_1v62_0c    mirror_step   order_margin_pct           80.53 %    at least 0 %      met
ss_caplow_1v62_0c    detector      crossing_1u_ns             126.5 ns   at most 180 ns    met
ss_caplow_1v62_0c    tree_tie      wrong_frames               0 frames   at most 0 frames  met
ss_caplow_1v62_0c    bias_guard    present_margin             9.095      at least 3        met
ss_caplow_1v62_0c    bias_guard    lost_margin                30.84      at least 3        met
ss_caplow_1v62_0c    bias_startup  started                    2 cases    at least 2 cases  met
ss_caplow_1v62_0c    bad_inputs    wrong_reports              0 frames   at most 0 frames  met
ss_caplow_1v62_0c    assist_step   pulses_rise                1 pulses   at most 1 pulses  met
ss_caplow_1v62_0c    assist_step   pulses_steady              0 pulses   at most 0 pulses  met
sf_caphigh_1v98_0c   mirror_loop   phase_margin_deg iin=1u    52.21 deg  at least 45 deg   met
sf_caphigh_1v98_0c   mirror_loop   phase_margin_deg iin=5.5u  46.09 deg  at least 45 deg   met
sf_caphigh_1v98_0c   mirror_step   order_margin_pct           57.85 %    at least 0 %      met
sf_caphigh_1v98_0c   detector      crossing_1u_ns             157.5 ns   at most 180 ns    met
sf_caphigh_1v98_0c   tree_tie      wrong_frames               0 frames   at most 0 frames  met
sf_caphigh_1v98_0c   bias_guard    present_margin             4.884      at least 3        met
sf_caphigh_1v98_0c   bias_guard    lost_margin                40.12      at least 3        met
sf_caphigh_1v98_0c   bias_startup  started                    2 cases    at least 2 cases  met
sf_caphigh_1v98_0c   bad_inputs    wrong_reports              0 frames   at most 0 frames  met
sf_caphigh_1v98_0c   assist_step   pulses_rise                1 pulses   at most 1 pulses  met
sf_caphigh_1v98_0c   assist_step   pulses_steady              0 pulses   at most 0 pulses  met
===================  ============  =========================  =========  ================  ======

Every row is met at every crossing except three. mirror_stability keeps
44.97 deg at 5.5 uA at sf_1v98_0c, where the margin falls with a fast PMOS,
a slow NMOS, high supply and low temperature. bad_inputs gives wrong
reports at three hot crossings. At ff_1v62_70c the ramp is fastest, so a
0.5 uA input converts inside the window and reports its own address
instead of a timeout. At ff_1v62_70c, sf_1v62_70c and sf_1v98_70c the frame
in which IBIAS is removed still converts and reports the right address,
because the guard needs up to 191 ns to see the loss. Every frame after the
reference returns is right or a timeout at every crossing, with a recovery
of 2 frames. These cases stand in signoff/pending.
