* replica loop break: cp with its amplifier input, and a cell after it
.subckt cp VDD VSS OUT PBIAS
N74 NAD VREP NAT VSS nmos_slvt l=40n nfin=16
N75 PBIAS OUT NAT VSS nmos_slvt l=40n nfin=16
CC1 PBIAS VREP {500f*cap_scale}
.ends
.subckt other A B
N74 A VREP B B nmos_lvt l=20n nfin=1
.ends
