.. ---------------------------------------------------------------------------
.. crossings.rst    block benches at the corner crossings
.. ---------------------------------------------------------------------------

1. Corner crossings
===================

The sign-off corners move the transistors, res_high_po and the MIM
capacitors in the same direction. The crossings pair them the other way, and
take slow transistors cold and fast transistors hot at the low supply. They
are run once, outside CI, by ``make crossings`` from the configuration
``benches/crossings.toml``, which holds the benches of ``signoff/pll.toml``
and the locked limits unchanged. Every block is simulated from its schematic
netlist.

``make crossings`` now runs only the two passive crossings, ss_cap_low and
ff_cap_high, since ss_cold and ff_hot have become sign-off corners. The
trimmed design was run at both with the benches and commands of that target
(its parts side by side, one ``signoff sim benches/crossings.toml`` run per
bench and corner) at commit eac4d7e; the rows and figures are in section 1.1.
The model and pump benches were run again at both crossings once pll_pfd's
kit cells were simulated from their extracted layouts and the filter's R was
set to 32 kohm (``signoff sim benches/crossings.toml model --corner ...`` and
``pump`` at the commit that sets 32 kohm), and their rows and figures in
section 1.1 are from those runs; the other benches were not run again.
The older record of the untrimmed design at four crossings follows from
section 1.2 on.

1.1 The trimmed design at the passive crossings
-----------------------------------------------

================== ===== ======================= ============== ==============
Row                Bench Limit                   ss_cap_low     ff_cap_high
================== ===== ======================= ============== ==============
band_low           vco   max 3.92 GHz            3.883 met      3.429 met
band_high          vco   min 4.08 GHz            4.538 met      4.177 met
band_overlap       vco   min 30 % of step        619.1 met      430.3 met
am_fm              vco   max 0.05 %              0.0307 met     0.0522 missed
window             vco   min 1.0 steps           1.858 met      2.067 met
divider_range      vco   min 0 %                 10 met         10 met
window_truth_table vco   max 0 decisions         0 met          0 met
duty_error         duty  -1.5 to 1.5 % of period -0.279 met     -0.077 met
bandwidth          model 1.4 to 2.6 MHz          1.490 met      2.568 met
phase_margin       model min 55 deg              62.21 met      59.02 met
lock               loop  max 0 cycles            0 met          0 met
lock_sign          loop  min 1                   1 met          1 met
settle             loop  max 4 us                0.372 met      1.085 met
model_agreement    loop  max 20 % of step        2.99 met       11.53 met
================== ===== ======================= ============== ==============

divider_range is printed as the lower bound of 10 % when div2 and div16
still divide at the top rung of the divider bench's ladder. duty_error is
for nominal devices. The figures below have no row at the crossings.

============================== ===== ============ ============
Figure                         Bench ss_cap_low   ff_cap_high
============================== ===== ============ ============
Tail bias IB_VCO (uA)          vco   170.5        63.5
Lock band                      vco   28           5
Trim code at the lock band     vco   0            31
Amplitude at lock (V)          vco   0.369        0.354
Amplitude against target (%)   vco   +2.9         -10.9
VCEN (V)                       vco   0.886        0.885
Window edges (V)               vco   0.807, 0.963 0.787, 0.983
Crossing against VCEN (mV)     vco   +54.8        -0.5
Kvco at VCEN (MHz/V)           vco   183          250
Kvco at the upper edge (MHz/V) model 153          194
Lock time (us)                 loop  2.72         2.95
Jitter, estimate (ps rms)      model 0.63         0.64
Supply ripple sideband (dBc)   model -46.7        -42.2
PFD reset pulse (ps)           pump  513.1        262.9
Pump current at code 16 (uA)   pump  94.4         36.1
============================== ===== ============ ============

Two figures miss. At ff_cap_high the res_high_po corner and the cold
leave IB_VCO at 63.5 uA, the trim runs to its end code and the amplitude
stays 10.9 % under the target; the tail-step curves then cross at VCEN, but
the smaller swing steepens the frequency change for a tail step, and am_fm
reads 0.052 % at both edges. The PFD reset pulse at ss_cap_low lies outside
the 200 to 300 ps of the architecture (513.1 ps). Both stay on the pending
list. The loop bandwidth spans 1.490 MHz at ss_cap_low's upper window edge
to 2.568 MHz at ff_cap_high's lower edge, where it read 1.394 and 2.524 MHz
with the kit's plain PFD cells and the 30 kohm filter at commit eac4d7e.
With those plain cells the reset pulse was 345.5 and 180.4 ps.

