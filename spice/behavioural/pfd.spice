* ----------------------------------------------------------------------------
* pfd.spice    behavioural tri-state PFD, XSPICE flip-flops
* ----------------------------------------------------------------------------

.subckt beh_pfd VDD VSS REF FB UP UPB DN DNB vdd=1.8 reset=250p

* Input bridges
AIN     [REF FB]           [ref_d fb_d]           beh_pfd_in
AONE    one_d                                     beh_pfd_one

* Flip-flops and reset
AUP     one_d  ref_d  NULL  rst_d  up_d  upb_d    beh_pfd_dff
ADN     one_d  fb_d   NULL  rst_d  dn_d  dnb_d    beh_pfd_dff
ARST    [up_d dn_d]        rst_d                  beh_pfd_and

* Output bridges
AOUT    [up_d upb_d dn_d dnb_d]  [UP UPB DN DNB]  beh_pfd_out

* XSPICE digital parts default to 1 ns delays, so every delay is set.
.model beh_pfd_in   adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model beh_pfd_one  d_pullup
.model beh_pfd_dff  d_dff(clk_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0)
.model beh_pfd_and  d_and(rise_delay={reset} fall_delay=10p)
.model beh_pfd_out  dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends beh_pfd
