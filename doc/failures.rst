.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure met while the blocks and the loop were brought up is kept here,
with its cause and its fix, so that the same slip is not made twice.

1. Oscillator
-------------

No crossing of the tuning curves at 1.4 mA
   With the real divider, buffer and window loads on the tank, the pair's
   and the loads' own AM-to-FM (frequency rising with amplitude) was larger
   than the 50 fF varactor could cancel, so the three tuning curves never
   crossed (smallest spread 0.035 % at tt). The tail was raised to 2.4 mA
   (mirror of 24 from the 100 uA reference) and the varactor from 5 to 11
   units a side. The amplitude is now 0.37 to 0.39 V a side.

Oxide stress on the bank switches
   PMOS pull-ups held the off switches' nodes at VDD, which put VDD plus the
   tank swing (about 2.2 V at ff) across an off switch's gate oxide, above
   1.98 V. The switch nodes are now held at VSS through 50 kohm of
   res_high_po.

Start-up kick biased the frequency
   An .ic kick charged the varactor coupling MIMs differentially and the
   gates recovered with a 3.5 ns time constant, which pulled the nominal
   frequency. The bench now starts the tank with a 60 ps current pulse.

Varactor gate bias too slow
   With 46 kohm of gate bias resistor the gate time constant was 35 ns, so a
   tail step's result depended on the history of the run. The resistor is
   now 3 kohm, at a cost of about 4 % of amplitude.

Drift of the loads' bias after start-up
   The frequency drifts by about 0.03 % over the first 15 ns while the
   loads' bias nodes settle. Tail steps are bracketed by nominal segments and
   a linear drift is removed.

f_low at ff missed 3.92 GHz
   f_low was 3.919 GHz at ff. The bank unit MIM was widened from 2.85 to
   2.92 um, giving 3.891 GHz.

Lock band off by one
   The band predicted from the centre band's curve was one code off at tt.
   The bench now checks three candidate bands at VCEN and keeps the nearest.

2. Window
---------

Window centred on the replica failed am_fm
   The crossing of the tuning curves lay 34 to 85 mV above the replica's
   VCEN and the edges sat at 0.38 of the amplitude (about 140 mV at 0.37 V),
   so am_fm read 0.061 % at tt and 0.058 % at ff at the lower edge. VCEN was
   moved three tap steps (about 68 mV) up the replica's string and the edge
   resistors cut from 5 to 3 units (0.23 of the amplitude), giving 0.036 %,
   0.027 % and 0.040 % at tt, ss and ff.

Edges too narrow at first
   The edge resistor was too small against the detector's tail resistors,
   which gave edges of only +-52 mV. It was resized.

Edges drifted with temperature
   The detector's loss grows with temperature, which moved the edges -10 %
   at ss and +7 % at ff. Biasing the reference device at four times the
   detector's current density cancels it to within 3 %.

Edges formed in the preamplifiers were asymmetric
   The preamplifier pairs saturate near 90 mV, so small tail differences
   moved the thresholds to -140 and +102 mV. The edges are now formed by
   currents in resistors around VCEN.

Edge mismatch
   The edge current is a small difference of two larger currents, which
   magnifies mirror mismatch (10 to 15 % one sigma). Mirrors of four times
   the area bring it to 5 to 7 %, which is still above the 10 % aim at three
   sigma.

Decision on the flip point counted as a truth-table error
   The coarse and fine sweeps each decided once at the same VCTRL right on
   a flip, with opposite results. The count now ignores decisions within
   1 mV of that output's own flip point.

3. Dividers and output buffer
-----------------------------

div2 did not toggle
   A 106 ohm load gave a hold gain below one, because res_high_po reads
   about 330 ohm a square. The loads are now 2.85 um wide and 830 ohm.

div2 stayed at its symmetric point
   ngspice leaves the unreset CML divider balanced. Decks set an imbalance
   on its outputs with .ic.

