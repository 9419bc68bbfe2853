.. ---------------------------------------------------------------------------
.. datasheet.rst    4 GHz sampling-clock PLL datasheet
.. ---------------------------------------------------------------------------

=====================================
4 GHz Sampling-Clock PLL on SKY130
=====================================

1. Description
==============

The IP is an integer-N charge-pump PLL that multiplies a 125 MHz reference by
32 and gives a 4.000 GHz clock, true and complement, for a high-speed ADC. It
runs from one supply of 1.71 to 1.89 V between -40 and 125 °C on the SKY130
PDK. The oscillator is an NMOS cross-coupled LC VCO with a tail current
source, a coil modelled as a pi network with a Q of 11 outside the drawn
blocks, a 5-bit binary MIM bank, and nfet_01v8 varactors coupled to the tank
through MIM capacitors. A CML divide-by-2 and a TSPC divide-by-16 close the
loop through a tri-state PFD, a current-steering charge pump with a replica
buffer and a passive second-order filter. A bandgap-free beta-multiplier
bias feeds every analog block, so the pump current and the VCO tail track
each other.

The band is chosen so that the locked control voltage lies in a calibration
window centred on the crossing of the VCO's tuning curves for three tail
currents. There the effective capacitance of the varactors does not depend
on the amplitude (Hegazi and Abidi, Section II-B), and tail-current noise,
which modulates only the amplitude, is not converted into phase noise
(Section III). The window is made in pll_window from a replica varactor whose
gate sits at the same bias VB as the bank's varactors, so the centre follows
the null over process, supply and temperature. The edges are set at a fixed
fraction of the tank amplitude by a small amplitude detector.

The tail current and the pump current are trimmed together by a 5-bit code,
so the tank amplitude is held at 0.21 VDD a side over process, supply and
temperature and the loop gain follows the amplitude. The control logic
pll_ctrl (section 8) trims the amplitude on two comparators of pll_window,
chooses the band, releases the loop and watches lock, and it keeps the
amplitude in its band while locked.

Every figure in this datasheet names its source (schematic or model) and the
run that made it. No block is drawn yet, so no figure comes from an
extracted layout. In the transistor benches the logic's outputs are held as
the DC levels that the logic would hold, at the trim code and band that its
searches find.

2. Operating conditions and frequency plan
==========================================

The sign-off corners are given below. The corner names are those of
``signoff/pll.limits.toml``.

======= ======= ======== =========== ============================
Corner  Process Supply   Temperature res_high_po and MIM
======= ======= ======== =========== ============================
tt      tt      1.80 V   27 °C       typical
ss      ss      1.71 V   125 °C      high
ff      ff      1.89 V   -40 °C      low
ss_cold ss      1.71 V   -40 °C      high
ff_hot  ff      1.71 V   125 °C      low
======= ======= ======== =========== ============================

The last two corners cross temperature against process. They hold the
extremes of the untrimmed tank amplitude and of the divider's speed.

The frequency plan and the loop values as built are listed below. The loop
was set from the measured oscillator gain, not from the hand estimate of
the architecture (4 GHz Sampling-Clock PLL: Architecture, section 2).

=============================== ============================ ==============================
Quantity                        Value                        Note
=============================== ============================ ==============================
Reference                       125 MHz                      square, 100 ps edges, 50 ohm
Division                        32 = 2 (CML) x 16 (TSPC)     fixed
Output                          4.000 GHz                    CLKP and CLKN, 100 fF each
Coil                            2 x 1.0 nH, 2.3 ohm each     25 fF at each end, Q about 11
Tail current                    68 uA x (24 + code)          0.68 IB a unit, code 0 to 31
Tank amplitude                  0.35 to 0.39 V per side      CI run b2d0f4f, five corners
Oscillator gain at VCEN         178 to 255 MHz/V             CI run b2d0f4f, five corners
Bank                            5 bits, LSB about 14 fF      unit MIM 2.92 um square
Control range                   0.40 V to VDD - 0.40 V       band edges taken here
Charge pump                     IB_CP / 14 x (24 + code)     same code as the tail trim
Filter                          R 32 kohm, C1 14.75 pF       C2 0.2 pF MIM plus node
Node capacitance on VCTRL       about 0.47 pF                counted in C2
Window half-width               0.23 of the tank amplitude   about 85 mV at tt
Window centre                   replica source + 3 taps      about 132 mV at tt (section 5)
=============================== ============================ ==============================

The architecture started from a 1.4 mA tail and 0.25 V per side. With the real
loads on the tank, the pair's and the loads' own AM-to-FM was larger than the
varactor could cancel and the curves did not cross, so the tail was raised to
2.4 mA and the varactor to 11 units a side (Design Failures, section 1).

3. Blocks and ports
===================

Each leaf block is one xschem schematic in ``xschem/``, netlisted to SPICE
with xschem. pll_vco_bank is also drawn (section 5.2), and the benches
simulate its extraction. The six kit cells of pll_pfd are simulated from
the kit's layouts, extracted with their junctions and wiring, and not from
the kit's plain netlists. The
level ``pll_vco`` (core, bank, coil and tank straps) and the top level
``pll_top`` (every block with estimated wire loads on the nets between them)
are hand-written SPICE in ``spice/``. The blocks and their ports are listed
below. Currents flow into the named port.

============== ======================================================== =====================================================
Cell           Function                                                 Ports
============== ======================================================== =====================================================
pll_bias       beta multiplier with res_high_po and start-up, EN_VCO    VDD VSS EN IB_CP IB_VCO IB_DIV IB_BUF IB_WIN IB_AUX RLO RHI EN_VCO
pll_pfd        tri-state PFD of two dfrtp flip-flops, delayed reset     VDD VSS REF FB UP UPB DN DNB
pll_cp         current-steering pump, replica follower, preset switch   VDD VSS UP UPB DN DNB IB T0..T4 PRESET VPRE VCTRL
pll_lpf        R and C1 in series, C2 in parallel                       VCTRL VSS
pll_vco_core   NMOS cross-coupled pair and trimmed NMOS tail mirror     OUTP OUTN IB T0..T4 VSS
pll_vco_bank   5-bit MIM bank and MIM-coupled nfet_01v8 varactors       OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS
pll_div2       CML master-slave divide-by-2                             VDD VSS CKP CKN OUTP OUTN IB
pll_div16      CML-to-CMOS converter and four TSPC stages               VDD VSS INP INN RSTB FB
pll_outbuf     preamplifier and CMOS chains, true and complement        VDD VSS INP INN IB CLKP CLKN
pll_window     VB, replica centre, window and amplitude comparators     VDD VSS EN OUTP OUTN VCTRL IB CLK ACLK VB VCEN VC_HI VC_MID VC_LO AMP_HI AMP_LO
pll_duty_mon   RC averages of CLKP and CLKN, clocked comparator         VDD VSS CLKP CLKN CLK IB DUTY_HI
============== ======================================================== =====================================================

The bias outputs are listed below with their design currents. Each
consumer has a diode-connected nfet_01v8 at its IB port and mirrors from it,
and every output feeds exactly one block, so no two blocks share a diode.
Section 4.1 gives each output's current at the five corners.

======= ======== ====================================
Output  Current  Consumer
======= ======== ====================================
IB_CP   20 uA    pll_cp (24 to 55 units), ranged with IB_VCO
IB_VCO  100 uA   pll_vco_core (24 to 55 units), 0.5 with RLO, 1.5 with RHI, off while EN_VCO is low
IB_DIV  50 uA    pll_div2
IB_BUF  50 uA    pll_outbuf
IB_WIN  20 uA    pll_window
IB_AUX  10 uA    pll_duty_mon
======= ======== ====================================

EN_VCO gates IB_VCO behind the range switches: a pfet passes the whole
output while EN_VCO is high, and while it is low the cascodes run into VSS
and an nfet holds IB_VCO at VSS, so the tail's diode and gates sit at 0 V
and the mirrors of the other outputs never move (own row tail_off, the
oscillator's supply current with EN_VCO low at the trim word of every tail
unit and the high range, at most 1 uA).

