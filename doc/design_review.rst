===========================
mintree design review table
===========================

The plan was reviewed before design by reviewers who had no part in it,
and the design's changes to it were reviewed again in the same way. Each
finding below gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. The results quoted are from
schematic runs named in the last column, at the corners named there.

1. Findings on the plan
=======================

The first table holds the findings made on the plan before design.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run, result
   * - 1
     - Mirror history. A plain diode mirror settles with a time constant of
       100 to 150 ns at 1 uA, so in a rotation frame the rival that has just
       risen from the smallest value is reported on most frames.
     - blocks proof and pair rows
     - Source-follower gate drive and equalisation of the eight input nodes
       in clock 0. The proof's rotation runs in the adverse direction, and
       the pair bench enters its first scored frame from 5.50 uA.
     - proof bench at both base currents, pair bench, mirror_step bench
       (leftover current at each ramp start, row step_order at every
       corner). Proof 10 of 10 frames at both base currents and every corner; pair 4 of 4 at every corner. The mirror_step bench shows the 1 uA channel starting its ramp up to 111% high after settling down from the frame mean (ff_hot), which compresses but never reverses the order.
   * - 2
     - Offset against settling. The mirror area that the offset needs did
       not fit the settling limit, and a 30-sample sigma scatters by 13%.
     - blocks offset_sigma
     - 110 um2 per matched device, four fingers each drawn as a separate
       instance, time difference referred to the input through a 2% step in
       the same sample.
     - offset bench, 30 samples at tt at 1 uA and 5 uA. 1.29% at 1 uA and 0.73% at 5 uA (tt, 30 samples), against 1.5%.
   * - 3
     - Trip point and ramp capacitance. An inverter trips near 0.6 V, not
       mid-supply, and the ramp node carries gate and wire capacitance
       beyond the MIM, so the 1 uA crossing moves towards the window's end.
     - blocks proof at the range crossings
     - Budgets use the real trip and ramp capacitance. The detector's first
       inverter is sized for a trip near 0.61 to 0.67 V.
     - detector bench at every corner (row detector_window, at most
       180 ns). 141.3 ns at tt, 151.2 ns at ss_cold, 135.8 ns at ff_hot. The worst crossing of the ranges has not been run.
   * - 4
     - Stale reports. During reset or after a stop the latch keeps VALID and
       an old address, and the first frame after release would report it.
     - blocks proof rows
     - clear is held high during reset and while stopped, and only an armed
       frame reports. The proof run lasts to clock 4 after the tenth frame.
     - sequencer_sim bench (Icarus): VALID and address 5 held across rst_n,
       while stopped and while running, give no ready or timeout.
       0 failures and 0 unknown outputs.
   * - 5
     - Tie across the root. With channels 3 and 4 tied, the root arbiter can
       be metastable when the latch clocks, and an encoder ahead of the
       latch could read it two ways.
     - degrades the tie behaviour
     - The latch holds the seven raw decisions and the encoder follows it.
     - tree_tie bench, flags 3 and 4 skewed by 0, +1, -1, +10 and -10 ps at
       every corner (row tie_address). Every frame gave 3 or 4 with VALID at tt, ss_cold and ff_hot. At ss_cold the root arbiter was still unresolved when the latch sampled in the 0 and +1 ps frames, and the encoder after the latch still gave a tied address.
   * - 6
     - Setup compensation on the wrong input. Delaying D by the setup time
       moves the decision point to twice the setup time.
     - degrades pair margin
     - The delay sits on the clock path of each arbiter.
     - comparator_skew bench, 5 ps steps from -100 to +100 ps, swept both
       ways, at every corner (row arbiter_decision, within 50 ps).
       Decision point within 7.5 ps of zero at every corner.
   * - 7
     - Unstable fallback. A 3 uA follower with only the pin's capacitance on
       the input node has about 26 deg of phase margin at 5.5 uA.
     - blocks mirror_stability
     - A compensation capacitor on the input node.
     - mirror_loop bench at 1 uA and 5.5 uA, every corner (row
       mirror_stability). At least 50.7 deg (ss_cold, 5.5 uA); the 60 deg aim is reached only at ff_hot, 1 uA.
   * - 8
     - Small slips in the plan's figures (5.5 uA crossing time, MIM
       corners).
     - cosmetic
     - Corrected in the plan.
     - none needed

2. Cases from a second reading of the plan
==========================================

The second table holds two cases found by reading the plan and the
specification after design had started.

