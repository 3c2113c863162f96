* arbiter.sp
* ============================================================================
* arbiter.sp    Behavioural phase arbiter
* ============================================================================
* FB is still low at REF's rising edge exactly when it comes later.
.subckt arbiter VDD VSS REF FB LATE
aedges [REF FB] [ref_d fb_d] blendt_adc
acapture fb_d ref_d null null early_d late_d arbiter_flop
aout [late_d] [late_a] blendt_dac
rout late_a LATE 1k
.model arbiter_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.ends arbiter
