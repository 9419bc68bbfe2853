* ----------------------------------------------------------------------------
* cp.spice    behavioural charge pump with preset switch
* ----------------------------------------------------------------------------

.subckt beh_cp VDD VSS UP UPB DN DNB IB PRESET VPRE VCTRL icp=90u
+ vdd=1.8 g_preset=1m

* Bias input as a diode
RIB     IB     VSS    10k

* Pump currents
* The current fades over the last 100 mV at each rail, as the real pump
* leaves saturation there.
BPUMP   VSS    VCTRL  I = {icp} * (0.5 * (1 + tanh((V(UP, VSS) - {vdd/2}) / 0.05))
+                       * 0.5 * (1 + tanh((V(VDD, VCTRL) - 0.1) / 0.03))
+                       - 0.5 * (1 + tanh((V(DN, VSS) - {vdd/2}) / 0.05))
+                       * 0.5 * (1 + tanh((V(VCTRL, VSS) - 0.1) / 0.03)))

* Preset switch
BPRE    VCTRL  VPRE   I = {g_preset} * V(VCTRL, VPRE) * 0.5 * (1 + tanh((V(PRESET, VSS) - {vdd/2}) / 0.05))
.ends beh_cp