.. list-table:: Cases from a second reading
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run, result
   * - 9
     - Gate slew. With channel 0 at 1 uA and the rest at 5 uA, then channel
       1 at 4.5 uA and the rest at 5 uA, channel 0's gates must fall about
       0.23 V while only the follower's sink pulls them down, so channel 0
       still delivers about 3 uA at the ramp start and is reported instead
       of channel 1.
     - blocks correct operation outside the scored frames
     - A slew assist in each mirror pulls the gates down, current-limited,
       while the follower is cut off (doc/architecture_changes.rst,
       section 1.1).
     - slew bench, the two frames and the step back, whole macro with the
       sequencer, every corner (row gate_slew). 3 of 3 frames at every corner. With the assist removed from a scratch copy, channel 0 started frame 2 below channel 1 at every corner.
   * - 10
     - One-frame enable. A host that lowers enable after one frame strobe
       never gets the result, because the next frame never runs and clear
       erases VALID.
     - blocks single-frame use
     - After the last frame the sequencer runs clocks 0 to 2 with the ramps
       in reset, reports, then disarms and holds clear high.
     - sequencer_sim bench: one-frame enable giving one ready or one
       timeout, enable falling at clock 9, enable rising at each clock of
       the flush. 0 failures.

3. Findings on the design's changes
===================================

The design's changes (doc/architecture_changes.rst) were given, with the
specification and the plan and nothing else, to a reviewer who had no part
in them. The reviewer reasoned from those documents and simulated stand-in
devices of its own choosing, not the project's netlists. The third table
holds its findings and how the design stands against each.

.. list-table:: Findings on the design's changes
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - 11
     - Follower drain diode without headroom. A standard-VT PMOS diode in
       the follower's drain leaves the follower only 12 to 26 mV of
       drain-source voltage at 1 uA, so it can hardly pull the gates up,
       and a winner falling from 1.23 to 1.00 uA still delivers 8 to 10%
       too much at the ramp start.
     - blocks proof rows with a standard diode
     - The diode and its copy are pfet_01v8_lvt (2/0.5 and 0.5/0.5), the
       reviewer's own proposed fix.
     - proof bench frames 3 to 10, in which every winner has just fallen
       from the largest value. 10 of 10 frames at every corner.
   * - 12
     - Follower mismatch missing from the offset budget. During
       equalisation the gates differ only by the followers' offsets, which
       the reviewer puts at 0.93% at 1 uA for a 4/0.5 follower.
     - blocks offset_sigma at that size
     - The follower is 16/1 and its sink 13.5/3, sized for matching.
     - offset bench, 30 samples at 1 uA. 1.29% at 1 uA (tt, 30 samples).
   * - 13
     - Slew-assist trip close to the standing current. SENSE compares a
       quarter of the follower current (about 1 uA) with 0.58 uA, a margin
       that shrinks at 5.5 uA and ss_cold and that small devices spread by
       about 12%. A channel whose assist fires in steady state closes a
       loop that no bench breaks.
     - degrades margin
     - Not changed in this release. The trip margin over mismatch and the
       assist's own loop are not yet shown.
     - listed in signoff/pending as assist_margin
   * - 14
     - Supply current at 4 uA near the limit, with the ramp clamp keeping
       every output copy on and the SENSE branches drawing 4.8 uA.
     - degrades margin
     - The clamp was dropped before this reading (doc/design_failures.rst,
       3.7). The SENSE current remains.
     - proof bench at 4.00 uA, typical, supply_ua. 72.4 uA at 4.00 uA and 57.8 uA at 1.00 uA, against 80 uA.
   * - 15
     - Start-up loop through the bias-lost guard. If the VBN branch were
       cascoded from VBPC, the guard would hold VBN at zero for ever.
     - blocks every row if so built
     - The VBN diode is fed by an uncascoded PMOS copy of the reference,
       and the guard drives VBPC through a PMOS pull-up alone, so no such
       loop exists. A supply-ramp run with IBIAS applied before and after
       VDD has not been made.
     - listed in signoff/pending as bias_startup
   * - 16
     - Guard window against its trip spread. Lost VBN is up to 0.45 V while
       normal VBN is about 0.51 V at ff_hot, and the trip moves with supply
       and skewed corners, so the guard can miss or trip falsely.
     - degrades margin
     - Not changed. The proof passes at every corner run so far, which
       shows no false trip there; the skewed corners and both supply ends
       have not been run.
     - listed in signoff/pending as bias_guard_window
   * - 17
     - Ramp clamp without saturation margin, and its leakage figure.
     - degrades margin
     - The clamp was dropped, so neither applies.
     - none needed
   * - 18
     - Setup compensation by a dummy load over skewed corners. A delay set
       by a PMOS edge and a setup time set by NMOS devices can drift apart
       at sf and fs.
     - degrades pair margin
     - Not shown. The lock's corners are tt, ss and ff.
     - comparator_skew at tt, ss_cold and ff_hot; the skewed corners are
       part of the range crossings listed in signoff/pending

