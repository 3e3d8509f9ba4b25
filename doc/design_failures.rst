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
benches used 0.2 ns until the CI run passed 40 minutes. A history run at tt
(extracted array, 1.03 uA final, others at 5.5 uA) then took 171 s at
0.2 ns and 100 s at 0.5 ns, with error_pct 1.4190% and 1.4178%, so the
frame benches (proof, pair, slew, bad_inputs, history, array_proof) now use
0.5 ns.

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

5. Mirror history
=================

The history bench showed that a channel stepped from 5.5 to 1.03 uA
crosses 13.9% late (development run; 13.8% in the signoff run) against the same frame held (tt, others at 5.5 uA,
schematic). The attempts below ran on scratch copies of the channel in a
history deck with three stepped channels (finals 1.03, 2.0 and 5.0 uA) and
five channels at 5.5 uA, at tt on the schematic. Each figure is the
input-referred error of the worst previous value, with the 2% step of the
same run as the reference. None of these mirrors is built into the
product yet, and history_error stands pending.

.. table:: Worst history error of each attempt (tt, scratch deck)

   ====  ===================================================  ======  ======  ======
   #     variant                                              1.03    2.0     5.0
   ====  ===================================================  ======  ======  ======
   0     Release 1 mirror, equalisation at clock 0            -9.6%   -3.9%   +3.1%
   5.1   equalisation removed                                 -3.1%   -7.8%   +5.5%
   5.2   5.1 with the follower at 8 uA                        +2.5%   -1.3%   +10.1%
   5.3   5.1 with the output gates held after the crossing    -0.5%   -4.8%   -4.4%
   5.4   5.3 with a 40 kOhm zero in the compensation          +15.0%  +7.9%   -16.0%
   ====  ===================================================  ======  ======  ======

5.1 The equalisation compressed every step
-------------------------------------------
Shorting the eight input nodes at clock 0 starts every channel from the
frame's mean, so a channel that did not change still recovers a large step.
Without it the errors fell for a 1.03 uA final but rose for 2.0 and 5.0 uA,
because falls from 3.5 and 5.5 uA now overshoot (gates too high, crossing
late) and the rise from 2.0 to 5.0 uA overshoots the other way.

5.2 A stronger follower over-damped the 1 uA loop
-------------------------------------------------
At 8 uA the follower damped the 2.0 uA final to 1.3%, but the 1.03 uA
final then settled too slowly (crossing early by 2.5%) and the slew assist
with the larger sink overshot the rise to 5.0 uA by 10.1%. It also costs
32 uA of supply, which the budget does not have.

5.3 The reset kicked the gates with the previous frame's ramp
-------------------------------------------------------------
Waveforms of the shared gate showed a 30 to 50 mV step at every ramp
reset. A ramp that has run into the output cascode's triode region drives
the output fingers into triode, and the reset returns them to saturation,
which moves about 60 fC of channel charge onto the gates. How far the
previous ramp ran depends on the previous input, so the kick carries the
history. An ideal clamp at 0.9 V on every ramp (an experiment only) cut
the 1.03 uA error to 0.6%. A transistor form of the same fix splits the
output fingers' gates from the input fingers' gates with an NMOS switch
driven by an inverter from FLAG, so the output gates float from the
crossing until the reset has pulled the ramp below the trip. It gave the
best figures so far (4.8% worst), but the remaining error is the follower
loop's own underdamped landing (about 7% overshoot of a 130 mV gate step
and a slow tail after the assist stops). A follow-on NMOS in the output
path with its gate on VDD, which stops each ramp near 1 V, cut the supply
deck's figure from 68.5 to 64.6 uA with the same history errors. The same
variant at the other corners read up to -9.2% at ss_cold (falls still
under-settled at the ramp start) and +14.3% at ff_hot (1.03 uA after 5.5 uA,
falls overshooting), so its landing does not carry over corners.

5.4 A zero resistor remembered each step
----------------------------------------
A resistor in series with the MOS compensation capacitor added a lead zero,
but its inner node held each step for several frames, so every error grew.

