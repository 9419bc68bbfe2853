* ----------------------------------------------------------------------------
* vco.spice    behavioural 4 GHz VCO with differential tank outputs
* ----------------------------------------------------------------------------

.subckt beh_vco VDD VSS IB VCTRL VB B0 B1 B2 B3 B4 OUTP OUTN
+ f_lock=4e9 v_lock=0.9 kvco=180e6 amplitude=0.25

RIB     IB     VSS    10k
RVB     VDD    VB     20k
RVBL    VB     VSS    80k

* Phase less the nominal ramp, in VCO cycles
CPH     PH     VSS    1n
RPH     PH     VSS    1e12
BPH     VSS    PH     I = 1n * {kvco} * (V(VCTRL) - {v_lock})

* Tank outputs at VDD common mode
BOP     OUTP   VSS    V = V(VDD, VSS) + {amplitude} * sin(6.283185307179586 * ({f_lock} * time + V(PH)))
BON     OUTN   VSS    V = V(VDD, VSS) - {amplitude} * sin(6.283185307179586 * ({f_lock} * time + V(PH)))
.ends beh_vco
