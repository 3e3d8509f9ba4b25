array_proof: drawn array with bias and tree, ten proof frames from {base}

* ---------------------------------------------------------------------------
* array_proof.spice    flag order of the drawn array on the proof frames
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_array.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice
.include $ROOT/bench/stimulus_proof.spice

* frame 0 starts at the seventh clock, as after the sequencer's reset, and
* frame 9 is converted in frame 10
.param clock=15.625n frame={16*clock} tf0={7*clock}
.csparam tstop={tf0+11*frame+clock}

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
* Sequencer timing through 50 Ohm. Until tf0 ramp_reset is high and PHASE
* and SAMPLE are low, as in reset. From frame 0 on, ramp_reset is high to
* clock 3 of every frame, clear pulses in clock 2, PHASE toggles and SAMPLE
* rises at clock 0, and SAMPLE falls at clock 15.

VRR    rr_src    0 pulse({vdd} 0 {tf0+3*clock} 200p 200p {13*clock-200p} {frame})
RRR    rr_src    ramp_reset 50
VCLR   clr_src   0 pulse(0 {vdd} {tf0+2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src   clear 50
VPH    phase_src 0 pulse(0 {vdd} {tf0} 200p 200p {frame-200p} {2*frame})
RPH    phase_src phase 50
VSMP   smp_src   0 pulse(0 {vdd} {tf0} 200p 200p {15*clock-200p} {frame})
RSMP   smp_src   sample 50

* ---------------------------------------------------------------------------
* Inputs, array and tree
* ---------------------------------------------------------------------------

XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench stimulus_proof

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_array
XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear phase sample
+      rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0
+      vdd 0 lta_tree

.control
set num_threads=1
save v(vdd) v(rst) v(sample) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 0.5n $&tstop
set filetype=binary
write array_proof.raw v(vdd) v(rst) v(sample) v(flag0) v(flag1) v(flag2) v(flag3)
+ v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
