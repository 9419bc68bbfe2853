* pll_window amplitude detector from the tank's start, fed by pll_bias
* ----------------------------------------------------------------------------
* window_detector.sp    detector nodes after the tank starts
* ----------------------------------------------------------------------------
* The tank starts at phase zero and the run stops after a whole number of
* cycles, so the detector nodes at the end (detx, dx, dy in volts) belong to
* the same phase as the start of window_read.sp, which takes them as .ic.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_window.spice

.param vdd       = 1.8
.param amplitude = 0.378
.param frequency = 4e9
.param steps     = 25
.param vctrl     = 0.9
.param cycles    = 384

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
* Tank, clock and control voltage
* ============================================================================

VTP  tp    vdd SIN(0 {amplitude} {frequency} 0 0 0)
VTN  tn    vdd SIN(0 {amplitude} {frequency} 0 0 180)
RTP  tp    outp 50
RTN  tn    outn 50

VCK  clk   0   0
VCT  vctrl 0   {vctrl}

CHI  vc_hi  0 10f
CMI  vc_mid 0 10f
CLO  vc_lo  0 10f

XDUT vdd vss vdd outp outn vctrl ib clk 0 vb vcen vc_hi vc_mid vc_lo amp_hi amp_lo pll_window

.tran {1 / (steps * frequency)} {cycles / frequency} 0 {1 / (steps * frequency)}

.control
set num_threads=1
set numdgt=9
run
let last = length(time) - 1
let detx = v(xdut.detx)[last]
let dx   = v(xdut.dx)[last]
let dy   = v(xdut.dy)[last]
let eh   = v(xdut.eh)[last]
let el   = v(xdut.el)[last]
print detx dx dy eh el
.endc
