bias_guard: trip of the bias-lost guard against the reference current

* ---------------------------------------------------------------------------
* bias_guard.spice    bias-lost guard swept over the reference current
* ---------------------------------------------------------------------------
.include $ROOT/circuit/lta_bias.spice

* supply
VDD    vdd    0 {vdd}

* Reference source, 100 MOhm || 100 fF, through an ammeter, so that the pin
* current includes what the 100 MOhm draws once the source is at zero. The
* source is swept up and then down, and the guard's loads do not enter a DC
* sweep.
VPIN   ibias  ibias_source 0
IBIAS  ibias_source 0 2u
RBIAS  ibias_source 0 100meg
CBIAS  ibias_source 0 100f

XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

.control
set num_threads=1
save v(vdd) i(vpin) v(xbias.biasok) v(vbpc) v(xbias.vbn)
dc IBIAS 0 2u 2n
dc IBIAS 2u 0 -2n
set filetype=binary
setplot dc1
write bias_guard.raw v(vdd) i(vpin) v(xbias.biasok) v(vbpc) v(xbias.vbn)
set appendwrite
setplot dc2
write bias_guard.raw v(vdd) i(vpin) v(xbias.biasok) v(vbpc) v(xbias.vbn)
.endc
.end
