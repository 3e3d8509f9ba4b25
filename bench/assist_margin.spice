trip margin of one mirror's slew assist in steady state

* ---------------------------------------------------------------------------
* assist_margin.spice    slew-assist trip margin at a steady input
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_mirror.spice
.include $ROOT/circuit/itc_integrator.spice
.include $ROOT/circuit/itc_detector.spice
.include $ROOT/circuit/lta_bias.spice

.param iin=5.5u
.param sense={vdd-0.35}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* reset held off
VRST   rst 0 0

* channel with its source
IIN    iin 0 {iin}
RSRC   iin 0 100meg
CSRC   iin 0 100f
XMIRROR iin ramp vbpc vbn vdd 0 itc_mirror
XINTEGRATOR ramp rst 0 itc_integrator
XDETECTOR   ramp flag vdd 0 itc_detector
CRAMP_WIRE  ramp 0 8f
CWIRE_GATE  xmirror.gate 0 10f
CWIRE_IIN   iin 0 20f

* The ramp is held at 0.3 V, where it sits early in a conversion.
VHOLD  ramp 0 0.3

* SENSE is held first 0.35 V below VDD, where the copy XPS is saturated and
* the pull-down stays off, then at VDD, where XPS carries nothing. The
* difference of the two currents is the copy, the second is the reference
* of XNR, and the loop is undisturbed at both points.
VSENSE xmirror.sense 0 {sense}

.control
set num_threads=1
op
let both = i(vsense)
let supply = v(vdd)
alter vsense dc = $&supply
op
let both = op1.both
let reference = i(vsense)
set filetype=binary
write assist_margin.raw both reference v(iin)
.endc
.end
