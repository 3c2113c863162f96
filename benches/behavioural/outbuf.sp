* outbuf.sp
* ============================================================================
* outbuf.sp    Behavioural output buffer
* ============================================================================
.subckt outbuf VDD VSS IN OUT
bout OUT VSS V = {vdd/2} * (1 + tanh((v(IN) - {vdd/2}) * 40))
.ends outbuf
