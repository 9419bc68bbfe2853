* ----------------------------------------------------------------------------
* pll_coil.spice    pi model of the VCO tank coil
* ----------------------------------------------------------------------------
* Two 1.0 nH halves from the centre tap at VDD, Q about 11 at 4 GHz.

.subckt pll_coil OUTP OUTN VDD VSS
LP    OUTP  MIDP  1.0n
RP    MIDP  VDD   2.3
LN    OUTN  MIDN  1.0n
RN    MIDN  VDD   2.3
CP    OUTP  VSS   25f
CN    OUTN  VSS   25f
.ends pll_coil
