* ----------------------------------------------------------------------------
* pll_phase_vco.spice    phase-domain VCO and divide-by-32 for settling
* ----------------------------------------------------------------------------
* The frequency is a quadratic in VCTRL about the locked point. The loop
* bench fits it to the tuning curve of each corner and passes the terms.

.subckt pll_phase_vco VCTRL FB VDD VSS
+ f_lock=4e9 v_lock=0.9 kvco=180e6 kvco2=0 ratio=32 f_ref=125e6
+ c_vctrl=175f edge=100p

* Varactor and comparator load on VCTRL
CLOAD   VCTRL  VSS    {c_vctrl}

* Excess phase
* PH holds the feedback phase less f_ref*time, in feedback cycles. The ramp is
* kept out of the node so that reltol acts on the error, not on 600 cycles.
CPH     PH     VSS    1n
RPH     PH     VSS    1e12
BPH     VSS    PH     I = 1n * ({f_lock} - {ratio} * {f_ref}
+                       + {kvco} * (V(VCTRL) - {v_lock})
+                       + {kvco2} * (V(VCTRL) - {v_lock}) * (V(VCTRL) - {v_lock})) / {ratio}

* Feedback clock
* The rising edge falls where the phase is an integer. The tanh width gives a
* 10-90 % edge of about edge.
BFB     FBI    VSS    V = V(VDD, VSS) * 0.5 * (1 + tanh(sin(6.283185307179586 * ({f_ref} * time + V(PH)))
+                       / (0.45 * 6.283185307179586 * {f_ref} * {edge})))
RFB     FBI    FB     100
.ends pll_phase_vco
