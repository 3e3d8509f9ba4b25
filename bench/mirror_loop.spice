loop gain of one mirror's follower loop

* ---------------------------------------------------------------------------
* mirror_loop.spice    follower loop gain of one input mirror
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_mirror.spice
.include $ROOT/circuit/itc_integrator.spice
.include $ROOT/circuit/itc_detector.spice
.include $ROOT/circuit/lta_bias.spice

.param iin=1u

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* reset held off
VRST   rst 0 0

* The follower gate is inside the cell, so the loop is opened by Middlebrook
* series injection with a replica. XMIRROR is the channel under test with
* its own source; its matched gates copy the replica's gates through an
* ideal buffer. The replica's input node, and so its follower gate, is driven
* with the test channel's input node plus the injected voltage. Each side
* keeps its real load: the test channel's input node sees its own follower
* gate with the source moving as in the closed loop, and the replica's
* follower drives a full set of matched gates. The loop stays closed at DC.

* channel under test
IIN    in_return 0 {iin}
RSRC   in_return 0 100meg
CSRC   in_return 0 100f
XMIRROR in_return ramp vbpc vbn vdd 0 itc_mirror
EGATE  xmirror.gate 0 xreplica.gate 0 1

* replica, follower gate driven with the injection
VINJ   in_sum in_return dc 0 ac 1
EDRIVE in_drive 0 in_sum 0 1
XREPLICA in_drive ramp_replica vbpc vbn vdd 0 itc_mirror

* Ramp loads with the detector. The inductors hold each ramp at 0.3 V for
* the operating point and leave the ramp capacitance alone at AC.
XINTEGRATOR ramp rst 0 itc_integrator
XDETECTOR   ramp flag vdd 0 itc_detector
CRAMP_WIRE  ramp 0 8f
LHOLD       ramp hold 1g
XINTEGRATOR_REPLICA ramp_replica rst 0 itc_integrator
XDETECTOR_REPLICA   ramp_replica flag_replica vdd 0 itc_detector
CRAMP_WIRE_REPLICA  ramp_replica 0 8f
LHOLD_REPLICA       ramp_replica hold 1g
VHOLD       hold 0 0.3

* estimated wire loads of the schematic mirrors
CWIRE_GATE         xmirror.gate  0 10f
CWIRE_IIN          in_return     0 20f
CWIRE_GATE_REPLICA xreplica.gate 0 10f
CWIRE_IIN_REPLICA  in_drive      0 20f

.control
set num_threads=1
ac dec 40 1k 1g
let loopgain = -v(in_return)/v(in_drive)
set filetype=binary
write mirror_loop.raw loopgain
.endc
.end