1.2 The untrimmed design at four crossings
------------------------------------------

The record below was made before the amplitude trim. The duty bench alone
was also run at both passive crossings on the present output buffer at that
time, at nominal devices, and gave -0.28 % at ss_cap_low and -0.08 % at
ff_cap_high (``signoff sim benches/crossings.toml duty`` at commit 1254f21).

The four crossings of the record are listed below.

=========== ======= ======= =========== ===================
Corner      Process Supply  Temperature res_high_po and MIM
=========== ======= ======= =========== ===================
ss_cold     ss      1.71 V  -40 °C      high
ff_hot_low  ff      1.71 V  125 °C      low
ss_cap_low  ss      1.71 V  125 °C      low
ff_cap_high ff      1.89 V  -40 °C      high
=========== ======= ======= =========== ===================

1.3 Results of the untrimmed design
-----------------------------------

The locked rows and the project's window truth-table row are given below at
each crossing, with the limit and whether the value meets it. The duty
monitor runs with nominal devices.

================== ===== ======================= ================ ============= ============= =============
Row                Bench Limit                   ss_cold          ff_hot_low    ss_cap_low    ff_cap_high
================== ===== ======================= ================ ============= ============= =============
band_low           vco   max 3.92 GHz            3.435 met        3.886 met     3.899 met     3.432 met
band_high          vco   min 4.08 GHz            4.153 met        4.552 met     4.525 met     4.182 met
band_overlap       vco   min 30 % of step        415.8 met        563.9 met     585.3 met     428.8 met
am_fm              vco   max 0.05 %              0.0937 missed    0.0677 missed 0.0756 missed 0.0619 missed
window             vco   min 1.0 steps           1.370 met        2.482 met     2.646 met     1.645 met
divider_range      vco   min 0 %                 47 met           96 met        59.25 met     96 met
window_truth_table vco   max 0 decisions         0 met            0 met         0 met         0 met
duty_error         duty  -1.5 to 1.5 % of period no clock, missed 0.362 met     0.418 met     -0.455 met
bandwidth          model 1.4 to 2.6 MHz          1.790 met        2.170 met     1.859 met     1.767 met
phase_margin       model min 55 deg              62.06 met        62.87 met     61.21 met     63.53 met
lock               loop  max 0 cycles            0 met            0 met         0 met         0 met
lock_sign          loop  min 1                   1 met            1 met         1 met         1 met
settle             loop  max 4 us                0.173 met        0.449 met     0.421 met     0.178 met
model_agreement    loop  max 20 % of step        6.41 met         5.20 met      3.72 met      0.67 met
================== ===== ======================= ================ ============= ============= =============

At ss_cold, ff_hot_low and ss_cap_low the oscillator bench prints every
figure of its rows and then stops, because its three tuning curves do not
cross (section 1.4). For that reason signoff records the oscillator rows at
those three corners as not measured, which fails them. The values given
there are the ones printed before the bench stopped, held against the same
limits.

The figures below have no row at the crossings and describe the design
there, each with the bench that printed it. Jitter, spur and phase noise are
model estimates from simulated sensitivities and device noise.