5.5 Track and hold of the whole gate failed
-------------------------------------------
Holding both sides' gates from the ramp start and driving them only during
clocks 0 to 3, with a 12 uA follower, left the input node free during the
hold. Every residual current then drove the node towards a rail, and the
next tracking window started from far outside the loop's range, so no
frame settled. The input side must stay regulated in every phase.

5.6 The held-gate mirror did not carry over corners
---------------------------------------------------
The mirror of 5.3 (no equalisation, output gates held from the crossing to
the reset, a stop in the output path) was rebuilt on a copy of the project
and run at every corner. Its worst history error was 4.2% at tt, 8.0% at
ss_cold and 15.0% at ff_hot (scratch history deck with three stepped
channels, schematic), with the proof at tt right on 10 of 10 frames from
both bases and 58.0 and 65.5 uA of supply. The low-VT MOS compensation is
near threshold at 1 uA, so the 1 uA loop crossed over at 2.98 MHz at
ss_cold but at 2.17 MHz at ff_hot. Falls overshot at ss_cold (-7.8%, 2.0 uA
after 5.5 uA) and were still 41 mV short at the ramp start at ff_hot
(+14.8%, 1.03 uA after 5.5 uA).

5.7 Stopping the copy in reset dumped charge onto the ramp
----------------------------------------------------------
A stop in the output path gated by the inverted RST left the cascode and
finger drains at VDD through the reset, and they discharged onto the ramp
at its start. The held 1 uA crossing moved from 136 to 55 ns at tt and the
history error reached 63% at tt and 215% at ff_hot. The variant was dropped.

5.8 A stronger follower and current limit left ff_hot alone
-----------------------------------------------------------
A sink of 17 um (about 4.5 uA) and a limiter of 40 um gave 6.2%, 6.2% and
15.2% at tt, ss_cold and ff_hot. The limiter width changed nothing.

5.9 Compensation by the MIM alone
---------------------------------
A 14 x 14 um MIM without the MOS capacitor made the 1.03 uA point nearly
the same at every corner (+4.6%, +7.7%, +2.1%), but the phase margin at
5.5 uA fell to 45.6 deg at ff_hot and rises overshot by 15.5% (5.0 uA after
2.0 uA, ff_hot). 16 x 16 um was too slow (+18%, +22%, +15.5%), and 12 x
12 um left 38 deg at ff_hot.

5.10 Mostly-MIM compensation, the best of the attempts
------------------------------------------------------
A 13 x 13 um MIM with a 3/8 um low-VT MOS capacitor held the 1 uA phase
margin at 62.5 to 62.9 deg over the corners. The history bench gave 8.2%
at tt, 7.8% at ss_cold and 11.3% at ff_hot, every time from a fall that had
not settled, and the proof from 1.00 uA at ff_hot was right on 2 of 10
frames, because a winner that fell by 23% crossed early by more than the
3% step. The 1 uA approach would have to be about three times faster, which
the loop's margin at 5.5 uA does not allow. The variant was not built in.

5.11 Resetting the mirror to a fixed state
------------------------------------------
Charging the eight gates to a fixed state every frame, or forcing the
follower's gate while it conducts, was estimated at 8 to 33 uA of average
supply and was not built.

5.12 The equalisation made the held frame the wrong reference
-------------------------------------------------------------
The history bench of Release 2 held the final current for one frame after
its largest step (5.5 uA to the final) and took that frame, and a 2% step
after it, as its reference. With the extracted array the held frame was
itself still recovering, so the 2% step advanced the crossing by 0.61 ns
instead of about 1.9 ns and the bench read 156% at tt and no value at one
ss_cold point. The bench now holds the final current from the start, steps
by 2% in frame 2 and holds that in frame 3 before any large step.

