** first cell lacks its .ends
.subckt refbuf VDD VSS IN OUT
r1 IN OUT 1k

.subckt cp VDD VSS UP UPB DN DNB OUT
r1 UP OUT 1k
.ends cp
