ring band 10
* ============================================================================
* band10.sp    Ring band 10 with Vctrl stepped
* ============================================================================
.include header.sp
.include cells.sp
* A loose trtol only saves rejected steps: the max step bounds every step.
.options method=trap trtol=20

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VOSC  VOSC 0 {vdd}
RPDN  PDN  0 1k
XBIAS VDD 0 PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF bias
RB0   0 B0 1k
RB1   VDD B1 1k
RB2   0 B2 1k
RB3   VDD B3 1k
RB4   0 B4 1k

* ----------------------------------------------------------------------------
* Vctrl steps
* ----------------------------------------------------------------------------
VCS   VCS  0 PWL(0 0.27 1.330000e-09 0.27 1.350000e-09 0.35 2.232800e-09 0.35 2.252800e-09 0.43)
RCS   VCS  VCTRL 1k

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
XV2I  VOSC 0 VCTRL RBIAS SN SP v2i
XRING VOSC 0 SN SP B0 B1 B2 B3 B4 P1 P2 P3 ring
XOUT  VDD 0 P1 CLKOUT outbuf
XTAP  VDD 0 P2 PRESCALE tapbuf
XDUM  VDD 0 P3 DUMMY tapbuf
CROOT CLKOUT 0 20f
CDUM  DUMMY  0 {0.5f*cap_scale}

* ----------------------------------------------------------------------------
* Prescaler and divider on the main tap
* ----------------------------------------------------------------------------
RS0   0 S0 1k
RS1   VDD S1 1k
XPRE  VDD 0 PRESCALE QUARTER tspc4
XDIV  VDD 0 QUARTER S0 S1 FBCLK div456
CFB   FBCLK 0 {0.5f*cap_scale}

* ----------------------------------------------------------------------------
* Wire loads of the nets between blocks
* ----------------------------------------------------------------------------
CW_P1       P1       0 {wire_cap}
CW_P2       P2       0 {wire_cap}
CW_P3       P3       0 {wire_cap}
CW_SN       SN       0 {wire_cap}
CW_SP       SP       0 {wire_cap}
CW_RBIAS    RBIAS    0 {wire_cap}
CW_VCTRL    VCTRL    0 {wire_cap}
CW_NBIAS    NBIAS    0 {wire_cap}
CW_NCAS     NCAS     0 {wire_cap}
CW_PBIAS    PBIAS    0 {wire_cap}
CW_PCAS     PCAS     0 {wire_cap}
CW_VHALF    VHALF    0 {wire_cap}
CW_PRESCALE PRESCALE 0 {wire_cap}
CW_DUMMY    DUMMY    0 {wire_cap}
CW_QUARTER  QUARTER  0 {wire_cap}
CW_CLKOUT   CLKOUT   0 {wire_cap}
CW_FBCLK    FBCLK    0 {wire_cap}

* The operating point of a ring is its metastable state, and the ASAP7
* models can converge to a nonsense one there, so the run starts from these
* values without an operating point.
.ic v(p1)=0 v(p2)={vdd} v(p3)=0

.save v(p1) i(vosc)
.control
tran 4.000e-12 3.094400e-09 0 4.000e-12 uic
set wr_singlescale
set wr_vecnames
wrdata band10.txt v(p1) i(vosc)
echo blendt run end
.endc
.end
