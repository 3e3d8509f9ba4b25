mirror_loop: loop gain of the sampling copier, broken at the diode switch

* ---------------------------------------------------------------------------
* mirror_loop.spice    sampling loop gain of one copier, double injection
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_mirror.spice
.include $ROOT/circuit/itc_integrator.spice
.include $ROOT/circuit/itc_detector.spice
.include $ROOT/circuit/lta_bias.spice

.param iin=1u

* supply and switch levels
VDD    vdd    0 {vdd}
VON    on     0 {vdd}
VOFF   off    0 0

* ---------------------------------------------------------------------------
* One sampling channel
* ---------------------------------------------------------------------------
* The sampling copier's hold node is opened between its diode switch (H)
* and its device gate (G), which the mirror ties together. The twin copier
* delivers into the ramp with its input switch open on the pin; its hold
* node holds the sampling gate's DC level and is quiet at AC. The inductor
* holds the ramp at 0.3 V for the operating point and leaves its
* capacitance alone at AC.
.subckt loop_channel G H ON OFF VDD
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc bias_ok VDD 0 lta_bias

IIN    pin 0 {iin}
RSRC   pin 0 100meg
CSRC   pin 0 100f
XSAMPLE pin ramp on on off off G H vbpc VDD 0 itc_copier

RLEVEL G    held 1g
CLEVEL held 0 1
XTWIN  pin ramp off off on on held held vbpc VDD 0 itc_copier

VRST        rst 0 0
XINTEGRATOR ramp rst 0 itc_integrator
XDETECTOR   ramp flag VDD 0 itc_detector
LHOLD       ramp ramp_hold 1g
VHOLD       ramp_hold 0 0.3

* estimated wire loads
CWIRE_PIN   pin  0 20f
CWIRE_HOLD  G    0 5f
CWIRE_RAMP  ramp 0 20f
.ends loop_channel

* Voltage injection in series between H and G, and current injection into
* G with an ammeter towards H, each in its own channel. Middlebrook's
* combination of the two ratios gives the loop gain. The loop stays closed
* at DC in both.
XVOLTAGE gv hv on off vdd loop_channel
VZ       gv hv dc 0 ac 1
XCURRENT gi hi on off vdd loop_channel
VZI      gi hi 0
IZ       0  gi dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 10g
let voltage_ratio = -v(hv)/v(gv)
let current_ratio = i(vzi)/(1 - i(vzi))
let loopgain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
set filetype=binary
write mirror_loop.raw loopgain
.endc
.end
