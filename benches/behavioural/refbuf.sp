* refbuf.sp
* ============================================================================
* refbuf.sp    Behavioural reference buffer
* ============================================================================
.subckt refbuf VDD VSS IN OUT
bout OUT VSS V = {vdd/2} * (1 + tanh((v(IN) - {vdd/2}) * 40))
.ends refbuf
