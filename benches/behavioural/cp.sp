* cp.sp
* ============================================================================
* cp.sp    Behavioural charge pump
* ============================================================================
.subckt cp VDD VSS UP UPB DN DNB PUMPEN T0 T1 T2 T3 T4 T5 NBIAS NCAS PBIAS PCAS OUT
.param pump_current=100u
bup VSS OUT I = {pump_current} * 0.25 * (1 + tanh((v(UP) - {vdd/2}) * 60))
+ * (1 + tanh((v(PUMPEN) - {vdd/2}) * 60))
bdn OUT VSS I = {pump_current} * 0.25 * (1 + tanh((v(DN) - {vdd/2}) * 60))
+ * (1 + tanh((v(PUMPEN) - {vdd/2}) * 60))
.ends cp