The reviewer walked the flush after enable falls through every order of
enable, rst_n and VALID it could construct and found no lost, repeated or
misassigned result. It also found the transmission-gate equaliser's charge
injection (0.002 to 0.008% between channels) and the balanced AND gates
sound.

4. Findings on the first release
================================

The first release was read as built and run on inputs that its benches did
not hold. The fourth table holds those findings and the test or run that
now covers each. Figures come from the signoff run of this release on the
schematic unless a run is named.

.. list-table:: Findings on the first release
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - R1
     - Mirror history. A channel stepped from 5.5 to 1.03 uA crosses about
       10% late and one stepped from 1.0 to 5.0 uA about 5% early, so close
       decisions after large input changes fail.
     - blocks correct operation in use
     - The equalisation is removed (doc/architecture_changes.rst 1.4),
       which cut the error of 1.03 uA after 5.5 uA among 5.5 uA inputs
       from 204% to 0.3% at tt on the extracted array. The loop's own
       landing still misses the row, and the best of thirteen attempts
       reached 5.2 to 6.2% on the schematic (doc/design_failures.rst 5).
     - history bench, row history_error, six points at every corner, CI
       run: worst 30.5%, 39.5% and 24.5% at tt, ss_cold and ff_hot (5.0 uA
       after 1.0 uA), 1.6 / 6.0 / 10.5% for a 1.03 uA final. Pending.
   * - R2
     - Supply budget. The analog macro draws 72.4 uA on the 4 uA ladder and
       76.1 uA on the pair frames, and the sequencer about 30 uA more.
     - blocks the macro's total supply
     - Not fixed in the product. Holding the output gates from each
       crossing and stopping each ramp near 1 V saved 3.9 uA on a scratch
       copy.
     - rows supply_budget and supply_top (proof at 4.00 uA, pair, tt, CI
       run, extracted array). 74.4 and 77.1 uA. Pending.
   * - R3
     - Offset bench blind to recovery. With all inputs equal the
       equalisation moves no node.
     - degrades offset_sigma margin
     - The same offset with the other six inputs at 5 uA. It read 3.32%
       while the channels recovered from the frame's mean, and 1.13% once
       the equalisation was removed.
     - offset_spread bench, 30 samples at 1 uA, tt, CI run. 1.13% against
       1.5%, met.
   * - R4
     - Bias-lost guard window. Lost VBN lies within 60 mV of normal VBN at
       ff_hot.
     - blocks every row where it trips
     - The guard compares a copy of the reference current with a fixed
       current from a long stack (doc/architecture_changes.rst, 2.1).
     - bias_guard bench at every corner (rows bias_guard_present and
       bias_guard_lost, at least 3). Present margin 6.65, 9.10 and 5.60,
       lost margin 31.8, 30.8 and 29.5 at tt, ss_cold and ff_hot. At the
       fourteen crossings of doc/crossings.rst the present margin is 4.85
       or more and the lost margin 21.2 or more. A finer sweep of the guard
       alone over sixteen crossings gave 4.21 and 20.4 at worst.
   * - R5
     - Proof frames no longer adverse to this mirror.
     - degrades coverage
     - The locked proof stays. The history bench steps both ways.
     - history bench
   * - P1
     - Settling cannot be bought within the supply budget. 1% by
       small-signal settling needs 7 to 9 uA a follower.
     - blocks history_error
     - Confirmed on scratch copies. An 8 uA follower still missed 1% for
       the 1.03 and 5.0 uA finals (doc/design_failures.rst, 5.2).
     - history bench. Pending.
   * - P2
     - The macro's total is judged by nothing, because the locked supply row
       sees the analog part alone.
     - blocks the macro's total supply
     - Rows supply_budget and supply_top now bound the analog part. The
       sequencer's share comes with its flow.
     - supply rows, pending; sequencer_flow pending
   * - P3
     - The switch-over redraws the offset and strips the wire loads.
     - degrades margin
     - The offset deck builds the array from eight itc_channel instances and
       stays on the schematic. The estimated wire loads left the files that
       LVS reads and are added by node name in the schematic benches.
     - offset bench, 30 samples at 1 uA: 1.293% against 1.266% for the array
       deck with the same seeds (samples within 0.10%). LVS of itc_array
       matches.
   * - P4
     - CI over 30 minutes with the extracted array.
     - degrades the CI aim
     - One extracted proof run took 1.16 times the CPU time of the
       schematic one (181.9 against 156.4 s, tt, 1.00 uA). The macro
       configuration is not switched to the drawn array yet.
     - A whole CI run took 21 minutes on 8 cores with the drawn array's
       own configuration and the schematic macro.
   * - P5
     - A removed IBIAS still draws 9 nA, which a ratio guard reads as
       present.
     - blocks bad_inputs
     - The fixed-current comparison of R4. The first frame after the
       reference returns is still wrong, because the input pins were
       pulled to about -0.5 V while the cascodes were cut.
     - bad_inputs bench at every corner (row bad_inputs): 1 wrong report at
       tt, ss_cold and ff_hot, recovery 1 frame. Pending.

