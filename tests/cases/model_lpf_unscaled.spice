** lpf without C2
.subckt lpf VSS VCTRL HOLD HOLDB VHALF
R1 VCTRL ZERO {2k*res_scale}
C1 ZERO VSS {26p*cap_scale}
.ends