A bank bit at VDD switches its capacitors into the tank, so code 0 is the
fastest band and code 31 the slowest. The VCO frequency rises with VCTRL.
The pump sources current into VCTRL while UP is high, and PRESET ties VCTRL
to VPRE (driven by VCEN) and turns the pump current off.

The window comparators decide on the rising edge of CLK and hold their
outputs until the next rising edge. With CLK held low they draw no dynamic
current and put no kickback on VCTRL, so the clock is meant to run only for
calibration reads. The outputs follow the truth table below, which the logic
will use too.

================================ ===== ====== =====
VCTRL                            VC_HI VC_MID VC_LO
================================ ===== ====== =====
below the lower edge             0     0      1
lower half of the window         0     0      0
upper half of the window         0     1      0
above the upper edge             1     1      0
================================ ===== ====== =====

The amplitude comparators decide on the rising edge of ACLK, their own
clock, against thresholds taken from a VDD ladder. The amplitude target is
0.21 VDD a side. AMP_HI is set above about 1.035 times the target and AMP_LO
below about 0.965 times it, as the truth table below gives. The window bench
prints both thresholds at every corner (rows amp_band_high and
amp_band_low).

============================== ====== ======
Tank amplitude a side          AMP_HI AMP_LO
============================== ====== ======
below the band                 0      1
inside the band                0      0
above the band                 1      0
============================== ====== ======

VB, the varactors' bias, is taken at 0.8 VDD from a 60 kohm divider and
filtered by 2.23 Mohm and 15 pF, a pole near 4 kHz, so supply ripple inside
the loop bandwidth does not reach the varactors. A one-shot from EN bypasses
the resistor for about 1.6 us while the bias starts, so VB and VCEN are
settled before the first band trial (rows vb_startup and vcen_startup).

DUTY_HI is high when the average of CLKP exceeds that of CLKN, decided on
the rising edge of the monitor's own clock.

4. Results
==========

The results of the last whole sign-off run are given in the tables below,
which ``doc/results.py`` writes from that run's folder. Every row is judged
by ``signoff run signoff/pll.toml`` at each corner it names. A row marked
missed is on the pending list (section 10) with its reason.

.. include:: results.rst

4.1 Bias currents
-----------------

The currents of the bias outputs at the five corners, in uA, are listed
below, as the oscillator bench read them through ammeters in its own deck
(CI run of commit 3a40f4b, at the middle range). They follow the
res_high_po corner and the temperature, and the trim takes that spread out
of the tank amplitude. The same outputs in an operating point of pll_top
differ by at most 0.058 % of current, 0.0141 mV of VCEN and 0 mV of VB at
any corner.

======= ======== ======== ======== ======== ========
Output  tt       ss       ff       ss_cold  ff_hot  
======= ======== ======== ======== ======== ========
IB_CP   19.90    20.84    20.13    12.90    32.08   
IB_VCO  99.48    104.16   100.66   64.47    160.25  
IB_DIV  49.75    52.10    50.35    32.25    80.22   
IB_BUF  49.75    52.10    50.35    32.25    80.22   
IB_WIN  19.90    20.84    20.14    12.90    32.08   
IB_AUX  9.95     10.42    10.07    6.45     16.05   
======= ======== ======== ======== ======== ========

5. Oscillator
=============

The oscillator bench (``python3 -m model.vco_bench``) runs the tank with the
real bias, window, dividers and output buffer on it, and every current is
taken from pll_bias at the corner. An operating point of pll_top at the same
corner is run beside the bench's own deck, and the differences of VCEN, VB
and every bias output's current are own rows (top_vcen_match, top_vb_match,
top_bias_match), so the bench is known to bias each block as the product
does. The tail is first trimmed as the logic trims it, by successive
approximation from the MSB on AMP_HI and AMP_LO of the transistor
pll_window, at band 16 with VCTRL at VCEN and div16 in reset. Every band is
then measured at both ends of the control range in one transient per band,
at 50 steps a VCO cycle, where trap integration runs a 4 GHz tank about
0.13 % slow.

The lock band is chosen by the function that the loop benches use too, at
200 steps a cycle, where trap's error is about 0.008 %, and at the VCEN of
the window run. A candidate band is measured at VCEN and 0.1 V either side
and its two neighbours at VCEN alone, and a neighbour whose lock point, read
from the candidate's curve shifted in frequency, lies nearer VCEN becomes
the candidate. The trim is then searched again at the lock band, with VCTRL
at VCEN and div16 in reset as the logic searches it (trim_lock_code). The
code that in-lock tracking reaches at the lock point with the divider
running is printed beside it (trim_lock_point_code), as are the code's
margins to each end. The amplitude is the peak of OUTP above VDD, which is
what the window's detector sees.

The AM-to-FM row is measured at the lock band and word, at the lower window
edge, at VCEN and at the upper edge. The tail step is 10 % of IB_VCO read by
one operating point at the lock band and word, range bits included, and the
row tail_step judges the step that the tail current takes. Each point has
three steady runs of benches/vco_tank.sp with the tail reference at -10 %,
0 and +10 % from the operating point on, so that no step falls inside a run.
The runs end at 11 ns and are read in their last 2.5 ns. A reading counts as
settled when every frequency difference from the nominal run moves by at
most 15 ppm, and the nominal run's peak and tail by at most 0.1 %, against
the 2.5 ns before. Otherwise the runs are repeated to 26 ns, and the bench
fails when they are still not settled. The largest move of a frequency
difference is printed (freq_drift_pct). The runs use
50 steps a cycle, because the frequency ratio that the row judges moved by
under 0.0001 % against 200 steps at tt. The crossing of the three tuning
curves is where the +10 % and -10 % curves meet. The window thresholds are
read from pll_window alone, fed from pll_bias and driven at the target
amplitude, and the divider range from div2 and div16 alone, driven at the
lower of the amplitudes at lock and at the top of the bank.

The window is read from a settled detector. The detector nodes DETX, DX
and DY settle within 100 ns of the tank's start, and a run of 96 ns (384
cycles) gives them at the tank's starting phase. The operating point with
these nodes held gives EH, EL, VCEN and VB, because EH and EL settle with
about 72 ns and would need far longer in a transient. Each threshold is then
read in a run of its own from that point, with six levels of VCTRL 2 mV
apart rising through the predicted flip and one or two coarse levels after
them, each level held for one clock period. The predicted flip is placed
2 mV above the node that the comparator compares with, because every flip
read at tt, ss_cold and ff_hot lay 0.3 to 4.1 mV above it. The flips and the
truth table are taken from pll_window's own decisions in the three runs.

A step of VCTRL couples through the comparator's input pair into EH and EL,
whose kick decays with their own 72 ns. At ff_hot a step of 40 mV one level
before the upper edge's fine levels moved that flip up by one fine step,
so every read starts at its first fine level, and its coarse levels come
after the fine ones. A flip outside the six levels of its prediction is read
again with the six levels moved 12 mV toward it, up to twice. A flip still
outside, or beyond every level read, repeats the read with a coarse sweep
over 0.2 V either side of VCEN and a fine sweep about each coarse flip, each
settling 0.3 us from the tank's start.

The two reads were compared by ``vco_bench.check_window``, called alone at
tt, ss_cold and ff_hot at commit 5216961 on the extracted bank, with a tolerance of one fine step (2 mV) on the flips and 1 mV on VB and
VCEN. The table below gives both reads in volts.

========= ============ ======== ======== ======== ======== ========
Corner    Read         VB       VCEN     EL flip  Mid flip EH flip
========= ============ ======== ======== ======== ======== ========
tt        held         1.44000  0.87854  0.78900  0.87900  0.96499
tt        two sweeps   1.44000  0.87875  0.78899  0.87900  0.96497
ss_cold   held         1.36800  0.72702  0.64900  0.72900  0.80500
ss_cold   two sweeps   1.36800  0.72717  0.65100  0.72900  0.80700
ff_hot    held         1.36827  0.92240  0.84100  0.92300  1.00100
ff_hot    two sweeps   1.36827  0.92263  0.84100  0.92299  1.00099
========= ============ ======== ======== ======== ======== ========

