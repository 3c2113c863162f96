divider bench N = 16
* ============================================================================
* divide16.sp    Ring, prescaler and divider by 16 on a Vctrl ramp
* ============================================================================
.include header.sp
.include cells.spice
.options method=trap

* ----------------------------------------------------------------------------
* Supply, bias and static pins
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vpin_b0 drive_b0 0 0
rpin_b0 drive_b0 b0 1k
vpin_b1 drive_b1 0 0
rpin_b1 drive_b1 b1 1k
vpin_b2 drive_b2 0 0
rpin_b2 drive_b2 b2 1k
vpin_b3 drive_b3 0 0
rpin_b3 drive_b3 b3 1k
vpin_b4 drive_b4 0 0
rpin_b4 drive_b4 b4 1k
vpin_s0 drive_s0 0 0
rpin_s0 drive_s0 s0 1k
vpin_s1 drive_s1 0 0
rpin_s1 drive_s1 s1 1k
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_ref drive_ref 0 0
rpin_ref drive_ref ref 1k
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

* ----------------------------------------------------------------------------
* Vctrl ramp
* ----------------------------------------------------------------------------
vcs vcs 0 pwl(0 0.27 3.000000e-09 0.27 2.433333e-08 {vdd} 2.733333e-08 {vdd})
rcs vcs vctrl 1k

* ----------------------------------------------------------------------------
* Oscillator and taps
* ----------------------------------------------------------------------------
xv2i   vdd 0 vctrl rbias sn sp v2i
xring  vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout   vdd 0 p1 clkout outbuf
xtap   vdd 0 p2 prescale tapbuf
xdummy vdd 0 p3 dummy tapbuf
croot  clkout 0 20f
cdummy dummy  0 0.5f

* ----------------------------------------------------------------------------
* Dividers and the FB loads
* ----------------------------------------------------------------------------
xtspc4   vdd 0 prescale quarter tspc4
xdiv456  vdd 0 quarter s0 s1 fbclk div456
rlong    long 0 1k
xpfd     vdd 0 ref fbclk long up upb dn dnb pfd
xarbiter vdd 0 ref fbclk late arbiter
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
cw1 p1       0 {wire_cap}
cw2 p2       0 {wire_cap}
cw3 p3       0 {wire_cap}
cw4 sn       0 {wire_cap}
cw5 sp       0 {wire_cap}
cw6 rbias    0 {wire_cap}
cw7 vctrl    0 {wire_cap}
cw8 prescale 0 {wire_cap}
cw9 quarter  0 {wire_cap}
cw10 fbclk   0 {wire_cap}
cw11 late    0 {wire_cap}

* The ring's operating point is its metastable state, so the run starts
* from these tap levels with every other node at 0 V.
.ic v(p1)=0 v(p2)={vdd} v(p3)=0

.save v(p2) v(prescale) v(fbclk)
.control
tran 3.000e-12 2.733333e-08 0 3.000e-12 uic
set wr_singlescale
set wr_vecnames
wrdata divide16.txt v(p2) v(prescale) v(fbclk)
echo blendt run end
.endc
.end
