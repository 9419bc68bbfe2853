* oscillator with its real loads, kicked at t = 0 from its operating point
* ----------------------------------------------------------------------------
* vco_tank.sp    steady and kicked runs of the oscillator bench
* ----------------------------------------------------------------------------
* The tail step (istep into the mirror diode) is in place in the operating
* point, so a stepped run starts at its own tail current and only the
* oscillation's growth moves. band and trim are the BANK and TRIM words;
* trim carries the range bits RLO (32) and RHI (64).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_vco_core.spice
.include ../build/pll_vco_bank.spice
.include ../build/pll_window.spice
.include ../build/pll_div2.spice
.include ../build/pll_div16.spice
.include ../build/pll_outbuf.spice
.include ../spice/pll_vco.spice

* ============================================================================
* Parameters
* ============================================================================

.param vdd     = 1.8
.param band    = 14
.param trim    = 16
.param vctrl   = 0.88
.param istep   = 0
.param kick    = 2m
.param tstep   = 5p
.param tstop   = 11n
* EN_VCO low in the operating point and rising at this time, or held high where negative
.param en_vco_at = -1
* each coil half's loss; the last .param line of a name is the one kept
.param coil_rs = 2.3

.func bit(word, n) {floor(word / pow(2, n)) - 2 * floor(word / pow(2, n + 1))}

* ============================================================================
* Supplies and held controls
* ============================================================================

VDD    VDD    0       {vdd}
VDDV   VDDO   0       {vdd}
VSS    VSS    0       0
VEN    EN     0       {vdd}
VENVCO ENVCO  0       PWL(0 {en_vco_at < 0 ? vdd : 0} {max(en_vco_at, 0) + 1p} {en_vco_at < 0 ? vdd : 0}
+                         {max(en_vco_at, 0) + 101p} {vdd})
VRSTB  RSTB   0       {vdd}
VCLK   CLK    0       0
VACLK  ACK    0       0
RACLK  ACK    ACLK    50

VB0    B0     0       {vdd * bit(band, 0)}
VB1    B1     0       {vdd * bit(band, 1)}
VB2    B2     0       {vdd * bit(band, 2)}
VB3    B3     0       {vdd * bit(band, 3)}
VB4    B4     0       {vdd * bit(band, 4)}
VT0    T0     0       {vdd * bit(trim, 0)}
VT1    T1     0       {vdd * bit(trim, 1)}
VT2    T2     0       {vdd * bit(trim, 2)}
VT3    T3     0       {vdd * bit(trim, 3)}
VT4    T4     0       {vdd * bit(trim, 4)}
VRLO   RLO    0       {vdd * bit(trim, 5)}
VRHI   RHI    0       {vdd * bit(trim, 6)}

* control voltage through the filter's own impedance
VCT    VCS    0       {vctrl}
RCT    VCS    VCTRL   500
CCT    VCTRL  0       1p

* tail step into the mirror diode
ISTEP  0      IBVCO   {istep}

* ============================================================================
* Bias and blocks
* ============================================================================

xbias  VDD VSS EN SCP SVCO SDIV SBUF SWIN SAUX RLO RHI ENVCO         pll_bias
VSCP   SCP    IBCP    0
VSVCO  SVCO   IBVCO   0
VSDIV  SDIV   IBDIV   0
VSBUF  SBUF   IBBUF   0
VSWIN  SWIN   IBWIN   0
VSAUX  SAUX   IBAUX   0

xvco   VDDO VSS IBVCO VCTRL VB B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 OUTP OUTN  pll_vco
xwin   VDD VSS EN OUTP OUTN VCTRL IBWIN CLK ACLK VB VCEN VCHI VCMID VCLO AMPHI AMPLO  pll_window
xdiv2  VDD VSS OUTP OUTN D2P D2N IBDIV                            pll_div2
xdiv16 VDD VSS D2P D2N RSTB FB                                    pll_div16
xbuf   VDD VSS OUTP OUTN IBBUF CLKP CLKN                          pll_outbuf

* next stages
XDCP   IBCP   IBCP  VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0
XDAUX  IBAUX  IBAUX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CFB    FB     0       5f
CAHI   AMPHI  0       10f
CALO   AMPLO  0       10f
CCKP   CLKP   0       100f
CCKN   CLKN   0       100f

* start-up kick across the tank, 80 ps
IKICK  OUTN   OUTP    PULSE(0 {kick} 0 20p 20p 60p 1)

* ============================================================================
* Run
* ============================================================================

.options method=trap reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
run
wrdata tank.txt v(OUTP) v(OUTN) v(VCTRL) i(VDDV)
.endc

.end
