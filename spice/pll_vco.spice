* ----------------------------------------------------------------------------
* pll_vco.spice    VCO level: core, bank, coil and tank straps
* ----------------------------------------------------------------------------

.include pll_coil.spice

.subckt pll_vco VDD VSS IB VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN
xcore  OUTP OUTN IB T0 T1 T2 T3 T4 VSS                   pll_vco_core
xbank  OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS        pll_vco_bank
xcoil  OUTP OUTN VDD VSS                                 pll_coil

* tank straps from the core and the coil to the bank's ports; the bank's
* own wiring comes with its extraction
CWOP   OUTP   VSS   6f
CWON   OUTN   VSS   6f
.ends pll_vco
