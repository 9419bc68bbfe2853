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

8. Pump trim and loop re-centring
---------------------------------

Narrow pump units ran 25 % apart
   The first trimmed pump mirrored units of 2.4 um (UP) and 1.2 um (DN) at
   L = 2 from the old reference diodes of 16 um and 8 um. The narrow-width
   shift of the threshold went opposite ways in the two devices, so UP ran
   77 uA and DN 50 uA at ss where 60 uA was designed, and the charge per
   cycle at zero phase error reached 11 fC. The IB diode and both reference
   diodes are now built from the same unit devices as the pump (14 of each),
   and UP and DN agree within 4 %.

Trim switch gate nets miswired by the bit name
   The unit switches of the first draft were labelled with the bit name in
   place of its net (TBT4, TT4), which left them floating, and xschem stopped
   with exit code 10 and an empty log. A netlist test now checks every unit
   switch's gate and every group's weight.

Noise run read the oscillator deck with a column short
   The oscillator deck now also writes the supply current, so its table has
   five columns. The charge-kick run of the noise estimate still expected
   four and stopped at tt. It now reads the deck through the oscillator
   bench's own table reader.

Band choice spent half the budget on the window
   The band choice of the oscillator bench reads the window over the whole
   control range and then finely around each flip. In the model bench at tt
   that took two runs of 264 s and 249 s, because each run first settles
   for 1 us. The loop benches read the window once, on a grid of 33 levels
   around VCEN (200 s at ss_cold), which is all that the lock point and the
   window edges need. A span of 160 mV missed the upper edge at ff_hot,
   where the trim reaches code 0 and the amplitude stays high, so the grid
   is 15 mV steps over 240 mV on either side.

Lock time never inside 1 ps
   In the first settling run at tt the phase error after lock moved 2.7 ps
   peak to peak from one edge to the next (0.69 ps rms over the last 0.5 us),
   which is the noise of the 50 ps time step and not of the loop. The error
   entered the 1 ps band only 63 ns before the end of the run, and the bench
   stopped. The error is now averaged over 16 reference cycles, which gives
   1.33 us from the same record.

Supply ripple held up by the bank's coupling to VB
   At ss_cold 1 mV of VDD ripple gives -38.2 dBc at 1.13 MHz. The VB filter
   sets the resistive path to 0.08 at 100 kHz, but the bank couples the tank
   (at VDD) to VB through about 2 pF against the 5 pF filter capacitor, so
   0.29 of the ripple reaches VB at every offset above 10 kHz. With -227
   MHz/V from VB and 16 MHz/V from the core, the sum passes the loop near its
   bandwidth almost unattenuated. By hand arithmetic a VB capacitor of about
   10 pF would bring the divider near 0.17 and the sideband near -45 dBc.
   That change belongs to pll_window and is not made yet.

Window edges read at the untrimmed amplitude
   The band choice reads the window at the amplitude of the middle code,
   and the window's half-width scales with the amplitude. At ff_hot that
   amplitude is high, the edges came out at 0.780 and 1.095 V, and the
   oscillator gain at the upper edge was 109 MHz/V, which put the bandwidth
   at 0.97 MHz. At ss_cold the amplitude is low and the edges came out only
   45 mV from VCEN. The loop benches now read the window at the amplitude
   target that the trim holds.

Lock points placed from the middle code
   The band choice gives the lock point at the middle code. At ff_hot the
   trim (code 1) moved it 54 mV lower, outside the three tuning points at
   40 mV spacing, and the loop bench stopped. The points now reach 80 mV on
   either side.

Loop bench past the 30-minute limit
   With one worker on a loaded machine the loop bench at ff_hot was stopped
   by the 30-minute limit during the third ten-cycle run, after the settling
   run had finished (lock time 1.44 us from its record). At tt with two
   workers it took about 26 minutes. The bench is allowed 45 minutes.