5. Findings on the changes of this release
==========================================

The changes of this release (the bias-lost guard, the drawn array, the
history bench and the proposed mirror without equalisation and with the
output gates held after each crossing) were given, with the specification
and the plan, to a reviewer who had no part in them. It read the netlists,
the layout script and the benches, and simulated the scratch copy of the
proposed mirror at ss_cold and ff_hot and the bias at ten corners. It ran
no DRC, LVS, whole-macro or mismatch run. The fifth table holds its
findings.

.. list-table:: Findings on the changes of this release
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - 17
     - The proposed mirror's history error grows at the corners and changes
       sign. Its worst steps read -9.2% at ss_cold (2.0 uA after 5.5 uA)
       and +14.3% at ff_hot (1.03 uA after 5.5 uA), against 4.8% at tt.
     - blocks history_error
     - The mirror is not built into the product. A further attempt must be
       run at ss_cold and ff_hot in the design loop, and the assist's limit
       and the follower's damping must track over corners.
     - history bench at every corner (row history_error), pending
   * - 18
     - With that mirror at ff_hot a proof rotation frame (winner falling
       1.23 to 1.00 uA, rival rising 1.00 to 1.03 uA) keeps the right order
       by 0.69 ns against 4.02 ns held, about 0.5% of input, less than the
       channel offset.
     - degrades proof_corners margin
     - As 17. A winner-and-rival case belongs in the history bench before
       such a mirror is adopted.
     - none yet
   * - 19
     - With a realistic sink in place of the bench source, the input pins
       sit at 0 V while the reference is lost and still take about a frame
       to recover, so the wrong report in the first frame after the
       reference returns is not a bench effect.
     - blocks bad_inputs
     - The ramps are held in reset for one whole frame after the guard
       releases (doc/architecture_changes.rst, 4.2).
     - bad_inputs bench, no wrong report at tt, ss_cold and ff_hot; three
       hot crossings still give one or two (doc/crossings.rst), pending
   * - 20
     - The ramp and input risers on met4 cross about 1 um2 of two input
       fingers' gates outside the VSS plate.
     - cosmetic
     - None. Every channel is drawn the same way, so it adds no offset
       between channels.
     - LVS and extraction of itc_array

6. Findings on the bias hold, the assist and the clock gating
=============================================================

The changes of doc/architecture_changes.rst 1.2 (longer assist sense
devices), 4.2 (hold after the bias returns) and 4.3 (clock gating) were
given, with the specification and the plan, to a reviewer who had no part
in them. It read the sequencer, its testbench, the bias generator, the
mirror and the flow's constraints and ran no simulation. The sixth table
holds its findings. The fixes of 21, 22, 25 and 26 are built
(doc/architecture_changes.rst 4.4), and 23 is still open.

