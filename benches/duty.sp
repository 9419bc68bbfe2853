* duty monitor flip point against a slow duty sweep of the output buffer
* ----------------------------------------------------------------------------
* duty.sp    duty monitor bench, one sweep up and down
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_outbuf.spice
.include ../build/pll_duty_mon.spice

* ============================================================================
* Sweep settings
* ============================================================================

.param vdd     = 1.8
.param centre  = 0
.param swing   = 0.3
.param ramp    = 100n
.param amp     = {0.21 * vdd}
.param sharp   = 4

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_aux pll_bias

* other bias outputs into their consumers' diodes
Xcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6 nrd=0.029 nrs=0.029
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5  nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 nrd=0.058 nrs=0.058

* the window's IB diode, which shares IB_AUX with the monitor
Xwin ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ============================================================================
* Tank-like source with a swept duty
* ============================================================================

* The offset moves the zero crossings of the sine before the soft limit,
* which sets the duty at INP and INN. The output buffer passes only part of
* that duty change to CLKP, hence the wide swing. The sweep goes out and back
* so that the lag of the averages cancels in the mean of the two flips.
Voff off 0 PWL(0 {centre - swing} {ramp} {centre + swing} {2 * ramp} {centre - swing})
BP   tp 0 V = {vdd} + {amp} * tanh({sharp} * (sin(2 * pi * 4e9 * time) + v(off))) / tanh({sharp})
BN   tn 0 V = {vdd} - {amp} * tanh({sharp} * (sin(2 * pi * 4e9 * time) + v(off))) / tanh({sharp})
RP   tp inp 275
RN   tn inn 275

Xbuf vdd 0 inp inn ib_buf clkp clkn pll_outbuf
CLP  clkp 0 100f
CLN  clkn 0 100f

* ============================================================================
* Monitor and its clock
* ============================================================================

* The monitor is clocked at 500 MHz rather than the logic's 62.5 MHz, so a
* decision falls every 2 ns and the flip time is quantised to under 0.1 % of
* duty at the sweep's rate.
VCK  ck0 0 PULSE(0 {vdd} 5n 100p 100p 0.9n 2n)
RCK  ck0 ck 50
Xmon vdd 0 clkp clkn ck ib_aux duty_hi pll_duty_mon
CDH  duty_hi 0 5f

* Both averages and the buffer's duty loop start at mid-supply, so the sweep
* needs no settling time.
.ic v(xmon.avp)={vdd / 2} v(xmon.avn)={vdd / 2} v(xbuf.s)={vdd / 2}

* The record starts after the output buffer's first uneven periods and runs
* 40 ns past the sweep for the last flip, which lags by about two RC, and
* only the four vectors that the post script reads are kept.
.save v(clkp) v(clkn) v(duty_hi) v(vdd)
.tran 5p {2 * ramp + 40n} 5n 5p

.control
set num_threads=1
run
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clkp) v(clkn) v(duty_hi) v(vdd)
.endc

.end
