* ---------------------------------------------------------------------------
* itc_channel.spice    one current-to-time converter channel
* ---------------------------------------------------------------------------
.include itc_mirror.spice
.include itc_integrator.spice
.include itc_detector.spice

.subckt itc_channel IIN FLAG RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS

XMIRROR     IIN RAMP SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_mirror
XINTEGRATOR RAMP RST VSS itc_integrator
XDETECTOR   RAMP FLAG VDD VSS itc_detector

.ends itc_channel
