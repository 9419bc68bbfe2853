* duty monitor flip point from one short scan of the duty up and back
* ----------------------------------------------------------------------------
* duty.sp    duty monitor bench: centring, then a scan up and back in one run
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_outbuf.spice
.include ../build/pll_duty_mon.spice

* ============================================================================
* Scan settings
* ============================================================================

* The scan is in % of CLKP's duty, with CLKN the other way, about the point
* where the two have the same duty. The monitor's own offset from that point
* was within 0.3 % in the 80 samples of the five corners; the buffer's common
* duty error, which the row also judges, does not move the scan.

.param vdd     = 1.8
.param amp     = {0.21 * vdd}
.param sharp   = 4
.param width   = 0.2
* the buffer's loop has settled and been centred by then: its duty rings for
* up to 26 ns at ss_cold, and the common duty of CLKP and CLKN is within
* 0.1 % of its end by 40 ns, before the first flip
.param hold    = 32n
* % below the middle where the scan starts: offsets down to about -1.4 % flip
.param scan    = 1.5
* % per ns: a decision every 2 ns quantises the mean of the flips to 0.05 %
.param rate    = 0.05
* % that the averages lag at an RC of 22 ns (15 ns at ff to 27 ns at ss)
.param lead    = {rate * 22}
* % where the scan stops if the monitor has not flipped
.param top     = 3
* record kept after the second flip for the smoothing in the post script
.param tail    = 2n
* the longest run, for a monitor that flips at neither end
.param longest = {hold + 1n * (top + scan + 2 * top) / rate}
* the centring takes eight periods from 2.5 ns before the scan
.param centre_from = {hold - 2.5n}
.param centred = {hold - 50p}
.csparam centre_from = {centre_from}
.csparam centred = {centred}
.csparam hold = {hold}
.csparam scan = {scan}
.csparam rate = {rate}
.csparam lead = {lead}
.csparam tail = {tail}
.csparam longest = {longest}

* ============================================================================
* Supply and bias
* ============================================================================

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_win ib_aux 0 0 en pll_bias

* other bias outputs into their consumers' diodes
Xcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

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
* Scanned duty
* ============================================================================

* The buffer's AC-coupled stages take out most of a duty error at its input,
* and more at ff and 125 C, so the duty is moved after it. Each output is
* sliced at VDD / 2 moved by the shift, in opposite senses for the two, and
* given edges of about 10 ps again. The slices keep the buffer's own duty
* error.
*
* Until hold the slices give the DC that the averages start from, at the low
* end of the scan, while the buffer settles and the centring measures it.
* The centring then sets the centre and the volts per % of duty, and the
* scan runs up until the monitor flips and back until it flips again. It
* leads the averages by their lag, stepping by the lead at its start and by
* twice the lead at its turn, so that they cross the flip at the scan's
* rate; duty_post.py models what they hold. The control block sets tri's
* line, base + slope (time - tref) in % and ns, at each step.
Vcen  scen  0 DC 0
Vgain sgain 0 DC 0.04
Vbase sbase 0 DC {-scan}
Vslp  sslp  0 DC 0
Vtref sref  0 DC 0
Vrun  run   0 PWL(0 0 {hold} 0 {hold + 20p} 1)
Btri  tri   0 V = max(min(v(sbase) + v(sslp) * (time * 1e9 - v(sref)), {top}), {-top})
Bsh   shift 0 V = v(scen) - v(sgain) * v(tri)
BSP  slicep 0 V = v(run) * {vdd / 2} * (1 + tanh((v(bufp) - {vdd / 2} - v(shift)) / {width}))
+                + (1 - v(run)) * {vdd * (0.5 - scan / 100)}
BSN  slicen 0 V = v(run) * {vdd / 2} * (1 + tanh((v(bufn) - {vdd / 2} + v(shift)) / {width}))
+                + (1 - v(run)) * {vdd * (0.5 + scan / 100)}
RSP  slicep clkp 100
RSN  slicen clkn 100
CSP  clkp 0 50f
CSN  clkn 0 50f

