tree_tie testbench
* ---------------------------------------------------------------------------
* tree_tie.spice    tree with flags 3 and 4 tied across the root
* ---------------------------------------------------------------------------

.include $ROOT/circuit/lta_tree.spice

* Gear with a tight truncation tolerance, because the ties are resolved to a
* picosecond and trapezoidal ringing would spoil the supply current.
.option method=gear trtol=1

* ---------------------------------------------------------------------------
* Frame timing
* ---------------------------------------------------------------------------
* Frame of 250 ns, clock of 15.625 ns. The ramps are in reset from clock 0 to
* clock 4 and clear pulses at clock 2.
* Flag 3 rises 120 ns after the ramps start, flag 4 follows it by the frame's
* skew, and the other flags come 2 to 3 ns earlier. The flags fall 1 ns after
* the next ramp reset.

.param frame   = 250n
.param tick    = 15.625n
.param edge    = 200p
.param tie     = {4*tick + 120n}
.param fall    = 1n
.param skew0   = 0
.param skew1   = 1p
.param skew2   = -1p
.param skew3   = 10p
.param skew4   = -10p

VSUP vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Sequencer outputs
* ---------------------------------------------------------------------------
* Clear is held from the start, as during reset, until clock 3 of frame 0.

VRR ramp_reset_source 0 pwl(
+ 0            {vdd}  {4*tick}          {vdd}  {4*tick+edge}          0
+ {frame}      0      {frame+edge}      {vdd}  {frame+4*tick}         {vdd}  {frame+4*tick+edge}   0
+ {2*frame}    0      {2*frame+edge}    {vdd}  {2*frame+4*tick}       {vdd}  {2*frame+4*tick+edge} 0
+ {3*frame}    0      {3*frame+edge}    {vdd}  {3*frame+4*tick}       {vdd}  {3*frame+4*tick+edge} 0
+ {4*frame}    0      {4*frame+edge}    {vdd}  {4*frame+4*tick}       {vdd}  {4*frame+4*tick+edge} 0
+ {5*frame}    0      {5*frame+edge}    {vdd})

VCL clear_source 0 pwl(
+ 0                {vdd}  {3*tick}             {vdd}  {3*tick+edge}             0
+ {frame+2*tick}   0      {frame+2*tick+edge}  {vdd}  {frame+3*tick}            {vdd}  {frame+3*tick+edge}   0
+ {2*frame+2*tick} 0      {2*frame+2*tick+edge} {vdd} {2*frame+3*tick}          {vdd}  {2*frame+3*tick+edge} 0
+ {3*frame+2*tick} 0      {3*frame+2*tick+edge} {vdd} {3*frame+3*tick}          {vdd}  {3*frame+3*tick+edge} 0
+ {4*frame+2*tick} 0      {4*frame+2*tick+edge} {vdd} {4*frame+3*tick}          {vdd}  {4*frame+3*tick+edge} 0
+ {5*frame+2*tick} 0      {5*frame+2*tick+edge} {vdd} {5*frame+3*tick}          {vdd}  {5*frame+3*tick+edge} 0)

RRR ramp_reset_source ramp_reset 50
RCL clear_source      clear      50

* ---------------------------------------------------------------------------
* Flags
* ---------------------------------------------------------------------------

.subckt flag_source OUT lead=0 s0=0 s1=0 s2=0 s3=0 s4=0 vdd=1.8 frame=250n tie=182.5n edge=200p fall=1n
VF source 0 pwl(
+ 0                         0      {tie-lead+s0}             0      {tie-lead+s0+edge}          {vdd}
+ {frame+fall}              {vdd}  {frame+fall+edge}         0
+ {frame+tie-lead+s1}       0      {frame+tie-lead+s1+edge}  {vdd}
+ {2*frame+fall}            {vdd}  {2*frame+fall+edge}       0
+ {2*frame+tie-lead+s2}     0      {2*frame+tie-lead+s2+edge} {vdd}
+ {3*frame+fall}            {vdd}  {3*frame+fall+edge}       0
+ {3*frame+tie-lead+s3}     0      {3*frame+tie-lead+s3+edge} {vdd}
+ {4*frame+fall}            {vdd}  {4*frame+fall+edge}       0
+ {4*frame+tie-lead+s4}     0      {4*frame+tie-lead+s4+edge} {vdd}
+ {5*frame+fall}            {vdd}  {5*frame+fall+edge}       0)
RF source OUT 50
.ends flag_source

XF0 flag0 flag_source lead=3n   vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF1 flag1 flag_source lead=2.5n vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF2 flag2 flag_source lead=2n   vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF3 flag3 flag_source           vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF4 flag4 flag_source s0={skew0} s1={skew1} s2={skew2} s3={skew3} s4={skew4}
+                                 vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF5 flag5 flag_source lead=2n   vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF6 flag6 flag_source lead=2.5n vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}
XF7 flag7 flag_source lead=3n   vdd={vdd} frame={frame} tie={tie} edge={edge} fall={fall}

* ---------------------------------------------------------------------------
* Tree and its loads
* ---------------------------------------------------------------------------
* RST carries the switch gates of the array, the sequencer inputs carry
* a synchroniser or register input and a short wire.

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
tran 500p 1300n
set filetype=binary
write tree_tie.raw v(flag3) v(flag4) v(valid) v(addr_q2) v(addr_q1) v(addr_q0) v(ramp_reset) i(vsup)
.endc

.end
