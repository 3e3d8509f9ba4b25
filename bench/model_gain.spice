model_gain: mirror output current and ramp capacitance of the extracted array

* ---------------------------------------------------------------------------
* model_gain.spice    copy current and ramp capacitance against ramp voltage
* ---------------------------------------------------------------------------
.include $ROOT/circuit/lta_bias.spice

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* reset switches open through 50 Ohm
VRST   rst_src 0 0
RRST   rst_src rst 50

* Switch lines through 50 Ohm: copier A delivers into the ramp, copier B
* samples its input. The model bench writes model_held.spice, which holds
* each copier A's gate at the level that model_sample left on it.
VON    on_src  0 {vdd}
RON    on_src  on 50
VOFF   off_src 0 0
ROFF   off_src off 50
.include model_held.spice

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

IIN0   iin0 0 {iin}
RSRC0  iin0 0 100meg
CSRC0  iin0 0 100f
IIN1   iin1 0 {iin}
RSRC1  iin1 0 100meg
CSRC1  iin1 0 100f
IIN2   iin2 0 {iin}
RSRC2  iin2 0 100meg
CSRC2  iin2 0 100f
IIN3   iin3 0 {iin}
RSRC3  iin3 0 100meg
CSRC3  iin3 0 100f
IIN4   iin4 0 {iin}
RSRC4  iin4 0 100meg
CSRC4  iin4 0 100f
IIN5   iin5 0 {iin}
RSRC5  iin5 0 100meg
CSRC5  iin5 0 100f
IIN6   iin6 0 {iin}
RSRC6  iin6 0 100meg
CSRC6  iin6 0 100f
IIN7   iin7 0 {iin}
RSRC7  iin7 0 100meg
CSRC7  iin7 0 100f

* ---------------------------------------------------------------------------
* Array with its ramps held
* ---------------------------------------------------------------------------
* Every ramp node is held at the voltage of VHOLD through its own ammeter.
* The DC current of an ammeter is the copy that charges that ramp, and the
* imaginary part of its AC current is the ramp's capacitance, wiring,
* detector gate and the mirror's output included.

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst off on off on on off on off vbpc vdd 0 itc_array

VHOLD  hold 0 dc 0 ac 1
VRAMP0 hold xarray.xch0_ramp 0
VRAMP1 hold xarray.xch1_ramp 0
VRAMP2 hold xarray.xch2_ramp 0
VRAMP3 hold xarray.xch3_ramp 0
VRAMP4 hold xarray.xch4_ramp 0
VRAMP5 hold xarray.xch5_ramp 0
VRAMP6 hold xarray.xch6_ramp 0
VRAMP7 hold xarray.xch7_ramp 0

* The noise current into ramp 0, as a voltage of 1 V per ampere
HSENSE sense 0 VRAMP0 1

* KLU breaks .noise
.option sparse

.control
set num_threads=1
set sweep = $curplot
let points = 37
let top    = 0.9
let step   = top/(points - 1)
let ramp_v = vector(points)*step
let copy0 = vector(points)
let copy1 = vector(points)
let copy2 = vector(points)
let copy3 = vector(points)
let copy4 = vector(points)
let copy5 = vector(points)
let copy6 = vector(points)
let copy7 = vector(points)
let cap0 = vector(points)
let cap1 = vector(points)
let cap2 = vector(points)
let cap3 = vector(points)
let cap4 = vector(points)
let cap5 = vector(points)
let cap6 = vector(points)
let cap7 = vector(points)

* one operating point and one AC point at 1 MHz a held voltage
let point = 0
while point < points
  let level = {$sweep}.ramp_v[point]
  alter vhold dc = level
  op
  let {$sweep}.copy0[point] = i(vramp0)
  let {$sweep}.copy1[point] = i(vramp1)
  let {$sweep}.copy2[point] = i(vramp2)
  let {$sweep}.copy3[point] = i(vramp3)
  let {$sweep}.copy4[point] = i(vramp4)
  let {$sweep}.copy5[point] = i(vramp5)
  let {$sweep}.copy6[point] = i(vramp6)
  let {$sweep}.copy7[point] = i(vramp7)
  destroy $curplot
  setplot $sweep
  ac lin 1 1meg 1meg
  let {$sweep}.cap0[point] = imag(i(vramp0))/(2*pi*1e6)
  let {$sweep}.cap1[point] = imag(i(vramp1))/(2*pi*1e6)
  let {$sweep}.cap2[point] = imag(i(vramp2))/(2*pi*1e6)
  let {$sweep}.cap3[point] = imag(i(vramp3))/(2*pi*1e6)
  let {$sweep}.cap4[point] = imag(i(vramp4))/(2*pi*1e6)
  let {$sweep}.cap5[point] = imag(i(vramp5))/(2*pi*1e6)
  let {$sweep}.cap6[point] = imag(i(vramp6))/(2*pi*1e6)
  let {$sweep}.cap7[point] = imag(i(vramp7))/(2*pi*1e6)
  destroy $curplot
  setplot $sweep
  let point = point + 1
end

* noise current of channel 0's copy half way up to the trip
alter vhold dc = 0.3
noise v(sense) vhold dec 20 1k 10g
setplot noise1
set filetype=binary
write model_gain_noise.raw onoise_spectrum
setplot $sweep

* copy out of the constants plot, which cannot be written
setplot new
set filetype=binary
let ramp_v = {$sweep}.ramp_v
let copy0 = {$sweep}.copy0
let copy1 = {$sweep}.copy1
let copy2 = {$sweep}.copy2
let copy3 = {$sweep}.copy3
let copy4 = {$sweep}.copy4
let copy5 = {$sweep}.copy5
let copy6 = {$sweep}.copy6
let copy7 = {$sweep}.copy7
let cap0 = {$sweep}.cap0
let cap1 = {$sweep}.cap1
let cap2 = {$sweep}.cap2
let cap3 = {$sweep}.cap3
let cap4 = {$sweep}.cap4
let cap5 = {$sweep}.cap5
let cap6 = {$sweep}.cap6
let cap7 = {$sweep}.cap7
write model_gain.raw ramp_v copy0 copy1 copy2 copy3 copy4 copy5 copy6 copy7
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7
.endc
.end