At ss_cold both edges of the two sweeps lie one fine step higher. Their
fine sweep decides about the lower edge 0.43 to 0.45 us after the tank's
start, and about the upper edge after VCTRL steps of tens of millivolts,
while the held read starts every threshold from the settled point.

The plots of this datasheet are written by ``doc/plots/make_plots.py`` from
the run folders of the CI run of commit 3a40f4b. The tuning curves around
the lock band at tt and the frequency change for a tail step are shown
below.

.. image:: plots/tuning_bands.png

.. image:: plots/tuning_crossing.png

The window is centred on the crossing by a tap three units up the replica
varactor's resistor string, about 132 mV above the replica's own source at
tt. The string runs from IB_WIN, so a tap is about 44 mV at tt, 31 mV at
ss_cold and 58 mV at ff_hot: half the VCEN moves that the oscillator bench
read on the schematic when the tap went two steps up (Design Failures,
section 12, attempt 1). The
crossing moves over the corners (crossing_offset_mv in section 4), and the
window's half-width is 0.23 of the amplitude. At ss_cold the crossing lies
about 95 mV above VCEN, beyond the upper edge (the tail-step curves of the
oscillator bench at ss_cold in the CI run of commit 68a02e9, schematic,
extrapolated), and the AM-to-FM row is missed there (section 10); Design Failures, section 12, records three
attempts to meet it and why each missed. The edges track the amplitude within 3 %
over the corners, but their transistor mismatch is 5 to 7 % one sigma, which
was measured in an 8-sample run at tt outside sign-off.

The itemised tank capacitance at the three corners is given below. It is
written by ``model/tank_table.py`` from small-signal AC runs of each part at
its bias, on the schematic. The 20 fF per side kept for the extraction of
the drawn bank is included in the total.

.. include:: tank_table.rst

5.1 Amplitude trim
------------------

The tail of pll_vco_core is 24 fixed units and 31 binary units switched by
T0 to T4, each 0.68 IB (68 uA at tt), so the tail is 68 uA x (24 + code).
pll_cp switches its units by the same code in the same ratio, so Icp Kvco
follows the coil's Rp and not the bias corner. The amplitude target is
0.21 VDD a side, read as the peak of OUTP above VDD, which is what the
window's detector sees. The trim is searched from the MSB on the transistor
AMP_HI and AMP_LO, first at band 16 with VCTRL at VCEN and again at the lock
band. Each trial is read 50 ns after the tank starts, when the detector's
hold is within 0.3 mV of its final level (the logic waits 0.32 us), since a
read at 20 ns let AMP_HI pass a tank 5.9 % over the target at ss on the
extraction (Design Failures, section 14). Section 4 gives the codes, the amplitude at lock against the target
(row amplitude_trim) and the amplitude step of one LSB at each corner. The
drift bench holds the trim found at one end of the temperature range at the
other, at ss and ss_cold, and checks that AMP_HI or AMP_LO flags the drift
and that the output buffer still gives a full-swing clock (rows
drift_flagged and drift_clock).

The five bits alone cover a coil of Q 11. The tail units needed at the
lock band for a coil whose Q lies from 9 to 13 are listed below, from
read_trim with div16 in reset and the coil's series resistance scaled
(commit 8ba9470, a scratch copy of the oscillator level). A coil of Q 9 at
ss_cold and of Q 13 at ff_hot fall outside the 24 to 55 units of the code.

========  ======  ======  ======  ==================
Corner    Q 9     Q 11    Q 13    Unit at Q 11, %
========  ======  ======  ======  ==================
tt        47.5    39.1    33.4    2.72
ss        41.0    33.2    28.0    3.30
ff        50.3    41.5    35.6    2.45
ss_cold   66.5    55.0    46.8    1.95
ff_hot    30.8    25.2    21.6    4.27
========  ======  ======  ======  ==================

pll_bias therefore scales IB_VCO and IB_CP together by a range. Half of
each output is fixed, one half is on unless RLO is set and one half is on
when RHI is set, so the range is 0.5, 1.0 or 1.5, and its three spans of 12
to 27.5, 24 to 55 and 36 to 82.5 units overlap. Every unit is the W 8 um,
L 1 um output pair of the other outputs, and each switched half keeps its
mirror and cascode on and is steered to its output by a pfet or to VSS by an
nfet, so VPC and the mirrors never switch. A half steered to VSS draws its
current from the supply (60 uA at the middle range, 0.11 mW at tt). The
pump's reference follows the same range, so Icp stays in the tail's
ratio. The trim search at the lock
band steps the range once when it ends at code 31 with AMP_LO still set or
at code 0 after code 1 read AMP_HI, and searches again (section 8). In lock,
tracking at an end code steps the range and moves the code to the same
tail within one unit. At Q 11 no corner steps, so every figure of section 4
is at the middle range.

The lock band's trim for a coil of Q 9, 11 and 13 at the five corners is
listed below (``make trim_study`` at commit 3a40f4b, schematic). Each coil
runs the oscillator bench's steps in order with the coil's loss scaled by
11/Q, the amplitude is read at the found code with VCTRL at VCEN and div16
in reset, and the LSB is the step to the next code. Every case trims inside
its band with at least 6 codes to each end, except the middle-range codes of
Q 11 at ss_cold and ff_hot, which keep 1 and 2.

========  ====  =====  ====  ====  =========  ============  =====
Corner    Q     Range  Band  Code  Margins    Amplitude %   LSB %
========  ====  =====  ====  ====  =========  ============  =====
tt        9     1.0    14    24    24 / 7     +2.29         2.25
tt        11    1.0    15    16    16 / 15    +2.40         2.66
tt        13    1.0    15    10    10 / 21    +1.84         3.08
ss        9     1.0    3     18    18 / 13    +2.63         2.63
ss        11    1.0    3     10    10 / 21    +2.48         3.20
ss        13    1.0    4     6     6 / 25     +4.67         3.55
ff        9     1.0    28    24    24 / 7     -4.04         2.15
ff        11    1.0    29    16    16 / 15    -3.78         2.56
ff        13    1.0    29    12    12 / 19    +1.19         2.80
ss_cold   9     1.5    3     20    20 / 11    -1.15         2.44
ss_cold   11    1.0    4     30    30 / 1     -2.08         1.99
ss_cold   13    1.0    4     24    24 / 7     +2.69         2.20
ff_hot    9     1.0    27    6     6 / 25     -1.40         3.59
ff_hot    11    1.0    28    2     2 / 29     +3.42         4.10
ff_hot    13    0.5    29    20    20 / 11    +3.64         2.49
========  ====  =====  ====  ====  =========  ============  =====

The same study switches the trim of the Q 11 lock band as the tracking in
lock does at an end code, with VCTRL held at VCEN. From code 31 of the
middle range to code 13 of the high one at ss_cold the tail dips for about
2 ns and the phase moves by 3.7 ps, and from code 0 to code 24 of the low
range at ff_hot by 2.9 ps, against the 20 and 100 ps steps that the loop
corrects in its ten-cycle runs.

The LSB stays under 4 % of the amplitude except at ff_hot with Q 11, where
it is 4.10 %, because the range steps only at an end code outside the band.
Two seven-bit trims on TAIL itself were tried before the range and moved
am_fm at the corners that meet it (Design Failures, section 13).

5.2 Drawn bank
--------------

pll_vco_bank is the first block drawn. ``layout/pll_vco_bank.tcl`` places
the kit's own devices with Magic and wires them by coordinates, and
``make layout`` writes the GDS. The 64 unit MIMs (3.25 um square, 31 bank
units and one fixed unit a side) sit in an 8 by 8 array whose columns
alternate P N N P P N N P, so both sides share the array's centroid. Bits 4
and 3 fill two row pairs placed symmetrically about the centre, bit 2 one
row and bits 1 and 0 with the fixed units the fifth row. The top plates rise
to one metal4 strap a column and join the OUTP bus on one edge and the OUTN
bus on the other. The bottom plates drop to metal2 lines under their rows,
which end on their switch's drain and source stripes, and the fixed and
coupling MIMs, varactors and bias resistors mirror about the array's centre
line.

