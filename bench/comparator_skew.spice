comparator_skew testbench
* ---------------------------------------------------------------------------
* comparator_skew.spice    decision point of a first-layer time comparator
* ---------------------------------------------------------------------------

.include $ROOT/circuit/lta_tree.spice

* Gear with a tight truncation tolerance. The trapezoidal default moves the
* decision by several picoseconds from step to step.
.option method=gear trtol=1

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* One transient of short frames. Ramp reset and clear open each frame, flags 2
* to 7 rise at 3 ns, flag 0 at 6 ns and flag 1 at 6 ns plus the frame's skew.
* The skew climbs from -100 ps to +100 ps in 5 ps steps and then falls back,
* so that near the decision the arbiter holds a 0 from the previous frame on
* the way up and a 1 on the way down. All flags fall 0.3 ns into the next
* frame, and the latched address is read at 9.5 ns.

.param period = 10n
.param edge   = 200p
.param early  = 3n
.param late   = 6n
.param fall   = 0.3n

VSUP vdd 0 {vdd}

VRR ramp_reset_source 0 pulse(0 {vdd} 0 {edge} {edge} 1.3n {period})
VCL clear_source      0 pulse(0 {vdd} 1n   {edge} {edge} 0.5n {period})
RRR ramp_reset_source ramp_reset 50
RCL clear_source      clear      50

VFE early_source 0 pulse(0 {vdd} {early-edge/2} {edge} {edge} {period+fall-early-edge} {period})
VF0 flag0_source 0 pulse(0 {vdd} {late-edge/2}  {edge} {edge} {period+fall-late-edge}  {period})
VF1 flag1_source 0 pwl(0 0 1 0)

RF0 flag0_source flag0 50
RF1 flag1_source flag1 50
RF2 early_source flag2 50
RF3 early_source flag3 50
RF4 early_source flag4 50
RF5 early_source flag5 50
RF6 early_source flag6 50
RF7 early_source flag7 50

* ---------------------------------------------------------------------------
* Tree and its loads
* ---------------------------------------------------------------------------

XDUT flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear 0 0
+ rst_gates sia sib sda sdb sdan sdbn soa sob
+ done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

CRST  rst_gates 0 16f
CDONE done      0 10f
CVAL  valid     0 10f
CQ2   addr_q2   0 10f
CQ1   addr_q1   0 10f
CQ0   addr_q0   0 10f

.control
set num_threads=1

* skew schedule and flag 1 waveform
setplot new
set schedule = $curplot
let steps  = 41
let frames = 2*steps
let skew   = vector(frames)
let frame  = 0
while frame < frames
  if frame < steps
    let skew[frame] = -100 + 5*frame
  else
    let skew[frame] = 100 - 5*(frame - steps)
  end
  let frame = frame + 1
end

* The control block repeats the 10 ns period and the 6 ns flag time of the
* .param lines.
let supply = @vsup[dc]
let wave   = vector(8*frames)
let frame  = 0
while frame < frames
  let start = frame*10e-9 + 6e-9 - 100e-12 + skew[frame]*1e-12
  let wave[8*frame]   = start
  let wave[8*frame+1] = 0
  let wave[8*frame+2] = start + 200e-12
  let wave[8*frame+3] = supply
  let wave[8*frame+4] = (frame + 1)*10e-9 + 0.2e-9
  let wave[8*frame+5] = supply
  let wave[8*frame+6] = (frame + 1)*10e-9 + 0.4e-9
  let wave[8*frame+7] = 0
  let frame = frame + 1
end
alter @vf1[pwl] = [ $&wave ]

tran 100p 820n
linearize v(addr_q0) v(valid)
set sampled = $curplot

* latched levels, one row per skew step
setplot new
let steps  = 41
let frames = 2*steps
let skew_ps       = vector(steps)
let addr_q0_from0 = vector(steps)
let addr_q0_from1 = vector(steps)
let valid_from0   = vector(steps)
let valid_from1   = vector(steps)
let step = 0
while step < steps
  let up   = step
  let down = frames - 1 - step
  let skew_ps[step]       = {$schedule}.skew[up]
  let addr_q0_from0[step] = {$sampled}.addr_q0[10*(10*up + 9.5)]
  let valid_from0[step]   = {$sampled}.valid[10*(10*up + 9.5)]
  let addr_q0_from1[step] = {$sampled}.addr_q0[10*(10*down + 9.5)]
  let valid_from1[step]   = {$sampled}.valid[10*(10*down + 9.5)]
  let step = step + 1
end

set filetype=binary
write comparator_skew.raw skew_ps addr_q0_from0 addr_q0_from1 valid_from0 valid_from1
.endc

.end
