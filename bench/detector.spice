detector trip and 1 uA crossing time of one channel

* ---------------------------------------------------------------------------
* detector.spice    detector trip and crossing time at 1 uA
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u

* input, 100 MOhm || 100 fF source
IIN    iin 0 1u
RSRC   iin 0 100meg
CSRC   iin 0 100f

* frame controls through 50 Ohm as the sequencer drives them, ramps start
* at clock 3
VRR    rr_src 0 pulse(0 {vdd} 0 200p 200p {3*clock-200p} {frame})
RRR    rr_src ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src clear 50
VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSA    sa_src  sample 50

* channel with its bias, flag loaded by the tree
XBIAS    ibias vbpc bias_ok vdd 0 lta_bias
XCHANNEL iin flag rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel

* estimated wire loads of the schematic channel
CWIRE_IIN  iin                   0 20f
CWIRE_RAMP xchannel.ramp         0 20f

* the tree's other inputs rise early, so channel 0 decides every node
VOTHER other_src 0 pulse(0 {vdd} {5*clock} 200p 200p {10*clock} {frame})
ROTHER other_src other 50
XTREE flag other other other other other other other ramp_reset clear phase sample
+     rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.csparam tstop={3*frame}

.control
set num_threads=1
save v(vdd) v(rst) v(flag) v(xchannel.ramp)
tran 0.5n $&tstop
set filetype=binary
write detector.raw v(vdd) v(rst) v(flag) v(xchannel.ramp)
.endc
.end
