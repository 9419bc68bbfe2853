* pll_vco_bank capacitance per side at every bank code
* ----------------------------------------------------------------------------
* bank_step.sp    capacitance step between adjacent codes of the bank
* ----------------------------------------------------------------------------
* The two tank nodes swing in antiphase about VDD at 4 GHz and 0.21 VDD a
* side, as the locked tank does, so each side sees its own capacitance with
* the switches' middle as a virtual ground. The capacitance per side is the
* quadrature part of OUTP's current at the fundamental over omega times the
* swing. A small-signal AC point would sit every switch at Vds = 0, where
* the model's source and drain swap and the off capacitance jumps by up to
* 3 fF a bit. The step error is the largest difference of one step from the
* mean step, in mean steps (LSB). OUTN's current gives its side the same way,
* and the side difference is the largest gap between the two sides' values
* over all codes, in LSB.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_vco_bank.spice

.param vdd = 1.8
.param swing = {0.21 * vdd}

VDD   vdd   0 {vdd}
VOP   outp  0 SIN({vdd} {swing} 4e9)
VON   outn  0 SIN({vdd} {-swing} 4e9)
* VCTRL and VB near the window's centre at tt; the step does not use them
VCT   vctrl 0 0.85
VVB   vb    0 0.84
VB0   b0    0 0
VB1   b1    0 0
VB2   b2    0 0
VB3   b3    0 0
VB4   b4    0 0

Xbank outp outn vctrl vb b0 b1 b2 b3 b4 vdd 0 pll_vco_bank

.control
set num_threads=1
option method=trap
op
let level = v(vdd)
set supply = $&level
setplot const
let cside = vector(32)
let cnside = vector(32)
let code  = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  let level = bit0 * $supply
  alter VB0 dc = $&level
  let level = bit1 * $supply
  alter VB1 dc = $&level
  let level = bit2 * $supply
  alter VB2 dc = $&level
  let level = bit3 * $supply
  alter VB3 dc = $&level
  let level = bit4 * $supply
  alter VB4 dc = $&level
  tran 1.25p 2n 1n 1.25p
  linearize
  let quadrature = -i(VOP) * cos(2 * pi * 4e9 * time)
  let swingout   = (v(outp) - v(outn)) * sin(2 * pi * 4e9 * time)
  let cval = integ(quadrature)[length(time) - 1] / integ(swingout)[length(time) - 1] * 2 / (2 * pi * 4e9)
  let nquadrature = i(VON) * cos(2 * pi * 4e9 * time)
  let cnval = integ(nquadrature)[length(time) - 1] / integ(swingout)[length(time) - 1] * 2 / (2 * pi * 4e9)
  set cstring = $&cval
  set cnstring = $&cnval
  destroy all
  setplot const
  let cside[code] = $cstring
  let cnside[code] = $cnstring
  let code = code + 1
end
let steps = vector(31)
let index = 0
while index < 31
  let steps[index] = cside[index + 1] - cside[index]
  let index = index + 1
end
let lsb_ff         = 1e15 * mean(steps)
let step_error_lsb = vecmax(abs(steps / mean(steps) - 1))
let step_min_lsb   = vecmin(steps) / mean(steps)
let step_max_lsb   = vecmax(steps) / mean(steps)
let c_code0_ff     = 1e15 * cside[0]
let c_code31_ff    = 1e15 * cside[31]
let side_diff_lsb  = vecmax(abs(cside - cnside)) / mean(steps)
let cn_code0_ff    = 1e15 * cnside[0]
let cn_code31_ff   = 1e15 * cnside[31]
print lsb_ff step_error_lsb step_min_lsb step_max_lsb c_code0_ff c_code31_ff side_diff_lsb cn_code0_ff cn_code31_ff
.endc
.end
