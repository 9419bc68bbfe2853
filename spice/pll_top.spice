* ----------------------------------------------------------------------------
* pll_top.spice    top level of the 4 GHz PLL with wire loads
* ----------------------------------------------------------------------------

.include pll_vco.spice

.subckt pll_top VDD VSS REF EN EN_VCO PRESET DIV_RSTB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 RLO RHI WCLK ACLK DCLK
+ CLKP CLKN FB VCTRL VCEN VC_HI VC_MID VC_LO DUTY_HI AMP_HI AMP_LO

* ============================================================================
* Blocks
* ============================================================================

xbias   VDD VSS EN IB_CP IB_VCO IB_DIV IB_BUF IB_WIN IB_AUX RLO RHI EN_VCO pll_bias
xpfd    VDD VSS REF FB UP UPB DN DNB                                   pll_pfd
xcp     VDD VSS UP UPB DN DNB IB_CP T0 T1 T2 T3 T4 PRESET VCEN VCTRL   pll_cp
xlpf    VCTRL VSS                                                      pll_lpf
xvco    VDD VSS IB_VCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN pll_vco
xdiv2   VDD VSS OUTP OUTN DIV2P DIV2N IB_DIV                           pll_div2
xdiv16  VDD VSS DIV2P DIV2N DIV_RSTB FB                                pll_div16
xbuf    VDD VSS OUTP OUTN IB_BUF CLKP CLKN                             pll_outbuf
xwin    VDD VSS EN OUTP OUTN VCTRL IB_WIN WCLK ACLK VB VCEN VC_HI VC_MID VC_LO AMP_HI AMP_LO pll_window
xduty   VDD VSS CLKP CLKN DCLK IB_AUX DUTY_HI                          pll_duty_mon

* ============================================================================
* Wire estimates
* ============================================================================
* 0.15 fF per um of the estimated route. The tank nets get none here because
* the wire estimate in pll_vco covers the taps to div2, outbuf and window, and
* the oscillator bench then sees the same tank as this level.

* control node: pump, filter, bank and window, 150 um
CWVCTRL  VCTRL    VSS   22f
CWVB     VB       VSS   15f
CWVCEN   VCEN     VSS   15f

* bias currents, 150 to 250 um
CWIBCP   IB_CP    VSS   30f
CWIBVCO  IB_VCO   VSS   22f
CWIBDIV  IB_DIV   VSS   22f
CWIBBUF  IB_BUF   VSS   30f
CWIBWIN  IB_WIN   VSS   38f
CWIBAUX  IB_AUX   VSS   38f

* PFD to pump, 30 um
CWUP     UP       VSS   5f
CWUPB    UPB      VSS   5f
CWDN     DN       VSS   5f
CWDNB    DNB      VSS   5f

* divider chain and reference, 30 to 130 um
CWDIV2P  DIV2P    VSS   4f
CWDIV2N  DIV2N    VSS   4f
CWFB     FB       VSS   20f
CWREF    REF      VSS   20f

* outputs to the ADC edge and the duty monitor, 20 um
CWCLKP   CLKP     VSS   3f
CWCLKN   CLKN     VSS   3f

* controls and comparator outputs from and to the logic, 150 um
CWEN     EN       VSS   22f
CWENVCO  EN_VCO   VSS   22f
CWPRE    PRESET   VSS   22f
CWRSTB   DIV_RSTB VSS   22f
CWB0     B0       VSS   22f
CWB1     B1       VSS   22f
CWB2     B2       VSS   22f
CWB3     B3       VSS   22f
CWB4     B4       VSS   22f
CWT0     T0       VSS   22f
CWT1     T1       VSS   22f
CWT2     T2       VSS   22f
CWT3     T3       VSS   22f
CWT4     T4       VSS   22f
CWWCLK   WCLK     VSS   22f
CWACLK   ACLK     VSS   22f
CWDCLK   DCLK     VSS   22f
CWVCHI   VC_HI    VSS   22f
CWVCMID  VC_MID   VSS   22f
CWVCLO   VC_LO    VSS   22f
CWDUTY   DUTY_HI  VSS   22f
CWAMPHI  AMP_HI   VSS   22f
CWAMPLO  AMP_LO   VSS   22f
.ends pll_top
