bad_inputs: whole macro with the sequencer, inputs outside the range and IBIAS removed

* ---------------------------------------------------------------------------
* bad_inputs.spice    open, low and tied inputs, reference removed
* ---------------------------------------------------------------------------
.include $ROOT/bench/macro_frame.spice
.include $ROOT/bench/stimulus_bad_inputs.spice

* The stimulus removes IBIAS in frames 9 and 10 by a source in parallel with
* the reference that cancels its 2 uA.
XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench ibias stimulus_bad_inputs

* run to clock 4 of the frame that reports the last one
.csparam tstop={tf0+18*frame+4*clock}

.control
set num_threads=1
save v(vdd) v(frame) v(ready) v(timeout) v(address2) v(address1) v(address0)
+ v(ramp_reset) v(sample) v(ibias) v(xmacro.vbpc) v(done) v(valid)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
tran 0.5n $&tstop
set filetype=binary
write bad_inputs.raw v(vdd) v(frame) v(ready) v(timeout) v(address2) v(address1) v(address0)
+ v(ramp_reset) v(sample) v(ibias) v(xmacro.vbpc) v(done) v(valid)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
.endc
.end
