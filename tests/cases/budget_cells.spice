* budget bench test cells
.subckt stage VDD VSS IN OUT BD
NP1 OUT IN MID VDD pmos_lvt l=20n nfin=2
NS1 MID BIAS VDD VDD pmos_lvt l=40n nfin=4
NN1 OUT IN VSS VSS nmos_lvt l=20n nfin=2
NB1 BD OUT BD VDD pmos_lvt l=80n nfin=4
R1 BIAS VSS {20k*res_scale}
C1 MID VSS {wire_cap}
.ends
.subckt odd VDD VSS IN OUT
L1 IN OUT 1n
.ends
