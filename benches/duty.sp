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
.param swing   = 0.28
.param centre  = 0
.param ramp    = 115n
.param amp     = {0.21 * vdd}
.param sharp   = 4
.param width   = 0.2
.param start   = 0.08

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_win ib_aux pll_bias

* other bias outputs into their consumers' diodes
Xcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6 nrd=0.029 nrs=0.029
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5  nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 nrd=0.058 nrs=0.058

* the window's IB diode
Xwin ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ============================================================================
* Tank-like source and the buffer
* ============================================================================

BP   tp 0 V = {vdd} + {amp} * tanh({sharp} * sin(2 * pi * 4e9 * time)) / tanh({sharp})
BN   tn 0 V = {vdd} - {amp} * tanh({sharp} * sin(2 * pi * 4e9 * time)) / tanh({sharp})
RP   tp inp 275
RN   tn inn 275

Xbuf vdd 0 inp inn ib_buf bufp bufn pll_outbuf
CLP  bufp 0 100f
CLN  bufn 0 100f

* ============================================================================
* Swept duty
* ============================================================================

* The buffer's AC-coupled stages take out most of a duty error at its input,
* and more at ff and 125 C, so the duty is swept after it. Each output is
* sliced at VDD / 2 moved by the sweep, in opposite senses for the two, and
* given edges of about 10 ps again. The slices keep the buffer's own duty
* error.
*
* The sweep goes out and back so that the lag of the averages cancels in the
* mean of the two flips. Its centre is where the slices of CLKP and CLKN
* have the same duty, found by a short run before it, because mismatch
* leaves the duty of CLKP up to 5 % off half at ss_cold, and CLKN the
* other way.
Vsh  shift 0 PWL(0 {centre - swing} {ramp} {centre + swing} {2 * ramp} {centre - swing})
BSP  slicep 0 V = {vdd / 2} * (1 + tanh((v(bufp) - {vdd / 2} - v(shift)) / {width}))
BSN  slicen 0 V = {vdd / 2} * (1 + tanh((v(bufn) - {vdd / 2} + v(shift)) / {width}))
RSP  slicep clkp 100
RSN  slicen clkn 100
CSP  clkp 0 50f
CSN  clkn 0 50f

* ============================================================================
* Monitor and its clock
* ============================================================================

* The monitor is clocked at 500 MHz rather than the logic's 62.5 MHz, so a
* decision falls every 2 ns and the mean of the two flips is quantised to
* under 0.2 % of duty at the sweep's rate. At 1 GHz the comparator did not
* recover between decisions at ss and added 2.5 % of hysteresis.
VCK  ck0 0 PULSE(0 {vdd} 5n 100p 100p 0.9n 2n)
RCK  ck0 ck 50
Xmon vdd 0 clkp clkn ck ib_aux duty_hi pll_duty_mon
CDH  duty_hi 0 5f

* The averages start near the duty at the start of the sweep (6 to 10 %
* over half at the five corners) and the buffer's loop at its reference.
* The rest of their start error is still in the first flip, so it is kept
* small.
.ic v(xmon.avp)={vdd * (0.5 + start)} v(xmon.avn)={vdd * (0.5 - start)} v(xbuf.s)={0.495 * vdd}

* The flips lag the sweep by about one RC of the monitor (20 to 30 ns), so
* the ramps are long against it. Only the vectors that the centring and the
* post script read are kept.
.save v(clkp) v(clkn) v(duty_hi) v(vdd) v(bufp) v(bufn)

* The deck runs at reltol 1e-3 rather than the project's 1e-4, because the
* comparator's regeneration near balance otherwise halves the time step. In
* a 180 ns run at ff this moved error_pct by 0.02 % and cut the run from 39
* to 19 CPU-s.
.option reltol=1e-3
.tran 5p {2 * ramp} 5n 5p

.control
set num_threads=1

* ============================================================================
* Centre of the sweep
* ============================================================================

* The buffer's loop settles in 15 ns, so eight periods from 15.5 ns give
* the duty of each output at mid-supply and 0.1 V off it. The sweep acts
* after the buffer and does not touch this run.
tran 5p 18n 0 5p
let period = 1 / 4e9
let cycles = 8
let mid    = v(vdd)[0] / 2
let high   = 0 * vector(4)
let levels = vector(4)
let levels[0] = mid
let levels[1] = mid + 0.1
let levels[2] = mid
let levels[3] = mid - 0.1

let j = 0
while j < 4
  let level = levels[j]
  let k = 1
  while k <= cycles
    if j < 2
      meas tran rise_at when v(bufp)=$&level rise=$&k td=15.5n
      meas tran fall_at when v(bufp)=$&level fall=1 td=$&rise_at
    else
      meas tran rise_at when v(bufn)=$&level rise=$&k td=15.5n
      meas tran fall_at when v(bufn)=$&level fall=1 td=$&rise_at
    end
    let high[j] = high[j] + fall_at - rise_at
    let k = k + 1
  end
  let j = j + 1
end

let duty  = high / (cycles * period)
let slope = (duty[0] - duty[1] + duty[3] - duty[2]) / 0.1
let middle = (duty[0] - duty[2]) / slope
echo "sweep centred at $&middle V"

* ============================================================================
* Sweep
* ============================================================================

alterparam centre = $&middle
reset
run
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clkp) v(clkn) v(duty_hi) v(vdd)
.endc

.end
