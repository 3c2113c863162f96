ring bench v2i margins
* ============================================================================
* margins.sp    Operating point of bias and v2i at both ends of the window
* ============================================================================
.include header.sp
.include cells.sp

VDD   VDD  0 {vdd}
VOSC  VOSC 0 {vdd}
RPDN  PDN  0 1k
XBIAS VDD 0 PDN NBIAS NCAS PBIAS PCAS RBIAS VHALF bias
VCS   VCS  0 0.27
RCS   VCS  VCTRL 1k
XV2I  VOSC 0 VCTRL RBIAS SN SP v2i
CW_SN       SN       0 {wire_cap}
CW_SP       SP       0 {wire_cap}
CW_RBIAS    RBIAS    0 {wire_cap}
CW_VCTRL    VCTRL    0 {wire_cap}
CW_NBIAS    NBIAS    0 {wire_cap}
CW_NCAS     NCAS     0 {wire_cap}
CW_PBIAS    PBIAS    0 {wire_cap}
CW_PCAS     PCAS     0 {wire_cap}
CW_VHALF    VHALF    0 {wire_cap}

.control
alter vcs dc = 0.27
op
let m_npd_0v27 = (v(vosc) - v(sp)) - @n.xv2i.npd[vdssat]
print m_npd_0v27
let m_npm_0v27 = (v(vosc) - v(sn)) - @n.xv2i.npm[vdssat]
print m_npm_0v27
let m_nnd_0v27 = (v(sn) - 0) - @n.xv2i.nnd[vdssat]
print m_nnd_0v27
let m_ncasf_0v27 = (v(sp) - v(xv2i.fa)) - @n.xv2i.ncasf[vdssat]
print m_ncasf_0v27
let m_nfix_0v27 = (v(xv2i.fa) - 0) - @n.xv2i.nfix[vdssat]
print m_nfix_0v27
let m_ncasc_0v27 = (v(sp) - v(xv2i.fb)) - @n.xv2i.ncasc[vdssat]
print m_ncasc_0v27
let m_nctl_0v27 = (v(xv2i.fb) - v(xv2i.deg)) - @n.xv2i.nctl[vdssat]
print m_nctl_0v27
let m_nnv_0v27 = (v(xv2i.vcas) - v(sp)) - @n.xv2i.nnv[vdssat]
print m_nnv_0v27
alter vcs dc = 0.43
op
let m_npd_0v43 = (v(vosc) - v(sp)) - @n.xv2i.npd[vdssat]
print m_npd_0v43
let m_npm_0v43 = (v(vosc) - v(sn)) - @n.xv2i.npm[vdssat]
print m_npm_0v43
let m_nnd_0v43 = (v(sn) - 0) - @n.xv2i.nnd[vdssat]
print m_nnd_0v43
let m_ncasf_0v43 = (v(sp) - v(xv2i.fa)) - @n.xv2i.ncasf[vdssat]
print m_ncasf_0v43
let m_nfix_0v43 = (v(xv2i.fa) - 0) - @n.xv2i.nfix[vdssat]
print m_nfix_0v43
let m_ncasc_0v43 = (v(sp) - v(xv2i.fb)) - @n.xv2i.ncasc[vdssat]
print m_ncasc_0v43
let m_nctl_0v43 = (v(xv2i.fb) - v(xv2i.deg)) - @n.xv2i.nctl[vdssat]
print m_nctl_0v43
let m_nnv_0v43 = (v(xv2i.vcas) - v(sp)) - @n.xv2i.nnv[vdssat]
print m_nnv_0v43
echo blendt run end
.endc
.end
