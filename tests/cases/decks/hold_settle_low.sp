hold bench settling from 0.0
.include header.sp
.include cells.spice

* ----------------------------------------------------------------------------
* Supply and static pins
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_pumpen drive_pumpen 0 0
rpin_pumpen drive_pumpen pumpen 1k
vpin_up drive_up 0 0
rpin_up drive_up up 1k
vpin_upb drive_upb 0 {vdd}
rpin_upb drive_upb upb 1k
vpin_dn drive_dn 0 0
rpin_dn drive_dn dn 1k
vpin_dnb drive_dnb 0 {vdd}
rpin_dnb drive_dnb dnb 1k
vpin_t0 drive_t0 0 0
rpin_t0 drive_t0 t0 1k
vpin_t1 drive_t1 0 0
rpin_t1 drive_t1 t1 1k
vpin_t2 drive_t2 0 0
rpin_t2 drive_t2 t2 1k
vpin_t3 drive_t3 0 0
rpin_t3 drive_t3 t3 1k
vpin_t4 drive_t4 0 0
rpin_t4 drive_t4 t4 1k
vpin_t5 drive_t5 0 {vdd}
rpin_t5 drive_t5 t5 1k

* ----------------------------------------------------------------------------
* Hold pins
* ----------------------------------------------------------------------------
vhold_drive hold_drive 0 pwl(0 0 2.000e-11 {vdd})
rhold hold_drive hold 1k
vholdb_drive holdb_drive 0 pwl(0 {vdd} 2.000e-11 0)
rholdb holdb_drive holdb 1k

* ----------------------------------------------------------------------------
* Bias, idle pump, filter and the V-to-I gate load
* ----------------------------------------------------------------------------
* The ring is left out because it loads only SN and SP, which do not reach VCTRL.
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xcp   vdd 0 up upb dn dnb pumpen t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas vctrl cp
xlpf  0 vctrl hold holdb vhalf lpf
xv2i  vdd 0 vctrl rbias sn sp v2i

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
cw_vhalf  vhalf  0 {wire_cap}
cw_vctrl  vctrl  0 {wire_cap}
cw_nbias  nbias  0 {wire_cap}
cw_ncas   ncas   0 {wire_cap}
cw_pbias  pbias  0 {wire_cap}
cw_pcas   pcas   0 {wire_cap}
cw_rbias  rbias  0 {wire_cap}
cw_sn     sn     0 {wire_cap}
cw_sp     sp     0 {wire_cap}
cw_up     up     0 {wire_cap}
cw_upb    upb    0 {wire_cap}
cw_dn     dn     0 {wire_cap}
cw_dnb    dnb    0 {wire_cap}

* The idle pump's operating point fails to converge at -40 C unless VHALF
* starts near its value.
.nodeset v(vhalf)=0.35

.ic v(vctrl)=0.0 v(xlpf.zero)=0.0

.options method=trap
.tran 1.000e-13 5.140000e-07 0 5.000e-10
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle_low.txt v(vctrl) v(xlpf.zero) v(vhalf) v(hold) v(holdb)
echo blendt run end
.endc
.end
