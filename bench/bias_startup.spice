bias_startup: bias start-up with the reference applied before and after VDD

* ---------------------------------------------------------------------------
* bias_startup.spice    supply ramp, reference before and after VDD
* ---------------------------------------------------------------------------
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/itc_array.spice

.param tramp=1u tup=2u tlate=4u

* ---------------------------------------------------------------------------
* Classifier current sink
* ---------------------------------------------------------------------------
* The reference and the inputs are drawn by NMOS sinks, as a classifier's
* outputs would be, so that no pin is pulled below VSS while VDD is off. An
* ideal source could only do that by driving the pin to -200 V through its
* 100 MOhm. Each sink keeps the 100 MOhm || 100 fF of the bench source.

.subckt bench_sink OUT VSS ton=1n early=0 value=2u
IREF   VSS  gate pwl(0 {early} {ton} {early} {ton+1n} {value})
XDIODE gate gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUT   OUT  gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
RSRC   OUT  VSS 100meg
CSRC   OUT  VSS 100f
.ends bench_sink

* ---------------------------------------------------------------------------
* Bias generator with the eight channels as its load
* ---------------------------------------------------------------------------
* Ramps held in reset through 50 Ohm. VPIN measures the reference pin
* current.

.subckt startup_case VDD VSS tref=1n early=0
VPIN   ibias ibias_sink 0
XREF   ibias_sink VSS bench_sink ton={tref} early={early}
XBIAS  ibias vbpc bias_ok VDD VSS lta_bias

* copier A samples and copier B delivers into the held ramp
RRST   VDD rst  50
RSAMP  VDD samp 50
RHOLD  VSS hold 50
XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst samp hold samp hold hold samp hold samp vbpc VDD VSS itc_array
XIN0   iin0 VSS bench_sink early=1u value=1u
XIN1   iin1 VSS bench_sink early=2u value=2u
XIN2   iin2 VSS bench_sink early=3u value=3u
XIN3   iin3 VSS bench_sink early=4u value=4u
XIN4   iin4 VSS bench_sink early=5u value=5u
XIN5   iin5 VSS bench_sink early=1.5u value=1.5u
XIN6   iin6 VSS bench_sink early=2.5u value=2.5u
XIN7   iin7 VSS bench_sink early=3.5u value=3.5u

* bias lines run the length of the array
CVBPC_WIRE vbpc VSS 30f
.ends startup_case

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Each case has its own supply. The steady case holds the working values.

VSTEADY vdd_steady 0 {vdd}
VBEFORE vdd_before 0 pwl(0 0 {tramp} 0 {tup} {vdd})
VAFTER  vdd_after  0 pwl(0 0 {tramp} 0 {tup} {vdd})

XSTEADY vdd_steady 0 startup_case early=2u
XBEFORE vdd_before 0 startup_case
XAFTER  vdd_after  0 startup_case tref={tlate}

* Gear integration, because trapezoidal ringing on the reference pin's gate
* capacitance shows in the pin ammeter after each step.
.option method=gear

.control
set num_threads=1
save v(vdd_steady) v(vdd_before) v(vdd_after)
+ i(v.xsteady.vpin) i(v.xbefore.vpin) i(v.xafter.vpin)
+ v(xsteady.xbias.vbn) v(xbefore.xbias.vbn) v(xafter.xbias.vbn)
+ v(xsteady.vbpc) v(xbefore.vbpc) v(xafter.vbpc)
+ v(xsteady.xbias.biasok) v(xbefore.xbias.biasok) v(xafter.xbias.biasok)
tran 5n 10u
set filetype=binary
write bias_startup.raw v(vdd_steady) v(vdd_before) v(vdd_after)
+ i(v.xsteady.vpin) i(v.xbefore.vpin) i(v.xafter.vpin)
+ v(xsteady.xbias.vbn) v(xbefore.xbias.vbn) v(xafter.xbias.vbn)
+ v(xsteady.vbpc) v(xbefore.vbpc) v(xafter.vbpc)
+ v(xsteady.xbias.biasok) v(xbefore.xbias.biasok) v(xafter.xbias.biasok)
.endc
.end