.. image:: plots/pll_vco_bank_layout.png
   :width: 60 %

The drawn block is signed off alone by ``signoff run signoff/vco_bank.toml``
(kind analog). Its figures are listed below, on the extracted bank. Each
was printed by that command (its bank bench at tt, ss and ff, and its DRC,
LVS and extraction) on the working tree of commit 0e371ec; the CI run of
commit e8b167d passed the same checks, SIGNOFF PASS.

================================== ===========================
Figure                             Value
================================== ===========================
Size                               83.65 x 93.65 um (7834 um2)
DRC, KLayout deck and Magic        no violation
LVS against the schematic          35 devices and 11 ports match
Wiring on OUTP and OUTN            149.3 and 149.0 fF
Wiring from OUTP to VSS            45.3 fF
Mean step at tt, ss, ff            15.47, 18.68, 12.59 fF
Step error at tt, ss, ff (<= 0.5)  0.085, 0.100, 0.105 LSB
================================== ===========================

The bank bench also reads OUTN's capacitance at every code and prints the
largest difference between the two sides (own row side_balance, at most
0.25 LSB). Every switch had both outer stripes of its diffusion on SP, one
stripe more than on SN, which left SP about 2 fF heavier a switch of two or
more fingers while it is off: 0.81 LSB at tt. The outer stripes of bits 2,
3 and 4 now go to SN and those of bit 1 to SP, which reads 0.244, 0.269 and
0.215 LSB at tt, ss and ff (``signoff sim signoff/vco_bank.toml bank`` at
commit ea6fd25), with the step error at 0.219, 0.221 and 0.218 LSB. The
largest gap is at code 3, where the switches of bits 2 to 4 are off and
leave OUTN 3.8 fF heavier at tt; one stripe of about 2 fF is half the
row's 3.9 fF, so the row stays open (pending row
vco_bank:spec:side_balance) until the lines of SP and SN are drawn to
equal length or the lighter side gets a matching junction.

The extraction holds capacitance only. ``make line_study`` adds each switch
net's line resistance, from the squares that ``layout/pll_vco_bank.tcl``
records as it draws the lines and tracks and the kit's sheet resistance
(Magic's extraction styles: metal2 0.145 and metal3 0.056 ohm a square at
ss), in series with the net's switch in a copy of the netlist, and runs the
start-up margin at both ends of every band and the band table at ss with
and without it (``signoff sim benches/line_study.toml lines``, trim word 20,
working tree of the commit that adds the study). Each net's resistance is
taken from its switch to the far end of its farthest line, as if all of its
units sat there, so the figures bound the lines' cost from above.

============================ ============= ================
Figure at ss                 Capacitance   With the lines
============================ ============= ================
SP1 and SN1 (ohm)                          25.5 and 22.4
SP4 and SN4 (ohm)                          18.4 and 17.2
Least start-up margin        1.344         1.057
Band 31 bottom, f_low (GHz)  3.4188        3.4373
Band 0 top, f_high (GHz)     4.1725        4.1729
============================ ============= ================

The least margin falls by 21.4 % (by up to 23.8 % at another band end), so
the tank's loss at band 31 rises by about 27 %, far above the 2 % of the
margin that a line may cost. Widening the lines is not drawn yet: the
lines of bits 2 to 4 sit 0.37 to 0.45 um off their rows' centres under the
unit MIMs, so a wider line needs the rows' drops and pitch redrawn, and the
study's bound should first be narrowed by placing each unit's tap along its
line (pending row review_br3_br8).

About 46 fF of each side's wiring is the coupling MIM's top-plate metal over
its own bottom plate, which Magic extracts as wiring although the kit's MIM
model may already hold part of it in its perimeter term. It is simulated as
extracted, so the coverage errs on the low side.

The step is read by ``benches/bank_step.sp``, which drives OUTP and OUTN in
antiphase at 4 GHz and 0.21 VDD a side and takes each code's capacitance
from the quadrature current at the fundamental. The extraction lowers every
bit's step by 16 to 21 % against the schematic, because the bottom plates,
their lines and the switch nodes' wiring add to each bit's off capacitance.
The unit MIM was enlarged from 2.92 to 3.25 um and the fixed MIM reduced
from 22.4 to 19.35 um so that the coverage rows keep the schematic's margin
on the extraction (Design Failures, section 14). The oscillator, model and
loop benches simulate this extraction; the wire estimate of pll_vco keeps
only 6 fF a side for the tank straps from the core and the coil to the
bank's ports.

The bank's capacitance a side at codes 0 and 31, with VCTRL at 0.85 V and
VB at 0.84 V, is listed below on the schematic and on the extraction of the
drawn bank (``signoff sim signoff/vco_bank.toml bank``, with and without
``--schematic``, working tree of this change). The extraction adds about
225 fF a side at code 0 and 129 fF at code 31.

======== =========== =========== =========== =========== ======== ========
Corner   Code 0 sch. Code 0 ext. Code 31 sch Code 31 ext LSB sch. LSB ext.
======== =========== =========== =========== =========== ======== ========
tt       974.8 fF    1200.7 fF   1551.0 fF   1680.2 fF   18.59 fF 15.47 fF
ss       1096.3 fF   1325.4 fF   1775.6 fF   1904.4 fF   21.91 fF 18.68 fF
ff       862.4 fF    1083.5 fF   1344.7 fF   1473.8 fF   15.56 fF 12.59 fF
======== =========== =========== =========== =========== ======== ========

The coverage rows are listed below before the bank was drawn (schematic of
the earlier bank, unit 2.92 um and fixed MIM 22.4 um, CI run of commit
8e2f4b8) and on the extraction of the drawn bank (CI run of commit
0e371ec). The highest band at ss now clears 4.08 GHz by 2.3 % and the
lowest band at ff stays under 3.92 GHz by 1.8 %, against 0.9 and 1.0 %
before.

======== ========================= ========================= =========================
Corner   band_low (GHz, <= 3.92)   band_high (GHz, >= 4.08)  band_overlap (%, >= 30)
======== ========================= ========================= =========================
tt       3.646 / 3.627             4.358 / 4.384             520.0 / 476.0
ss       3.430 / 3.419             4.116 / 4.172             390.1 / 346.2
ff       3.881 / 3.851             4.613 / 4.600             664.4 / 612.0
ss_cold  3.435 / 3.424             4.151 / 4.205             408.2 / 365.7
ff_hot   3.869 / 3.839             4.559 / 4.553             593.2 / 548.6
======== ========================= ========================= =========================

Each cell gives the schematic figure before the slash and the extracted one
after it.

5.3 Start-up
------------

The oscillator bench reads the small-signal start-up margin at both ends of
every band at the centre trim code. One deck steps the bits and VCTRL, reads
the pair's gm at each operating point and sweeps the differential admittance
from 2.8 to 5.6 GHz. The margin is gm/2 over the loss, which is the real part
of the admittance where its imaginary part crosses zero plus gm/2. The
margin is least at band 31 and the low end of the control range, where the
coil's parallel loss is highest. The bench also starts the tank as the
logic does, from EN_VCO rising at t = 0 with the bias running and a 1 mV
kick (12 uA for 80 ps) at the same time, at both ends of bands 0 and 31 and
of the band of least margin, and finds the time from EN_VCO at which the
envelope first reaches 80 % of its final value. Every kicked run lasts
20 ns, which decides the row. The gm of the margin deck is read at the AC
sweep's own operating point. The
other band ends are judged by their margin alone, since a margin above 1 is
growth.

The start-up figures on the extracted bank are listed below (oscillator
bench, CI run of commit 0e371ec). The least margin is at band 31 and the
low end of the control range at every corner, and the lock band's margin is
read over the window at the lock trim. The time is the longest of the four
kicked runs at the ends of bands 0 and 31. Every kicked run grew.