.. list-table:: Findings on the bias hold, the assist and the clock gating
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - 21
     - A start from reset or from a stop ignores a bias loss that ended just
       before it, because the synchroniser leaves reset as present and
       bias_lost is not updated while stopped. With IBIAS restored at
       100 ns and rst_n released at 101 ns, frame 0's ramps start about
       72 ns after the return, while the pins still recover.
     - blocks bad_inputs in a case no bench holds
     - A catch flop set by BIAS_OK low feeds a three-bit history that
       shifts every eight clocks in every mode, on a counter that runs
       while stopped and in reset, so a loss before a start holds the
       first frames.
     - make sequencer-sim: losses during reset and while stopped ending 1
       to 19 clocks before a start hold frame 0, 0 failures
   * - 22
     - A loss of BIAS_OK shorter than one frame that falls between two
       clock-14 samples is never seen, so that frame and the next convert
       with a disturbed bias.
     - blocks bad_inputs in a case no bench holds
     - The catch flop of 21 is set asynchronously, so a loss of any length
       is kept until the next shift.
     - make sequencer-sim: a 2 ns loss at every clock of the frame holds a
       frame, 0 failures
   * - 23
     - bad_inputs restores IBIAS at one phase, which leaves about 530 ns
       before the first counted ramp. The worst phase leaves 344 ns,
       against a bias recovery of 0.2 to 0.75 us.
     - degrades margin
     - Add the early return phase to bad_inputs. If it fails, raise BIAS_OK
       only once the VBN boost and the VBPC catch are off.
     - bad_inputs on a copy with IBIAS back at the worst phase for
       consecutive frames (ss_cold, section 7): held, then right 444 ns
       after the return; the first frame after a start not run, pending
       (review_bias_return_phase)
   * - 24
     - No row showed that the slew assist fires. An assist that never fires
       gives 0 pulses, which met a lone maximum of 1.
     - degrades coverage
     - assist_settle now needs exactly one pulse after the rise (min 1,
       max 1). A delay figure and a planted fault of the assist are not
       built.
     - assist_step at every corner and crossing, 1 pulse
   * - 25
     - rst_n is released without synchronisation into three clock groups
       of different loads, so at a release within the recovery window the
       mode register can leave reset while the frame strobe does not. The
       flow times rst_n as a plain input.
     - degrades margin
     - A two-flop reset synchroniser on the start group's clock, and
       recovery and removal checks in the flow.
     - make sequencer-sim: release 20 ps before and after an edge;
       sequencer_flow: recovery 10.59 ns, removal 0.051 ns (rows
       sequencer_recovery and sequencer_removal)
   * - 26
     - A bias loss at the start of the last frame before a stop leaves
       bias_lost set, so the first frame after the next start is held and
       reports a false timeout.
     - cosmetic
     - As 21. The history ages in every mode, so a loss more than 32
       clocks before a start is forgotten.
     - make sequencer-sim: a loss at the last frame start before a stop,
       the frames after the restart convert

The reviewer found the following sound: no register changes at an edge at
which its gate is closed, in running, flushing and stopped modes; the
synchronisers sample at the same instants as in the ungated design; the
latch-and-AND gate models cannot glitch; the bias synchroniser keeps a full
clock period to resolve; held frames are armed and report a timeout as the
table of section 7 of the plan requires; BIAS_OK is driven rail to rail at
both supply ends against the bridge's half-supply threshold; and the
assist's steady ratio of 1.91 to 2.44 at ss_cold leaves it off.


7. Findings on the mirror without equalisation and the bias catch
=================================================================

The removal of the equalisation (doc/architecture_changes.rst 1.4) and the
bias catch with its reset synchroniser (4.4) were given, with the
specification and the plan, to a reviewer who had no part in them. It read
the mirror, the tree, the sequencer, its testbench and the flow's
constraints, ran the Icarus testbench with added scenarios on a copy, and
ran the bad_inputs bench four times on a copy with changed frames
(extracted array, one corner each). The seventh table holds its findings.