div2 tail in triode at ss
   The clock pair's Vgs was 0.99 V. The pair is now lvt, with its gates at
   0.67 VDD through MIM coupling.

div2 ran free at ff hot
   At ff, 125 °C and 1.71 V the divider oscillated near 5.3 GHz input
   referred and would not divide below 4.6 GHz. A 24 um regeneration pair,
   0.9 mA tails and larger loads fixed it.

div16 divided by 4 at ss cold
   The converter's output was not full swing. Its NMOS devices are now lvt.

div16 short period at ff hot
   Dynamic nodes sagged to 1.05 V and clocked the next stage badly. Inverter
   pairs were put between the stages.

Duty error shared by CLKP and CLKN
   The duty monitor cannot see a duty error that both outputs share, and
   under mismatch at ss the two output chains shared up to +1.7 % of duty,
   so one sample of sixteen read +1.53 % against the 1.5 % row. Used alone,
   the lvt output pull-down moved both duties together by about +0.65 % from
   tt to ss, and a regular device by about -0.9 %. The pull-down is now split
   between the two kinds, and the last cross-coupling is twice as strong,
   which brought ss to -0.67 to +0.78 % over sixteen samples.

Output buffer latched
   A cross-coupled first stage latched, and at ss with 0.2 V of input the
   chain gave no output. An NMOS pair preamplifier on the tank, mirrored
   from IB, was put in front.

4. Bias, PFD and pump
---------------------

PFD oscillated while REF was high
   With a nand2 reset the pulse was too short to clear the flip-flops'
   master latches. The reset is now an a21oi_2 with an and2_1 and buf_1
   holding stage, so RESET_B stays low until Q falls, with a pulse near
   250 ps.

Fatal model error at ss
   A pfet of W=0.42 L=20 gave a negative PCLM at ss. The start-up pull-up
   now uses L=8.

Bias output device in triode
   A quarter-size cascode bias diode left 0.12 V across the output device.
   A one-eighth-size diode gives 0.23 V.

Net charge of -9.5 fC a cycle in lock
   The skew of DN against DNB, with switch thresholds near 1.56 V, left a
   net charge each cycle. The output chains were reordered so that each
   dummy switch opens only after its VCTRL switch has closed, which gives
   -0.7 fC.

Follower offset of -54 mV at the top of the range
   The NMOS input pair of the dummy-node follower went into triode under
   its PMOS loads. lvt loads, an lvt PMOS input pair and L=1 inputs bring it
   to -17 mV.

5. Loop
-------

Loop bandwidth and margin off at ss
   With the measured Kvco (about 200 to 250 MHz/V instead of 180) and about
   0.5 pF already on VCTRL, the loop ran at 2.6 MHz with 53 degrees at ss.
   The pump was cut from 9 to 7 units (68 uA) and the C2 MIM from 0.44 to
   0.2 pF.

Divider delay taken modulo one VCO period
   The loop delay used the divider's delay less whole input periods (28 to
   76 ps) instead of its whole latency (0.8 to 1.3 ns). The loop bench now
   uses the latency.

Settling run never settled
   The pump's net charge per cycle, with a fast FB edge in the phase-domain
   model, left over 100 ps of static phase error. FB now has the
   reference's 100 ps edge, and the pump charge was mended as above.

First feedback edge 51 ps early in the ten-cycle runs
   In the warm-up run REF was tied straight to FB and loaded it. REF is now
   a copy of FB through 50 ohm, and the first edge lands within 2.4 ps.

Tank wire loads counted twice
   Wire loads on the tank nets at the top level would have put the top 0.1 %
   away from the oscillator bench's tuning curve. They are kept in pll_vco
   only.

6. Window amplitude comparators and VB start-up
-----------------------------------------------