======== =========== ========== ============== ============ ==========
Corner   Centre code Least      At 31, GHz     Lock band    80 % at
======== =========== ========== ============== ============ ==========
tt       16          1.61       3.605          1.89         7.0 ns
ss       20          1.34       3.412          1.74         12.3 ns
ff       14          1.98       3.818          2.08         4.5 ns
ss_cold  31          1.51       3.406          1.98         8.5 ns
ff_hot   0           1.41       3.829          1.51         9.3 ns
======== =========== ========== ============== ============ ==========

Started from EN_VCO rising, the tank takes longer than from a kick with
the tail already running: IB_VCO charges the tail's diode and gates, about
0.5 pF, with its own 100 uA, so the diode's node reads 0.19 V at 1 ns,
0.48 V at 2 ns and 0.84 V at 5 ns, and the tank grows from what is left of
the kick. At tt band 31 reached 80 % at 16.5 ns against 7.0 ns from a kick
with the tail running, and band 0 at 11.0 and 10.5 ns against 4.5 and 4.0
ns (oscillator bench at tt on the change of commit ea6fd25, and commit
627e799 before it). The logic waits 1 us after EN_VCO before its first
read. With EN_VCO low the oscillator draws 0.19 nA at tt at the trim word
of every tail unit and the high range (row tail_off, same run).

The row startup_margin asks for 2 and is open. The coil takes 60 to 73 % of
the loss, so only a wider pair raises the margin at the same tail current,
and a wider pair moves the AM-to-FM crossing away from the replica's
centre. At W 75 um the margin at ss read 2.08 but am_fm rose from 0.038 to
0.082 % (Design Failures, section 14), so the pair stays at W 30 um until
the window's centre follows the measured crossing.

6. Loop
=======

The loop bench (``python3 -m model.loop_bench loop``) first measures what the
loop needs at the corner: the trim code and lock band as the logic finds
them (trim search at band 16 and VCEN, the oscillator bench's window run and
band choice, trim search at the lock band, both searches with div16 in
reset), the tuning curve at that code, the pump currents, the filter values
by a small AC run of pll_lpf, the capacitance on VCTRL and the divider's
latency. It prints the lock band and the far window edge that it used,
which are those of the oscillator bench at the same corner. It then makes
two kinds of run.

The settling run (``benches/settle.sp``) keeps the bias, PFD, pump and
filter as transistors and replaces the VCO and dividers by a phase-domain
model fitted to the measured tuning curve at that corner
(``spice/pll_phase_vco.spice``). The lock point is placed at the window edge
farther from VCEN, and the run starts with VCTRL at VCEN and FB 1 ns late,
as after calibration. settle_us is the time after which the phase error
stays within 80 ps to the end. lock_time_us is the time after which the mean
of the phase error over 16 reference cycles stays within 1 ps of its mean
over the last 0.5 us. The mean is needed because each edge of this run
carries about 0.7 ps rms of time-step noise. The run holds ngspice's
truncation-error factor trtol at 1 with a largest step of 100 ps. At the
default trtol of 7 and a 50 ps step the phase error jumped by several
picoseconds late in the run, and the 6.25 ps step that cured it cost about
1200 CPU-seconds a corner (Design Failures, section 13).

The run stops at 1.5 times the sampled model's lock time plus the 0.5 us
final window, rounded up to 0.25 us and no later than 4.5 us. The lock time
must end before the final window starts, or the bench fails. The settle row
reads a 5 us run, so a run that stops earlier must show that the error stays
within 80 ps to 5 us. The largest error of its final window, added to the
largest error of the sampled model from the start of that window to 5 us,
must stay within 80 ps, or the bench fails. Both figures are printed
(settle_final_peak_ps and settle_model_beyond_ps).

