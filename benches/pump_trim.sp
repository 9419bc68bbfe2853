* pll_cp trim law, UP and DN current at every trim code
* ----------------------------------------------------------------------------
* pump_trim.sp    pump current against the trim code
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_cp.spice

.param vdd = 1.8

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}

Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_win ib_aux 0 0 en pll_bias
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xwin ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145
Xmon ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145

* ============================================================================
* Trim bits from one code source
* ============================================================================

* The DC sweep of VCODE steps the code from 0 to 31. Each bit is the code's
* binary digit at full swing, and the half offset keeps the floor away from
* an integer.
VCODE code 0 0
BT0 t0 0 V = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
BT1 t1 0 V = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
BT2 t2 0 V = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
BT3 t3 0 V = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
BT4 t4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* ============================================================================
* Pump with one side on, VCTRL held at half supply
* ============================================================================

VUP   up   0 {vdd}
VUPB  upb  0 0
VDN   dn   0 0
VDNB  dnb  0 {vdd}
VPRE  vpre 0 {0.5 * vdd}
VCT   vctrl 0 {0.5 * vdd}
Xcp vdd 0 up upb dn dnb ib_cp t0 t1 t2 t3 t4 0 vpre vctrl pll_cp

.control
set num_threads=1
dc VCODE 0 31 1
let code   = v(code)
let law    = (24 + code) / 40
let i_up   = i(VCT)
let up_err = i_up / i_up[16] / law - 1
let supply = v(vdd)[0]

* DN side on
alter VUP  dc = 0
alter VUPB dc = $&supply
alter VDN  dc = $&supply
alter VDNB dc = 0
dc VCODE 0 31 1
let i_dn   = -i(VCT)
let dn_err = i_dn / i_dn[16] / dc1.law - 1

let icp_mid_ua       = 1e6 * (dc1.i_up[16] + i_dn[16]) / 2
let pump_trim_up_pct = 100 * vecmax(abs(dc1.up_err))
let pump_trim_dn_pct = 100 * vecmax(abs(dn_err))
let worst            = vector(2)
let worst[0]         = pump_trim_up_pct
let worst[1]         = pump_trim_dn_pct
let pump_trim_pct    = vecmax(worst)
print icp_mid_ua pump_trim_up_pct pump_trim_dn_pct pump_trim_pct
.endc
