* output buffer swing and duty at 0.2 and 0.6 V a side
* ----------------------------------------------------------------------------
* outbuf.sp    output buffer bench at two input amplitudes
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_outbuf.spice
.include ../build/pll_duty_mon.spice

* ============================================================================
* Settings
* ============================================================================

.param vdd    = 1.8
.param amp    = 0.2
.param fclk   = 4e9

* ============================================================================
* Supplies and bias
* ============================================================================

VDD   vdd   0   {vdd}
VBUF  vbuf  0   {vdd}
VEN   en    0   {vdd}
VDCK  dclk  0   0
Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf ib_win ib_aux 0 0 en pll_bias

* other bias outputs into their consumers' diodes
Xcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 mult=14 m=14 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
Xvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xwin ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ammeter on the buffer's bias
VIB   ib_buf ib_in 0

* ============================================================================
* Tank-like input through 50 ohm a side
* ============================================================================

VP    tp   0   SIN({vdd} {amp} {fclk} 0 0 0)
VN    tn   0   SIN({vdd} {amp} {fclk} 0 0 180)
RP    tp   inp 50
RN    tn   inn 50

* ============================================================================
* Buffer and its loads
* ============================================================================

Xbuf  vbuf 0 inp inn ib_in clkp clkn pll_outbuf
CLP   clkp 0 100f
CLN   clkn 0 100f
Xmon  vdd 0 clkp clkn dclk ib_aux duty_hi pll_duty_mon
CDH   duty_hi 0 5f

* The duty loop's average starts at its reference, so it settles in about 20 ns.
.ic v(xbuf.s)={0.495 * vdd}
.tran 2.5p 30.5n 0 2.5p

* ============================================================================
* Swing and duty over the last eight cycles
* ============================================================================

.control
set num_threads=1
option method=trap

* The coupling capacitors and the duty loop settle within 25 ns, so only
* the last eight periods of each run are read.
let period = 1 / 4e9
let start  = 28e-9
let cycles = 8
let after  = cycles + 1

foreach level 0.2 0.6
  alterparam amp = $level
  reset
  run
  let supply = v(vdd)[0]
  let mid = supply / 2
  echo "input at $level V a side"

  meas tran ibuf avg i(vbuf) from=$&start to=30n
  meas tran ibias avg i(vib) from=$&start to=30n
  let ibuf_ma = -1000 * ibuf
  let ib_buf_ua = 1e6 * ibias
  echo "ibuf_ma = $&ibuf_ma"
  echo "ib_buf_ua = $&ib_buf_ua"

  foreach node clkp clkn
    let lowest = 10 * supply
    let high_time = 0
    let k = 1
    while k <= cycles
      meas tran rise_at when v($node)=$&mid rise=$&k td=$&start
      meas tran fall_at when v($node)=$&mid fall=1 td=$&rise_at
      let until = rise_at + period
      meas tran top max v($node) from=$&rise_at to=$&until
      meas tran bottom min v($node) from=$&rise_at to=$&until
      if top - bottom < lowest
        let lowest = top - bottom
      end
      let high_time = high_time + fall_at - rise_at
      let k = k + 1
    end
    meas tran first_rise when v($node)=$&mid rise=1 td=$&start
    meas tran last_rise when v($node)=$&mid rise=$&after td=$&start
    let periods = (last_rise - first_rise) / (cycles * period)

    * A skipped or extra edge is counted as no swing at all.
    if abs(periods - 1) > 0.01
      echo "$node does not follow the input at $level V a side"
      let lowest = 0
    end
    let swing_pct = 100 * lowest / supply
    let duty_pct = 100 * high_time / (last_rise - first_rise)
    echo "$node at $level V a side"
    echo "swing_pct = $&swing_pct"
    echo "duty_pct = $&duty_pct"
  end
end
.endc

.end