The ten-cycle runs are all transistors (``spice/pll_top.spice`` with the
lock band's code as DC levels and the window and duty clocks held low). A
warm-up run, with REF a copy of FB through 50 ohm, gives the state from
which the ten-cycle runs start with the same .ic and step control: one
without a reference step, one with a 100 ps step and one with a 20 ps step.
Every run is at a fixed step of 50 steps a VCO cycle, the warm-up included,
so that the ten-cycle runs start in the warm-up's own steady state. The
cycle-by-cycle difference of their feedback phase records is the step
response, which cancels the preset error and the integration's frequency
error. tenref_slips counts feedback periods that do not hold 32 VCO periods
and cycles where the difference departs from the model by more than half a
VCO period. power_mw is the supply power of the run without the step.

The lock point and its Kvco come from a quadratic through three tuning
points at the lock band and trim code (80 mV either side of the band
choice's lock point and the point itself), and a fourth point at the far
window edge gives the fit of the settling run's phase-domain model.

The model bench (``python3 -m model.loop_bench model``) builds the sampled
z-domain model of ``model/loopmodel.py`` from the pump gain, R,
C1, C2 with the node capacitance, the oscillator gain and the loop delay
(PFD delay plus divider latency). Bandwidth and phase margin are taken at
the window's lower edge, centre and upper edge, and the printed figure is
the worst of the three. The pump's small-signal gain (icp_small_ua) is
measured at the lock point and scaled to each edge by the large-signal
currents there. The pump bench drives REF and FB through 50 ohm with
100 ps edges and loads the PFD's and pump's nets with pll_top's wire
estimates. Its runs begin with one edge on REF and FB together, 2.5 ns
ahead of the first measured pair, because the PFD's flip-flops can take
either state at the operating point and a set DN flip-flop would turn the
sign of a 2 ns lead. The own row bandwidth_upper_edge judges the bandwidth
at the window's upper edge at ff_hot, where Kvco is least. step_error_pct
is the worse of the two paired steps.

supply_ripple_dbc is the largest sideband that 1 mV of VDD ripple gives from
0.1 to 20 MHz. Three runs of ``benches/ripple_level.sp``, each from its own
operating point at 200 steps a cycle and read from 3 to 5 ns, hold the
nominal supply, VDD raised by 30 mV with VB held, and both VDD and VB
raised, which gives the core's pushing and the varactors' pushing from VB.
An AC run gives the transfer from VDD to VB through pll_window's divider and
filter. Their sum passes through the loop's error transfer. In the CI run of
commit a9412b8 (model bench, extracted bank and PFD cells) the row misses at
ff (-39.95 dBc at 1.13 MHz) against -40, and reads -41.30, -46.39, -40.15
and -46.10 dBc at tt, ss, ss_cold and ff_hot. The single stepped run used before read -47.6 dBc at tt because
its drift correction missed the recovery after each step (Design Failures,
section 16). The jitter, spur and phase-noise figures are
estimates (section 6.1).

The settling run and the step response at tt are shown below.

.. image:: plots/settling.png

.. image:: plots/step_response.png

6.1 Noise estimates
-------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so no transient run here shows random jitter. The jitter and
phase-noise figures are estimates of the loop model from simulated device
noise and sensitivities, and are marked as model figures in section 4. The
output phase noise by source at tt is shown below.

.. image:: plots/phase_noise.png

The estimate is made in ``model/noise.py`` as follows.

- The VCO's impulse sensitivity comes from one transient of pll_vco with its
  real loads at the lock band, at 200 steps a cycle, in which 30 charge
  kicks of 20 fC (24 phases) and 40 fC (6 repeats, as a linearity check) are
  injected across the tank. Each kick's phase shift is read from a local fit
  of the zero crossings around it.
- The VCO's device noise comes from .noise at 8 points of the measured tank
  waveform (pair, tail and bias, bank switches, varactors and their
  resistors, coil loss). White noise is weighted by the squared impulse
  sensitivity, and flicker by its mean, device by device.
- The pump's noise comes from .noise on pll_cp and pll_bias with both
  switches on, scaled by the fraction of the reference period that the reset
  pulse takes.
- The filter resistor's thermal noise and a reference at -150 dBc/Hz go
  through the loop model, which integrates every source from 10 kHz to
  62.5 MHz.

The estimate leaves out the dividers, noise on VB and VCTRL acting through
the varactors, tail noise through the residual AM-to-FM, kicks into the tail
node, PFD timing noise and the pump's noise while only one switch is on. The
pump dominates the estimate (0.86 ps of 0.90 ps at ss in the CI run of
commit a9412b8), against 0.4 ps in the jitter budget of the architecture
(section 5). Its largest source is the bias mirror of the pump's PMOS
current, whose noise the 1 to 3.5 mirror ratio multiplies. The pump's share
follows the length of the PFD's reset pulse, which is 358, 512, 263, 488
and 332 ps at tt, ss, ff, ss_cold and ff_hot with the extracted kit cells
(the same run's pump bench), longer than the 200 to 300 ps of the
architecture.

The pump's small-signal gain at the lock point is 15.8, 13.2, 18.4, 14.6
and 15.4 % above its large-signal current at tt, ss, ff, ss_cold and ff_hot
(CI run of commit a9412b8). In the same run the difference of the UP and
DN pulses grows by 1.09 to 1.11 ps per ps of phase error within 30 ps of
lock. The model uses the small-signal gain, and the 20 ps paired step,
which stays inside that region, checks it.

7. Duty monitor
===============

The duty bench (``benches/duty.sp``, with ``model/duty_post.py``) drives
pll_outbuf from a tank-like source at 0.2 V a side, with the monitor loaded
and biased as in pll_top. The buffer's AC-coupled stages take out most of a
duty error at its input, so the duty is moved after the buffer. Each output
is sliced at VDD/2 moved by a scan, in opposite senses for CLKP and CLKN,
which keeps the buffer's own duty error in the slices. The slices hold the
monitor's averages at their DC value until 29.5 ns, when the buffer's loop
has settled, and the run then finds where the two slices have equal duty
and centres the scan there, because mismatch alone moves CLKP's duty up to
5 % from half at ss_cold. The scan rises at 0.05 % of duty a nanosecond
until DUTY_HI flips, then falls until it flips back, and the run stops 2 ns
later. The post script fits each average as an RC of its own clock to the
probed averages (AVP, AVN) and reads the threshold between the last two
decisions of each flip; the mean of the two flips removes the comparator's
hysteresis and is resolved to 0.05 % of duty. The monitor's clock runs at
500 MHz so that a decision falls every 2 ns. Sign-off runs the bench with
16 fixed-seed mismatch samples at each of the five corners. A sample took
about 9 CPU-seconds at tt and ss_cold (``signoff sim signoff/pll.toml duty
--corner tt,ss_cold -j 4`` at commit acfd137, without the 30 fF wire load on
IB_BUF that was added after it).

The monitor compares the averages of CLKP and CLKN, so it flips where the
two outputs' duties are equal, and a duty error that both outputs share lands
directly in the figure. pll_outbuf holds the average of CLKP and CLKN at
0.5 % of the supply under VDD/2 by a loop that integrates on 0.8 pF and
drives 25 uA sources into both second stages, which keeps the shared duty
within about 0.3 % over the five corners at nominal devices. Section 4 gives
the flip points over the mismatch samples at each corner.

8. Control logic
================

pll_ctrl (``rtl/``, SystemVerilog) calibrates the band and the amplitude
trim, releases the loop and watches lock. It runs from the logic clock clk,
the 125 MHz reference divided by 2 (16 ns), and every wait is a count of clk
cycles. The lock detector's counter runs on fb_clk in its own domain. Every
comparator input passes a two-flop synchroniser. The window, amplitude and
duty comparators get their own clocks (WCLK, ACLK, DCLK), which pulse only
while a read is taken, so no comparator kicks VCTRL in lock. The ports are
listed below.

=============== ========= ===================================================
Port            Direction Function
=============== ========= ===================================================
ref_clk         in        125 MHz reference
fb_clk          in        divided VCO clock, 125 MHz in lock
rst_n           in        asynchronous reset, active low
vc_hi vc_mid    in        window comparators (truth table in section 3)
vc_lo
amp_hi amp_lo   in        amplitude comparators (truth table in section 3)
duty_hi         in        duty monitor
band[4:0]       out       bank code B4 to B0
trim[4:0]       out       tail and pump trim code T4 to T0
rng_lo rng_hi   out       range of IB_VCO and IB_CP in pll_bias (RLO, RHI)
preset          out       ties VCTRL to VCEN and turns the pump off
div_rst_n       out       divider reset, active low
en_bias en_vco  out       bias and oscillator enables
wclk aclk dclk  out       comparator clocks, pulsed for reads only
reg_addr[2:0]   in        register address
reg_wdata[7:0]  in        write data, taken at the clk edge that samples reg_we
reg_we          in        write enable
reg_rdata[7:0]  out       read data, registered, one clk edge after reg_addr
=============== ========= ===================================================

Every output of pll_ctrl that reaches the analog side drives a port of
pll_top, and each deck drives that port as the logic holds it (listed by
reading ``spice/pll_top.spice`` and ``rtl/pll_ctrl.sv``):

=============== =========== =====================================================
pll_ctrl output pll_top     Net and load in pll_top
=============== =========== =====================================================
band[4:0]       B4 to B0    bank switches of pll_vco_bank
trim[4:0]       T4 to T0    tail units of pll_vco_core and pump units of pll_cp
rng_lo rng_hi   RLO RHI     range switches of IB_VCO and IB_CP in pll_bias
preset          PRESET      preset switch and source gating of pll_cp
div_rst_n       DIV_RSTB    reset of pll_div16
en_bias         EN          enable of pll_bias and the VB one-shot of pll_window
en_vco          EN_VCO      IB_VCO gate of pll_bias
wclk            WCLK        window comparators' clock of pll_window
aclk            ACLK        amplitude comparators' clock of pll_window
dclk            DCLK        clock of pll_duty_mon
=============== =========== =====================================================

reg_rdata and the register inputs stay in the logic's own interface.

The registers are listed below. The register port is synchronous to clk.
Sticky flags are cleared by writing 1, and an event in the same cycle wins
over the clear.

========= ==== ==============================================================
Register  Addr Bits
========= ==== ==============================================================
CTRL      0    0 enable, 1 manual, 2 automatic recalibration, 3 restart
                (write only, starts a calibration)
BAND      1    4:0 band code in use; the written code applies in manual mode
STATUS    2    0 locked, 1 loss of lock (sticky), 2 calibration done,
                3 calibration failed, 4 last DUTY_HI, 5 last VC_HI,
                6 last VC_LO
COUNT_LO  3    7:0 of the last lock window's fb_clk count
COUNT_HI  4    12:8 of the same count
TRIM      5    4:0 trim code in use, 5 RLO, 6 RHI; the written bits
                apply in manual mode
TRIMSTAT  6    0 last AMP_HI, 1 last AMP_LO, 2 the last trim search or
                in-lock step ended at an end code, 3 trim stepped in lock
                (sticky)
========= ==== ==============================================================

The calibration sequence is listed below with the number of times each step
runs in the longest calibration. Without a range step it takes 2450 clk
cycles (39.2 us) from enable to calibration done, and one range step adds five trim reads (135
cycles, 2.2 us). The cocotb cases at the five corner tables took 35.8 to
38.8 us, and the cases of a coil of Q 9 at ss_cold and Q 13 at ff_hot,
which step the range, 40.9 and 39.6 us (``signoff sim signoff/pll.toml
logic`` at commit ead510c).

============================================= ========== ======= ===========
Step                                          clk cycles us      Worst count
============================================= ========== ======= ===========
Enable and bias start, VB precharged          126        2.02    1
VCO start at band 16, VCTRL preset            63         1.01    1
Trim read at band 16 (settle, read, decide)   27         0.43    5
First band trial, no preset (loop, read)      257        4.11    1
Band trial (preset 32, loop 250, read 7)      289        4.62    4
Pair trial of the two bracketing codes        289        4.62    1
Trim read at the chosen band                  27         0.43    10
Final window check                            289        4.62    1
============================================= ========== ======= ===========

The trim search is a binary search over T4 to T0 on AMP_HI and AMP_LO, most
significant bit first, at band 16 and again at the chosen band. The band
search is a binary search over B4 to B0 on VC_MID, which reads whether the
trial's lock point lies above or below VCEN. A pair trial follows, in which
the code switches between the two codes that bracket VCEN every clk cycle.
The loop settles at the mean of their lock points, so VC_MID then picks the
code whose lock point is nearer VCEN. The chosen code is verified from the
VC_HI and VC_LO reads of its own search trial, and falls back to the other
code of the pair if it lies outside the window. A trial whose feedback count
is under 375 of its 500 reference cycles is read as too fast, because a
divider that drops pulses on a too-fast band would otherwise rail VCTRL and
read as too slow. If no code lands in the window, calibration failed is set
and the last code is held. The search at band 16 starts every calibration
at the middle range. When the search at the chosen band ends at code 31
with AMP_LO still set, or at code 0 after code 1 read AMP_HI, it sets RHI or
RLO and searches again from code 16, once, so a weak or strong coil still
trims inside the band (section 5.1). A search that ends at code 0 or 31
sets TRIMSTAT bit 2, and the range is never changed in lock.

After calibration the preset is released and the lock detector counts
fb_clk over 4096 reference cycles in a Gray-coded counter of the fb_clk
domain. A window is bad when the count is 2 or more away from 4096. Two good
windows set locked, and a bad window while locked clears it and sets loss of
lock, which starts a new calibration when automatic recalibration is on and
manual mode is off. In lock, the amplitude comparators are read at the end
of every lock window, and the trim moves one LSB toward the band when
AMP_HI or AMP_LO is set (TRIMSTAT bit 3). Manual mode blocks the trim, the
band search, the tracking and automatic recalibration, while lock and loss
of lock are still reported.

The logic is checked by three runs. ``make rtl`` synthesises pll_ctrl with
Yosys (read_slang) and rejects warnings, latches, logic loops and undriven
outputs, and ``make rtl-lint`` runs Verilator's lint. The Icarus reset test
(``tb/reset``) checks that every output is known after reset (row
logic_reset). The cocotb bench (``tb/cocotb``) closes the loop around the
sampled model of the analog side in ``model/logic_model.py``, whose
parameters per corner are the tables in ``tb/tables``, written by
``make logic-tables`` from a sign-off run's oscillator, window and model
benches and naming the run by its command and commit. The model's tank
amplitude is slope x (code + offset), fitted at each corner from two trim
readings at the lock band. Its AMP thresholds are the window bench's, moved
where the oscillator deck's comparator reads disagree (by at most 1.5 % of
the target). Each band's frequency at VCEN comes from the oscillator bench's
band table, scaled to the band choice's 200-step reading of the lock band,
and the model runs the band search as pll_band_search does. The cases at the
five corners check that the logic's band is the table's lock band and that
its trim lies within one code of the oscillator bench's. The tables now
come from the CI run of commit a9412b8 on the drawn bank and the extracted
PFD cells, and each also
holds the tank's growth time from EN_VCO rising (the oscillator bench's
longest kicked start-up, 10.75 to 18.75 ns), before which the model's
tank gives no amplitude and no clock. On them band and trim agree with
the benches' at four corners; at ss_cold the model steps the range where
the transistors did not
(``python3 tb/cocotb/run.py``, 53 of 55 cases, pending row
pll:spec:logic_bench).
Its cases are listed in ``tb/cocotb/test_pll_ctrl.py``, and
every failing case counts in row logic_bench.

9. Simulation cost
==================

Every bench simulates each deck that it reads, and no run is copied from
one bench to another. The window read, the band table, the band choice and
the trim searches are therefore simulated once by the oscillator bench and
once each by the model and loop benches, which need them for their own
operating point. Every ngspice run holds one of eight core tokens, so the
benches of a sign-off run together never run more decks than cores, and
each run writes its own CPU time beside its deck. CPU time per step rises by
30 to 50 % when every core is busy, so figures of runs made at different
loads differ by that much.

Each quantity is read by the cheapest run that gives it to the precision
that its row needs, as listed below.

============================ ================================================
Quantity                     Run
============================ ================================================
Window thresholds            a 96 ns detector run, the operating point with
                             the detector held, one read a threshold
                             (oscillator bench)
Window for the model and     the same detector run and operating point; the
loop benches                 edges and VCEN are the voltages of EL, EH and
                             VCEN there, with no read
Trim word                    the amplitude law from two or three 8.5 ns runs,
                             one trial run at the final word (oscillator
                             bench)
Trim word for the model and  the amplitude law from two or three 8.5 ns runs
loop benches                 alone, with no trial
Band table                   the bank deck at every code at both ends, bands
                             0, 12, 20 and 31, the centre band's shape
Band choice                  the band table, one run at VCEN
Tail steps                   11 ns runs from the operating point, 26 ns where
                             not settled
Kicked start-up              13 ns runs, 20 ns where not grown and flat
Settling                     stopped at 1.5 times the model's lock time plus
                             0.5 us, 100 ps largest step
Ten-cycle runs and warm-up   50 steps a VCO cycle
Kvco points                  100 steps a cycle, trap's error taken out (model
                             and loop benches)
