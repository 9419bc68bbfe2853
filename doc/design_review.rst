.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and what covers each
.. ---------------------------------------------------------------------------

Design review
=============

1. Method
---------

The plan was read against the specification once for each kind of failure
(ordinary operation, limits and mode changes, budgets) and once as a whole.
Every finding below came with a failing case worked out in closed form. A
second reading of the plan added the cases W-1 to W-3, and B-1 and B-2 were
found in block benches. The table gives each case, its severity, the fix
taken into the plan, and the test or run that covers it today. Where
nothing covers a case yet, the table says so and names the part that will
carry it.

2. Findings
-----------

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The tank amplitude was first taken as 0.45 V per side. A square
       wave of tail current into 275 ohm gives only 0.25 V, so Kvco doubles
       to about 180 MHz/V, a bank step becomes about 0.1 V of VCTRL, a fixed
       0.35 V window reaches far from the null, and Icp R of 4.8 V puts the
       loop at 3.5 MHz with 52 degrees.
     - high
     - A = (2/pi) Itail Rp, Kvco about 180 MHz/V, Icp R about 2.4 V, window
       edges at a fraction of the amplitude.
     - vco bench prints amplitude_v, kvco_mhz_per_v and am_fm_pct at every
       corner.
   * - DR-2
     - A bank of +-6 % cannot absorb the MIM corner (about 80 % of the tank
       is MIM, which moves +12.5/-11.8 %), so f_high misses 4.08 GHz at ss
       and f_low misses 3.92 GHz at ff.
     - high
     - Span about +-8 %, LSB about 15.5 fF per side, 20 fF per side kept for
       extraction, large units, tank table at ss and ff.
     - vco bench f_low_ghz and f_high_ghz at ss and ff on the schematic. The
       extracted bank is not drawn yet (pending row bank_layout).
   * - DR-3
     - Phase margin fell to 52 to 55 degrees at ss, with res_high_po +21 %,
       MIM +12 %, 175 fF of VCTRL node capacitance left out of C2 and about
       1.2 ns of loop delay.
     - high
     - Zero at fc/5, pole at 5 fc, node capacitance counted in C2, Icp and
       R reset from the measured Kvco.
     - model bench prints bandwidth_mhz and phase_margin_deg at every corner
       at the worst point of the window, and phase_margin_kvco110_deg with
       the oscillator gain raised by 10 %.
   * - DR-4
     - A binary search that decides on the window edges always ends on a
       boundary code, up to 170 mV from the null, where the loop drops to
       1.1 MHz and 51 degrees at ff.
     - high
     - Trials decide on VC_MID at the centre, VC_HI and VC_LO only verify;
       bandwidth and margin are judged at the worst point of the window.
     - model bench judges the window edges. cocotb case null_band_choice
       (null on band 13 and at 13.4 pick 13); a pair trial after the search
       picks the nearer of the two bracketing codes (Design Failures,
       section 8).
   * - DR-5
     - A lock window counted bad only beyond two counts misses errors from
       500 to 732 ppm, so a loop 520 ppm off is reported locked.
     - high
     - A window is bad when the count is 2 or more from 4096.
     - cocotb cases frequency_error_flagged (+-520, +-600 and +-700 ppm,
       also in the short bench of row logic_lock_windows) and
       locked_count_never_flagged (feedback edges 20 ps before, on and after
       the clock edge, and a 4 ns reference phase jump); the fault
       tests/faults/lock_window_two_counts.patch.
   * - DR-6
     - Trap integration at 50 steps a cycle runs the tank 0.13 % slow, so a
       preset VCTRL from another deck drifts several ps a cycle and swamps
       the first correction; separate runs per tail current spoil am_fm the
       same way.
     - high
     - The ten-cycle run is made twice from one .ic and step control and
       differenced; the tail current is stepped inside one transient at 200
       or more steps a cycle.
     - tests/test_measure.py (synthetic step response with a common drift);
       loop bench paired runs; vco bench tail steps in one transient. A
       preset 20 mV off lock moved the paired response at tt by 0.8 ps (+20
       mV) and 1.6 ps (-20 mV), against the aim of under 1 ps (pending row
       preset_offset_pairing). The free-running runs at 50, 100 and 250 steps
       a cycle are not made.
   * - DR-7
     - The pair's own capacitance moves with amplitude, so the curves cross
       50 to 130 mV away from the bare varactor's null and a window centred
       on the replica fails am_fm at one edge.
     - high
     - The window is centred on the crossing that the oscillator bench
       measures, by an offset tap on the replica.
     - vco bench prints crossing_v and crossing_offset_mv at every corner.
       The diagnostic deck with the varactor replaced by a fixed MIM is not
       written yet.
   * - DR-8
     - The sign-off runs as first sketched cost 410 to 850 CPU-minutes,
       beyond CI's time on two cores.
     - high
     - One transient per band, thresholds from pll_window alone, a
       phase-domain settling run, parallel processes in command benches, and
       a one-ramp duty bench.
     - CPU time of each bench in the datasheet (section 9). At five corners
       the CI run of commit 7839495 took 65.5 minutes on the slow kind of
       machine, over the aim of 60, and that of commit 68a02e9 43.1
       minutes. With every ngspice run holding one of eight core tokens the
       CI run of commit 3f39100 took 56.0 minutes on this machine, and the
       oscillator, model and loop benches cost about 385 CPU-minutes
       together. With the settling run at trtol 1 and a 25 ps step, the
       ten-cycle runs at once and KLU, the CI run of commit 19a1173 took
       35.8 minutes and its ngspice runs 261 CPU-minutes. With each deck
       simulated once in a sign-off run and copied to every bench that
       runs it, the CI run of commit 3a40f4b took 35.4 minutes and its
       ngspice runs 235 CPU-minutes, still over the budget of about 150
       (pending rows vco_bench_cost and loop_bench_cost).
   * - DR-9
     - Counting VCO edges between reference edges reads 31 or 33 for many
       alignments after a 100 ps step, although the loop works.
     - medium
     - Slips are counted per feedback period against 32 VCO periods, plus
       cycles where the paired difference leaves the model by over half a
       VCO period.
     - tests/test_measure.py (synthetic edge lists at 50, 140, 160 and 240 ps,
       both signs, and one with a period removed); loop bench tenref_slips.
   * - DR-10
     - A too-fast first trial leaves the VCO near 4.2 GHz; if div16 drops
       pulses there, VCTRL rails high and calibration fails although a good
       band exists.
     - medium
     - div2 and div16 must divide up to the VCO's highest frequency (row
       divider_range); the model's divider carries the measured limit.
     - vco bench div_margin_pct at every corner; cocotb case
       divider_limit_first_trial. A trial whose feedback count is under 375
       of 500 reference cycles reads as too fast.
   * - DR-11
     - With manual mode and automatic recalibration both set, loss of lock
       starts a search that overrides the written code or fails falsely.
     - medium
     - Manual mode blocks the search and the recalibration; lock and loss
       of lock are still reported.
     - cocotb case manual_band_off, recalibration on, null on band 12 of
       the ss table: bands +-1 off lock; bands +-8 off lie beyond the
       pump's range and report loss of lock; in each the band stays as
       written and calibration failed stays clear. The review's four bands
       off cannot lock only with the plan's band step and Kvco: with the
       measured ones the lock point four bands off lies inside the range
       (-4) or within the lock detector's two counts beyond it (+4), so
       the case there asserts lock where the model's lock point is inside
       the range and leaves the lock state unasserted in that strip.
   * - W-1
     - VC_LO had no stated polarity. Read as a comparator output in the
       circuit and as a flag in the logic, a band at the centre is rejected
       and a band outside the lower edge is accepted.
     - high
     - One truth table for VC_HI, VC_MID and VC_LO (datasheet section 3),
       used by the circuit and the logic alike.
     - vco bench prints window_table_errors from the transistor comparators
       (own row window_truth_table); the logic's analog model uses the same
       table, and the cocotb cases check every window read against the side
       of its lock point.
   * - W-2
     - The drawn bank had no configuration of kind analog, so DRC, LVS and
       extraction would never be enforced and the coverage rows would pass on
       the schematic.
     - high
     - The bank gets its own analog configuration with its layout fault, and
       the vco bench takes its extracted netlist.
     - signoff/vco_bank.toml (kind analog) runs DRC, LVS, extraction and
       the row bank_step on the drawn bank, and its fault
       tests/faults/bank_bit1_units_swapped.patch (two places of the middle
       row's unit map swapped) fails its LVS. signoff/pll.toml gives
       pll_vco_bank its layout, so every bench simulates the extraction.
   * - W-3
     - The window comparators' clock had no source, and a free-running clock
       kicks VCTRL through 0.6 pF of C2 enough to make a -42 dBc spur.
     - high
     - The comparators hold their outputs and draw nothing while their
       clock is low; the logic gets a comparator clock that runs only for
       calibration reads, and the duty monitor has its own clock.
     - The transistor loop runs with the window clock held low. pll_ctrl
       pulses WCLK, ACLK and DCLK only for reads (cocotb case
       quiet_clocks_in_lock).
   * - B-1
     - Found in the duty bench, not in the plan's review. The monitor
       compares the averages of CLKP and CLKN, so a duty error that both
       outputs share is invisible to it. pll_outbuf drives each output from
       its own chain, and under mismatch at ss the two share up to +1.7 % of
       duty, which puts the row at +1.53 % in one sample of sixteen.
     - medium
     - The output pull-down is split between an lvt and a regular device,
       whose duty shifts from tt to ss cancel, and the last cross-coupling of
       the two chains is twice as strong.
     - duty bench at every corner with 16 mismatch samples (row duty_error).
   * - B-2
     - Found in the model bench. With pll_pfd's kit cells extracted, the
       pump's gain falls 5 % and ff_hot's upper window edge reads
       1.355 MHz.
     - low
     - R from 30 to 32 kohm.
     - Own row bandwidth_upper_edge.

3. Review of the first loop
---------------------------

The first transistor loop, locked at tt, ss and ff with the crossings run
outside CI, was read as a second review. FL marks a finding on the built
design and AR one on the plan as changed after it. The table below gives each
case with its fix as built and the test or run that covers it. The figures
that cover each row are printed by the run named in datasheet section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1
     - The model used the pump's large-signal current, while its gain near
       lock is 16 to 19 % higher, because the PFD pulse grows faster than
       the phase error within about 30 ps of lock. A 100 ps step never
       enters that region.
     - high
     - Bandwidth, phase margin and the noise transfer take the pump's
       small-signal gain, measured at the lock point, and the loop is
       re-centred on it.
     - model bench prints icp_small_ua beside the large-signal current, and
       model_agreement is the worse of a 100 ps and a 20 ps paired step.
   * - FL-2
     - VB was 0.8 VDD from a divider with a 0.42 MHz pole, so supply ripple
       pushed the VCO inside the loop bandwidth (about -32 dBc for 1 mV at
       0.5 MHz by hand).
     - high
     - VB filter of 2.23 Mohm and 5 pF (about 10 kHz at tt), bypassed at
       enable by a one-shot.
     - Own row supply_ripple at every corner, from the pushing of the VB
       path and of the core, each measured in one transient, and the loop's
       error transfer.
   * - FL-3
     - The tank amplitude followed the bias current's res_high_po corner,
       so am_fm missed at every corner crossing and the tuning curves did
       not cross at three of them. The output buffer stopped at ss cold.
     - high
     - Amplitude trim of the tail, with the pump switched by the same code;
       ss_cold and ff_hot are sign-off corners; the output buffer clocks
       from 0.2 V a side.
     - am_fm, amplitude_trim, duty_error and every binding row at five
       corners; the passive crossings stay in ``make crossings``. am_fm is
       missed at ss_cold, where the crossing lies about 95 mV above VCEN;
       three attempts to move the centre or the amplitude traded it against
       the loop bandwidth or against am_fm at ff (Design Failures, section
       12; pending row am_fm).
   * - FL-4
     - Benches pinned bias currents at tt: a fixed 10 uA tail step and
       ideal reference currents in the window and divider benches.
     - medium
     - Every bench takes its currents from pll_bias at its corner, and the
       tail step is +-10 % of the tail read there.
     - Each bench prints the currents it ran at (ib_*_ua, tail_ma,
       tail_step_pct); tests/test_trim.py checks that a window deck with no
       ideal reference to replace stops the bench.
   * - FL-5
     - The start-up check could not fail, since a large kick rings a tank
       with too little loop gain long enough to pass.
     - medium
     - Start from a 1 mV kick, growth to 80 % of the final amplitude, and
       the small-signal margin printed.
     - Own rows startup_margin (at least 2, at both ends of every band at
       the centre trim code, on the extracted bank) and startup_growth
       (runs from a 1 mV kick at both ends of bands 0 and 31 and of the
       band of least margin that do not reach 80 % in 20 ns, none allowed),
       oscillator bench. startup_margin is open: it reads 1.34 to 1.98 over
       the five corners on the extracted bank (CI run of commit 0e371ec),
       and widening the pair enough moved am_fm at ss from 0.038 to 0.082 %
       (Design Failures, section 14). Every kicked run grew to 80 % within
       12.3 ns.
   * - FL-6
     - The highest band at ss left only about 39 fF a side for the drawn
       bank's wiring.
     - medium
     - The bank is re-centred on its extraction.
     - pll_vco_bank is drawn (layout/pll_vco_bank.tcl) and signed off
       alone by signoff/vco_bank.toml. The oscillator bench judges
       band_low, band_high and band_overlap on its extraction at five
       corners. The extraction added 149 fF of wiring a side and lowered
       the step by 16 to 21 %, so the unit MIM grew from 2.92 to 3.25 um
       and the fixed MIM fell from 22.4 to 19.35 um (datasheet, section
       5.2).
   * - FL-7
     - The settling run started 20 mV and 1 ns from lock, while after
       calibration the preset leaves VCTRL at VCEN and the lock point can
       sit at a window edge.
     - medium
     - Lock time is measured from VCEN with the lock point at the far
       window edge, plus 1 ns of phase, to within 1 ps.
     - Own row lock_time at every corner (loop bench).
   * - FL-8
     - The jitter estimate left out VB and VCTRL noise through the
       varactors, the dividers and the PFD, and the pump's bias mirror
       dominated it.
     - medium
     - Every source in the estimate, with the mirror filtered.
     - Not covered yet (pending row noise_estimate_scope).
   * - FL-9
     - The schematics were written by a Python schematic writer, and the
       command benches kept their decks as strings.
     - low
     - The .sch files are the sources and are edited directly. The decks
       move to plain files under benches/ with the noise estimate.
     - The schematic writer and its tests are removed, and CI netlists the
       committed schematics. The deck move is pending (row plain_decks).
   * - FL-10
     - The oscillator bench read the frequency 6 ns after each tail step,
       before the varactor gates' bias had settled, so am_fm read about a
       quarter low at the lower window edge at tt.
     - high
     - Steady separate runs for the three tail currents, each read after
       five time constants of its own settling, and the window keeps its
       margin on that settled figure.
     - am_fm at five corners from the settled runs;
       tests/test_trim.py holds the slow first-order node that under-reads
       a step read too early. The frequency difference still creeps after
       every recorded node has settled, and the bench prints the creep
       (pending row amfm_frequency_creep).
   * - AR-1
     - With the tail trimmed and the pump not, Icp followed the bias while
       Kvco did not, and the bandwidth spread 2.5 times between ss_cold and
       ff_hot against the 1.86 that the bandwidth row allows.
     - high
     - pll_cp's units are switched by the tail's trim code in the tail's
       ratio, Icp = J (24 + code).
     - bandwidth and phase_margin at five corners with Kvco at the trimmed
       amplitude; the fault tests/faults/pump_trim_reversed.patch.
   * - AR-2
     - A coarse trim found on the centre band could not hold +-5 % at the
       lock band, because the coil's Rp scales with frequency.
     - high
     - Five binary tail units of about 4 % of the amplitude each, searched
       at the centre band and again at the lock band; the end codes set
       their own flag.
     - Own row amplitude_trim (vco bench, trim found on the transistor
       comparators) and the cocotb cases of the trim at its end codes. The
       centre trim ends at its end codes at ss_cold and ff_hot (pending row
       trim_centre_end_code).
   * - AR-3
     - A 10 kHz VB pole has a 16 us time constant, so without a precharge
       VCEN is wrong during the first band trials.
     - high
     - VB filter resistor bypassed by a one-shot from EN while the bias
       starts.
     - Own rows vb_startup and vcen_startup (transistor start-up run of
       pll_window, benches/window_start.sp) and the cocotb cold-start case.
   * - AR-4
     - With the trim frozen, cooling from 125 to -40 C at ss lowers the
       amplitude about 1.6 times, the output buffer stops and nothing
       recalibrates.
     - high
     - AMP_HI and AMP_LO are read once a lock window and the trim steps one
       LSB when the amplitude has left its band (TRIMSTAT); the output
       buffer works down to 0.2 V a side.
     - Own rows drift_flagged and drift_clock (drift bench at ss and
       ss_cold) and the cocotb case of the amplitude drifting while locked.

4. Review of the self-calibrating loop
--------------------------------------

The self-calibrating loop (trim, logic, cocotb bench, five corners) was read
as a third review, with short runs of the oscillator and loop benches and of
an operating point of pll_top. RV marks a finding on the built design. The
next stage of the plan, the measured null and loop-gain calibration, was
read as well, and AR-5 to AR-9 are its findings, each of which changed the
plan. The table gives each case, its fix and the run that covers it; the
figures are those of the CI run named in datasheet section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - pll_top hung pll_window and pll_duty_mon on one bias output
       (IB_AUX) with equal diodes, so the window got about 10 uA, while the
       oscillator, loop, ripple and noise decks gave it the whole 20 uA. At
       tt VCEN was 40 mV lower in the product than in the benches, and
       am_fm read 0.0576 % there.
     - high
     - pll_bias has one output for each consumer: IB_WIN (20 uA) feeds
       pll_window alone and IB_AUX (10 uA) the duty monitor alone. Every
       deck loads each output as pll_top does. The window keeps the bias
       at which its tap was chosen, so the product's VCEN is now the one
       the benches measured (0.8786 V at tt).
     - Own rows top_vcen_match, top_vb_match and top_bias_match: the
       oscillator bench runs an operating point of pll_top at its corner
       beside its own deck, at five corners.
   * - RV-2
     - The oscillator bench chose the band at the operating point's VCEN
       at 50 steps a cycle and the loop benches at the window run's VCEN at
       100, so at ff am_fm was judged on band 28 and lock_time on band 29.
     - high
     - One band choice (vco_bench.choose_band) serves both benches, at
       200 steps a cycle. It measures a candidate at VCEN and 0.1 V either
       side and its neighbours at VCEN, and moves to a neighbour whose lock
       point lies nearer, so it does not depend on its first guess. Both
       benches take VCEN and the edges from the same two-pass window run.
     - vco, model and loop benches print lock_band, band_vctrl_v or
       vctrl_band_v and far_edge_v at five corners.
   * - RV-3
     - lock_time missed at ff and ss_cold only where the settling run's
       50 ps maximum step let the phase error jump by 3 ps late in the run.
     - medium
     - The settling run holds trtol at 1 with a 25 ps largest step; from
       50 to 25 ps lock_time and the static phase error moved by at most
       0.07 us and 0.15 ps at ss_cold and ff, and from 25 to 12.5 ps at
       ss_cold by 0.12 us and 0.22 ps.
     - Own row lock_time at five corners, 1.556 to 2.601 us in the CI run
       of commit 3a40f4b; the step study is in Design Failures, section
       13, and was run at ss_cold and ff only.
   * - RV-4
     - The logic's model used an amplitude law with no offset and fixed
       AMP thresholds, so its trim search ended 3 to 4 codes from the
       transistors', and its tables came from an old run.
     - medium
     - Amplitude law slope x (code + offset) fitted from two trim
       readings at the lock band, thresholds from the window bench moved
       where the oscillator deck's comparator reads disagree, band
       frequencies at VCEN from the oscillator bench's band table scaled to
       the band choice's 200-step reading, the band search ported from
       pll_band_search, tables naming their run by commit and command.
     - logic bench on tables from the CI run of commit 76f34b3: band and
       trim equal to the benches' at all five corners (15, 3, 29, 4, 28 and
       16, 10, 16, 30, 2), 36 cases and no failure.
   * - RV-5
     - The benches read the lock-band trim at the lock point with the
       divider running, while the logic reads it with VCTRL preset to VCEN
       and the divider in reset.
     - medium
     - Every trim search of the benches runs as the logic's does. The
       code at the lock point is read by in-lock tracking from the logic's
       code, one LSB a read, with the divider running.
     - vco bench prints trim_lock_code (the logic's conditions) beside
       trim_lock_point_code at five corners.
   * - RV-6
     - duty_error ran its 16 mismatch samples at tt alone.
     - medium
     - The locked row names its five corners; the duty deck was made
       cheaper so that CI keeps its time.
     - duty_error at five corners in CI.
   * - AR-5
     - A null search that sets D = 0 at the centre moves ss by two to three
       taps, where ss meets am_fm at today's centre, and narrows the window
       under one band step.
     - high
     - The centre moves only as far as the edges need, judged from D at
       the taps that stand for the edges, and a window under 1.1 band steps
       is flagged.
     - Carried by the measured-null stage (oscillator bench printing CEN,
       window_steps and both edge counts at ss and ss_cold); not built.
   * - AR-6
     - A pump scale set once from the slope, apart from the trim, loses
       AR-1 when the in-lock tracking moves the tail over temperature.
     - high
     - T0 to T4 keep switching the pump in the tail's ratio and a separate
       3-bit scale of the pump's reference takes out Kvco alone.
     - Carried by the measured-null stage (drift bench printing the
       bandwidth with the scale held, cocotb drift case); not built.
   * - AR-7
     - The slope needs taps on both sides of the centre, which do not exist
       at an end code.
     - medium
     - Ten taps, of which the centre code chooses the inner eight.
     - Carried by the measured-null stage (cocotb case with no crossing in
       range); not built.
   * - AR-8
     - Every bench must reach the logic's centre, and steady runs in three
       benches at five corners would cost about 127 CPU-minutes.
     - high
     - The oscillator bench derives the centre and pump scale from the
       steady runs it makes anyway, and the loop script repeats the search
       at 50 steps a cycle.
     - Carried by the measured-null stage (bench CPU time in datasheet
       section 9); not built.
   * - AR-9
     - A count of 65536 reference cycles makes the cocotb harness about 100
       times slower.
     - medium
     - The count is a parameter; the cases run a short count with the
       model scaled to it, and one case runs the full count.
     - Carried by the measured-null stage (cocotb case at the full count
       printing the calibration time); not built.

5. Review of the trim range
---------------------------

The range of IB_VCO and IB_CP in pll_bias and its steps in pll_trim_search
were read as a fourth review, by a reader with no part in the design, who
was given the specification, architecture sections 3 and 4 and a
description of the change with the figures then measured. The review worked
its cases in closed form and ran nothing. TR marks its findings. The table
gives each case, the fix or the reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - TR-1
     - With the range fixed in lock, a coil of Q 9 calibrated at ss
       (41 units) and cooled to ss_cold (66.5 units) stops at code 31 of
       the middle range with the amplitude 17 % low, and lock holds, so no
       recalibration starts.
     - high
     - In lock, tracking at an end code with a flag set steps the range
       and moves the code to the same tail within one unit (31 to 1.5 x
       13, 1.5 x 0 to 12, 0 to 0.5 x 24, 0.5 x 31 to 4).
     - cocotb case range_step_in_lock (ss_cold falling, ff_hot rising
       2 % a lock window, lock held); tuning.track_step in the oscillator
       bench's tracked trim; the step on transistors with VCTRL held moved
       the phase by 3.7 ps at ss_cold and 2.9 ps at ff_hot (make
       trim_study, datasheet section 5.1). The closed loop through a range
       step is not run on transistors.
   * - TR-2
     - The range steps only at an end code out of band, so at ff_hot one
       LSB stays 4.1 % of the amplitude at Q 11, and a coil of about Q 12
       there trims in band at code 0 of the middle range with about
       4.2 %.
     - medium
     - None built. Stepping down at codes 0 to 3 would move the ff_hot
       operating point at Q 11, which every row is judged at.
     - Oscillator bench amp_per_unit_pct at five corners; pending row
       trim_lsb_ff_hot.
   * - TR-3
     - With the pump in the tail's ratio, Icp follows 1/Q across coils
       (13/9 = 1.44 from Q 13 to Q 9), and with the resistor spread that
       exceeds the 2.6 / 1.4 of the bandwidth row; at ss a coil of Q 9
       gives about 2.96 MHz.
     - medium
     - The KP scale of the measured-null stage calibrates Icp Kvco; not
       built.
     - Pending row measured_null.
   * - TR-4
     - The KP product of architecture section 4.1, (24 + T) S, leaves out
       the range, so at 1.5 the loop gain is 1.5 times its target.
     - medium
     - KP is to use r (24 + T) with the range's factor r; not built.
     - Pending row measured_null.
   * - TR-5
     - The band is chosen at the centre band's code, which is not ranged,
       so for a coil of Q 9 at ss_cold the amplitude there is 17 % or more
       under its target when the band is chosen.
     - low
     - None built. The logic verifies the window after the lock-band
       search. The study chose band 3 for a coil of Q 9 at ss_cold and did
       not run that check. Ranging the centre search would move the
       operating point of ss_cold and ff_hot at Q 11.
     - make trim_study (datasheet section 5.1); pending row
       trim_centre_end_code.
   * - TR-6
     - The evidence used ranges of 1.4 and 0.8 on transistors, not the
       built 1.5 and 0.5, and the logic's model landed two to three codes
       from the closed-form figures.
     - low
     - The study runs the built schematic at Q 9, 11 and 13 at five
       corners.
     - make trim_study (datasheet section 5.1); cocotb case
       trim_range_for_coil.
   * - TR-7
     - TRIMSTAT bit 2 could stay set from the first pass of a ranged
       search.
     - low
     - The bit is cleared at the start of each search and is set only
       where the last pass ends at an end code. Bits 0 and 1 give the last
       reading, so an end code inside the band can be told from one
       outside it.
     - cocotb cases trim_end_codes and trim_range_for_coil.

The review found no fault in the ratios of the two outputs, the coverage of
the Q 9 to 13 table by the three spans, the termination of the ranged
search, the pfet headroom (every unit carries 10 uA in every range) or the
manual mode. It asked for the core's mirror diode at 1.5 times its current
to be checked at 1.71 V. The study's ss_cold run at Q 9 trimmed inside the
amplitude band at that range, and the diode's saturation itself was not
read.

6. Review of the drawn bank and of the sign-off's cost
------------------------------------------------------

The drawn bank, its own sign-off, the extraction in the loop and the cost of
the sign-off were read as a fifth review, with the CI run of commit 86df54d
and a count of the CPU time of its ngspice runs by kind. BR marks a finding
on the built design. BR-1, BR-3, BR-4 and BR-5 are mended, BR-2, BR-6 and
BR-7 in part, and BR-8 stands open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - The oscillator, model and loop benches copied 271 runs from one
       another within a sign-off run, so one wrong run passed into three
       benches, a bench run alone did other work than in the sign-off, and
       the CPU table understated every bench.
     - high
     - Mended. The store of runs is removed from model/ngspice.py with its
       tests, and every bench simulates each deck that it reads.
     - Datasheet section 9, CPU-s of the oscillator and loop benches at tt
       each bench run alone at commit 86df54d, no run copied.
   * - BR-2
     - Without copies the sign-off needs about 500 CPU-minutes of ngspice
       against 100 on this machine, so CI cannot pass on a machine of two
       cores.
     - high
     - Partly. The trim word comes from the amplitude law of short runs,
       confirmed by one trial at the final word. The band table comes from
       the bank's capacitance at every code and four band runs, the band
       choice from that table, confirmed at VCEN. The window is read from a
       held detector, one run a threshold. The tail steps and kicked runs
       stop once settled, the settling run stops from the sampled model's
       lock time, and the ten-cycle runs, supply levels, Kvco points, pump
       window and charge kicks use fewer steps or cycles. The model and loop
       benches take the window from its nodes with the detector held and
       each trim word from the amplitude law alone, which cut their
       calibration from 439 and 498 to 187 and 193 CPU-s at tt. Each derived
       figure is compared with its full run by ``make bench_check`` at five
       corners (datasheet section 9). The sign-off still needs about three
       times the budget: 302 CPU-minutes of ngspice in the CI run of commit
       7a003f5 (Design Failures, section 16).
     - Datasheet section 9; pending rows loop_bench_cost and
       vco_bench_cost.
   * - BR-3
     - en_vco drives nothing on transistors, so the tank starts with the
       bias.
     - medium
     - Mended. pll_bias takes EN_VCO: a pfet passes IB_VCO, range legs
       included, while it is high, and while it is low the legs run into
       VSS and an nfet holds IB_VCO at VSS. pll_top brings EN_VCO out, every
       deck drives it as the logic holds it, and the kicked start-up runs
       from EN_VCO rising. The datasheet lists each output of pll_ctrl with
       the port of pll_top that it drives.
     - Own row tail_off at five corners; the kicked start-up of row
       startup_growth (datasheet section 5.3).
   * - BR-4
     - The tail step is 10 % of IB_VCO at the middle range, about 6.7 % of
       the tail at range 1.5.
     - medium
     - Mended. The step is 10 % of IB_VCO read by one operating point at
       the lock band and word, range bits included, and the own row
       tail_step (9.5 to 10.5 %) judges the step that the tail takes.
     - Row tail_step at five corners in the sign-off run of datasheet
       section 9.
   * - BR-5
     - The calibrated range (band 31 at the window's lower edge to band 0 at
       its upper edge) is judged by no row.
     - medium
     - Mended. The own rows cal_low (band 31 at the window's lower edge,
       at most 3.92 GHz) and cal_high (band 0 at its upper edge, at least
       4.08 GHz) are measured on transistors with the extracted bank at
       200 steps a cycle, with their margins in band steps. The cocotb
       cases calibrated_range_ends at 122.5 and 127.5 MHz run on each
       corner's tables, and pass at every corner on the drawn bank's
       tables (CI run of commit 1f79856).
     - Rows cal_low and cal_high at five corners (CI run of commit
       1f79856: 3.682, 3.471, 3.908, 3.465 and 3.906 GHz, and 4.349,
       4.147, 4.553, 4.169 and 4.524 GHz at tt, ss, ff, ss_cold and ff_hot,
       the least margins 0.82 band steps at the low end at ff and 2.59 at
       the high end at ss); cases calibrated_range_ends.
   * - BR-6
     - The extraction holds no line resistance.
     - medium
     - Partly. ``make line_study`` adds each switch line's resistance to a
       copy of the extraction and reads the start-up margin and band edges
       at ss: with every net's resistance at its far end the least margin
       falls from 1.344 to 1.057. No line is widened yet.
     - make line_study (datasheet section 5.2); pending row
       review_br3_br8.
   * - BR-7
     - The switch nodes load the P side more than the N side, and no row
       reads the difference.
     - low
     - Partly. The bank bench reads both sides and the own row
       side_balance judges their largest difference; the outer stripes of
       bits 2 to 4 moved to SN, from 0.81 to 0.244 LSB at tt, but ss reads
       0.269 against 0.25.
     - Row side_balance of signoff/vco_bank.toml; pending row
       vco_bank:spec:side_balance.
   * - BR-8
     - No circuit fault is judged by a row of the model.
     - medium
     - Open. Two slips were planted in a copy and run by the model bench
       at ss: the replica amplifier's inputs swapped stopped the pump
       bench's gain search, which is a crash and no catch, and the reset
       buffer replaced by a delay cell left jitter at 0.711 ps and ref_spur
       at -77.2 dBc.
     - Pending row review_br3_br8.
