proof_pin: the proof frames from {base} with the programmed current at each pin

* ---------------------------------------------------------------------------
* proof_pin.spice    3% ladders with 10 GOhm sources
* ---------------------------------------------------------------------------
* The proof bench's 100 MOhm sources add V(pin)/100 MOhm, about 8 nA, to a
* 1.00 uA input, which shortens its conversion by about 0.8%. Here each
* source's parallel resistance is 10 GOhm, so the pin carries the programmed
* current within 0.01%, for the latest conversion of the ranges.
.include $ROOT/bench/macro_frame.spice
.include $ROOT/bench/stimulus_proof.spice

XSTIMULUS iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibench stimulus_proof rsrc=10g

* run to clock 4 of the frame that reports the last one
.csparam tstop={tf0+11*frame+4*clock}

.control
set num_threads=1
save v(vdd) i(vdd) i(vbench) v(frame) v(ready) v(timeout) v(ramp_reset) v(sample) v(valid)
+ v(address2) v(address1) v(address0) v(addr_q2) v(addr_q1) v(addr_q0)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
tran 0.5n $&tstop
set filetype=binary
write proof.raw v(vdd) i(vdd) i(vbench) v(frame) v(ready) v(timeout) v(ramp_reset) v(sample) v(valid)
+ v(address2) v(address1) v(address0) v(addr_q2) v(addr_q1) v(addr_q0)
+ v(xmacro.flag0) v(xmacro.flag1) v(xmacro.flag2) v(xmacro.flag3)
+ v(xmacro.flag4) v(xmacro.flag5) v(xmacro.flag6) v(xmacro.flag7)
.endc
.end
