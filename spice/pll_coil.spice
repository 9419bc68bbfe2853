* ----------------------------------------------------------------------------
* pll_coil.spice    pi model of the VCO tank coil
* ----------------------------------------------------------------------------
* Two 1.0 nH halves from the centre tap at VDD, Q about 11 at 4 GHz.
* coil_rs is each half's series loss; a .param line after this file's
* include sets another coil (the trim study scales it by 11/Q for Q 9 to 13).

.param coil_rs = 2.3

.subckt pll_coil OUTP OUTN VDD VSS
LP    OUTP  MIDP  1.0n
RP    MIDP  VDD   {coil_rs}
LN    OUTN  MIDN  1.0n
RN    MIDN  VDD   {coil_rs}
CP    OUTP  VSS   25f
CN    OUTN  VSS   25f
.ends pll_coil