With a settled reference the product mirror still read 204% at tt
(1.03 uA after 5.5 uA, others at 5.5 uA, extracted array, development run),
because the held frame itself is disturbed by the equalisation. Waveforms
of the held channel (tt, schematic and extracted) showed the input node
pulled from 1.33 to 1.07 V by EQ, staying there for about 30 ns after EQ
fell while the follower was cut off, and the slew assist then pulling the
gates down to the 5.5 uA level. The gates were still 80 mV (schematic) and
140 mV (extracted) below their settled value at the ramp start, so the
held crossing came 20 to 35% early and depended on the other inputs far
more than on the channel's own. The extracted assist fires about 10 ns
later than the schematic one, which is why the extracted figure was the
larger. Blocking the assist during EQ alone changed nothing, because it
fires after EQ has fallen. Holding EQ low in the same circuit gave the
figures of doc/architecture_changes.rst 1.4, and the equalisation was
removed.

5.13 A proportional assist and a ramp stop, not built in
--------------------------------------------------------
Without the equalisation the history error comes from the loop's own
landing. A scratch deck with channel 7, the bias and an ideal reset
(within 0.6% of the history bench) screened some thirty variants of the
mirror without equalisation on the schematic. The table gives the worst
history error of the main steps, with the others at 5.5 uA. The best
variant was then run on the history bench (schematic, finals 1.03, 2.0
and 5.0 uA, others at 5.5 uA).

.. table:: Mirror variants without equalisation (schematic, scratch deck)

   ====  =====================================================  ======  =======  ======
   #     variant                                                tt      ss_cold  ff_hot
   ====  =====================================================  ======  =======  ======
   v1    equalising switch removed, nothing else                19.5%   19.4%    21.9%
   v2    v1, assist pull-down proportional to the shortfall     7.8%    11.2%    8.7%
   g_b   v2, 13 x 13 um MIM and 3/8 um MOS compensation         6.8%    9.3%     8.4%
   s_b   g_b, NMOS ramp stop in the output path                 5.6%    9.0%     8.9%
   u_a   s_b, assist gain 9 (history bench)                     5.9%    5.2%     6.2%
   n_a   u_a with the assist nearly off                         9.0%    7.9%     12.7%
   ====  =====================================================  ======  =======  ======

The ramp stop makes the kick of the ramp reset on the gates (30 to 46 mV
after a long ramp) the same in every frame, and the proportional assist
stops the slam that the switched assist gave 40 to 50 ns into a frame.
Variant u_a kept the proof at tt (10 of 10 from both bases), the phase
margin (49.5 deg or more), gate_slew and detector_window, and drew
66.9 uA on the 4.00 uA ladder, but it missed step_order (-22 to -28%, the
rise from 1 to 5 uA only part done at the ramp start) and assist_settle,
whose pulse count does not fit an assist that never switches. It is about
six times over the 1% row, the rest being a follower slewing at 3.3 mV/ns
and a 1 uA time constant of 30 to 40 ns against 62.5 ns before the ramp
start. It was not drawn and is not built in.

6. Bias guard and bad inputs
============================

6.1 Lost frames reported addresses
----------------------------------
About 1.5 pF of copy and boost gates on the reference pin kept it charged
for more than two frames after the reference was removed. Small, short
devices on the pin and a higher trip fixed it.

6.2 The fixed current through an NMOS diode spread too far
----------------------------------------------------------
Mirroring the fixed current through a diode spread the trip by 5 to 8 times
over the crossings and down to 30 nA, so loss detection took up to 550 ns.
The stack now drives the detect node directly (spread about 2.7 times).

6.3 VBPC was still high in the first frame after the reference returned
-----------------------------------------------------------------------
A catch limited through VBN was too weak. A direct catch switch, gated by
BIASOK, pulls VBPC down while its diode is starved.

6.4 The VBN boost overshot at ff_hot
------------------------------------
VBN went 40 mV high and VBPC 120 mV low, settling in 1 us. The boost copy
was cut from 3/0.5 to 1/0.5.

