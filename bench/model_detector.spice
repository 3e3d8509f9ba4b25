model_detector: detector trip and delay on one schematic channel

* ---------------------------------------------------------------------------
* model_detector.spice    detector trip and delay behind a ramp
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}
.csparam tstop={2*frame}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* input, 100 MOhm || 100 fF source
IIN    iin 0 {iin}
RSRC   iin 0 100meg
CSRC   iin 0 100f

* Frame controls through 50 Ohm. Copier A samples in frame 0, and the ramp
* is held until clock 3 of frame 1 and then runs once on that sample.
VRR    rr_src  0 pulse({vdd} 0 {frame+3*clock} 200p 200p {frame} {3*frame})
RRR    rr_src  ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {frame+2*clock} 200p 200p {clock-200p} {3*frame})
RCLR   clr_src clear 50
VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSA    sa_src  sample 50

* Channel, flag loaded by the tree. The model bench writes the wiring of
* channel 0 from the extracted array into model_wiring.spice, with the
* other channels' nets on ground.
XCHANNEL iin flag rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
.include model_wiring.spice

VOTHER other_src 0 pulse(0 {vdd} {frame+5*clock} 200p 200p {frame} {3*frame})
ROTHER other_src other 50
XTREE flag other other other other other other other ramp_reset clear phase sample
+     rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.control
set num_threads=1
save v(vdd) v(rst) v(flag) v(xchannel.ramp)
tran 0.2n $&tstop
set filetype=binary
write model_detector.raw v(vdd) v(rst) v(flag) v(xchannel.ramp)
.endc
.end
