==========================================
mintree design failures and their fixes
==========================================

Each failure below was met while the first release was built. Every note
gives the case that showed it, its cause and the fix that went in.

1. Sequencer and co-simulation
==============================

1.1 vlnggen gave a library with no name
---------------------------------------
With only .sv sources, ngspice's vlnggen script found no file ending in .v
to name its output after and wrote ``.so`` and ``_obj_dir``. The Makefile
now passes the wrapper through a link named ``lta_sequencer_cosim.v`` in
build/cosim.

1.2 A failed Verilator build still exited with zero
---------------------------------------------------
ngspice returns 0 from vlnggen even when Verilator fails. The cosim rule
checks that the library exists after the build.

1.3 A missing library gave a run with every output low
------------------------------------------------------
When d_cosim cannot load its library, ngspice prints a message and goes on
with every digital output low, so a frame bench would have read as zero
correct frames instead of failing. A good build now writes
build/cosim/lta_sequencer_cosim_built.spice, which the bench include file
includes, so a missing build stops ngspice with an error.

1.4 Icarus rejected a conditional enum assignment
-------------------------------------------------
Icarus 13 refused ``mode_next = enable ? RUNNING : STOPPED`` without an
explicit cast. The assignment is written as if/else in the RTL and the
testbench.

1.5 vvp crashed on queues held in task arguments
------------------------------------------------
vvp failed at start-up in its compile clean-up when queues were automatic
task arguments or locals. The testbench keeps its queues at module scope.

2. Benches and measurements
===========================

2.1 A bench parameter named ln broke mismatch runs
--------------------------------------------------
A scratch detector deck named a length parameter ``ln``, which ngspice
reads as the natural logarithm, and every mismatch sample failed to parse.
Parameter names in the circuits avoid ngspice's function names.

2.2 A small print step forced a small time step
-----------------------------------------------
ngspice caps its internal step at the print step of ``tran``, so
``tran 50p`` made a 500 ns detector run take 89 s. With ``tran 0.5n`` the
run takes 20 s and the crossing time moved by 7 ps of 144.6 ns. The frame
benches use 0.2 ns.

2.3 The offset figure used absolute crossing times
--------------------------------------------------
The first offset post-processing subtracted crossing times of two frames
as simulated, not from each frame's own ramp start, and returned an error
in its known-answer test. Crossing times now count from each frame's ramp
start.

2.4 The last report ran past the end of the run
-----------------------------------------------
The frame benches stopped at clock 3 of the reading frame, while the ready
strobe of the last scored frame lasts until just after that edge, so the
post-processing found a strobe that never ended and failed. The benches now
run to clock 4.

3. Mirror and bias generator
============================

3.1 The plan's W/L of 1.5 gave too high a gm/I
----------------------------------------------
The models give gm/I of 11.8 at W/L 1.5, not 9. The matched devices are
W/L 1.0 (gm/I of 10.25), the lowest that the headroom at ss_cold allows.

3.2 Plain compensation left too little phase margin
---------------------------------------------------
A 0.52 pF capacitor with a 3 uA follower gave 39 to 44 deg at 5.5 uA,
because the input device's drain charge acts as a right-half-plane zero. A
low-VT MOS capacitor in parallel with a smaller MIM, and a 4 uA follower,
give 50.7 deg or more.

3.3 A series resistor in the compensation remembered each frame
---------------------------------------------------------------
A resistor in series with the compensation capacitor raised the margin, but
its inner node kept each equalisation step and the input node drifted by
about 0.1 V afterwards. It was dropped.

3.4 The parallel boost follower disturbed every frame
-----------------------------------------------------
A wider follower joined to the gates during equalisation pulled every input
node down by about 40 mV with its channel charge, kicked VBN by 25 to 55 mV
when its sink switched, left a 60 mV gate step at the end of equalisation
and amplified its own mismatch into the main follower. It was replaced by
the slew assist.

3.5 The first slew assist fired late
------------------------------------
Gating the assist with EQ left its pull-down node floating, and it acted
about 8 ns late. The assist is now always armed, with a low-VT inverter.

3.6 An unlimited pull-down cut the output cascode off
-----------------------------------------------------
A gate slew of 30 mV/ns drove the output cascode's source far below ground
while the resets also kicked VBPC down. The pull-down is limited to about
15 uA, and VBPC and VBN carry MOS decoupling.

3.7 A ramp clamp cost too much supply current
---------------------------------------------
A clamp that parked each ramp near 1.1 V removed a 50 mV gate kick at each
reset, but kept every output copy flowing for the whole frame, about 19 uA
more at the 4 uA ladder. It was dropped. The kick remains and is the same
for every channel whose ramp reaches VDD.

3.8 The mirrors kept converting without IBIAS
---------------------------------------------
With the reference removed VBN sagged only to 0.1 to 0.45 V and the
followers still held the gates. A guard in lta_bias lifts VBPC to VDD when
VBN is low.

3.9 The follower offset dominated the channel offset
----------------------------------------------------
During equalisation the gates of the eight channels differ only by their
followers' offsets. With a 4 um2 follower and a 5 um2 sink the offset bench
gave 1.91% at 1 uA, 1.60% after enlarging both, and 1.29% once the MOS
capacitor made the loop faster at 1 uA.

3.10 A longer sink doubled its current
--------------------------------------
Lengthening the follower sink to 3 um against a 1 um VBN diode gave 7.6 uA
a channel instead of 4 uA, and the proof at typical read 86.9 uA of supply
current. The VBN diode and every VBN-biased device now share one length.

4. Time-comparator tree
=======================

4.1 Internal nets shared names with ports
-----------------------------------------
SPICE ignores case, so an internal net named like the CLEAR port made the
clear buffer drive its own input and draw 122 uA. Internal nets were
renamed.

4.2 Trapezoidal integration moved the decision point
----------------------------------------------------
With the default method the decision point moved by about 5 ps from run to
run, and the supply current rang. Both tree benches run with Gear
integration and a tight truncation tolerance.

4.3 Unequal receiver loads split the layers
-------------------------------------------
The decision point differed by 20 ps between the first layer and the root,
because the two flag receivers drove unequal loads. The flip-flop's data
input got an inverter matched to the clock inverter.

4.4 The slave's old level kicked the master
-------------------------------------------
At ss_cold the previous frame's slave level kicked the master, a memory of
about 9 ps. An isolating inverter now feeds the slave.

4.5 The latch sampled before the root had resolved
--------------------------------------------------
At ss_cold the decision latch sampled 107 ps before the root arbiter
resolved. The DONE-to-latch delay was raised from 0.41 to 0.85 ns at
typical.

4.6 Short PMOS leaked at the fast corner
----------------------------------------
PMOS at 0.15 um drew 2.3 uA of static current at ff_hot. Every PMOS of the
tree is 0.18 um long, which gives 79 nA.