6.5 The first frame after the reference returned was wrong
----------------------------------------------------------
While the cascodes are cut, the input sources pull the mirror input pins
to about -0.5 V. When IBIAS returns, the pins recharge through the mirrors,
the output copies carry that surge, and every flag rises within about
15 ns of the ramp start, so one address is reported in that frame at tt,
ss_cold and ff_hot. Nothing in lta_bias alone can fix it. The guard's state
now reaches the sequencer as BIAS_OK, and the ramps stay in reset for one
whole frame after the bias returns (doc/architecture_changes.rst, 4.2). The
bad_inputs bench on the extracted array then reports a timeout in the
frame in which the reference returns and in the next, and the right
address from then on, with no wrong report at tt, ss_cold or ff_hot
(signoff sim, one run a corner, before the clock gating of 7).

6.6 The slew assist ran in steady state in some samples
-------------------------------------------------------
The assist's sense copy (0.5/0.5 um) fell below its reference in 4 of 30
mismatch samples at ss_cold and 5.5 uA, so the pull-down stayed on and
fired at every ramp reset. Longer sense devices fixed it
(doc/architecture_changes.rst, 1.2).

7. Sequencer flow and supply
============================

Each figure below is the sequencer's supply current at typical from the
routed netlist (sequencer_flow, activity of a 40-frame run), at 64 MHz
unless the row names another clock.

.. table:: Sequencer supply by design

   ==================================================================  =======
   design                                                              uA
   ==================================================================  =======
   ungated, 22 flip-flops, stock clock tree                            62.3
   start gate (clocks 0 to 4) and bias gate (14, 15), stock tree       73.6
   the same with small clock buffers and no latency balancing          42.2
   clock buffers removed after the tree is built, two-bit state        31.1
   counter clocked through a gate held open                            31.1
   gates split into clocks 0, 1 and 4 and clocks 2 and 3               28.8
   Gray counter, each bit gated only when it toggles (reverted)        31.0
   phase and sample, one-frame pipeline (built)                        32.5
   32 MHz clock, 8 clocks a frame, falling-edge flops (not adopted)    20.6
   ==================================================================  =======

7.1 Gating first raised the supply current
------------------------------------------
The stock clock tree balanced the latency through the gates with ten
clkbuf_8 and delay buffers, 84.5 uW in the tree alone. The flow now builds
the tree with small buffers and no latency balancing, and post_cts.tcl
removes them, so the clock pin and the gates drive their loads directly.

7.2 Hold cells on the counter paths
-----------------------------------
Without buffers the ungated counter was clocked ahead of the registers
behind the gates, and 29 hold delay cells (about 7 uW) appeared. The
counter is now clocked through a gate held open, and three hold cells are
left.

7.3 remove_buffers took every buffer
------------------------------------
Given one Tcl list, remove_buffers found no buffer of that name and fell
back to every buffer in the design, the port buffers included. The list is
now expanded into separate arguments.

7.4 Synthesis recoded the state to one-hot
------------------------------------------
Yosys recoded the two-bit mode register to one-hot, adding a flip-flop.
The register carries ``fsm_encoding = "none"``.

7.5 A Gray counter cost more than it saved
------------------------------------------
Four more clock gates and the Gray-to-binary decode drew more than the
clocking they saved (31.0 against 28.8 uA). The binary counter was kept.
A ripple counter is estimated at about 19 uA, so gating alone cannot reach
15 uA at 64 MHz, and the row stands pending.

7.6 A 32 MHz clock did not reach 15 uA
--------------------------------------
The outputs phase and sample and the one-frame pipeline of the dynamic
mirror raised the routed sequencer from 28.41 to 32.54 uA, because it has
three more flip-flops and two more output buffers, and its read group is
clocked at clocks 15, 0, 2 and 3. On a scratch copy this design was
rebuilt for a 32 MHz clock with 8 clocks a frame. The ramp start (46.875
ns), the sample fall and the VALID capture (234.375 ns) come from three
flip-flops on the falling edge behind a fifth clock gate. ramp_reset,
sample and clear each join a falling-edge flop to a rising-edge one
through a single gate, with overlapping pulses, so they cannot glitch. An
Icarus run gave every pin event at the same time as at 64 MHz, apart from
the frame, ready and timeout strobes, which are 31.25 ns wide. The flow on
the copy gave 20.58 uA from the routed netlist (counter 4.2 uA, five clock
gates 4.9 uA, other flip-flops 5.5 uA, logic 4.5 uA, port buffers 1.5 uA).
Setup slack was 9.66 ns, hold slack 0.070 ns, there were no route
violations, and the netlist's frame run reported all 42 frames right. The
clock energy halves, but the energy that each register takes in a frame
does not, so the row is still missed by 5.6 uA.

