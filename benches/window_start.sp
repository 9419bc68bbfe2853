* pll_window start-up from power-on, VB and VCEN against their steady values
* ----------------------------------------------------------------------------
* window_start.sp    VB precharge and VCEN at the first trial
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_window.spice
.include ../build/pll_vco_bank.spice

* ============================================================================
* Timing
* ============================================================================

.param vdd     = 1.8
.param ramp    = 100n
.param enable  = 200n

* ============================================================================
* Supply, enable and bias
* ============================================================================

* The supply ramps from zero, so VB starts discharged. The operating point
* at the end sees the DC values, which are the steady state with EN high.
VDD  vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
VEN  en0 0 DC {vdd} PULSE(0 {vdd} {enable} 100p 100p 1 2)
REN  en0 en 50
CEN  en  0  22f

Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_win ib_aux 0 0 en pll_bias
Xcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xmon ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145
VIB  ib_win ib 0

* ============================================================================
* Window with its loads
* ============================================================================

* The tank rests at VDD and the clocks are held, as before the first trial.
VCT  vctrl 0 {0.45 * vdd}
Xwin vdd 0 en vdd vdd vctrl ib 0 0 vb vcen vc_hi vc_mid vc_lo amp_hi amp_lo pll_window
Xbank vdd vdd vctrl vb 0 0 0 0 0 vdd 0 pll_vco_bank
CWVB  vb   0 15f
CWCEN vcen 0 15f
CHI  vc_hi  0 10f
CMI  vc_mid 0 10f
CLO  vc_lo  0 10f
CAH  amp_hi 0 10f
CAL  amp_lo 0 10f

* The first trial comes 3 us after EN, at 3.2 us.
.tran 2n 3.3u 0 5n

.control
set num_threads=1
run
meas tran vb_trial   find v(vb)   at=3.2u
meas tran vcen_trial find v(vcen) at=3.2u
meas tran ib_mean    avg  i(VIB)  from=2.2u to=3.2u
op
let vb_startup_mv   = 1000 * abs(tran1.vb_trial - v(vb))
let vcen_startup_mv = 1000 * abs(tran1.vcen_trial - v(vcen))
let ib_window_ua    = 1e6 * tran1.ib_mean
print vb_startup_mv vcen_startup_mv ib_window_ua
.endc