Detector offset moved with the corner
   The copy of the peak detector compares its output with a replica
   follower whose gate sits on the threshold ladder. With the replica at a
   quarter of the peak pair's width, as in the window edges, the threshold
   moved by 1.0 % of the amplitude over the five corners, and at an eighth
   it moved by 12 %. The replica is now 2.5 against 8, where the spread is
   0.4 %, and the coupling MIM was raised to 0.5 pF so that the corner of
   the MIM against the follower's gate capacitance moves the gain by under
   0.3 %.

AMP_HI stuck high at ss_cold
   At ss_cold the detector copy sits at 0.66 V, about one threshold above
   VSS, and the StrongARM input pair (4/0.5) had not resolved at the end
   of a 4 ns clock pulse. The SR latch kept its old state, so AMP_HI read
   high at every amplitude. The inputs are now 8/0.5 with a 4/0.15 tail,
   and the bench holds ACLK high for 10 ns, as a logic clock of 62.5 MHz
   does.

VB bypass switch too weak
   The precharge switch was a 1/0.5 PMOS. With VB at 0.8 VDD its gate had
   only about 0.3 V of overdrive, so it carried 5 uA and VB was still 20 mV
   short when the one-shot ended. A 4/0.15 switch (about 2 kohm) settles VB
   to 0.2 mV within the one-shot.

7. Oscillator trim and its bench
--------------------------------

Tail unit scaled from the untrimmed amplitudes
   The first choice of unit, 0.65 IB, was scaled from the untrimmed
   amplitudes as if the amplitude were proportional to the tail. At ss_cold
   it is not: the amplitude rises about 7 mV a unit above an offset of about
   4.6 units, so code 31 gave 0.356 V at the lock band against a 0.359 V
   target. The unit is now 0.68 IB, which centres the 25 to 53 units that
   ff_hot and ss_cold need inside the law's 24 to 55.

Tail step read 6 ns after the step
   A tail step inside one transient moves the varactor gates' bias, held
   through 3 kohm, and the loads' bias nodes. At tt the frequency after a
   +10 % step first fell 0.020 % and then rose for over 20 ns, so a reading
   6 ns after the step had the wrong size and could have the wrong sign. The
   AM-to-FM figure now comes from three steady runs a point, which share one
   start and differ only in the tail reference. They are measured five time
   constants of their own frequency difference after the oscillation has
   built up, and repeated longer when the record is too short for that.

Window thresholds read with an ideal reference
   The window bench fed pll_window from an ideal 10 uA, so the edges were
   taken at the typical bias whatever the corner. The oscillator bench now
   replaces that source with pll_bias in its own copy of the deck and stops
   when the deck has no single reference line to replace.

Band edges cost more than the budget
   One band run of 9.5 ns at 100 steps a cycle took 8.9 CPU-seconds on the
   shared machine, so the 32 band runs alone used the whole 300 CPU-seconds
   of the bench. Band edges are now taken at 50 steps a cycle, where trap
   reads the tank about 0.13 % slow, and the step is printed with them.

Amplitude step read at the centre band
   The search at the centre band can end at its first trial, and at tt it
   did (code 16 inside the band). The slope over the trials then had one
   code and the bench stopped. The step is now read at the lock band, where
   it matters, from the lock code and its neighbour.

Bench and comparators read different amplitudes
   At tt, band 14, code 16, half the swing of OUTP was 0.4035 V (6.7 % over
   the target) while AMP_HI stayed low. The tank is not symmetric about VDD.
   It peaked 0.391 V above VDD and fell 0.416 V below it, and the detector
   sees only the peak, which is 3.4 % over the target and inside the band.
   The bench now takes the amplitude as the peak above VDD, the A of the
   tank's VDD + A, and prints the half swing beside it (swing_lock_v).

Window sweeps took a quarter of the bench
   The coarse window run alone took 252 CPU-seconds at tt, most of it a
   1 us settle and 51 levels of 2.5 s each. The coarse sweep now covers
   0.2 V either side of VCEN from the operating point and settles 0.1 us,
   which gave the same coarse flips at tt as 1 us. The fine sweep settles
   0.3 us. A 0.15 us settle read the lower edge 2 mV (one fine step) above
   the 1 us figure and the other two flips the same.

