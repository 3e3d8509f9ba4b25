model_detector: detector trip and delay on one schematic channel

* ---------------------------------------------------------------------------
* model_detector.spice    detector trip and delay behind a ramp
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}
.csparam tstop={frame}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* input, 100 MOhm || 100 fF source
IIN    iin 0 {iin}
RSRC   iin 0 100meg
CSRC   iin 0 100f

* frame controls through 50 Ohm; the ramp is held from the start and runs
* once, from clock 4
VRR    rr_src  0 pulse({vdd} 0 {4*clock} 200p 200p {frame} {2*frame})
RRR    rr_src  ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {2*frame})
RCLR   clr_src clear 50

* Channel, flag loaded by the tree. The model bench writes the wiring of
* channel 0 from the extracted array into model_wiring.spice, with the
* other channels' nets on ground.
XCHANNEL iin flag rst vbpc vbn vdd 0 itc_channel
.include model_wiring.spice

VOTHER other_src 0 pulse(0 {vdd} {5*clock} 200p 200p {frame} {2*frame})
ROTHER other_src other 50
XTREE flag other other other other other other other ramp_reset clear
+     rst done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.control
set num_threads=1
save v(vdd) v(rst) v(flag) v(xchannel.ramp)
tran 0.2n $&tstop
set filetype=binary
write model_detector.raw v(vdd) v(rst) v(flag) v(xchannel.ramp)
.endc
.end
