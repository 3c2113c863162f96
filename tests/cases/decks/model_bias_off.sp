model bench bias operating point
.include header.sp
.include cells.spice

vdd vdd 0 {vdd}
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_en drive_en 0 0
rpin_en drive_en en 1k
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
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.363600
.nodeset v(vhalf)={vdd/2}
* 1 GOhm on every node, as in the pump bench's trim sweep and seed runs: a
* shunt draws under 1 nA, and it carries points that stopped without it.
.options rshunt=1e9
.control
op
print all
echo blendt run end
.endc
.end
