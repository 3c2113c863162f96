* tapbuf.sp
* ============================================================================
* tapbuf.sp    Behavioural ring tap buffer
* ============================================================================
.subckt tapbuf VDD VSS IN OUT
bout OUT VSS V = {vdd/2} * (1 + tanh((v(IN) - {vdd/2}) * 40))
.ends tapbuf