=================================== ===== ============ ============ ============ ============
Figure                              Bench ss_cold      ff_hot_low   ss_cap_low   ff_cap_high
=================================== ===== ============ ============ ============ ============
Lock band                           vco   4            28           28           5
VCTRL at lock (V)                   vco   0.715        0.892        0.816        0.869
VCEN (V)                            vco   0.715        0.859        0.827        0.872
Window edges (V)                    vco   0.663, 0.767 0.739, 0.981 0.701, 0.953 0.809, 0.933
VB (V)                              vco   1.368        1.368        1.368        1.512
Tuning-curve crossing (V)           vco   none         none         none         0.902
Tank amplitude at lock (V)          vco   0.245        0.534        0.575        0.248
Kvco at VCEN (MHz/V)                vco   323.1        161.3        156.1        314.8
Pump current at 0.9 V (uA)          pump  44.13        109.8        116.0        44.20
Pump mismatch, worst (%)            pump  3.97         3.88         4.54         3.89
PFD reset pulse (ps)                pump  320.3        231.1        345.7        180.5
PFD delay (ps)                      pump  491.9        335.0        480.3        276.9
Charge per cycle in lock (fC)       pump  -0.732       -0.754       -0.922       -0.617
Jitter, 10 kHz to 62.5 MHz (ps rms) model 0.922        0.531        0.617        0.717
Reference spur (dBc)                model -67.8        -71.3        -70.7        -68.6
VCO phase noise at 1 MHz (dBc/Hz)   model -112.7       -117.1       -117.8       -112.7
Loop power (mW)                     loop  8.23         19.80        18.80        14.01
=================================== ===== ============ ============ ============ ============

1.4 Misses of the untrimmed design
----------------------------------

am_fm is missed at every crossing. The calibration window, which pll_window
centres on the replica varactor's null, no longer holds the crossing of the
tuning curves for the three tail currents. At ss_cold the frequency rises
with the tail current over the whole measured span of 0.563 to 0.867 V. At
ff_hot_low (0.639 to 1.081 V) and ss_cap_low (0.601 to 1.053 V) it falls
with the tail current over the whole span. Only at ff_cap_high do the curves
cross, at 0.902 V, which is 29.5 mV above VCEN and inside the window, and
the change there is still 0.0619 %.

duty_error is missed at ss_cold because pll_outbuf gives no clock there.
The duty bench drives it at 0.25 V a side through 275 ohm, close to the
0.245 V tank amplitude that the oscillator bench finds at lock at that
corner. CLKP and CLKN stay at the rails and toggle for only about 2 ns each
time the offset of the duty sweep passes through zero. The duty
post-processor stops on the missing periods, so the row is not measured.

The PFD reset pulse is 320 and 346 ps at the two slow crossings and 181 ps
at ff_cap_high, outside the 200 to 300 ps of the block description. No row
holds it, and the loop rows are met at all four crossings.

1.5 Runs
--------

Each figure comes from the command below, run from the project root by
``make crossings`` one run at a time. CORNER stands for each of the four
crossings of the untrimmed record, or for ss_cap_low and ff_cap_high in
that of the trimmed design, whose runs went side by side, the two
oscillator runs first. Every log is written next to its run folder in
``build/crossings/`` (``vco-ss_cap_low.log`` for example).

===== ===================================================================================================================
Bench Command
===== ===================================================================================================================
vco   ``VCO_BENCH_WORKERS=4 signoff sim benches/crossings.toml vco --corner CORNER --out build/crossings/vco-CORNER``
duty  ``signoff sim benches/crossings.toml duty -j 2 --out build/crossings/duty``
pump  ``signoff sim benches/crossings.toml pump -j 1 --out build/crossings/pump``
model ``VCO_BENCH_WORKERS=2 signoff sim benches/crossings.toml model --corner CORNER --out build/crossings/model-CORNER``
loop  ``VCO_BENCH_WORKERS=2 signoff sim benches/crossings.toml loop --corner CORNER --out build/crossings/loop-CORNER``
===== ===================================================================================================================

pll_outbuf was resized while the target ran, so the oscillator runs at
ss_cold, ff_hot_low and ss_cap_low were repeated afterwards with the same
command. Every run given here loads the tank with the present buffer. The
pump bench is a command bench of the configuration that calls
``model.pump_bench`` and prints its figures. The window thresholds come from
the oscillator bench, at the tank amplitude that it measures.

1.6 Not run
-----------

The following were not run at the crossings:

- the duty monitor with mismatch, which the locked row draws with 16 samples
  at the sign-off corners, so duty_error is given for nominal devices only
- the rows that the locked limits hold at one corner only (jitter and
  reference spur at ss, phase noise and power at tt), whose figures are
  printed above but not judged
- the window bench of pll_window alone at a fixed amplitude
- the logic bench, which has no corners, and the flow, which is not written yet
- any extracted layout, since no block is drawn yet

The oscillator bench also gives no tuning-curve crossing and no tuning plot
data at the three corners where it stops.
