* pfd.sp
* ============================================================================
* pfd.sp    Behavioural tri-state phase-frequency detector
* ============================================================================
.subckt pfd VDD VSS REF FB UP UPB DN DNB
aedges  [REF FB] [ref_d fb_d] blendt_adc
ahigh   one pfd_high
aupff   one ref_d null reset up_d upb_d pfd_flop
adnff   one fb_d  null reset dn_d dnb_d pfd_flop
areset  [up_d dn_d] reset pfd_reset
aout    [up_d upb_d dn_d dnb_d] [up_a upb_a dn_a dnb_a] blendt_dac
rup  up_a  UP 1k
rupb upb_a UPB 1k
rdn  dn_a  DN 1k
rdnb dnb_a DNB 1k
.model pfd_high d_pullup
.model pfd_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12)
* reset pulse near 40 ps
.model pfd_reset d_and(rise_delay=30e-12 fall_delay=1e-12)
.ends pfd