Supply pushing               one 5 ns run a level from its operating point
Pump bench                   one warm-up and one window cycle
Charge kicks                 100 steps a cycle
============================ ================================================

The CPU time of each kind of run at tt is given below in CPU-seconds, from
``signoff sim signoff/pll.toml vco --corner tt``, ``model --corner tt`` and
``loop --corner tt`` at commit 627e799, the three run side by side on the
eight cores (extracted bank).

=================================== ========= ========= ==========
Run kind                            vco       model     loop
=================================== ========= ========= ==========
Window read or nodes                65        14        14
Trim searches, trials and reads     263       37        39
Band table                          117       107       110
Band choice                         26        27        28
Calibrated range, 2 runs            52
Tail steps, 9 runs                  140
Start-up margins and kicks          184
Divider climb                       37        12        12
Tuning points                                 87        60
Pump bench                                    91        54
Charge kicks                                  115
Supply levels                                 54
Noise, filter, node, operating pts  5         14        4
Settling run                                            228
Warm-up and three ten-cycle runs                        474
Whole bench                         887       557       1022
=================================== ========= ========= ==========

The trim searches of the oscillator bench are the centre and lock searches
(79 and 88), the trim tracked at the lock point with div16 running (72) and
the two reads of the amplitude per unit (24). The model and loop benches'
calibration (window, trim words, band table and choice) took 187 and 193
CPU-seconds, against 439 and 498 (their trim searches alone 194 and 221)
at commits a9ab2da and 8de0b03 on a busier machine, where they read
the window's comparators and confirmed each word by a trial as the
oscillator bench does. Their tuning points, at 100 steps a cycle with
trap's error taken out in both benches now, took 87 and 60 against 121
and 167. In these runs at tt the model and loop benches found the
oscillator bench's trim code (16), lock band (14) and VCEN (0.878538 V),
and window edges 0.5 and 1.2 mV inside its reads (0.788493 against
0.788998 V and 0.963748 against 0.964993 V). The model bench read a
bandwidth of 1.6899 MHz, a jitter of 0.5801 ps and a supply ripple of
-41.13 dBc, against 1.6839 MHz and 0.5801 ps at commit ab7a98a and -41.13
dBc in the CI run of commit cc6080c, and the loop bench a lock time of
1.333 us against 1.320 us in make bench_check at commit 8de0b03.

The same benches took 953 (vco, commit a9ab2da), 893 (model) and 1643
(loop, commit 8de0b03, beside ``make bench_check``) CPU-seconds at tt, and
1848 (vco) and 2309 (loop) at commit 86df54d, each run alone.

The command benches of the CI run of commit 7a003f5 (``.ci/run`` in a
fresh clone beside the shared folder with an empty HOME, extracted bank,
about 69 minutes of wall time) took the CPU-seconds below, summed from each
ngspice run's own CPU time. For its first 50 minutes that run shared the
eight cores with ``make bench_check``, so its runs were slowed as noted
above. The deck benches (duty, window_start, pump_trim, outbuf) are run by
signoff itself and write no CPU time of their own; they took 262 CPU-seconds
at tt at commit 71edef5.

