ramp_slope: ramp slope at the trip against the slope at 0.2 V

* ---------------------------------------------------------------------------
* ramp_slope.spice    straightness of a 5.5 uA ramp up to the trip
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}
.csparam supply={vdd}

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

* 5.5 uA input; frames 1 to 3 convert the samples of frames 0 to 2
IIN    iin 0 5.5u
RSRC   iin 0 100meg
CSRC   iin 0 100f

XCHANNEL iin flag rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel

* estimated wire loads
CWIRE_IIN   iin           0 20f
CWIRE_RAMP  xchannel.ramp 0 20f

* a second detector, swept at DC for the static trip
VSWEEP  sweep 0 0
XTRIP   sweep trip_flag vdd 0 itc_detector
CTRIP   trip_flag 0 10f

.control
set num_threads=1
save v(vdd) v(xchannel.ramp) v(rst) v(phase) v(sweep) v(xtrip.trip_b)
tran 0.1n 1u
set filetype=binary
write ramp_slope.raw v(vdd) v(xchannel.ramp) v(rst) v(phase)
dc vsweep 0 $&supply 1m
set appendwrite
write ramp_slope.raw v(sweep) v(xtrip.trip_b)
.endc
.end