The change is not adopted. It would move the host clock and the clock
source of every frame bench to 32 MHz and start frame 0 at the third 32
MHz edge after rst_n, which moves tf0 and trst of the frame benches. It
would also widen the strobes and the clear pulse of a held frame, restart
62.5 ns instead of 46.9 ns into the frame after a flush, and need the
self-checking testbench recounted for 8 clocks a frame.

8. Layout and benches
=====================

8.1 EQ coupled onto every input node
------------------------------------
The EQ and IIN tracks were neighbours, which put 7.8 fF between them. The
tracks are now ordered analog nodes, bias lines, switching nets, with
supplies facing the next cell (0.8 fF).

8.2 The ramp wiring was 33 fF
-----------------------------
The reset switch and detector sat at the far end of the rows from the ramp
capacitor. The output cascode, detector and reset switch now sit beside
the capacitor (20.7 fF).

8.3 Switching wiring raised the supply current
----------------------------------------------
Closely packed buses and long switching tracks added 6.5 uA to the
extracted proof and 36 fF from EQ onto VBN. The bus order is now RST, EQ,
EQBUS, VDD, VBN, VBPC, VSS with 1 um gaps, and the equalising devices sit
next to the buses (550 fF of switching wiring, 3.1 fF from EQ to VBN,
4.5 uA above the schematic).

8.4 The offset deck's channels took their ports in the wrong order
------------------------------------------------------------------
The first deck built from channel instances passed RST EQ VBPC VBN to a
cell that takes RST VBPC VBN EQ, and one sample read 15.6%. With the right
order the samples agree with the array deck within 0.10%.

9. Dynamic mirror
=================

The figures below come from schematic runs of the copier, ramp_slope and
mirror_step benches (signoff sim, one channel with its bias and the tree's
switch drivers) unless a run is named.

9.1 A diode switch closed onto the ramp at ff_hot
-------------------------------------------------
SAMPLE rises with PHASE at clock 0, and the first drivers delayed it by
eight long inverters against six long and two short ones for the last
phase tap. At ff_hot the enable won that race on PHASE's falling edge, so
copier B's diode switch closed for a moment while its output already sat
on the ramp in reset. B then delivered 7.5% more than it had sampled at
1 uA and A only 0.7%. The enable's delay is now fourteen long inverters,
twice that of the last tap, and both copiers deliver within 0.01 points
of each other at every corner.

