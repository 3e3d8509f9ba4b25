bad_inputs: whole macro with the sequencer, inputs outside the range and IBIAS removed

* ---------------------------------------------------------------------------
* bad_inputs.spice    open, low and tied inputs, reference removed
* ---------------------------------------------------------------------------
.include $ROOT/bench/macro_frame.spice
.include $ROOT/bench/stimulus_bad_inputs.spice

* The stimulus removes IBIAS in frames 4 and 5 by a source in parallel with
* the reference that cancels its 2 uA.
XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench ibias stimulus_bad_inputs

* run to clock 4 of the frame after the last one
.csparam tstop={tf0+12*frame+4*clock}

.control
set num_threads=1
save v(vdd) v(frame) v(ready) v(timeout) v(address2) v(address1) v(address0)
+ v(ibias) v(xmacro.vbpc) v(xmacro.vbn) v(done) v(valid)
tran 0.5n $&tstop
set filetype=binary
write bad_inputs.raw v(vdd) v(frame) v(ready) v(timeout) v(address2) v(address1) v(address0)
+ v(ibias) v(xmacro.vbpc) v(xmacro.vbn) v(done) v(valid)
.endc
.end
