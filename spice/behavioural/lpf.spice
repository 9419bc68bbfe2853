* ----------------------------------------------------------------------------
* lpf.spice    behavioural second-order loop filter
* ----------------------------------------------------------------------------

.subckt beh_lpf VCTRL VSS r=27k c1=14.7p c2=0.6p
RZ      VCTRL  ZERO   {r}
C1      ZERO   VSS    {c1}
C2      VCTRL  VSS    {c2}
.ends beh_lpf
