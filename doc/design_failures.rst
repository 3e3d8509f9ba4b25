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