9.2 An ammeter on the ramp read the copy 4% low
-----------------------------------------------
The first copier figure was the current through a 0 V source between the
mirror and the ramp. About 9 fF of the copier's own drain node rides up
with the ramp on the copier's side of that source, so the reading fell
3.8% below the copier's current at 1 uA while the crossing saw the same
9 fF as ramp capacitance. The copy is now the copier device's own drain
current (ngspice's savecurrents), and the drain node counts as ramp
capacitance in the model bench's AC sweep.

9.3 The detector's gate bends the ramp at the trip
--------------------------------------------------
The ramp_slope row asks for the slope at the detector's trip within 1% of
the slope at 0.2 V at 5.5 uA. With the built detector the slope falls by
2.8% at ss_cold, 10.0% at tt and 16.4% at ff_hot. The copy itself is
straight. With the detector replaced by 60 fF the same bench reads 0.10%
at tt and 0.04% at ff_hot, and the copier's current into the ramp stays
within 1% from 0.1 to 0.7 V at every corner. The bend is the first
inverter's NMOS (2/3 um, about 50 fF of gate) coming into inversion at the
trip, with its Miller capacitance as the output starts to move. Two
smaller first inverters were run on copies of the channel.

.. table:: Slope error at the static trip, 5.5 uA (ramp_slope, schematic)

   ========================================  =======  ======  ======
   first inverter (NMOS, PMOS)               ss_cold  tt      ff_hot
   ========================================  =======  ======  ======
   2/3 and 1/4 um, built                     2.8%     10.0%   16.4%
   1/1.5 and 0.5/2 um, a quarter the area    1.6%     4.5%    7.0%
   0.5/0.75 and 0.42/1.05 um                 0.8%     2.0%    2.6%
   none, 60 fF in its place                  -        0.1%    0.04%
   ========================================  =======  ======  ======

Even the smallest inverter misses the row, and its area would raise the
trip mismatch about 3.5 times, past the offset budget. Meeting the row
needs a detector whose input capacitance stays constant through the trip,
for example an input device that stays inverted (a follower ahead of the
inverter) with its Miller path cascoded. That is a new detector, not built
in this release, and ramp_slope stands pending with these figures.

9.4 The model counted the detector's Miller capacitance twice
-------------------------------------------------------------
On the extracted array the model bench first read delay_error_pct of
3.56% at 5 uA at tt, the model 1.25 ns slow. Its ramp capacitance comes
from AC points at a DC-held ramp voltage, and at 0.6 V the detector's
first inverter sits at its full gain, so the sweep read 293 fF against
228 fF at 0.3 V. A ramp that passes the trip in nanoseconds never sees
that gain. The model now integrates the ramp up to 0.1 V below the static
trip, and the detector delay counts from that level on a ramp of the
corner (model_detector), so the region around the trip is measured as a
transient. The error fell to 2.58% at tt, 3.03% at ss_cold and 2.41% at
ff_hot at 5 uA.

9.5 A large copy starts its ramp above 0 V
------------------------------------------
The start lag ran from RST falling to the ramp rising through 0 V, and at
5 uA the ramp never dips below 0 V, so the lag read zero. The copy
flowing through the reset switch holds the ramp a few millivolts up, and
the switch releases it over its fall time. The lag is now the instant at
which the ramp, extended back as a straight line through its 0.05 V and
0.15 V crossings, leaves 0 V, which reads -0.23 to -0.46 ns at 5 uA. The
model bench then gives at most 1.85% (ss_cold, 5 uA) on the extracted
array.

9.6 A large VBPC capacitor slowed the bias start
------------------------------------------------
Raising VBPC's decoupling from 1.5 to 12 pF cut the kick of finding 33 of
doc/design_review.rst from +1.91% to +0.13%, but with 0.7 uA in its diode
VBPC then took several microseconds to settle after a start, and
bias_startup found one of its two cases unsettled at the end of the run at
five crossings (ff 1.62 V 70 C, ss 1.98 V 70 C, fs 1.62 V 0 C, fs 1.62 V
70 C, fs 1.98 V 70 C). VBPC now carries 6 pF and the diode 1.5 uA, which
gives +0.37% on the same case and a start within the run at every
crossing (make crossings bench list, development run).

9.7 A narrower arbiter sweep lost the planted fault
---------------------------------------------------
To save CPU time the comparator_skew sweep was cut from +-100 ps to
+-80 ps. Under the planted fault arbiter_delay_load the decision point
lies beyond -80 ps at ss_cold, so the sweep never flipped there, the bench
gave no value and signoff did not count the fault as caught (the first CI
run of this release). The sweep is back to +-100 ps, where the fault reads
57.5 ps at tt.

9.8 A 1 uA input timed out at ss, 1.98 V, 0 C
----------------------------------------------
At ss, 1.98 V, 0 C with passives high, the proof ladder from 1.00 uA
with 10 GOhm sources (proof_pin, so that each pin carries the programmed
current) read 0 of 10 frames right: every frame reported a timeout, the
last flag 1.26 ns before SAMPLE's fall and the latch 1.5 ns after it
(development run, extracted array). The detector bench read 181.2 ns
there against detector_window's 180 ns. The first inverter's trip rises
with VDD (ramp level at the flag 0.662 V at 1.62 V and 0.715 V at 1.98 V,
ss, 0 C), the MIM sits at its high corner, and the inverter's 1/4 um PMOS
put 4 um2 of gate on the ramp through the whole conversion. The plan had
named sf with passives high at 1.98 V, 0 C as the latest crossing, which
came 12 ns earlier, the crossings configuration held ss only at 1.62 V,
0 C and at 1.98 V, 70 C, and the proof bench's 100 MOhm sources add about
8 nA to a 1.00 uA input.

The PMOS is now 0.42/4 um. Its weaker pull-up lowers the trip towards the
NMOS threshold and its gate is 1.7 um2. The NMOS, whose area sets the
trip mismatch, is kept. The sizes run on copies of the detector are given
in the table below (detector bench, schematic, development runs).

.. table:: 1 uA ramp start to flag, and 5.5 uA at ff, 1.62 V, 70 C, in ns

   =========================  ==============  =======  =====  ===========
   first inverter (NMOS,      ss, 1.98 V,     ss_cold  tt     5.5 uA, ff,
   PMOS)                      0 C                             1.62 V, 70 C
   =========================  ==============  =======  =====  ===========
   2/3 and 1/4 um, before     181.2           164.3    153.7  27.3
   2/3 and 0.42/4 um, built   164.0           153.0    139.4  24.8
   3/2 and 0.42/4 um          157.3           148.0    133.5  23.3
   2/3 and 0.42/6 um          166.9           157.7    142.5  25.9
   1.5/2 and 0.5/4 um         160.1           148.6    134.9  23.4
   =========================  ==============  =======  =====  ===========

The built sizes keep the NMOS as it was, so the trip mismatch stays that
of the measured offset, and leave 16 ns below detector_window. With them
the offset bench read 0.47% at 1 uA and 0.43% at 5 uA (30 samples, tt,
schematic, development run) against 0.44% and 0.41% before, and
proof_pin at ss, 1.98 V, 0 C read 10 of 10 frames right with the last
flag 18.6 ns before SAMPLE's fall. The crossing is now in the crossings
configuration, and the rows proof_latest, flag_to_sample_latest and
detector_window_latest hold ss_cold moved to 1.98 V.

9.9 The copier bench's copy moved with the time step
----------------------------------------------------
After the detector change of 9.8 the copier bench read copier_gain of
0.34 points at sf, 1.98 V, 0 C with passives high, against 0.0013 before,
because one copy of copier B at 1 uA came out 0.34 points above copier
A's. The detector does not enter the copy. The same deck gave different
copies with the time step and reltol, as the table below shows (sf,
1.98 V, 0 C, nominal and high passives, development runs).

.. table:: Copier gain error at 1 / 5 uA and single-copy jumps

   ======================  ============  ===================================
   settings                gain error    jumps of one copy
   ======================  ============  ===================================
   0.2 ns, reltol 1e-3     0.22 / 0.20%  +0.34 points (B, 1 uA, cap high)
   0.1 ns, reltol 1e-3     0.14 / 0.15%  none seen
   0.05 ns, reltol 1e-3    0.17 / 0.16%  none seen
   0.025 ns, reltol 1e-3   0.41 / 0.36%  none seen
   0.2 ns, reltol 1e-4     0.40 / 0.45%  -0.11 points (B, 5 uA, cap high)
   0.1 ns, reltol 1e-4     0.37 / 0.34%  +0.11 and +0.08 points (B, 5 uA)
   0.05 ns, reltol 1e-4    0.45 / 0.45%  none seen
   ======================  ============  ===================================

The charge that the diode switch leaves on the hold node depends on how
the solver resolves its gate edge, which comes from the drivers' inverter
chain and not from a source breakpoint. The copier bench now runs with
reltol 1e-4 and a 0.05 ns step, where A and B agree within 0.001 points.
The gain error itself is uncertain by about 0.05 points from these
settings, the change across a 2% step by far less. The frame benches keep
their own steps; their copies were not checked this way.
