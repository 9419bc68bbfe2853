* pll_window comparator decisions about predicted thresholds, fed by pll_bias
* ----------------------------------------------------------------------------
* window_read.sp    window decisions from a settled detector
* ----------------------------------------------------------------------------
* The run starts from the operating point with the detector nodes held at
* the values that window_detector.sp gives at the same tank phase, so EH and
* EL start settled. VCTRL steps at each falling CLK edge and the comparators
* decide at the next rising edge. Six levels 2 mV apart rise through one
* predicted flip (region, midway between two of them), then two coarse
* levels follow. A VCTRL step couples through the comparator's input pair
* into EH and EL, which hold the kick for about 72 ns, so the coarse levels
* come last and the run starts at the first fine level. The start values of
* EH, EL, VCEN and VB are printed as eh_start, el_start, vcen_start and
* vb_start.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_window.spice

.param vdd       = 1.8
.param amplitude = 0.378
.param frequency = 4e9
.param steps     = 25
.param detx      = 1.2516
.param dx        = 0.6936
.param dy        = 0.6530
.param region    = 0.789
.param half      = 0.001
.param coarse1   = 0.834
.param coarse2   = 0.749
.param period    = 16n
.param delay     = 2n
.param ramp      = 0.2n
.param stop      = 130n

.func change(k) = {delay + (k - 0.5) * period}

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd  0 {vdd}
VSS  vss  0 0

XWBIAS vdd vss vdd wcp wvco wdiv wbuf ib waux 0 0 vdd pll_bias
XWD1 wcp  wcp  vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XWD2 wvco wvco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XWD3 wdiv wdiv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XWD4 wbuf wbuf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XWD5 waux waux vss vss sky130_fd_pr__nfet_01v8 L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ============================================================================
* Tank and clock
* ============================================================================

VTP  tp   vdd SIN(0 {amplitude} {frequency} 0 0 0)
VTN  tn   vdd SIN(0 {amplitude} {frequency} 0 0 180)
RTP  tp   outp 50
RTN  tn   outn 50

VCK  ck   0   PULSE(0 {vdd} {delay} 100p 100p {period / 2 - 100p} {period})
RCK  ck   clk 50

* ============================================================================
* Control voltage, one level a clock period
* ============================================================================

VRP  ramp 0 PWL(
+ 0                   {region - 5 * half}
+ {change(1)}         {region - 5 * half}
+ {change(1) + ramp}  {region - 3 * half}
+ {change(2)}         {region - 3 * half}
+ {change(2) + ramp}  {region - half}
+ {change(3)}         {region - half}
+ {change(3) + ramp}  {region + half}
+ {change(4)}         {region + half}
+ {change(4) + ramp}  {region + 3 * half}
+ {change(5)}         {region + 3 * half}
+ {change(5) + ramp}  {region + 5 * half}
+ {change(6)}         {region + 5 * half}
+ {change(6) + ramp}  {coarse1}
+ {change(7)}         {coarse1}
+ {change(7) + ramp}  {coarse2}
+ )
RCT  ramp  vctrl 1k
CCT  vctrl 0     0.6p

* ============================================================================
* Window
* ============================================================================

CHI  vc_hi  0 10f
CMI  vc_mid 0 10f
CLO  vc_lo  0 10f

XDUT vdd vss vdd outp outn vctrl ib clk 0 vb vcen vc_hi vc_mid vc_lo amp_hi amp_lo pll_window

.ic v(xdut.detx)={detx} v(xdut.dx)={dx} v(xdut.dy)={dy}
.option interp
.tran 0.5n {stop} 0 {1 / (steps * frequency)}

.control
set num_threads=1
set numdgt=9
run
let eh_start   = v(xdut.eh)[0]
let el_start   = v(xdut.el)[0]
let vcen_start = v(vcen)[0]
let vb_start   = v(vb)[0]
print eh_start el_start vcen_start vb_start
wrdata window.txt v(vctrl) v(vc_hi) v(vc_mid) v(vc_lo) v(vb) v(vcen)
echo window_done = 1
.endc