* ============================================================================
* Monitor and its clock
* ============================================================================

* The monitor is clocked at 500 MHz rather than the logic's 62.5 MHz, so a
* decision falls every 2 ns. At 1 GHz the comparator did not recover
* between decisions at ss and added 2.5 % of hysteresis.
VCK  ck0 0 PULSE(0 {vdd} 5n 100p 100p 0.9n 2n)
RCK  ck0 ck 50
Xmon vdd 0 clkp clkn ck ib_aux duty_hi pll_duty_mon

* wire loads of pll_top on the bias, clock and output nets, and a
* synchroniser input on DUTY_HI
CDH  duty_hi 0 24f
CWCK ck      0 22f
CWIB ib_aux  0 38f
CWBF ib_buf  0 30f

* DUTY_HI once the scan runs, for the breakpoint at the first flip
Barm arm 0 V = v(run) * v(duty_hi)

* The averages start at the slices' DC and the buffer's loop at its
* reference.
.ic v(xmon.avp)={vdd * (0.5 - scan / 100)} v(xmon.avn)={vdd * (0.5 + scan / 100)} v(xbuf.s)={0.495 * vdd}

* Only the vectors that the centring, the scan and the post script read are kept.
.save v(clkp) v(clkn) v(duty_hi) v(vdd) v(bufp) v(bufn) v(xmon.avp) v(xmon.avn) v(ck) v(tri) v(arm)

* The deck runs at reltol 1e-3 rather than the project's 1e-4, because the
* comparator's regeneration near balance otherwise halves the time step. In
* a 180 ns run at ff this moved error_pct by 0.02 % and cut the run from 39
* to 19 CPU-s. The 5 ps step stays: 10 ps moved the buffer's duty by 0.06 %.
.option reltol=1e-3
.tran 5p {longest} 0 5p

.control
set num_threads=1

* ============================================================================
* Centring, with the run paused before the scan
* ============================================================================

* Eight periods give the duty of each output at mid-supply and 0.1 V off it.
stop when time = $&centred
run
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
      meas tran rise_at when v(bufp)=$&level rise=$&k td=$&centre_from
      meas tran fall_at when v(bufp)=$&level fall=1 td=$&rise_at
    else
      meas tran rise_at when v(bufn)=$&level rise=$&k td=$&centre_from
      meas tran fall_at when v(bufn)=$&level fall=1 td=$&rise_at
    end
    let high[j] = high[j] + fall_at - rise_at
    let k = k + 1
  end
  let j = j + 1
end

* slope is the change of CLKP's duty less CLKN's per volt of shift
let duty   = high / (cycles * period)
let slope  = (duty[0] - duty[1] + duty[3] - duty[2]) / 0.1
let middle = (duty[0] - duty[2]) / slope
let gain   = 0.02 / slope
echo "scan centred at $&middle V, $&gain V per % of CLKP duty"

* ============================================================================
* Scan up to the first flip and back to the second
* ============================================================================

let start  = lead - scan
let rising = rate
let from   = hold * 1e9
alter vcen dc = $&middle
alter vgain dc = $&gain
alter vbase dc = $&start
alter vslp dc = $&rising
alter vtref dc = $&from
delete all
stop when v(arm) > $&mid
resume

let n = length(time)
if time[n - 1] < longest - tail
  let back    = v(tri)[n - 1] - 2 * lead
  let falling = -rate
  let turn    = time[n - 1] * 1e9
  alter vbase dc = $&back
  alter vslp dc = $&falling
  alter vtref dc = $&turn
  delete all
  stop when v(duty_hi) < $&mid
  resume
  let n = length(time)
  if time[n - 1] < longest - tail
    let last = time[n - 1] + tail
    delete all
    stop when time = $&last
    resume
  end
end
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clkp) v(clkn) v(duty_hi) v(vdd) v(xmon.avp) v(xmon.avn) v(ck)
.endc

.end
