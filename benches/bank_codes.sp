* pll_vco_bank capacitance per side at every bank code, driven as the tank
* ----------------------------------------------------------------------------
* bank_codes.sp    bank capacitance per code at the tank's swing and bias
* ----------------------------------------------------------------------------
* The tank nodes swing in antiphase about VDD, with VCTRL and VB where the
* oscillator holds them. Each code is driven at its own frequency and swing,
* taken between those of code 0 (freq, swing) and code 31 (freqlast,
* swinglast), linear in code for the swing and for 1/f^2, because the
* switched capacitors' series resistance makes each bit's capacitance move
* with frequency. The capacitance per side is the quadrature part of OUTP's
* current at the fundamental over omega times the swing. Each code's value is
* printed as c_codeN in farads.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_vco_bank.spice

.param vdd   = 1.8
.param swing     = 0.38
.param freq      = 4e9
.param swinglast = 0.38
.param freqlast  = 4e9
.param vctrl = 0.9
.param vb    = 1.44
.param steps = 100
.param settle = 2
.param cycles = 2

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

* run length, read back in the control block
VSTEPS  nsteps  0 {steps}
VSETTLE nsettle 0 {settle}
VCYCLES ncycles 0 {cycles}
VSWLAST nswlast 0 {swinglast}
VFRLAST nfrlast 0 {freqlast / 1e9}

Xbank outp outn vctrl vb b0 b1 b2 b3 b4 vdd 0 pll_vco_bank

.control
set num_threads=1
option method=trap
op
let level = v(vdd)
set supply = $&level
let first = @VOP[sin][2]
set freqfirst = $&first
let first = @VOP[sin][1]
set swingfirst = $&first
let last = 1e9 * v(nfrlast)
set freqlast = $&last
let last = v(nswlast)
set swinglast = $&last
let count = v(nsteps)
set steps = $&count
let count = v(nsettle)
set settle = $&count
let count = v(nsettle) + v(ncycles)
set stop = $&count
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
  let share   = code / 31
  let fcode   = 1 / sqrt((1 - share) / $freqfirst ^ 2 + share / $freqlast ^ 2)
  let swcode  = (1 - share) * $swingfirst + share * $swinglast
  let swneg   = -swcode
  alter @VOP[sin] = [ $supply $&swcode $&fcode ]
  alter @VON[sin] = [ $supply $&swneg $&fcode ]
  let radians = 2 * pi * fcode
  set radians = $&radians
  let step  = 1 / (fcode * $steps)
  let stop  = $stop / fcode
  let start = $settle / fcode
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
