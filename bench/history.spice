history: crossing shift of three channels after their inputs stepped, each copier

* ---------------------------------------------------------------------------
* history.spice    crossing shift after an input step, array with bias
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_array.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice
.include $ROOT/bench/stimulus_history.spice

.param others=5.5u
.param final7=1.03u final6=2.0u final5=5.0u
.param frame=250n clock={frame/16} tf0=0

* supply, reference and bench return
VDD    vdd    0 {vdd}
VBENCH ibench 0 0
IBIAS  ibias  ibench 2u
RBIAS  ibias  ibench 100meg
CBIAS  ibias  ibench 100f
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* ---------------------------------------------------------------------------
* Frame controls
* ---------------------------------------------------------------------------
* The sequencer's times through 50 Ohm from frame 0 at t = 0: ramp_reset
* high to clock 3, clear in clock 2, PHASE toggling and SAMPLE rising at
* clock 0, SAMPLE falling at clock 15. Copier A samples the even frames. The
* operating point is the sequencer's reset state (ramp_reset high, PHASE and
* SAMPLE low).

VRR    rr_src    0 pulse({vdd} 0 {3*clock} 200p 200p {13*clock-200p} {frame})
RRR    rr_src    ramp_reset 50
VCLR   clr_src   0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src   clear 50
VPH    phase_src 0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    phase_src phase 50
VSMP   smp_src   0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSMP   smp_src   sample 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Channels 7, 6 and 5 run the 21 frames of mintree.frames.history_frames,
* each to its own final current (1.03, 2.0 and 5.0 uA): the final current
* through frames 0 to 3, 2% above it in frames 4 and 5, then each previous
* value for two frames followed by the final current. Frames 2 and 3 are
* the held references of copiers A and B, frames 4 and 5 their steps.
* Channels 0 to 4 hold others.

XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench stimulus_history

* ---------------------------------------------------------------------------
* Array and tree
* ---------------------------------------------------------------------------

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_array
XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear phase sample
+      rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0
+      vdd 0 lta_tree

* frame 20 is converted in frame 21, which ends the run
.csparam tstop={22*frame}

.control
set num_threads=1
save v(vdd) v(rst) v(flag5) v(flag6) v(flag7)
tran 0.5n $&tstop
set filetype=binary
write history.raw v(vdd) v(rst) v(flag5) v(flag6) v(flag7)
.endc
.end
