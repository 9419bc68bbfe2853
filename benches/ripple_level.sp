* pll_vco with its loads at one held VDD and VB level, tank frequency
* ----------------------------------------------------------------------------
* ripple_level.sp    tank waveform at one supply and VB level
* ----------------------------------------------------------------------------
* The supply pushing is the frequency change between runs at different levels,
* each started from its own operating point at the same fixed step, so the
* start-up of the oscillation and trap's frequency error are common to all of
* them and cancel in the differences.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_window.spice
.include ../build/pll_div2.spice
.include ../build/pll_div16.spice
.include ../build/pll_outbuf.spice
.include ../build/pll_vco_core.spice
.include ../build/pll_vco_bank.spice
.include ../spice/pll_vco.spice

* ============================================================================
* Levels and run
* ============================================================================

.param vdd    = 1.8
.param supply = 1.8
.param vb     = 1.44
.param vctrl  = 0.85
.param band   = 14
.param trim   = 16
.param steps  = 200
.param tstop  = 10n
.param tstep  = {1 / (4e9 * steps)}

* ============================================================================
* Supplies, controls and codes
* ============================================================================

VDD    VDD    0       {supply}
VSS    VSS    0       0
VEN    EN     0       {vdd}
VRSTB  RSTB   0       {vdd}
VCLK   CLK    0       0
VACLK  ACLK   0       0
VVB    VB     0       {vb}

VB0    B0     0       {vdd * (floor(band / 1)  - 2 * floor(band / 2))}
VB1    B1     0       {vdd * (floor(band / 2)  - 2 * floor(band / 4))}
VB2    B2     0       {vdd * (floor(band / 4)  - 2 * floor(band / 8))}
VB3    B3     0       {vdd * (floor(band / 8)  - 2 * floor(band / 16))}
VB4    B4     0       {vdd * (floor(band / 16) - 2 * floor(band / 32))}
VT0    T0     0       {vdd * (floor(trim / 1)  - 2 * floor(trim / 2))}
VT1    T1     0       {vdd * (floor(trim / 2)  - 2 * floor(trim / 4))}
VT2    T2     0       {vdd * (floor(trim / 4)  - 2 * floor(trim / 8))}
VT3    T3     0       {vdd * (floor(trim / 8)  - 2 * floor(trim / 16))}
VT4    T4     0       {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
VRLO   RLO    0       {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
VRHI   RHI    0       {vdd * (floor(trim / 64) - 2 * floor(trim / 128))}

* control voltage through the filter's own impedance
VCT    VCS    0       {vctrl}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p

* ============================================================================
* Blocks and loads
* ============================================================================

xbias  VDD VSS EN IBCP IBVCO IBDIV IBBUF IBWIN IBAUX RLO RHI EN      pll_bias
xvco   VDD VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VBW VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf
XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CFB    FB     0       5f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f

* start-up kick
IKICK  OUTN   OUTP    PULSE(0 2m 0 20p 20p 60p 1)

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
save v(OUTP) v(OUTN)
run
wrdata ripple.txt v(OUTP) v(OUTN)
.endc
.end
