slew assist of one mirror through a rising and a falling input step

* ---------------------------------------------------------------------------
* assist_step.spice    slew-assist pulses after input steps
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_mirror.spice
.include $ROOT/circuit/itc_integrator.spice
.include $ROOT/circuit/itc_detector.spice
.include $ROOT/circuit/lta_bias.spice

.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* ramps reset in clocks 0 to 3 through 50 Ohm
VRST   rst_src 0 pulse(0 {vdd} 0 200p 200p {4*clock-200p} {frame})
RRST   rst_src rst 50

* Input steps at frame starts: 1 uA, 5.5 uA from frame 2, 1 uA from frame 5.
* Frames 4 and 7 are the steady frames after each step.
IIN    src 0 pwl(0 1u 500n 1u 501n 5.5u 1250n 5.5u 1251n 1u)
RSRC   src 0 100meg
CSRC   src 0 100f
VPIN   iin src 0

XMIRROR iin ramp vbpc vbn vdd 0 itc_mirror
XINTEGRATOR ramp rst 0 itc_integrator
XDETECTOR   ramp flag vdd 0 itc_detector
CRAMP_WIRE  ramp 0 8f
CWIRE_GATE  xmirror.gate 0 10f
CWIRE_IIN   iin 0 20f

.control
set num_threads=1
save v(vdd) v(rst) v(xmirror.pull) v(xmirror.gate)
tran 0.1n 2000n
set filetype=binary
write assist_step.raw v(vdd) v(rst) v(xmirror.pull) v(xmirror.gate)
.endc
.end
