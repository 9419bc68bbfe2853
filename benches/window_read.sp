* pll_window comparator decisions about predicted thresholds, fed by pll_bias
* ----------------------------------------------------------------------------
* window_read.sp    window decisions from a settled detector
* ----------------------------------------------------------------------------
* The run starts from the operating point with the detector nodes held at
* the values that window_detector.sp gives at the same tank phase, so EH and
* EL start settled. VCTRL steps at each falling CLK edge and the comparators
* decide at the next rising edge. Six fine levels lie about each predicted
* flip (low, centre and high, each midway between two fine levels), entered
* from below, with a coarse level below, between and above the three.
* The start values of EH, EL, VCEN and VB are printed as eh_start, el_start,
* vcen_start and vb_start.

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
.param low       = 0.789
.param centre    = 0.879
.param high      = 0.965
.param half      = 0.001
.param gap       = 0.04
.param period    = 16n
.param delay     = 2n
.param ramp      = 0.2n
.param stop      = 354n

.param below = {low - gap}
.param above = {high + gap}
.func change(k) = {delay + (k - 0.5) * period}

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd  0 {vdd}
VSS  vss  0 0

XWBIAS vdd vss vdd wcp wvco wdiv wbuf ib waux 0 0 pll_bias
XWD1 wcp  wcp  vss vss sky130_fd_pr__nfet_01v8 L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XWD2 wvco wvco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
XWD3 wdiv wdiv vss vss sky130_fd_pr__nfet_01v8 L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XWD4 wbuf wbuf vss vss sky130_fd_pr__nfet_01v8 L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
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
+ 0                    {below}
+ {change(1)}          {below}
+ {change(1) + ramp}   {low - 5 * half}
+ {change(2)}          {low - 5 * half}
+ {change(2) + ramp}   {low - 3 * half}
+ {change(3)}          {low - 3 * half}
+ {change(3) + ramp}   {low - half}
+ {change(4)}          {low - half}
+ {change(4) + ramp}   {low + half}
+ {change(5)}          {low + half}
+ {change(5) + ramp}   {low + 3 * half}
+ {change(6)}          {low + 3 * half}
+ {change(6) + ramp}   {low + 5 * half}
+ {change(7)}          {low + 5 * half}
+ {change(7) + ramp}   {(low + centre) / 2}
+ {change(8)}          {(low + centre) / 2}
+ {change(8) + ramp}   {centre - 5 * half}
+ {change(9)}          {centre - 5 * half}
+ {change(9) + ramp}   {centre - 3 * half}
+ {change(10)}         {centre - 3 * half}
+ {change(10) + ramp}  {centre - half}
+ {change(11)}         {centre - half}
+ {change(11) + ramp}  {centre + half}
+ {change(12)}         {centre + half}
+ {change(12) + ramp}  {centre + 3 * half}
+ {change(13)}         {centre + 3 * half}
+ {change(13) + ramp}  {centre + 5 * half}
+ {change(14)}         {centre + 5 * half}
+ {change(14) + ramp}  {(centre + high) / 2}
+ {change(15)}         {(centre + high) / 2}
+ {change(15) + ramp}  {high - 5 * half}
+ {change(16)}         {high - 5 * half}
+ {change(16) + ramp}  {high - 3 * half}
+ {change(17)}         {high - 3 * half}
+ {change(17) + ramp}  {high - half}
+ {change(18)}         {high - half}
+ {change(18) + ramp}  {high + half}
+ {change(19)}         {high + half}
+ {change(19) + ramp}  {high + 3 * half}
+ {change(20)}         {high + 3 * half}
+ {change(20) + ramp}  {high + 5 * half}
+ {change(21)}         {high + 5 * half}
+ {change(21) + ramp}  {above}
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
