** cells for the model bench tests
.subckt lpf VSS VCTRL HOLD HOLDB VHALF
R1 VCTRL ZERO {2k*res_scale}
C1 ZERO VSS {26p*cap_scale}
C2 VCTRL VSS
+ {1.3p*cap_scale}
C3 ZERO VSS {wire_cap}
N1 VCTRL HOLD VHALF VSS nmos_lvt l=20n nfin=6
.ends
.subckt inv VDD VSS A Y
NP Y A VDD VDD pmos_lvt l=20n nfin=2
NN Y A VSS VSS nmos_lvt l=100n nfin=1
C1 Y VSS {wire_cap}
.ends
