* v2i.sp
* ============================================================================
* v2i.sp    Behavioural V-to-I, passes VCTRL to the ring view
* ============================================================================
.subckt v2i VDD VSS VCTRL RBIAS SN SP
esn SN VSS VCTRL VSS 1
esp SP VSS VCTRL VSS 1
.ends v2i
