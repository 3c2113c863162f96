* digital.sp
* ============================================================================
* digital.sp    Bridge models shared by the behavioural views
* ============================================================================
* XSPICE bridges and gates default to 1 ns of delay, so every delay is set.
.model blendt_adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55}
+ rise_delay=1e-12 fall_delay=1e-12)
.model blendt_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=15e-12 t_fall=15e-12)
