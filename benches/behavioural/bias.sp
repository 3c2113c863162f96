* bias.sp
* ============================================================================
* bias.sp    Behavioural bias cell
* ============================================================================
* Only VHALF is read by the other behavioural views. The pump and V-to-I
* biases sit at plausible levels so that transistor cells can be swapped in
* next to this view for a first look.
.subckt bias VDD VSS PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF
evhalf  half  VSS VDD VSS 0.5
rvhalf  half  VHALF 2k
vnbias  NBIAS VSS 0.33
vncas   NCAS  VSS 0.45
vpbias  PBIAS VSS {vdd - 0.33}
vpcas   PCAS  VSS {vdd - 0.45}
vrbias  RBIAS VSS 0.33
.ends bias