========= ======= ======= ======= ======= ======= ==========
Bench     tt      ss      ff      ss_cold ff_hot  CPU-min
========= ======= ======= ======= ======= ======= ==========
vco       1207    1215    2142    1268    1206    117.3
model     867     831     998     714     689     68.3
loop      1153    1227    1431    1265    1158    103.9
window    69      64      67      67      62      5.5
drift             210             184             6.6
========= ======= ======= ======= ======= ======= ==========

The command benches took 302 CPU-minutes of ngspice in that run, against
380 in the CI run of commit cc6080c (also shared with ``make bench_check``)
and about 500 before, still about three times the 100 CPU-minutes of the
budget (pending rows loop_bench_cost and vco_bench_cost). At ff the
oscillator bench took 2142 CPU-seconds against about 1210 at the other
corners, because its tail-step runs were not settled in 11 ns and ran
again to 26 ns, and its trim searches took two trials each where the law
missed its word.

The CI run of commit a9412b8 (``.ci/run`` in a fresh clone beside the
shared folder with an empty HOME, about 57 minutes of wall time, the
machine otherwise idle) took the CPU-seconds below, 359 CPU-minutes in all.

========= ======= ======= ======= ======= ======= ==========
Bench     tt      ss      ff      ss_cold ff_hot  CPU-min
========= ======= ======= ======= ======= ======= ==========
vco       1138    1072    2366    1078    1028    111.4
model     716     686     847     850     915     66.9
loop      1748    1530    2134    2160    2084    160.9
window    83      77      79      81      81      6.7
drift             459             350             13.5
========= ======= ======= ======= ======= ======= ==========

Against the idle CI run of commit a59edec (247 CPU-minutes) the oscillator
and window benches, whose circuits had not changed, took 1.37 and 1.40
times as long, so this machine is slower, and the drift bench 2.1 times.
The loop bench took 1.57 times as long. With pll_pfd's kit cells extracted
a run of pll_top costs about 15 % more (the ten-cycle warm-up at tt took
126.5 against 110.4 CPU-seconds with the kit's plain cells, the two run
side by side on this machine), and the settling runs stop later because
the lock times are longer (1.76 against 1.33 us at tt).

``make bench_check`` ran again at commit 627e799 at the five corners (run
beside the CI runs of commits 1f79856 and 7a003f5, so on a machine with 14
to 18 runs waiting for eight cores). Every corner reached the bench's
120-minute limit before its trim, loop and model parts ended, so those
parts gave no rows in that run. What each part gave is listed below
(derived against full, extracted bank).

=========== ========================= ============================================
Part        Corners that ended        Result
=========== ========================= ============================================
window      tt ss ff ss_cold ff_hot   all rows within their tolerance except the
                                      lower edge at ff (read 0.787 against 0.791
                                      V, 4 mV against 2) and the lower edge from
                                      the nodes at ss_cold (0.6449 against 0.6510
                                      V, 6.1 mV against 3)
bands       tt ss ff_hot              lock band equal; worst band edge 0.031,
                                      0.044 and 0.031 % against 0.05
calibration tt ss ff_hot              the light calibration gave the oscillator
                                      bench's centre code (16, 20, 0), lock code
                                      (16, 10, 2), range, lock band (14, 5, 26),
                                      VCEN and band lock point at each
vcorest     none                      failed at every corner in that run (the
                                      one-run band choice gave no neighbour band
                                      for the bank step); run again alone at
                                      commit 7a003f5 (``make bench_check
                                      PARTS=vcorest``), it agreed at all five
                                      corners: am_fm within 0.0016 %, window
                                      steps within 0.0032, tail step within
                                      0.011 %, start-up margin and every
                                      kicked run's time equal
=========== ========================= ============================================

The earlier run at commit 8de0b03 stopped at its comparison step at tt, ss and ff_hot,
because the model part returns its CPU time as a row of infinite
tolerance, which the comparison refused, and it was stopped at ff and
ss_cold for the same reason. Only the loop part printed its rows, listed
below at four corners (derived against full, extracted bank).

======= ============= =============== =============== ============ ===============
Corner  lock_time_us  settle_us       Static phase ps Step error % Kvco MHz/V
======= ============= =============== =============== ============ ===============
tt      1.320 / 1.401 0.4261 / 0.4258 6.13 / 5.86     2.86 / 4.56  215.05 / 215.65
ss      2.339 / 2.319 0.4719 / 0.4719 2.22 / 2.23     2.71 / 4.59  195.59 / 196.10
ss_cold 3.081 / 3.108 1.0348 / 1.0358 0.71 / 0.79     3.24 / 5.06  228.24 / 228.95
ff_hot  1.566 / 1.559 0.3661 / 0.3661 2.37 / 2.34     2.40 / 2.80  177.94 / 178.42
======= ============= =============== =============== ============ ===============

At every one of these corners tenref_sign read 1 and tenref_slips 0 in both,
power agreed within 0.003 mW and the lock point within 0.11 mV. The trim
word was equal at tt (16), ss_cold (31) and ff_hot (0) at band 16 (check
called alone at commit 70e8cbb), and the model bench's figures agreed
within 0.2 % at tt (bandwidth 1.6839 against 1.6855 MHz, jitter 0.5801
against 0.5799 ps, commit ab7a98a), except the supply ripple (Design
Failures, section 16). A complete run of the trim, loop and model parts at
five corners is still open (pending row bench_check).

10. Open items
==============

The pending list ``signoff/pending`` holds every row that is not met and
every part of the specification that is not built yet, each with its reason.
The open parts are the logic's flow through the stock OpenROAD flow, the
complete noise estimate, the plain decks, the measured null with its
loop-gain calibration, and the growth from a 1 mV kick at every band end
(the bench runs it at the end bands and the band of least margin). The
start-up margin misses 2 at the low bands (section 5.3). The design
review of the trim range (Design Review, section 5) left its LSB at ff_hot,
the unranged centre search and the transient of a range step in lock open.
The rows missed in the sign-off run of section 4 are listed there with
their best figures and reasons, and so is the cost of the oscillator, model
and loop benches, which is over the architecture's CPU budget (section 9).

The supply ripple row misses at ff by 0.05 dB now that the pushing is read
from one run a supply level (section 6; -39.95 dBc in the CI run of commit
a9412b8, where ss_cold reads -40.15 dBc). The rows cal_low and cal_high
are met at the five corners of the CI run of commit 1f79856 (3.682, 3.471,
3.908, 3.465 and 3.906 GHz, and 4.349, 4.147, 4.553, 4.169 and 4.524 GHz at
tt, ss, ff, ss_cold and ff_hot), with the least margins 0.82 band steps at
the low end at ff and 2.59 at the high end at ss (oscillator bench,
extracted bank).

Of the review of the drawn bank and of the sign-off's cost (Design Review,
section 6) the cost itself (BR-2), the bank lines' resistance (BR-6, whose
study puts the start-up margin at ss at 1.057 at most), the balance of the
bank's sides (BR-7, 0.269 LSB at ss against 0.25) and a circuit fault judged
by a row of the model (BR-8) stay open; the VCO enable, the tail step at the
lock word and the calibrated range are mended. The cocotb cases at 122.5 and 127.5 MHz on each corner's tables, which
stand for the calibrated range, pass at every corner on the tables of the
drawn bank (``python3 tb/cocotb/run.py`` on the tables of the CI runs of
commits 1f79856 and a9412b8, 53 of 55 cases passing on each); the two
listed misses are
calibration_and_lock at ss_cold and range_step_in_lock at ff_hot (pending
row pll:spec:logic_bench).

The two passive crossings (ss transistors with passives low, ff transistors
with passives high) are run outside CI by ``make crossings`` and recorded in
the document Corner Crossings, section 1.1, for the trimmed design at commit
eac4d7e, with the model and pump benches run again at the commit that sets
the filter's 32 kohm. Every row met there except am_fm at ff_cap_high
(0.0522 %, the trim at its end code and the amplitude 10.9 % under the
target). The loop bandwidth spans 1.490 to 2.568 MHz over both crossings,
and the PFD reset pulse is 513.1 and 262.9 ps there, outside the
architecture's 200 to 300 ps at ss_cap_low.
