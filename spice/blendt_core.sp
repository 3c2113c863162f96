* blendt_core.sp
* ============================================================================
* blendt_core.sp    Analog core of the Blendt PLL
* ============================================================================
* REFCLK is the buffered reference at the detector, arbiter and logic, and
* FBCLK the divided clock at the same three, so both are core pins as they
* are. VCTRL is brought out for the open-loop measurement of the loop bench
* and is left unconnected in the closed loop.

.subckt blendt_core VDD VSS REFIN CLKOUT REFCLK FBCLK LATE
+ B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 T5 S0 S1 HOLD HOLDB PUMPEN LONG PDN VCTRL

* ----------------------------------------------------------------------------
* Reference, detector and pump
* ----------------------------------------------------------------------------
xrefbuf   VDD VSS REFIN REFCLK                                  refbuf
xpfd      VDD VSS REFCLK FBCLK LONG UP UPB DN DNB              pfd
xcp       VDD VSS UP UPB DN DNB PUMPEN T0 T1 T2 T3 T4 T5
+         NBIAS NCAS PBIAS PCAS VCTRL                          cp
xlpf      VSS VCTRL HOLD HOLDB VHALF                           lpf
xbias     VDD VSS PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF        bias

* ----------------------------------------------------------------------------
* Oscillator and output
* ----------------------------------------------------------------------------
xv2i      VDD VSS VCTRL RBIAS SN SP                            v2i
xring     VDD VSS SN SP B0 B1 B2 B3 B4 P1 P2 P3                ring
xoutbuf   VDD VSS P1 CLKOUT                                    outbuf
xtapmain  VDD VSS P2 PRESCALE                                  tapbuf
xtapdummy VDD VSS P3 DUMMY                                     tapbuf

* dummy tap loaded like the prescaler clock; left bare it aborted at ff, -40 C
cdummy    DUMMY VSS {0.5f*cap_scale}

* ----------------------------------------------------------------------------
* Dividers and arbiter
* ----------------------------------------------------------------------------
xtspc4    VDD VSS PRESCALE QUARTER                             tspc4
xdiv456   VDD VSS QUARTER S0 S1 FBCLK                          div456
xarbiter  VDD VSS REFCLK FBCLK LATE                            arbiter

* ----------------------------------------------------------------------------
* Wire loads of the nets between blocks
* ----------------------------------------------------------------------------
cw_refclk   REFCLK   VSS {wire_cap}
cw_fbclk    FBCLK    VSS {wire_cap}
cw_up       UP       VSS {wire_cap}
cw_upb      UPB      VSS {wire_cap}
cw_dn       DN       VSS {wire_cap}
cw_dnb      DNB      VSS {wire_cap}
cw_nbias    NBIAS    VSS {wire_cap}
cw_ncas     NCAS     VSS {wire_cap}
cw_pbias    PBIAS    VSS {wire_cap}
cw_pcas     PCAS     VSS {wire_cap}
cw_rbias    RBIAS    VSS {wire_cap}
cw_vhalf    VHALF    VSS {wire_cap}
cw_vctrl    VCTRL    VSS {wire_cap}
cw_sn       SN       VSS {wire_cap}
cw_sp       SP       VSS {wire_cap}
cw_p1       P1       VSS {wire_cap}
cw_p2       P2       VSS {wire_cap}
cw_p3       P3       VSS {wire_cap}
cw_prescale PRESCALE VSS {wire_cap}
cw_dummy    DUMMY    VSS {wire_cap}
cw_quarter  QUARTER  VSS {wire_cap}
cw_clkout   CLKOUT   VSS {wire_cap}
cw_late     LATE     VSS {wire_cap}
.ends blendt_core
