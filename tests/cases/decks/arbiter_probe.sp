arbiter bench N = 20
* ============================================================================
* arbiter20.sp    Arbiter, detector and their drivers at N = 20
* ============================================================================
.include header.sp
.include cells.spice
.options method=trap

* ----------------------------------------------------------------------------
* Supply and static pins
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vs0 drive_s0 0 {vdd}
vs1 drive_s1 0 0
rs0 drive_s0 s0 1k
rs1 drive_s1 s1 1k
vlong drive_long 0 pwl(0 0)
rlong drive_long long 1k

* ----------------------------------------------------------------------------
* Reference through its receiver
* ----------------------------------------------------------------------------
vref drive_ref 0 pwl(0 0 9.900000e-10 0 1.010000e-09 {vdd} 2.990000e-09 {vdd} 3.010000e-09 0)
rref drive_ref refin 200
xrefbuf vdd 0 refin refclk refbuf

* ----------------------------------------------------------------------------
* FB from the divider clocked at the prescaler rate
* ----------------------------------------------------------------------------
vclock drive_clock 0 pulse(0 {vdd} 4.000000e-10 2.000e-11 2.000e-11 3.800000e-10 8.000000e-10)
rclock drive_clock quarter 200
xdiv456 vdd 0 quarter s0 s1 fbclk div456

* ----------------------------------------------------------------------------
* Arbiter, detector and loads
* ----------------------------------------------------------------------------
xarbiter vdd 0 refclk fbclk late arbiter
xpfd     vdd 0 refclk fbclk long up upb dn dnb pfd

* The pump gates stand in as capacitors, as the detector's sizing assumes.
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f

* The logic flops are the kit's DFFHQNx1, whose netlist uses M instances that
* the OSDI models cannot take, so their pins are its input devices: CLK drives
* two fins of each type (M0, M12) and D three (M2, M14).
nclkn clkb refclk 0 0 nmos_rvt l=20n nfin=2
nclkp clkb refclk vdd vdd pmos_rvt l=20n nfin=2
ndn   db   late   0 0 nmos_rvt l=20n nfin=3
ndp   db   late   vdd vdd pmos_rvt l=20n nfin=3

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1 refclk  0 {wire_cap}
cw2 fbclk   0 {wire_cap}
cw3 late    0 {wire_cap}
cw4 up      0 {wire_cap}
cw5 upb     0 {wire_cap}
cw6 dn      0 {wire_cap}
cw7 dnb     0 {wire_cap}
cw8 quarter 0 {wire_cap}
cw9 clkb    0 {wire_cap}
cw10 db     0 {wire_cap}

* The divider and the detector's dynamic nodes have no reliable operating
* point, so the run starts with every node at 0 V.
.save v(refclk) v(fbclk) v(late) v(up) v(dn)
.control
tran 2.000e-12 6.300000e-09 0 2.000e-12 uic
set wr_singlescale
set wr_vecnames
wrdata probe20.txt v(refclk) v(fbclk) v(late) v(up) v(dn)
echo blendt run end
.endc
.end
