** cells for the loop bench tests
.subckt refbuf VDD VSS IN OUT
xi1 VDD VSS IN mid inv
xi2 VDD VSS mid OUT inv
.ends refbuf

* detector
.SUBCKT PFD VDD VSS REF FB UP UPB
+ DN DNB
m1 UP REF VSS VSS nmos
.ENDS PFD

.subckt cp VDD VSS UP UPB DN DNB OUT
r1 UP OUT 1k
.ends cp