Steady runs shorter than the slowest node
   At tt, on the lower window edge, the frequency difference between a
   stepped and a nominal run settled with 0.84 ns, but the differences of
   div2's bias node (3.2 ns), the varactor gates (2.6 ns) and VB (2.5 ns)
   settled more slowly. A 14 ns run was therefore too short for five time
   constants of the slowest node. The wait now covers every recorded node
   as well as the frequency, the first record is 24 ns, and the runs are
   repeated longer when that is still too short.

Steady runs at 200 steps a cycle
   Nine steady runs of 24 ns at 200 steps a cycle would have cost about
   570 CPU-seconds. At 50 steps a cycle the same point at tt gave -0.04463
   and +0.02591 % for the two steps against -0.04461 and +0.02597 % at 200
   steps, while the frequency itself read 0.114 % slow, as the band runs
   do. The steady runs now use 50 steps, and the bench prints the trap
   integration's estimate of the slowing (trap_slow_pct).

Frequency difference still creeping at the end of the record
   At tt the 24 ns steady runs were repeated at 48 ns and then stopped,
   because the frequency differences kept creeping by up to 0.003 % with a
   fitted time constant of 87 ns, long after every recorded node had
   settled (3.2 ns at most). Five such time constants do not fit in any
   budget. A fitted move under 0.005 % was then let pass, but at ss the
   bench stopped again after runs of 26 and 52 ns with one difference
   fitted at 16.3 ns, and its log did not say which. The frequency
   difference is now fitted and printed (tau_frequency_ns, freq_drift_pct)
   but not waited for, the wait covers the recorded nodes, and every
   attempt prints its time constants. The node behind the creep has not
   been found yet.

Other temperature ignored by the drift bench
   The drift bench set the other end of the temperature range with an
   .options temp line in the deck, but the corner's header holds a .temp
   line, which wins. At ss the trim found at "-40 C" and the one held at
   125 C gave the same 0.3685 V to the last digit. The deck now includes a
   copy of the header with its .temp line replaced, and stops when the
   header has no single .temp line.

Tuning curves apart across the whole window at ss_cold
   At ss_cold, with the trim at lock band 4 and code 30 (amplitude 1.8 %
   under the target), the -10 % curve lay below the nominal one and the
   +10 % curve above it over the whole window (0.651 to 0.807 V). The step
   moved the frequency by -0.076 %, -0.038 % and -0.012 % at the lower
   edge, VCEN and the upper edge, so the null lies just above the upper
   edge and am_fm reads 0.076 %. The bench also stopped on the missing
   crossing, so none of its rows was judged. A missing crossing is now
   printed (crossing_found = 0) and the rows are judged. The am_fm miss
   itself is not mended.

Centre trim at its end code at ss_cold
   The unit was sized for the lock band. At ss_cold band 16 still reads
   0.294 V at code 31, 18 % under the target, so the search at the centre
   band ends at the end code. The search at the lock band (band 4) then
   lands inside the band at code 30.

Output clock lost with the hot trim held cold
   With the trim found at 125 C (code 10, 0.370 V) held at ss_cold, the
   tank fell to 0.221 V a side and the tail to 1.36 mA. AMP_LO was set,
   but the present pll_outbuf swung CLKP over only 2 % of VDD, so there was
   no output clock. The reverse case at ss (code 30 found at -40 C, held at
   125 C) raised the tank to 0.565 V, set AMP_HI and kept the clock. The
   miss stays until the buffer that clocks down to 0.2 V a side is in.

Longer steady record cut into a short last bin
   At ss, div2's bias node settled with 5.4 ns, so the steady runs were
   repeated at 32.65 ns. The 1 ns frequency bins were laid out to half a
   bin before the end, so the last bin held 0.65 ns and two crossings, and
   the bench stopped. The bins now end inside the record.
