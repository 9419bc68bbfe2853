* ----------------------------------------------------------------------------
* pll_vco.spice    VCO level: core, bank, coil and wire loads
* ----------------------------------------------------------------------------

.include pll_coil.spice

.subckt pll_vco VDD VSS IB VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN
xcore  OUTP OUTN IB T0 T1 T2 T3 T4 VSS                   pll_vco_core
xbank  OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS        pll_vco_bank
xcoil  OUTP OUTN VDD VSS                                 pll_coil

* wire estimates
CWOP   OUTP   VSS   12f
CWON   OUTN   VSS   12f
CWVC   VCTRL  VSS   5f
CWVB   VB     VSS   3f
.ends pll_vco
