model_trip: static trip and input noise of the detector

* ---------------------------------------------------------------------------
* model_trip.spice    detector trip, gain and output noise at the trip
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_detector.spice

* KLU breaks .noise
.option sparse

.csparam supply={vdd}
.csparam half={vdd/2}

VDD    vdd    0 {vdd}

* ramp node driven through 50 Ohm, flag loaded as by one arbiter input
VRAMP  ramp_src 0 dc 0 ac 1
RRAMP  ramp_src ramp 50
XDET   ramp flag vdd 0 itc_detector
CFLAG  flag 0 10f

.control
set num_threads=1
dc vramp 0 $&supply 1m
meas dc vtrip when v(flag)=$&half rise=1
set filetype=binary
write model_trip.raw v(ramp) v(flag) v(xdet.trip_b)
alter vramp dc = $&vtrip
noise v(xdet.trip_b) vramp dec 20 1k 10g
setplot noise1
write model_trip_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
