* tspc4.sp
* ============================================================================
* tspc4.sp    Behavioural divide by 4
* ============================================================================
.subckt tspc4 VDD VSS CK Q
aclock [CK] [clock_d] blendt_adc
adivide clock_d q_d tspc4_divide
aout [q_d] [q_a] blendt_dac
rout q_a Q 1k
.model tspc4_divide d_fdiv(div_factor=4 high_cycles=2 i_count=0
+ rise_delay=1e-12 fall_delay=1e-12)
.ends tspc4