.. list-table:: Findings on the mirror without equalisation and the bias catch
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - 27
     - An input open in one frame and back at 1.25 uA in the next, just
       above the winner at 1.2 uA. The open pin floats to 1.54 V at tt
       (1.30 V at ss_cold) and only the input current discharges it, since
       the follower keeps conducting and the assist stays off. The pin is
       still 70 mV high at the ramp start, the channel reads about 21% low
       and is reported. The equalisation used to reset this node every
       frame. The bad_inputs bench misses it, because its frame after the
       open input also holds a 0.5 uA input and times out.
     - misses bad_inputs in a case no bench holds
     - A clamp that keeps each mirror input node from rising above its
       1 uA level while the pin draws nothing, set from a replica in the
       bias generator. Not built, pending (review_open_input_return).
     - bad_inputs on a copy with the changed frames, extracted array:
       1 wrong report at tt and at ss_cold with 1.25 uA, 0 with 1.5 uA
       (reported channel late by 14%)
   * - 28
     - bias_catch and bias_lost have no reset. With rst_n released 70 ns
       after power-up and enable high, Icarus shows ramp_reset unknown
       through frame 0, and silicon would hold frame 0 at random and
       report a false timeout. Verilator starts every register at 0, which
       hides it in every d_cosim run, and the reset test stays stopped too
       long to see it.
     - degrades margin
     - Hold rst_n low for 32 clocks with the clock running after VDD is
       up (datasheet 3), or release the internal reset only after three
       bias shifts. Neither is built into the benches or the RTL, pending
       (review_powerup_history).
     - an Icarus testbench on a copy: 12 unknown samples of ramp_reset
   * - 29
     - The testbench case of a loss ending 19 clocks before a start insists
       on a held frame 0, which the design gives only through the phase of
       its counter. With the loss moved 2 or 3 clocks earlier the test
       fails although the design works as documented. The checker accepts
       either outcome from 16 to 32 clocks, so the 21- and 26-clock bounds
       of 4.4 are not checked.
     - cosmetic
     - Tighten the checker to the design's bounds. Not built, pending
       (review_bias_rule_bounds).
     - eight phase-shifted copies of the case: two fail
   * - 30
     - The flow figures of 4.4 were not those of the last flow run.
     - cosmetic
     - The table now quotes the CI run.
     - sequencer_flow, CI run
   * - 31
     - Pending reasons and the datasheet's sections 10 and 11 quoted the
       mirror with equalisation.
     - cosmetic
     - Refreshed from the CI run.
     - reading
   * - 32
     - Section 1.4 showed the binding rows without equalisation only on
       the schematic.
     - blocks a specification row until shown
     - The CI run simulates proof, pair and slew on the extracted array at
       every corner.
     - CI run (README, results)

The reviewer found the following sound: a loss of any length sets the
catch, which is read at the same edge that clears it; a release of BIAS_OK
at a shift edge still leaves the old 1 in bias_lost[0], and a fall there
leaves at least two clocks to resolve; the hold covers 26 to 2 clocks
before the ramp in consecutive frames and 21 to 28 clocks after a start;
a held frame stays armed and reports a timeout; the reset synchroniser's
gate is open whenever the sequencer is stopped; the counter resolves an
unknown start value at its first clock; frame 0 still starts at 109.4 ns;
setup, hold, recovery and removal are positive at both flow corners; and no
equalisation node or port is left in the circuits, benches, RTL or layout.
With IBIAS returning at the worst phase for consecutive frames (ss_cold,
BIAS_OK 38 ns after the reference, 8 ns before a shift), frames 7 and 8
timed out and frame 9 reported right, 444 ns after the return. The first
frame after a start (21 clocks) was not run, so finding 23 stays open.

8. Findings on Releases 2 and 3, and on the plan of the dynamic mirror
======================================================================

Releases 2 and 3 were read as built, and the dynamic mirror was planned
from a one-channel feasibility run. Findings D1 to D8 come from that
review and F1 to F4 from a reviewer who read the revised plan. The table
gives each with the built fix and the run that covers it. Figures marked
"CI run" come from the clean-clone CI run of commit 89133fd, and those
marked "development run" from single `signoff sim` runs.

