.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and what covers each
.. ---------------------------------------------------------------------------

Design review
=============

1. Method
---------

The plan was read against the specification by reviewers who had no part in
it, each hunting one kind of failure (ordinary operation, limits and mode
changes, budgets) and one reading the whole. Every finding below came with a
failing case that was worked through by hand. A second reading of the plan
added the cases W-1 to W-3, and B-1 was found in a block bench. The table gives each case, its severity, the fix
taken into the plan, and the test or run that covers it today. Where nothing
covers a case yet, the table says so and names the part that will carry it.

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
     - model bench judges the window edges. The logic and its cocotb cases
       are not written yet (pending rows logic and logic_bench).
   * - DR-5
     - A lock window counted bad only beyond two counts misses errors from
       500 to 732 ppm, so a loop 520 ppm off is reported locked.
     - high
     - A window is bad when the count is 2 or more from 4096.
     - Not covered yet: the lock detector and its cocotb cases are pending
       (rows logic and logic_bench).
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
     - CPU time of each bench in the datasheet (section 8); the whole CI
       run took 67 CPU-minutes on 8 cores, and a whole sign-off run pinned
       to two cores took 34 min 47 s.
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
     - vco bench div_margin_pct at every corner. The cocotb case is pending
       with the logic.
   * - DR-11
     - With manual mode and automatic recalibration both set, loss of lock
       starts a search that overrides the written code or fails falsely.
     - medium
     - Manual mode blocks the search and the recalibration; lock and loss
       of lock are still reported.
     - Not covered yet: pending with the logic (rows logic and logic_bench).
   * - W-1
     - VC_LO had no stated polarity. Read as a comparator output in the
       circuit and as a flag in the logic, a band at the centre is rejected
       and a band outside the lower edge is accepted.
     - high
     - One truth table for VC_HI, VC_MID and VC_LO (datasheet section 3),
       used by the circuit and the logic alike.
     - vco bench prints window_table_errors from the transistor comparators
       (own row window_truth_table). The logic's model is pending.
   * - W-2
     - The drawn bank had no configuration of kind analog, so DRC, LVS and
       extraction would never be enforced and the coverage rows would pass on
       the schematic.
     - high
     - The bank gets its own analog configuration with its layout fault, and
       the vco bench takes its extracted netlist.
     - Not built yet (pending row bank_layout); the coverage rows stay on
       the schematic until then.
   * - W-3
     - The window comparators' clock had no source, and a free-running clock
       kicks VCTRL through 0.6 pF of C2 enough to make a -42 dBc spur.
     - high
     - The comparators hold their outputs and draw nothing while their
       clock is low; the logic gets a comparator clock that runs only for
       calibration reads, and the duty monitor has its own clock.
     - The transistor loop runs with the window clock held low. The logic's
       clock output is pending (row logic).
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
