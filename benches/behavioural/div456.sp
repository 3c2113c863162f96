* div456.sp
* ============================================================================
* div456.sp    Behavioural divide by 6
* ============================================================================
.subckt div456 VDD VSS CK S0 S1 FB
aclock [CK] [clock_d] blendt_adc
adivide clock_d q_d div456_divide
aout [q_d] [fb_a] blendt_dac
rout fb_a FB 1k
.model div456_divide d_fdiv(div_factor=6 high_cycles=3 i_count=3
+ rise_delay=1e-12 fall_delay=1e-12)
.ends div456