.. list-table:: Findings on the follower mirror and on the plan of the copier
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - D1
     - The follower mirror remembered the previous frame: history_error
       30.5%, 39.5% and 24.5% at tt, ss_cold and ff_hot on the extracted
       array, after thirteen recorded attempts.
     - blocks correct operation in use
     - The dynamic mirror of two cascoded PMOS copiers a channel in
       ping-pong (doc/architecture_changes.rst 1).
     - history at every corner, extracted array: worst 0.27% (1.03 uA
       after 3.5 uA, tt, CI run)
   * - D2
     - The macro with its sequencer drew 102.8 uA against 80 uA.
     - blocks the supply row for the macro
     - The copier needs no follower, assist or compensation.
     - proof on the 4.00 uA ladder, tt, extracted array: 34.9 uA (CI
       run), with the sequencer's 32.5 uA 67.4 uA in all
   * - D3
     - The sampling copier's gate is the pin, 0.18 V at 5.5 uA at ss_cold
       with a 6/4 um copier.
     - blocks use at the slow corner
     - Copier of 40/2 um in weak inversion.
     - input_headroom (copier bench, schematic): 0.459 V at ss_cold and
       0.434 V at sf 1.62 V 0 C, the lowest of the crossings
   * - D4
     - Minimum-length off switches leaked from the twin's ramp into the
       sampling node at ff and 70 C (0.39% in the feasibility run).
     - degrades history margin
     - Input and output switches 0.5 um long, the diode switch short.
     - leakage at ff_hot measured by the fresh review of section 9: 15,
       7.9 and 4.7 pA (output, diode, input switch), at most 0.002% of
       1 uA; history at ff_hot as in D1
   * - D5
     - Each sample freezes its kT/C noise, about 0.2% of a 1 uA copy,
       which no transient run shows.
     - degrades the wrong-winner figure at 1% gaps
     - A random term of the model estimated from .noise of the sampling
       loop. Not built in this release (pending model_sampled_noise).
     - hand figure of the fresh review: 0.117 mV on 0.305 pF, 0.20 to
       0.21% of a 1 uA copy
   * - D6
     - make proof failed on a fresh clone (no GDS), and exited 1 on a
       missed project row with every frame right.
     - blocks the two-command start
     - make proof builds the layout and the sequencer, and its status
       comes from the frames (mintree.proof_report).
     - tests/test_proof_report.py; make proof in a fresh clone with an
       empty HOME (README, results)
   * - D7
     - crossings/table.py judged every crossing point itself.
     - cosmetic
     - It now copies signoff's verdicts from spec/table.md and lists the
       figures of spec/values.csv.
     - tests/test_crossings_table.py; make crossings (doc/crossings.rst)
   * - D8
     - The offset bench reached its operating point only by ngspice's
       transient fallback.
     - degrades offset_sigma's trust
     - The offset deck starts from the sequencer's reset state, in which
       every hold node has a DC path.
     - offset in the CI run, where signoff notes no fallback: 0.44% at
       1 uA and 0.41% at 5 uA (30 samples, the worse copier)
   * - F1
     - A history bench that alternates previous and final values one frame
       at a time never steps the measured copier.
     - hides a failure
     - Previous values held for two frames (P, P, F), references on the
       same copier, a previous value of 2.3 uA, two entry frames for the
       pair bench, inputs open for two frames in bad_inputs.
     - history, pair and bad_inputs; the history bench on a copy with four
       times the hold capacitance at ss_cold (tests/cases/
       hold_capacitance_x4.patch, section 8.1)
   * - F2
     - A transmission gate's PMOS adds nothing at the trip, so the ramp
       bends there at ss_cold.
     - likely blocks offset and model_delay at the slow corner
     - Low-VT NMOS output switch of W/L 2. The copy into the ramp stays
       within 1% up to 0.7 V at every corner, but the detector's own gate
       bends the ramp at the trip (doc/design_failures.rst 9.3).
     - ramp_slope: 2.8 to 16.4% at the sign-off corners, missed and
       pending; model_delay at most 1.17% (ss_cold, 5 uA, CI run)
   * - F3
     - A long diode switch would raise the gain error's change across a
       2% step to 0.07 to 0.13 points.
     - blocks copier_gain if applied
     - Diode switch 0.84/0.15 um with a 0.42/0.15 um dummy on the
       complementary phase.
     - copier_gain: at most 0.005 points over the sign-off corners and
       the crossings (copier bench, schematic, doc/crossings.rst 3.1)
   * - F4
     - SAMPLE fell at clock 15 where the latest 1 uA crossing lands.
     - degrades proof_corners and array_order margin
     - Ramps start at clock 3.
     - project row flag_to_sample (at least 10 ns): 18.3 ns at ss_cold on
       the 1.00 uA ladder (proof, extracted array, CI run)

