* pll_vco_bank capacitance per side at every bank code, driven as the tank
* ----------------------------------------------------------------------------
* bank_codes.sp    bank capacitance per code at the tank's swing and bias
* ----------------------------------------------------------------------------
* The tank nodes swing in antiphase about VDD at the tank's own swing and
* frequency, with VCTRL and VB where the oscillator holds them, so each side
* sees the capacitance the running tank sees. The capacitance per side is the
* quadrature part of OUTP's current at the fundamental over omega times the
* swing. Each code's value is printed as c_codeN in farads.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_vco_bank.spice

.param vdd   = 1.8
.param swing = 0.38
.param freq  = 4e9
.param vctrl = 0.9
.param vb    = 1.44

VDD   vdd   0 {vdd}
VOP   outp  0 SIN({vdd} {swing} {freq})
VON   outn  0 SIN({vdd} {-swing} {freq})
VCT   vctrl 0 {vctrl}
VVB   vb    0 {vb}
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
let omega = 2 * pi * @VOP[sin][2]
set radians = $&omega
let period = 1 / @VOP[sin][2]
set cycle = $&period
setplot const
let cside = vector(32)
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
  let step  = $cycle / 200
  let stop  = 8 * $cycle
  let start = 4 * $cycle
  tran $&step $&stop $&start $&step
  linearize
  let quadrature = -i(VOP) * cos($radians * time)
  let swingout   = (v(outp) - v(outn)) * sin($radians * time)
  let cval = integ(quadrature)[length(time) - 1] / integ(swingout)[length(time) - 1] * 2 / $radians
  set cstring = $&cval
  destroy all
  setplot const
  let cside[code] = $cstring
  echo c_code$&code = $cstring
  let code = code + 1
end
let c_code0_ff  = 1e15 * cside[0]
let c_code31_ff = 1e15 * cside[31]
print c_code0_ff c_code31_ff
.endc
.end
