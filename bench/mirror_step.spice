mirror_step: copy of a channel after a 1 to 5 uA step against a 4.5 uA channel

* ---------------------------------------------------------------------------
* mirror_step.spice    copier copies after a large input step
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* frame controls as the sequencer drives them
VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSA    sa_src  sample 50
VRR    rr_src  0 pulse(0 {vdd} 0 200p 200p {3*clock-200p} {frame})
RRR    rr_src  ramp_reset 50

XDRIVERS phase sample sia sib sda sdb sdan sdbn soa sob vdd 0 lta_copier_drivers
XRST1  ramp_reset rstn vdd 0 lta_inv
XRST2  rstn       rst  vdd 0 lta_inv wn=1 wp=2

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Frames 0 to 2: channel 0 at 1 uA, channel 1 at 5 uA. From frame 3 on:
* channel 0 at 5 uA and channel 1 at 4.5 uA, so each copier of channel 0
* climbs from a 1 uA sample in frames 3 and 4, converted in frames 4 and 5.

IIN0   iin0 0 pwl(0 1u {3*frame} 1u {3*frame+1n} 5u)
RSRC0  iin0 0 100meg
CSRC0  iin0 0 100f
IIN1   iin1 0 pwl(0 5u {3*frame} 5u {3*frame+1n} 4.5u)
RSRC1  iin1 0 100meg
CSRC1  iin1 0 100f

XCH0 iin0 flag0 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH1 iin1 flag1 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel

* estimated wire loads
CWIRE_IIN0  iin0       0 20f
CWIRE_IIN1  iin1       0 20f
CWIRE_RAMP0 xch0.ramp  0 20f
CWIRE_RAMP1 xch1.ramp  0 20f

.control
set num_threads=1
.option savecurrents
save v(vdd) v(rst) v(phase) v(iin0) v(iin1)
+ @m.xch0.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xch0.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xch1.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xch1.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 1.5u
set filetype=binary
write mirror_step.raw v(vdd) v(rst) v(phase) v(iin0) v(iin1)
+ @m.xch0.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xch0.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xch1.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xch1.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
.endc
.end
