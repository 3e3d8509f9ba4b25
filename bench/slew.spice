slew: whole macro with the sequencer, full-range gate steps between frames

* ---------------------------------------------------------------------------
* slew.spice    1 to 5 uA steps into a close pair
* ---------------------------------------------------------------------------
.include $ROOT/bench/macro_frame.spice
.include $ROOT/bench/stimulus_slew.spice

XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench stimulus_slew

* run to clock 4 of the frame that reports the last one
.csparam tstop={tf0+7*frame+4*clock}

.control
set num_threads=1
save v(vdd) i(vdd) i(vbench) v(frame) v(ready) v(timeout) v(ramp_reset) v(sample) v(valid)
+ v(address2) v(address1) v(address0) v(addr_q2) v(addr_q1) v(addr_q0)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
tran 0.5n $&tstop
set filetype=binary
write slew.raw v(vdd) i(vdd) i(vbench) v(frame) v(ready) v(timeout) v(ramp_reset) v(sample) v(valid)
+ v(address2) v(address1) v(address0) v(addr_q2) v(addr_q1) v(addr_q0)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
.endc
.end