8.1 Four times the hold capacitance
-----------------------------------
The history bench must see a copier that cannot settle. A copy of the
project with tests/cases/hold_capacitance_x4.patch applied (0.9 pF more
on each hold node, about four times the gate's capacitance) runs the
history bench on the schematic at ss_cold. The run is recorded below.

The run on the copy read 1.78% for 1.03 uA after 5.5 uA (1.33% after
3.5 uA, 0.80% after 2.3 uA) and 0.005% for 5.0 uA after 1.0 uA, with the
others at 5.5 uA (signoff sim, ss_cold, schematic, a development run of
the bench with one stepped channel). A copier that cannot settle within
its frame therefore reads above the 1% of history_error, and the fall to
1.03 uA, which settles slowest, shows it.

9. Findings on the built dynamic mirror
=======================================

The built mirror, its switch drivers and its bias were given, with the
specification, the plan and section 1 of doc/architecture_changes.rst, to
a reviewer who had no part in them. It simulated its cases on copies of
the benches (schematic, one channel or the eight-channel array with the
tree's drivers, at the sign-off corners and at fs 1.98 V 70 C, sf and
fs 1.62 V 0 C, ff 1.62 V 70 C and ss 1.62 V 70 C). The ninth table holds
its findings, row 38 a later one on the whole macro, and what was done with
each. The runs after the fixes are
development runs on the schematic.

.. list-table:: Findings on the built dynamic mirror
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - 33
     - Channel 0 at 1.03 uA and channel 1 at 1.06 uA, the other six
       stepped from 5.5 uA to 1.35 uA: both ramps grew 1.9% steeper at
       ss_cold, and up to 2.4% at tt with the others near 1.6 uA. Each of
       those ramps passes the output switch's conduction limit just before
       clock 15, its copier's drain flies to VDD, its cascode turns off and
       kicks VBPC (1.5 pF) by 19 mV as the samples freeze. The order is
       kept, since every channel moves alike.
     - degrades margin (the gain term of the model)
     - VBPC decoupling raised to about 6 pF and the cascode diode's
       current to 1.5 uA, and the diode made low-VT (finding 35). 12 pF
       at 0.7 uA gave +0.13% but left VBPC settling for several
       microseconds after a start, which bias_startup missed at five
       crossings.
     - the reviewer's array deck at ss_cold: +0.37% instead of +1.91%,
       the same for both channels; bias_startup met at every crossing
   * - 34
     - With SAMPLE 0.5 ns ahead of PHASE at ff_hot, copier B's diode
       switch closed while its output switch was already on the ramp:
       gain_step 1.83 points. The enable's margin was only 0.26 ns at
       ff_hot, because B's diode enable and its output switch used the
       same edge of the last tap.
     - degrades margin
     - The enable is delayed by 28 long inverters, and a diode switch
       opens at the first tap of a swap, three taps before its own output
       switch closes.
     - copier bench with PHASE 1.0 ns behind SAMPLE: gain_step 0.008
       points at ff_hot and at fs 1.98 V 70 C, 0.003 at ss_cold
   * - 35
     - At fs 1.98 V 70 C the sampling cascode sat in triode at 1 uA (90 mV
       of drain-source voltage against 121 mV of saturation voltage), so
       the copier's drain moved by 47 mV between sampling and delivering
       and the gain error reached +1.06%.
     - degrades margin
     - The VBPC diode is a low-VT PMOS like the cascodes, so VBPC tracks
       the cascodes' threshold and the copier's drain sits 0.19 to 0.37 V
       below VDD over the currents and corners run.
     - operating points: cascode drain-source voltage at least 0.50 V at
       1 uA and the copier's at least 0.19 V at 5.5 uA over the corners
       run; copier_gain at most 0.005 points over the crossings
   * - 36
     - The mirror_loop replica drove the sampling gate from an ideal
       source and returned through a copier in triode, which overstated
       the phase margin by 7 to 10 deg against double injection.
     - cosmetic for the row (the worst true margin was 64.8 deg)
     - The copier's hold node has two ports, G on the device and H on the
       diode switch, which the mirror ties together. mirror_loop opens
       the loop between them and combines voltage and current injection
       (Middlebrook).
     - mirror_loop: 69.0 to 74.4 deg at the sign-off corners
   * - 37
     - The input switch's comment gave a 10 mV drop, where it is 13 to
       39 mV.
     - cosmetic
     - Comment corrected.
     - reading
   * - 38
     - At ss, 1.98 V, 0 C with passives high every 1.00 uA conversion
       latched after clock 15 and reported a timeout.
     - blocked the proof there
     - First inverter's PMOS 0.42/4 um (doc/design_failures.rst 9.8).
     - proof_latest, flag_to_sample_latest, detector_window_latest

The reviewer found the following sound: off-switch leakage at ff_hot
(15, 7.9 and 4.7 pA, at most 0.002% of 1 uA); the pin at 5.5 uA (0.460 V
at ss_cold, 0.435 V at sf 1.62 V 0 C); copier_gain at every corner and
crossing run; the swap order in the eight-channel array, in which no hold
node meets the ramp and the pin never floats; settling of a 5.5 to 1.03 uA
and a 1.0 to 5.0 uA step held two frames at ss_cold (+0.001%), and +1.66%
on its own copy with four times the hold capacitance; the gate kick at
the ramp ceiling (+49 mV, erased by the next sample to 0.002%); an open or
0.5 uA input returning at 1.25 uA (-0.033%); the first frame after the
bias hold; kT/C of 0.20 to 0.21% of a 1 uA copy; and a channel's supply of
1.9 to 2.7 uA net of its input. Copiers A and B of one channel differ by
0.20% rms at 1 uA (8 seeds), more than the plan's 0.1% and small against
the offset row. It did not check the extracted layout, the whole macro
with the sequencer, the routed sequencer's own PHASE to SAMPLE skew, other
bias-return phases, .noise, or the offset bench.
