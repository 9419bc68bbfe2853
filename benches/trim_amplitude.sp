* oscillator tank amplitude at one TRIM word, steady after start-up
* ----------------------------------------------------------------------------
* trim_amplitude.sp    short tank amplitude run at one TRIM word
* ----------------------------------------------------------------------------
* The oscillator deck of the trim trials with its real loads (pll_bias,
* pll_window, both dividers and the output buffer), without ACLK. The tank's
* amplitude is within 0.1 % of its final value 6 ns after the kick, while the
* window's detector needs 40 to 50 ns, so this run reads the tank alone.
* Prints amplitude_v (OUTP peak above VDD) and swing_v (half the OUTP swing)
* over the last measure seconds.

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
* Operating point and run
* ============================================================================

.param vdd     = 1.8
.param band    = 16
.param word    = 16
.param vctrl   = 0.88
.param reset   = 1
.param kick    = 2m
.param stop    = 8.5n
.param measure = 2.5n
.param step    = 6.25p

.csparam supply  = {vdd}
.csparam stop    = {stop}
.csparam measure = {measure}
.csparam step    = {step}

.func bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}

* ============================================================================
* Supplies and held controls
* ============================================================================

VDD    VDD    0       {vdd}
VDDV   VDDO   0       {vdd}
VSS    VSS    0       0
VEN    EN     0       {vdd}
VRSTB  RSTB   0       {vdd * (1 - reset)}
VCLK   CLK    0       0
VACLK  ACK    0       0
RACLK  ACK    ACLK    50

VB0    B0     0       {vdd * bit(band, 0)}
VB1    B1     0       {vdd * bit(band, 1)}
VB2    B2     0       {vdd * bit(band, 2)}
VB3    B3     0       {vdd * bit(band, 3)}
VB4    B4     0       {vdd * bit(band, 4)}

VT0    T0     0       {vdd * bit(word, 0)}
VT1    T1     0       {vdd * bit(word, 1)}
VT2    T2     0       {vdd * bit(word, 2)}
VT3    T3     0       {vdd * bit(word, 3)}
VT4    T4     0       {vdd * bit(word, 4)}
VRLO   RLO    0       {vdd * bit(word, 5)}
VRHI   RHI    0       {vdd * bit(word, 6)}

* ============================================================================
* Control voltage through the filter's own impedance
* ============================================================================

VCT    VCS    0       {vctrl}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p

ISTEP  0      IBVCO   0

* ============================================================================
* Bias outputs through ammeters
* ============================================================================

xbias  VDD VSS EN SCP SVCO SDIV SBUF SWIN SAUX RLO RHI EN            pll_bias
VSCP   SCP    IBCP    0
VSVCO  SVCO   IBVCO   0
VSDIV  SDIV   IBDIV   0
VSBUF  SBUF   IBBUF   0
VSWIN  SWIN   IBWIN   0
VSAUX  SAUX   IBAUX   0

* ============================================================================
* Blocks
* ============================================================================

xvco   VDDO VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VB VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf

* ============================================================================
* Next stages
* ============================================================================

XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CFB    FB     0       5f
CAHI   AMPHI  0       10f
CALO   AMPLO  0       10f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f

* start-up kick
IKICK  OUTN   OUTP    PULSE(0 {kick} 0 20p 20p 60p 1)

.control
set num_threads=1
option method=trap
tran $&step $&stop 0 $&step
let from = stop - measure
meas tran outp_max MAX v(outp) from=$&from to=$&stop
meas tran outp_min MIN v(outp) from=$&from to=$&stop
let amplitude_v = outp_max - supply
let swing_v = (outp_max - outp_min) / 2
print amplitude_v swing_v
.endc

.end
