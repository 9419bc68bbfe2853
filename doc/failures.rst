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
   moved three tap steps (about 132 mV at tt; first noted as 68 mV, see
   section 12) up the replica's string and the edge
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

VB pushed by the supply through the bank
   Above the VB filter's pole the bank's coupling to the tank, about 2 pF
   from a node at VDD, against the 5 pF filter capacitor passed 0.29 of any
   VDD ripple to VB, and supply_ripple read -38.2 dBc at ss_cold and
   -38.9 dBc at ff_hot (signoff sim of the model bench at commit 77dad92).
   The filter capacitor is now 15 pF, so 0.12 passes. The divider that sets
   VB went from 120 to 60 kohm, which halves its source resistance, and the
   bypass switch from 4/0.15 to 16/0.15, so the larger capacitor still
   settles within the one-shot. With 12/0.15, vb_startup read 1.23 mV at
   ss_cold, and with 20/0.15 the switch's charge at turn-off gave 0.36 mV
   at tt (signoff sim of window_start).

7. Logic bench and its analog model
-----------------------------------

Feedback edges lost in lock
   The event model searched for the next half cycle of the divider's phase
   with a small tolerance, so a phase that ended a step just short of a
   half cycle aimed at the one after it. Edges that fell within a
   femtosecond of a reference edge were lost that way, and the pump then
   ran for a whole reference period (VCTRL jumped by up to 0.7 V). The
   search now starts from the exact half cycle, and a step that reaches it
   stops there, so the edge is always taken as its own event.

Reference edges skipped at the end of a run
   The next reference edge was found from the time by rounding down, and a
   run that stopped on an edge by a rounding error skipped it. The
   reference edges are now counted by index from their origin, which a
   phase jump or a new period moves.

Model time restarted in every cocotb case
   Every case shares one simulation, whose time runs on, while each new
   model started from zero. The first case ran at the right speed, and each
   later one first replayed the earlier cases' time in Python without
   advancing the simulator. The harness now keeps the simulator time of its
   start as the model's origin.

Bench could not import the project
   The cocotb runner hands its own sys.path to the simulator as PYTHONPATH,
   so a PYTHONPATH given in its extra environment was dropped. The runner
   script now puts the project and the bench folder on its sys.path first.

Null of the model fixed at the table's VCEN
   The model took the varactor null at the table's VCEN while the window
   centre follows VB, whose slow tail is still 0.15 mV short about 25 us
   after enable, so every lock point sat that far off its place against
   the window centre. The varactors sit between VB and VCTRL, so the null
   now follows the present VCEN.

Controls reached the model one event late
   The harness handed the logic's outputs to the model before the flops of
   the present clock edge had settled, so a control set on an edge took
   effect only at the next event, and the divider started half a reference
   period late. The harness now waits for the read-only phase of the step
   before the model moves on.

Trim range short of the target at ss_cold in the provisional tables
   With the trim unit scaled so that code 16 gives the target at tt, the
   untrimmed amplitude of the Corner Crossings (0.245 V a side at ss_cold
   against 0.368 V at tt) needs 57 units at ss_cold, more than the 55 of
   code 31. The trim search ends at code 31 with the amplitude 3.7 % under
   the target there. It is not mended here. The five-corner sign-off run,
   whose oscillator bench prints the amplitude per unit of the trimmed
   core, replaces these figures.

Codes read as numbers from the sign-off tables
   The table generator took the lock band and trim code from the command
   logs as floating-point numbers, and cocotb refused 10.0 for the TRIM
   register, so every manual-band case failed with the first tables written
   from sign-off runs. The generator now checks that both are whole and
   stores them as integers.

Four bands off still locks with the measured tables
   The manual-band case of DR-11 puts the band four codes off at ss and
   expects loss of lock. With the band step and Kvco of the sign-off runs
   the lock point four bands off lies inside the pump's range, so the loop
   locks and the case failed at +4 and -4 (logic bench with the tables of
   commit 97a8e7f). The case now takes its expectation from the model's
   lock point: lock where it lies inside the pump's range, loss of lock
   where the clamped VCTRL leaves the frequency two counts or more off,
   and no lock assertion in the strip between (+4 at ss lies 4.4 mV beyond
   the range, inside the detector's 10.4 mV). Bands +-8 off, beyond the
   range at every table, carry the loss-of-lock check, and the null moved
   to band 12 so that both lie inside the bank.

Pair trials off their mean with the sign-off tables
   The known-answer test of the pair trials holds each pair within 1.5 mV
   of the mean of its two lock points. With the tables written from the
   sign-off runs, pairs about 60 mV from VCEN settled up to 4 mV away at
   tt, ss, ff and ss_cold (pytest at commit 97a8e7f). Those four cases are
   listed as expected failures. The cause was the known answer: the mean
   of the two lock points leaves out the amplitude pull of the model's
   tuning law, which differs between the bands. The point at which the two
   bands' frequencies by that law average to 4 GHz lies up to 18 mV from
   the mean (ss, bands 1 and 2), and the trials settled within 0.3 mV of
   it at every corner. The test now takes that point as its known answer,
   for single bands too, and holds 1.5 mV at all five corners.

8. Control logic
----------------

pll_ctrl runs its calibration from the logic clock clk (62.5 MHz, 16 ns),
and every wait is a count of clk cycles. The steps are listed below with the
number of times each runs in the longest calibration, which takes 2450
cycles (39.2 us) from enable to calibration done.

=============================================  ==========  =======  ===========
Step                                           clk cycles  us       Worst count
=============================================  ==========  =======  ===========
Enable and bias start, VB precharged           126         2.02     1
VCO start at band 16, VCTRL preset             63          1.01     1
Trim read at band 16 (settle, read, decide)    27          0.43     5
First band trial, no preset (loop, read)       257         4.11     1
Band trial (preset 32, loop 250, read 7)       289         4.62     4
Pair trial of the two bracketing codes         289         4.62     1
Trim read at the chosen band                   27          0.43     5
Final window check                             289         4.62     1
=============================================  ==========  =======  ===========

pll_ctrl departs from the sequence of architecture section 4 in the points
below. Each keeps the calibration under 40 us or fills a case the section
leaves open.

================================ ==============================================================
Point                            Behaviour of pll_ctrl
================================ ==============================================================
First band trial                 No preset wait, since VCTRL has been preset at band 16 since
                                 the VCO was enabled (at least 1 us)
Nearest band                     After the binary search, one trial runs the two codes that
                                 bracket VCEN in turn, one clk cycle each. VC_MID of that trial
                                 picks the code whose lock point is nearer VCEN.
Verification of the chosen code  Taken from the reads of the search trial of that code. A code
                                 outside the window falls back to the other code of the pair,
                                 and no further code is tried, because it lies further out on
                                 the same side. Code 0, which no trial runs alone when every
                                 search trial reads too slow, is judged by the final window
                                 check.
Divider during trials            Held in reset with the preset and released with the loop for
                                 the 4 us of each trial
Trial feedback count             A trial whose feedback count is under three quarters of the
                                 reference count reads as too fast, whatever the comparators say
Failed band search               Final window check skipped, last code held, trim searched at
                                 that code, loop released and lock detection run
Manual mode                      STATUS bit 2 (calibration done) stays clear. Setting it during
                                 a calibration ends the calibration and releases the loop.
Leaving manual mode              The codes return to the last search result, and a new
                                 calibration needs CTRL bit 3
BAND and TRIM reads              The code in use, which is the written code only in manual mode
TRIMSTAT bit 2                   Also set when tracking in lock is held at an end code with the
                                 amplitude outside its band, and cleared when a calibration starts
COUNT                            Read as two bytes with no snapshot, so a read pair that spans
                                 the end of a lock window can mix two counts
================================ ==============================================================

Calibration over 40 us
   With a fresh trial for the verification and for each neighbour, the
   worst sequence took 2738 clk cycles (43.8 us). The verification now
   reuses the reads of the search trials, so the worst case is seven trials
   (five search trials, the pair trial and the final check) and two full
   trim searches, 2450 clk cycles or 39.2 us. The cocotb cases at the five
   provisional corner tables took 35.8 to 39.2 us (signoff sim of the logic
   bench at commit 99ef865).

Trim read before the amplitude detector settles
   The first sequencer read the amplitude comparators 0.13 us after each
   trim step. After a step down, the detector's hold (0.8 pF on 200 kohm)
   decays with about 160 ns, so a read could still see the old amplitude
   and clear a bit wrongly. The wait is now 0.32 us, which the 40 us
   calibration limit allows.

Trim reads released the loop
   The first sequencer decoded PRESET and DIV_RST_N from its read state,
   so every amplitude read of the trim search released the loop for six
   cycles. Reads and the decision step after them now keep the settings of
   the step before.

Clock-domain reset missing in simulation
   With rst_n low from time zero there is no falling edge, and the logic
   clock does not run while the divider is in reset, so the flops of the
   clk domain stayed unknown in Icarus. In silicon the clear is a level. The
   reset test drives rst_n from unknown to low, which Icarus sees as an
   edge.

Latches and undriven outputs not reported by Yosys
   With read_slang an incomplete always_comb shows only as a logic loop,
   an always_latch maps to latch cells with no warning, and check ignores a
   top-level output that nothing drives. make rtl runs check -nolatches,
   rejects latch cells and logic loops, and reads the flattened netlist
   with rtl/check_outputs.py for undriven output bits.

Enum values in a conditional expression
   Icarus 13 rejects an enum variable assigned from "c ? A : B" without an
   explicit cast. Those assignments are written as if and else.

Band one step from the nearest
   The binary search on VC_MID keeps the highest code whose lock point
   lies below the window centre. When the next code lay nearer VCEN, both
   were inside the window and the three comparators could not tell them
   apart, so the search ended one band fast of the nearest (cocotb cases
   at ss, ff and ff_hot and the divider limit case). A pair trial now
   follows the search, with the code switched between the two bracketing
   codes every clk cycle. The loop settles at the mean of their lock
   points, and VC_MID reads which code lies nearer. The trial costs 289
   cycles.

Preset shorter than 5 R C1
   Each band trial after the first presets VCTRL for 32 clk cycles
   (0.51 us), while C1 charges to VCEN through R with R C1 up to 0.54 us
   (ss). Up to 0.23 V of the previous trial is left on C1 at release. A
   preset of 5 R C1 (2.7 us) on the six preset trials would take the
   calibration past 40 us, so the preset was kept and the trials were
   checked with C1 modelled. The model charges C1 through R while VCTRL is
   preset and shares the charge with C2 at release. With C1 starting at
   either end of the pump's range, every band trial with its lock point
   within 0.3 V of VCEN and every pair trial within 0.1 V, at the five
   provisional tables, ends within 0.5 mV of the same VCTRL and reads
   VC_MID on the side of its lock point. The loop is within 1 mV of its
   final VCTRL 2.6 us into the 4 us trial at worst (ss_cold, band 1, C1
   from the upper end), and on the side of its lock point 1.6 us in at the
   latest (the tt pair 3.8 mV above VCEN). From 2.5 us on, a pair sits
   within 1.3 mV of the mean of its lock points, with 2.5 to 3.9 mV of
   ripple at the 31 MHz switching rate. The model's known-answer tests (tests/test_logic_model.py) hold
   these figures with some margin. The cocotb cases check every window
   read of each calibration against the side of its lock point.

Divider limit under the first trial
   When div16 drops pulses on a too-fast trial, VCTRL rails high and the
   comparators read the trial as too slow, as they would a slow band. The
   search ran to band 0 and calibration failed. The lock detector's feedback
   counter now also counts each trial's 4 us release (500 reference
   cycles). A count under 375 is judged as a too-fast band, because the
   slowest band at the bottom of the control range still runs at about
   86 % of 4 GHz (band_low, 3.437 GHz at ss). In the cocotb case
   calibration now ends on the good band (29). The dividers must still
   meet row divider_range.

9. Output buffer at 0.2 V a side
--------------------------------

Buffer latched at ss_cold with 0.2 V at its input
   The preamplifier gave 0.54 V at ss_cold, and the first self-biased
   inverter passed it on with a gain of only 1.3 at 4 GHz, because its
   regular pfet sat close to its threshold at the trip point with a 1.71 V
   supply. The stage driving DP and DN could then not overturn the 5/2 um
   inverters that hold DP and DN complementary, and their regular pull-down
   put their trip point above that of the lvt chain at -40 °C. CLKP stayed
   low and CLKN high. The first inverter now uses pfet_01v8_lvt at L 0.35 um,
   and the holding inverters are 4/1 um with an lvt pull-down.

Output edges too slow at ss and -40 °C
   The 22 um output pfet gave 80 ps edges into 100 fF, so CLKP reached only
   1.53 V (89 % of VDD) with a 44 % duty. The output pfet is now 30 um and
   its driver 20/5 um.

Preamplifier in triode at ss and 125 °C
   A tail of 15 units into 1.5 kohm loads dropped the load common mode so far
   at ss and 125 °C (bias 52 uA, resistors high) that PP and PN swung only
   between 0.75 and 1.34 V. The tail is now 12 units into 1.25 kohm, which
   gives 0.5 to 0.65 V at every corner and moves the load pole above 4 GHz.

Shared duty error of 5 % over temperature
   With the chain working at every corner, CLKP and CLKN still shared a duty
   error of -2.8 % at ss_cold and +3.2 % at ss, which the monitor cannot see.
   A self-biased inverter whose output swings nearly rail to rail settles
   with its output average at its own trip point, so its duty follows the
   trip point's share of VDD, and the output stage's rise and fall times
   differ with temperature. Splitting the output pull-down between lvt and
   regular devices fixed ss_cold and doubled the error at ss, a replica bias
   for the self-biased stages left the first stage short of swing at
   ss_cold, and cross-coupled inverters on CLKP and CLKN did not move the
   duty. A loop now compares the average of CLKP plus CLKN with VDD / 2 and
   moves the bias of the second, AC-coupled stage of both paths together.
   It acts on the shared duty only, so the difference of the two duties,
   which the monitor measures, is left free. The shared duty is now 50.1 to
   51.6 % at the five corners.

Last duty flip outside a shortened record
   With 100 ns ramps the flip on the way back lagged the sweep by about two
   RC and fell 6 ns before the end of the record at ss, inside the fitting
   span. The record then ran 40 ns past the sweep.

Shared duty left by the loop's own error
   The first duty loop fed the currents of its pair straight into EP and EN,
   where the 18 kohm self-bias resistors turned them into a bias shift. Its
   gain was about three, so the average of CLKP and CLKN stood 14 mV above
   the reference at ss and 20 mV below it at ss_cold. That moved the shared
   duty by +0.9 % at ss and ff_hot, and the sixteen duty samples at ss read
   0.94 to 1.70 % where they gave a figure. Longer self-bias resistors made
   the loop ring and skip output pulses at ss_cold, and a larger tail raised
   the mirror's systematic offset. The pair now charges a 0.8 pF integrator
   (VC) through a 2.6 kohm zero, and VC sets two 25 uA sources into EP and
   EN against fixed 25 uA sinks. The average holds the reference within
   1.5 mV and settles in about 15 ns. A 4.8 kohm zero rang, and skipped
   pulses at ss_cold once the input carried a duty offset.

Average of the outputs against their duty
   With the average held, the shared duty was still the gap between the
   average of an output and its duty at mid-supply crossings, because the
   rising and falling edges differ in shape. The gap ran from +0.06 % at ss
   and ff_hot to +0.9 % at ss_cold. The reference is now 0.5 % of VDD below
   mid-supply (R53 303 um, R54 297 um), which leaves a shared duty of -0.33
   to +0.31 % at the flips in the nominal duty runs of the five corners.

Duty sweep lost in the buffer
   The AC-coupled stages restore the duty of each path, so an offset of 0.6
   on the tanh source moved CLKP by only 0.5 % at ff_hot and stopped the
   clock at ss_cold. The duty bench now sweeps after the buffer. Each output
   is sliced at VDD / 2 moved by the sweep, in opposite senses for CLKP and
   CLKN, and the slices keep the duty error of the buffer.

Flips outside a narrow sweep
   A sweep of 0.3 on the tanh source covered about 2.7 % of duty, while the
   flips lag by one RC of the monitor (20 ns at tt, 26 ns at ss). At ss only
   10 of 16 samples gave a figure, and at ss_cold 4. The slicer sweep covers
   about 5.6 % (ff) to 9.8 % (ss) of duty each way over 115 ns ramps.

Runt pulses at the ends of the sweep
   A slicer sweep of 0.35 V reached 11 to 13 % of duty at ss and ss_cold.
   There the slices cut the narrow part of the slow output edges, and one
   sample of sixteen at ss_cold gave low pulses of CLKP that did not cross
   mid-supply. The sweep is now 0.28 V each way.

Output duties apart under mismatch
   Mismatch between the two output chains leaves the duty of CLKP up to 5 %
   off half at ss_cold (-3.9 to +5.1 % over fifteen samples), with CLKN off
   the other way, and up to 2.4 % off at ss. Centred on zero, the sweep
   missed the flip of one sample at ss_cold. An 18 ns run before the sweep
   now measures the duty of BUFP and BUFN at mid-supply and 0.1 V off it,
   and the sweep is centred where the two slices have the same duty.

Hysteresis of the comparator at 1 GHz
   Clocking the monitor at 1 GHz, to halve the quantisation of the flips,
   left the comparator short of its reset at ss and added about 2.5 % of
   hysteresis. The error read -0.96 % against -0.24 % at 500 MHz in the
   nominal run, so the clock stays at 500 MHz.

Start error of the averages in the first flip
   The sweep starts 6 to 10 % of duty away from half, and averages that
   started at mid-supply were still short of it at the first flip. In the
   nominal run at ss this moved the error by +0.33 % (-0.07 % against
   -0.40 % with the averages started at 8 %). They now start at 8 %, which
   leaves about a fifth of that at ss.

Cost of a duty sample
   At reltol 1e-4 the regeneration of the comparator near balance cut the
   time step, and one sample took 39 CPU-s at ff. The deck runs at reltol
   1e-3, which moved the figure by 0.02 % at ff. The five corners then took
   27 to 33 CPU-s a sample, two samples at a time (time of signoff sim with
   -j 2 over sixteen samples, commit 1254f21).

Supply current over the budget
   pll_outbuf draws 4.57 mA at tt (outbuf bench, 0.2 V a side) against
   3.5 mA in the power budget. The output stages take 1.81 mA of it and
   their drivers 0.98 mA for the 100 fF loads, the preamplifier 0.64 mA, the
   two self-biased stages 0.45 and 0.55 mA, and the duty loop 0.10 mA
   (split supplies, tanh source at tt). Cutting the second stage, the
   drivers and the output devices by a fifth gave 4.13 mA at tt, but no
   clock at ff and ff_hot and a swing of 86 % at ss. Cutting the second
   stage alone stopped the clock at ss_cold. The sizes stand.

10. Oscillator trim and its bench
---------------------------------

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

Crossing far above the window at the slow corners
   At ss_cold the window is 0.651 to 0.807 V and am_fm reads 0.075 % at
   its lower edge; the tail-step curves approach each other only near 0.85
   to 0.9 V. In the CI run of commit 68a02e9 the curves crossed 17 mV
   above VCEN at tt and 19 and 23 mV below it at ff and ff_hot; at ss and
   ss_cold they did not cross inside the window, and their difference,
   extrapolated, vanishes about 115 and 95 mV above VCEN. The crossing
   follows temperature about as the replica does but moves against the
   replica's threshold with the slow corners. With the curves
   of the CI run of commit 68a02e9, a move of 23 mV (first taken for one
   tap, which is 44 mV at tt; section 12) would give about 0.064 % at
   ss_cold and 0.046 % at ff's upper edge, and 46 mV 0.052 % and 0.053 %,
   by interpolation between the three tuning points. Steady tail-step runs of the
   oscillator bench's deck at ss_cold, band 4, trim 30, made outside the
   bench while looking for the cause (not committed), gave: bank switch
   nodes of the off bits pulled to VDD instead of VSS, no change of the
   curves; 10 uA more bias into div2, the output buffer or the window, no
   change; tt transistors with the res and cap high, the crossing about
   0.85 V; ss transistors with res and cap typical (trim 20, 0.40 V a
   side), about 0.78 V; trim 24 and 18 (0.32 and 0.28 V a side), no
   crossing, the +10 % curve 1.5 and 2.6 MHz above the -10 % one at the
   top of the window; a 2 pF MIM on the tail node raised the amplitude by
   a fifth at the same tail and, at the same amplitude, left the curves as
   they were. The runs point to the pair's own AM-to-FM, which grows as
   the amplitude falls and moves with the res and cap corner, and which
   the varactor replica does not copy; the DR-7 deck with a fixed MIM in
   place of the varactor, still to be written, would show it alone. Three
   attempts to meet the row are recorded in section 12; the miss stays
   open.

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

Oscillator bench past the 30-minute limit at ss_cold
   In the CI run of commit 7839495 every bench and corner ran at once, and
   the oscillator bench at the other four corners took 1605 to 2068
   CPU-seconds against about 930 to 1240 when run alone. At ss_cold the
   steady tail-step runs were repeated longer, and signoff stopped the bench
   at its default limit of 30 minutes, so no row of the bench was judged
   there. The bench is now allowed 45 minutes, and its cost stays on the
   pending list.

Longer steady rerun one step short
   When the first steady record was too short, the rerun was made exactly
   long enough for the first record's slowest time constant. At ss_cold the
   rerun read that node 0.04 ns slower (4.57 against 4.53 ns), its wait then
   ended after the record's measuring window, and the bench stopped with
   "tail steps not settled" (signoff sim at commit 7839495). The rerun now
   waits a quarter longer than the first record asked for.

Output buffer probed at a node that never settles
   The steady runs waited for the output buffer's bias, probed at the
   input of its first AC-coupled inverter. In the output buffer that clocks
   from 0.2 V a side that node sits on a self-bias far slower than any
   record, and at ss_cold its difference between a stepped and the nominal
   run never settled, so the bench stopped (signoff sim at commit 50a622a).
   The buffer is now probed at its input pair's source, whose gate
   capacitance is what loads the tank.

Window decision off the truth table at ss
   The oscillator bench's coarse window sweep settled 0.1 us a level, and
   at ss one decision disagreed with the VC_HI, VC_MID, VC_LO truth table
   (vco bench at commit 95885fd). Both sweeps now settle 0.3 us, and the CI
   run of commit 7839495 gave no wrong decision at tt, ss, ff and ff_hot,
   nor the ss_cold run alone at commit 1db8453.

11. Pump trim and loop re-centring
----------------------------------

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
   The VB capacitor is now 15 pF (section 6), and supply_ripple read
   -50.1 dBc at ss_cold (signoff sim of the model bench at commit 77dad92
   with that pll_window).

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

Bandwidth low at the upper window edge at ff_hot
   With the window read at the trimmed amplitude, the oscillator gain at
   ff_hot fell from 204 MHz/V at the lower edge to 151 MHz/V at the upper
   one, and the bandwidth there was 1.29 MHz against 1.4 (signoff sim of the
   model bench at commit f69d148). At ss_cold the same run of the loop gave
   1.80 to 2.13 MHz over the window. The zero resistor went from 9 to 10
   units (27 to 30 kohm), about 11 % more loop gain. Scaled by hand with R,
   the two corners' figures come to 1.43 to 1.89 MHz and 2.0 to 2.36 MHz.
   The sign-off run gives the measured figures (datasheet section 4).

12. Window centre against the loop bandwidth
--------------------------------------------

The three attempts below were made to meet am_fm at ss_cold (0.0753 % at
the lower window edge in the CI run of commit 68a02e9). Each was a change
to a copy of commit 5de1727, run with ``signoff sim signoff/pll.toml BENCH
--corner C`` and not committed; the run folders were kept outside the
project.

Tap step read as half its size
   The comments of pll_window gave the mirrors' currents for a 10 uA input,
   but the block runs from IB_AUX, 20 uA at tt. The tap string carries
   40 uA, a tap is 44 mV at tt (31 mV at ss_cold, 58 mV at ff_hot, since
   IB_AUX rises with temperature), and VCEN sits about 132 mV above the
   replica's source, not 68 mV. The tap estimates of section 10 took a tap
   as 23 mV, so their "one tap" and "two taps" are half and one real tap.
   The comments now give the real currents.

Attempt 1: centre two taps up, which lost the bandwidth
   VCEN five taps above the replica (vco bench at five corners) met am_fm
   at ss_cold (0.0464 %) and at ff (0.0402 %), but the window then spanned
   0.99 band steps at ss, and at ff_hot VC_HI was never set up to 1.24 V:
   with the upper edge at 1.12 V and VDD at 1.71 V, the 100 k preamp loads,
   at 1.6 times the tt tail current, left the input pair in triode. With
   43 k loads and the edge resistors at L 24 (0.24 of the amplitude), the
   vco bench met every row at five corners: am_fm 0.0224, 0.0195, 0.0398,
   0.0465 and 0.0205 % at tt, ss, ff, ss_cold and ff_hot, window 1.50,
   1.04, 2.56, 1.51 and 1.45 steps. The model bench then read the loop
   bandwidth at the upper edge at 1.22, 1.06 and 1.29 MHz at tt, ss and ff
   (at least 1.4), where the varactor flattens and Kvco fell to 122, 103
   and 144 MHz/V, while ss_cold gave 1.63 to 2.29 MHz. The bandwidth spread
   over the corners and the window, 2.29 against 1.06 MHz, is 2.16 to 1,
   wider than the 1.86 to 1 of the 1.4 to 2.6 MHz row, so no pump current
   or zero resistor holds both ends. At ff_hot the model bench stopped,
   because it chose the band at the middle trim code and the trimmed code
   put 4.000 GHz below its tuning points; the loop benches now choose the
   band at the centre code, as the logic does. The centre went back to
   three taps.

Attempt 2: a higher amplitude target
   The amplitude target went from 0.21 to 0.24 VDD (AMP_LO and AMP_HI at
   0.200 and 0.2125 VDD above a bias at 0.725 VDD), with a 2 pF MIM on the
   tail node so that the trim still reaches it at ss_cold. The vco bench
   gave am_fm 0.0727 % at ss_cold (0.409 V a side, trim 28, crossing 65 mV
   above VCEN) and 0.0630 % at ff (0.439 V, trim 14, crossing 15 mV
   above VCEN), both at the lower edge: the larger swing steepened the
   frequency change for a tail step on both sides of the crossing, and the
   window, which scales with the amplitude, widened with it.

Attempt 3: centre one tap up
   VCEN four taps above the replica, the largest common move that the
   bandwidth could leave room for, gave am_fm 0.0610 % at ss_cold (vco
   bench, lower edge 0.679 V) and a bandwidth of 1.32 MHz at the upper edge
   at ss (model bench, Kvco 129 MHz/V there), so both rows missed.

What the attempts show
   The tail-step curves cross 17 mV above VCEN at tt, 19 and 23 mV below it
   at ff and ff_hot, and 95 to 115 mV above it at ss and ss_cold, while the
   loop bandwidth leaves no room to move the centre up at the corners that
   do not need it. Only ss_cold needs the move. A common tap, a wider or
   narrower window and a larger swing each trade am_fm at ss_cold against
   the bandwidth or against am_fm at ff. What would meet both is a centre
   offset that rises at the slow, cold corner and stays put at the others,
   for example a tap string fed by a current that falls with temperature in
   place of IB_AUX, which rises with it; that needs a new reference in
   pll_bias and a new run of every bench at five corners, and is not built.

Lock time over 4 us once the band follows the centre code
   With the loop benches choosing the band at the centre trim code, as the
   logic does, the CI run of commit c24654e chose band 29 at ff (code 12 at
   the centre band) where the middle code had given band 28, and lock_time
   rose from 2.09 to 4.15 us; at ss_cold, on the same band 4, it rose from
   3.70 to 4.26 us. The settling run itself (settle, 0.77 and 1.04 us) and
   the paired steps stayed close to the model, and the static phase error
   at the far edge at ff is 6.0 ps. The cause is not yet found, and the row
   stands on the pending list with both figures.

Duty runs at the lowest priority stopped at the 30-minute limit
   The four duty runs at ss, ff, ss_cold and ff_hot were first started at
   the lowest priority beside a CI run. The CI run's benches took every
   core, the first sample of each corner had not finished after 30 minutes,
   and signoff stopped it, so the row was not measured there. The runs were
   repeated at normal priority once the CI run had ended, and all 16
   samples of each corner finished.

Steady rerun still short away from the lock band
   Outside the oscillator bench, the steady tail-step runs at tt at band 4
   (an exploration of the crossing against the band, not committed) read
   div2's bias settling in 5.18 ns on the longer rerun, and the rerun's
   quarter more wait again ended after its measuring window, so the runs
   stopped with "tail steps not settled". A fixed 45 ns record went past
   that and then found the output buffer's bias at 75.8 ns, and the
   exploration was dropped. The bench at the lock band is not affected, but
   the rerun rule can fall short again where the nodes settle more slowly.


13. Bias of the window, band choice and trim range
--------------------------------------------------

Commits 3f39100, 709b01c, 19a1173, dd77ca1, c8e662f and f6bd4d8 named in
this section are not in this history. The seven-bit trims of c8e662f and
f6bd4d8 were side branches, and the work of the other four is in commit
d0dc541. Their figures are those that their runs printed.

Window and duty monitor on one bias output
   pll_top fed pll_window and pll_duty_mon from IB_AUX through equal W 2 /
   L 1 diodes, so each got about 10 uA, while the oscillator, loop, ripple,
   VB and noise decks gave the window the whole 20 uA. VCEN in the product
   sat 40 mV under the benches' at tt. pll_bias now has one output for each
   consumer: IB_WIN (20 uA, two units) for the window and IB_AUX (10 uA,
   one unit) for the duty monitor. The window keeps the current at which
   its tap and the attempts of section 12 were run, so those attempts stand
   at the product's bias. The oscillator bench prints an operating point of
   pll_top beside its own deck (0.0007 mV of VCEN and 0.017 % of current
   apart at tt, ``signoff sim signoff/pll.toml vco --corner tt`` at commit
   8ba9470).

pll_top operating point stopped on a missing cell
   The first operating point of pll_top from the oscillator bench stopped
   with "unknown subckt pll_pfd", because signoff hands a command bench the
   netlists of the cells listed for it and the bench listed only the
   oscillator's loads. The bench now lists every block.

Lock band one higher at 200 steps a cycle
   With the band chosen at 200 steps a cycle and at the window's VCEN, tt
   locks on band 15 (lock point 0.915 V, VCEN 0.879 V) where the choice at
   50 steps had given band 14, and ff on band 29 in both the oscillator and
   the loop benches, where the oscillator bench had chosen 28. Trap at 50
   steps a cycle runs the tank about 0.13 % slow, which moves every lock
   point by about 26 mV, enough to swap two bands whose lock points lie
   about 38 mV either side of VCEN. In the CI run of commit 76f34b3 the
   oscillator, model and loop benches chose one band at each corner: 15, 3,
   29, 4 and 28 at tt, ss, ff, ss_cold and ff_hot.

Headroom ruled out as the cause of the offset at ss
   The tail-step curves cross about 97 mV above VCEN at ss_cold and
   113 mV above it at ss (1.71 V), 5 mV below it at ss and 1.89 V, and
   16 mV above it at tt. The oscillator bench's steady decks at those
   points (commit 6c54ae3) were rerun with the tail node and the devices'
   VDS and VDSAT saved. Neither the tail mirror nor the pair leaves
   saturation anywhere in the cycle: the least mirror margin is 0.41 V (ss,
   1.71 V), the least pair margin at the trough 0.06 V (ss, 1.89 V), and the
   margins do not follow the offset (ss_cold and ss at 1.89 V have the same
   mirror margin, 0.57 and 0.58 V, and offsets of +97 and -5 mV). Raising
   only the oscillator's own supply to 1.89 V at ss_cold lifted the tail
   node by 0.155 V but moved the crossing only from +96.5 to +89.3 mV and
   am_fm from 0.0757 to 0.0718 %. At ss the crossing itself moves by 14 mV
   from 1.71 to 1.89 V, while VCEN moves by 132 mV with VB, so the offset
   follows the replica centre riding on VB, not the core. No circuit change
   was made, and am_fm at ss_cold stays pending for the measured null.

Trim range short for a coil of Q 9 to 13
   The tail units needed at the lock band to reach 0.21 VDD were read at
   five corners with the coil's series resistance scaled to Q 9, 11 and 13
   (read_trim with div16 in reset, VCTRL at VCEN, commit 8ba9470, a
   scratch copy of the oscillator level outside the project). They span
   21.6 units (ff_hot, Q 13) to 66.5 units (ss_cold, Q 9), a ratio of 3.1,
   against 24 to 55 today. At Q 11 the lock-band code already sits at 31.0
   at ss_cold and 1.2 at ff_hot, and at ff_hot one unit is 4.3 to 5.1 % of
   the amplitude. No five-bit scale meets both ends with a 4 % LSB, and a
   six-bit one only with a unit of 0.76 to 0.78 of today's and no spare
   code. Seven bits of half units over 12 fixed units place every corner
   and Q at least 16 codes from each end with an LSB of at most 2.7 %
   (five points simulated). The pump follows the tail, so the bandwidth
   moves with Q as well (about 1.25 MHz at ff_hot with Q 13 and 2.8 MHz at
   ss_cold with Q 9, scaled from the CI figures), which the pump scale of
   the measured-null stage must take out. Not built; the row trim_range
   stands on the pending list.

Duty bench too slow for five corners
   The out-and-back sweep of 115 ns each way cost 35 to 40 CPU-s a sample
   (``signoff sim signoff/pll.toml duty -j 2`` at tt and ss_cold, commit
   6c54ae3), so 16 samples at five corners would not fit CI's time. A
   coarser step moved error_pct by 0.02 to 0.06 %, and shorter ramps left
   part of the averages' lag uncancelled, so neither was taken. The old
   centring run also measured a buffer still ringing after start-up (its
   shared duty settles in up to 44 ns at ss_cold for the samples with most
   mismatch), and moving its 500 MHz clock by 0.5 ns moved one tt sample by
   0.10 %. The bench now scans only until each flip, after the buffer has
   settled, and reads the threshold from the averages fitted as RCs of
   their clocks (rms misfit at most 0.15 mV in 80 runs, and a run fails
   above 0.5 mV). A sample costs about 9 CPU-s. Against a slower reference
   (the old method at a quarter of its rate, averaged over two clock
   phases, 12 seeds) the new bench agrees within 0.052 % and the old one
   was up to 0.173 % off. Two of 32 seeds moved by more than 0.1 % against
   the old bench (tt seed 10 by +0.101 %, ss_cold seed 9 by +0.152 %), and
   the reference sides with the new figure in both. The scan covers a
   monitor offset from about -1.4 to +2.5 %; a sample beyond it gives no
   figure and fails the row.

Lock time set by the settling run's time step
   The settling decks of the loop bench at the five corners (commit 6c54ae3,
   before the shared band choice, so on that commit's bands) were rerun
   with the maximum step halved from 50 ps. The table gives the lock time,
   the static phase error over the last 0.5 us and the run's CPU time on
   this machine.

   ========  =======  ==========  ===========  ======
   Corner    Step ps  Lock us     Static ps    CPU s
   ========  =======  ==========  ===========  ======
   tt        50       4.371       4.43         263
   tt        12.5     1.433       4.78         652
   tt        6.25     1.461       6.67         1189
   tt        3.125    1.416       6.72         2180
   ss        50       4.314       1.12         251
   ss        12.5     2.436       2.56         647
   ss        6.25     2.424       2.93         1162
   ff        50       3.680       5.97         265
   ff        3.125    1.667       4.98         2202
   ss_cold   50       none        1.01         274
   ss_cold   12.5     3.048       0.71         629
   ss_cold   6.25     3.149       1.04         1170
   ss_cold   3.125    3.150       0.85         1929
   ff_hot    50       1.780       1.19         256
   ff_hot    12.5     1.735       0.98         645
   ff_hot    6.25     1.771       1.01         1217
   ========  =======  ==========  ===========  ======

   At 50 ps the lock time was set by late jumps of the phase error, and at
   ss_cold the error never stayed within 1 ps. From 12.5 ps down the lock
   time moves by at most 0.10 us, but the static phase error moves by up to
   1.9 ps (tt) between 12.5 and 6.25 ps, and by at most 0.19 ps between
   6.25 and 3.125 ps at the two corners run at both (tt, ss_cold). The
   bench runs at 6.25 ps. The ff run at 6.25 ps and the ss and ff_hot runs
   at 3.125 ps were not made, so the criterion of 0.2 us and 0.2 ps is
   shown at tt and ss_cold only. At 6.25 ps the settling run costs about
   1200 CPU-s a corner against 260 at 50 ps. The linear loop alone gives
   3.1 us at ss_cold (the sampled model from the same start), so the
   corner keeps about 20 % margin to the 4 us row.

Phase-noise plot off the printed jitter
   The plot generator rebuilt the loop from the model bench's printout with
   the large-signal pump current (icp_ua), while the bench's estimate uses
   the small-signal gain at the lock point (icp_small_ua). At tt in the CI
   run of commit 76f34b3 the sources then integrated to 0.6117 ps against
   the 0.5606 ps printed, and the generator stopped, as its 1 % check asks.
   It now reads icp_small_ua and gives 0.5606 ps from the same record. Its
   test prints the large-signal current 9 % high, so reading the wrong one
   fails.

Benches slowed by more decks than cores
   signoff starts a command bench on each of the 8 cores, and the
   oscillator, model and loop benches start two or three ngspice runs each.
   In the CI run of commit 76f34b3 the oscillator bench took 1599 CPU-s at
   tt against 1039 alone (``signoff sim`` at commit e15dc3c). One band deck
   of that run (vco bench, tt, band 0) took 11.3 CPU-s alone, 11.8 CPU-s
   each with 8 copies at once (12.1 s of wall time) and 16.0 CPU-s each
   with 16 copies, which took 33 s against about 24 s for two rounds of 8
   (twice the round that was run). Every
   run of the command benches now holds one of as many core tokens as the
   machine has cores (lock files in the run's spec folder), so the benches
   of one sign-off run never run more decks than cores. Listing the loop
   benches first in the configuration did not make them start first:
   signoff still started the oscillator and model benches at once and the
   loop benches about 19 minutes later, as they freed their cores. The CI
   run of commit 3f39100, with the same circuits and benches as that of
   76f34b3, took 56.0 minutes against 72.2 (3323 s of spec checks against
   4295), and the oscillator, model and loop benches 23178 CPU-s against
   30640.

Seven-bit trim moved am_fm
   The trim of 24 + code half units (code 0 to 127, pump in ratio, logic
   over seven bits) was built on side branches and run on the oscillator
   bench, one ``signoff sim signoff/pll.toml vco`` run a corner. With half
   units throughout (commit c8e662f, tail devices of W 3.4 with the diode
   doubled, 254 um of switches on TAIL) am_fm read 0.0725 % at tt, 0.0523 %
   at ss, 0.0499 % at ff and 0.0346 % at ff_hot, and the ss_cold run
   stopped because its tail steps never settled. With 12 fixed units,
   whole units for T1 to T6 and a half-width unit for T0 (127 um of
   switches on TAIL, the schematic of commit f6bd4d8) am_fm read 0.0482,
   0.0439, 0.0437 and 0.0784 % at tt, ss, ff and ss_cold, the ss band moved
   from 3 to 4, and the tt amplitude landed 4.29 % over its target, near
   the 5 % row. ff_hot was not run. At tt the amplitude landed 0.6 % under
   the target in the first build and 4.3 % over it in the second, and the
   five-bit trim lands it 2.9 % over. Scratch tail-step runs at tt, band
   15 (commit c8e662f, a copy of the bench outside the project) separated
   the two causes. The five-bit core read 0.0436 % at 0.387 V and 0.0548 %
   at 0.346 V, so a smaller swing raises am_fm. The first seven-bit core
   read 0.0688 % at 0.386 V, so at equal swing the switches' drain width on
   TAIL raises it too, and with switches of W 1 a half unit it read
   0.0533 % at 0.390 V. The trim stays at five bits and the row trim_range
   stays open until the measured null re-centres the window on the trimmed
   oscillator. The ss_cold stop came from the steady runs' settling rule,
   which read the output buffer's bias difference (an 18.7 mV step with
   about 0.4 mV of wander) as never settling.

Logic model one band below the benches
   Tables written from the CI run of commit 76f34b3 put the model's band
   one below the benches' lock band at all five corners. The model took
   each band's frequency from f_centre_ghz and a uniform band_step_pct. The
   first is read at 50 steps a cycle and scaled to every band by the centre
   band's shape, which left it 0.12 to 0.23 % slow, about half a band step.
   The second is a mean, 0.08 % of frequency below the local step at ss, so
   even corrected it chose band 4 there. The model now takes each band's
   frequency at VCEN from the oscillator bench's band table, scaled to the
   band choice's 200-step reading of the lock band, and chooses with a port
   of pll_band_search. Its trim search also ended two codes off at ff,
   because the oscillator deck's comparators sit up to about 1 % of the
   target from the window bench's thresholds, so a threshold is moved to
   just beyond any oscillator-deck read that disagrees, by at most 1.5 %.
   With tables from the same run the model's band and trim equal the
   benches' at all five corners (``signoff sim signoff/pll.toml logic``,
   36 cases, no failure).

Loop bench past its time-out
   In the CI run of commit 709b01c the loop bench at ff had not ended after
   its 45 minutes, so lock_sign, settle, model_agreement and lock_time gave
   no figure at ff and the run failed after 4080 s. Its settling run at a
   6.25 ps step costs about 1200 CPU-s on this machine, machines of the
   same kind differ by up to four times in a whole sign-off, and it ran
   beside the three ten-cycle runs, which took one worker between them. The largest step went back up
   with ngspice's truncation-error factor trtol held at 1 instead of the
   default 7, which had let the step grow over the PFD's pulses. The table
   gives the settling run alone (``signoff sim signoff/pll.toml loop``, one
   corner, on the working tree of commit 709b01c with the step and trtol
   changed in the deck; the ff row at 6.25 ps is the CI run of commit
   3f39100 at the default trtol).

   ========  =======  ======  ==========  ===========  ======
   Corner    Step ps  trtol   Lock us     Static ps    CPU s
   ========  =======  ======  ==========  ===========  ======
   ss_cold   50       1       2.672       8.778        439
   ss_cold   25       1       2.599       8.738        511
   ss_cold   12.5     1       2.474       8.960        718
   ff        50       1       1.715       4.997        705
   ff        25       1       1.684       4.854        944
   ff        25       1       1.720       4.906        286
   ff        6.25     7       1.62        5.453
   ========  =======  ======  ==========  ===========  ======

   The two ff runs at 25 ps differ in the lock band's trim and in the run
   beside them: the second is the bench with every change below, alone on
   the machine, and the first ran beside other studies (its CPU time is
   inflated by that). From 50 to 25 ps the lock time moved by at most
   0.07 us and the static phase error by at most 0.15 ps; from 25 to
   12.5 ps at ss_cold by 0.12 us and 0.22 ps, just over the 0.2 ps of the
   earlier criterion. The bench runs at 25 ps, one halving inside the
   study. tt, ss and ff_hot were not run at trtol 1. The static phase
   error at ss_cold reads 8.7 ps at trtol 1 against about 1 ps at the
   default trtol of the table above on an older commit; the lock band,
   trim and pump of that commit differ, and the two settings were not run
   on one commit at ss_cold.

   Three more cuts went in. The three ten-cycle runs now run at once beside
   the settling run, the oscillator bench's trim and window runs inside the
   loop bench run at that bench's own three slots throughout (before, the
   loop bench set its pools to two inside the trim and one after), and
   every deck without a noise
   analysis runs under ngspice's KLU solver: a band deck at ss_cold took
   19.4 CPU-s against 22.6 and read tank waveforms equal to 1e-8, and an
   AC filter deck gave the same figures (ngspice 45 stops a noise analysis
   under KLU with "Noise simulation is not (yet) supported", so those decks
   keep the default solver). The loop bench at ff then took 578 s of wall
   time and 1163 CPU-s (``signoff sim signoff/pll.toml loop --corner ff``
   on the working tree of commit 709b01c), against 2362 CPU-s in the CI run
   of commit 3f39100; its settling run took 286 CPU-s. A ten-cycle run at
   50 steps a VCO cycle instead of 100 was tried at ss_cold and moved the
   step20 correction from 11.12 to 12.48 ps (12 %), so it stays at 100.

   In the CI run of commit 19a1173 the loop benches took 1292 to 1382
   CPU-s a corner and 857 to 1202 s of wall time, against 45 minutes
   allowed, and the whole run took 35.8 minutes against 56.0 for commit
   3f39100. Its lock times read 2.484, 2.412, 1.720, 2.594 and 1.557 us at
   tt, ss, ff, ss_cold and ff_hot and its static phase errors 1.29, 2.21,
   4.91, 8.70 and 2.26 ps. Against the CI run of commit 3f39100, whose
   oscillator decks ran without KLU, am_fm moved from 0.04369 to 0.04385 %
   at tt and from 0.04228 to 0.04249 % at ff, stayed at 0.03813 % at ss,
   0.07566 % at ss_cold and 0.02081 % at ff_hot, and the bands and trim
   codes stayed the same at all five corners.

   Commit 19a1173 set the oscillator bench's worker count to four from the
   loop bench, but that bench's slot semaphore is made at import with
   three, so its runs stayed at three at once; the setting, and the loop
   bench's own worker count that only fed it, were taken out with no
   change in the runs at once.

Trim range by a range on IB_VCO
   A third attempt at the trim range for a coil of Q 9 to 13 leaves the
   core and its five-bit trim as they are and scales the oscillator's bias
   current instead, so that no switch is added on TAIL and a coil of Q 11
   keeps today's figures at a scale of 1. Two scratch copies of commit
   dd77ca1 outside the project had the coil's series resistance scaled and
   the multiplier of the IB_VCO output pair of pll_bias changed from 10 in
   the netlist, and each ran the oscillator bench at one corner
   (``signoff sim signoff/pll.toml vco``).

   ========  =====  =====  ==========  ========  ========  =======  =======
   Corner    Q      Scale  Lock code   Margins   Ampl. %   LSB %    am_fm %
   ========  =====  =====  ==========  ========  ========  =======  =======
   ss_cold   9      1.4    24          24 / 7    -0.25     2.24     0.0713
   ff_hot    13     0.8    4           4 / 27    +4.26     3.81     0.0219
   ========  =====  =====  ==========  ========  ========  =======  =======

   Margins are the codes to the bottom and top ends. Both lock bands trim
   inside the amplitude row with an LSB under 4 % of the amplitude, and
   am_fm keeps its state at both corners (met at ff_hot, missed at ss_cold
   as at Q 11, where the window's offset from the null sets it). The centre trim at band 16 still ends at code 31 (ss_cold) and
   0 (ff_hot). The other entries of the trim-range table lie inside 24 to
   55 units at a scale of 1, so three scales cover the table. Not built:
   the range switches on the IB_VCO output in the schematic, the logic's
   step to the next scale when the search ends at an end code, the pump's
   share of the scale so that the bandwidth stays put, and the model's and
   benches' range. The row trim_range stays on the pending list.

Range units narrower than the reference's
   The first build of the range scaled IB_VCO by 0.8 and 1.4 in units of
   two of its ten 10 uA output pairs, and IB_CP in units of W 3.2 um beside
   a fixed part of W 6.4 um, so that both outputs followed one range. IB_CP
   read 21.08 uA against 19.90 uA at tt at the middle range (oscillator
   bench's operating point, working tree before this fix), 5.9 % high,
   because the narrow pfets of L 1 um give more current per width than the
   W 8 um diode that they mirror. Every unit is now the W 8 um, L 1 um pair
   of the other outputs: IB_VCO is five fixed units and two switched halves
   of five, IB_CP one fixed unit and two switched units, so the range is
   0.5, 1.0 or 1.5. At the middle range IB_CP reads 19.90 uA and IB_VCO
   99.50 uA at tt, as before the range, and the three spans of 12 to 27.5,
   24 to 55 and 36 to 82.5 units cover the 21.6 to 66.5 units that a coil
   of Q 9 to 13 needs.

Range step in lock through the cascode bias
   The first switched halves were turned on and off at their cascode gates,
   which a transmission gate tied to VPC or a pfet pulled to VDD. Switching
   the trim of the Q 11 lock band from code 31 of the middle range to code
   13 of the high one with VCTRL held, as the tracking in lock does, tied
   the high half's gates, at VDD, to VPC. The charge lifted VPC, which its
   1/8-unit diode restores slowly, so every cascode of pll_bias went off,
   the tail fell from 2.19 to 0.58 mA and the amplitude to 0.075 V at
   ss_cold, and 40 ns later the tail was still at 1.9 mA (``TRIM_STUDY_PART=
   step signoff sim benches/trim_study.toml trim`` at ss_cold, working tree
   of commit f2a2cae). Output pairs steered by nfets lost the current
   instead, because the core's mirror diode sits near 1 V at ss_cold and
   an nfet with its gate at 1.71 V barely conducted, so the tail at code 31
   read 1.27 mA. Each half now keeps its mirror and cascode on and is
   steered by a pfet to its output or by an nfet to VSS. The same step then
   dips the tail to 1.50 mA for about 2 ns and moves the phase by 3.7 ps at
   ss_cold, and 2.9 ps for code 0 to code 24 of the low range at ff_hot,
   with the tail at 2.19 and 2.53 mA before the step (``make trim_study``
   at commit 3a40f4b).

14. Drawn bank and start-up
---------------------------

Bank steps bent by the hold resistors
   The 50 kohm hold resistors of the switch nodes were res_high_po of
   W 0.35, L 55 um, whose capacitance is the same on every bit. It adds a
   larger share to the small bits' off state, so the bank's steps rose with
   the bit: bit 4 weighed 17.4 units of bit 0 and the step error was
   0.38 LSB at tt on the schematic (AC point of the bank deck, working
   tree). The resistors are now res_xhigh_po of L 8.8 um (65 kohm), with a
   seventh of the area, and the schematic's step error is 0.05 LSB or less
   at tt, ss and ff (bank bench, working tree).

Bank capacitance read at Vds = 0
   The bank deck first read each code from one small-signal AC point.
   There every switch sits with its source and drain at the same 0 V, where
   the transistor model swaps source and drain on the sign of a difference
   of about 1e-24 V. A bit whose switch landed on the other side read 5 %
   more off capacitance a unit, so bit 3 weighed 8.52 units of bit 0 at ss
   and the step error read 0.42 LSB, and 7, 8 and 9 switch units gave 8.35,
   8.52 and 8.31 (working tree). The deck now drives the two sides in
   antiphase at 4 GHz and 0.21 VDD a side, as the locked tank does, and
   takes the capacitance from the fundamental's quadrature current; the
   schematic then reads 0.026 to 0.047 LSB at the three corners.

Fixed wiring on the small bits
   In the first drawing every bit's lines ran to a metal3 track in a
   channel and a strap to its switch. That wiring is about the same for
   every bit, so the small bits carried far more of it a unit and the step
   error read 1.13 LSB at tt and 1.30 at ss on the extraction (the bank
   deck's AC point of the time, working tree). The lines of
   bits 0 to 2 now end on their switch's drain and source stripes, only
   bits 3 and 4 keep tracks, and the lines of bits 2 to 4 are drawn wide
   and close so that every bit carries about the same wiring a unit.

Rule violations in the first drawing
   The first build of the script failed Magic's rules at a gate connector
   0.125 um from a via pad (metal1), gate vias without metal2 around them,
   metal3 tracks too narrow for via2, a notch in a 3 um metal4 bus that the
   large-metal rule flags, and switches more than 15 um from a tap. The
   connector moved out, the vias got 0.4 um pads, the tracks and the buses
   (3.5 um) widened and a tap column was added beside the switches. Two
   hold resistors placed at the unit's via position instead of its line
   shorted B0 and B1 in LVS and were moved.

Old layout kept after a failed script
   A Tcl error in the layout script stopped Magic before it wrote the GDS,
   and Magic still exited 0, so the previous GDS was checked in its place.
   The layout target now deletes the GDS before Magic runs and fails when
   no new one is written.

Bank step smaller on the drawn bank
   On the extraction the bottom plates, their lines and the switch nodes'
   wiring raised each bit's off capacitance, so the step fell by 16 to 21 %
   (11.84 fF against 14.53 fF at tt, 9.51 against 12.05 at ff), and OUTP
   gained 152 fF of wiring a side, 56 fF of it to VSS. Re-centring the
   fixed MIM alone could not keep both the highest band at ss and the
   lowest at ff inside the specification's coverage, because the span had
   lost more than the 59 fF that the schematic left between them. The unit
   MIM is now 3.25 um square (23.1 fF against 18.9 fF), which brings the
   extracted step to 15.47 fF at tt, 18.68 at ss and 12.59 at ff, and the
   fixed MIM is 19.35 um square, so that the extracted bank at code 0 at ss
   and at code 31 at ff each keep about 60 fF of capacitance a side from
   the coverage limits (bank bench against the schematic of commit
   8e2f4b8, working tree).

Trim read before the detector settled
   The oscillator bench read AMP_HI and AMP_LO 20 ns after the tank
   started, while the amplitude detector's hold settles with about 10 ns.
   On the extracted bank at ss the lock trim landed on a code whose
   amplitude was 5.9 % over the target with AMP_HI still low, and the row
   amplitude_trim read 5.66 %. The same run read AMP_HI high at 100 and at
   300 ns (working tree). The logic reads after 0.32 us, and the bench now
   reads at 50 ns, where the detector is within 0.3 mV of its final level.

Start-up margin under 2 at the low bands
   The small-signal margin of the pair over the loss is least at band 31,
   at the low end of the control range, where the coil's parallel loss is
   largest because it falls with the square of the frequency. At the centre
   trim code it read 1.41 at ss, 1.48 at ff_hot, 1.55 at ss_cold, 1.66 at
   tt and 2.00 at ff (oscillator bench's start-up deck, schematic, working
   tree), and at the lock band with the lock trim 1.53 at ff_hot. The coil
   takes 60 to 73 % of the loss, so only the pair's gm at the same current
   can raise the margin. Widening the pair from W 30 um to 45, 60, 72 and
   90 um raised the margin at ss to 1.74, 1.96, 1.99 and 2.22. At W 75 um
   (fixed MIM lowered by the added 108 fF) the oscillator bench at ss read
   a margin of 2.08 but am_fm 0.082 % against 0.038 % at W 30, with the
   tail-step curves no longer crossing inside the window, and at W 90 um
   the steady tail-step runs did not settle within 84 ns. The pair's own
   AM-to-FM grows with its width, so the pair stays at W 30 um until the
   window's centre follows the measured crossing; the row is open.

Loop bench stopped by the VCTRL wire estimate
   The loop bench adds the plain capacitors on VCTRL of pll_top and pll_vco
   to the node capacitance that it simulates, and stopped when pll_vco lost
   its VCTRL estimate to the drawn bank (CI run of commit 0e371ec, model
   and loop benches at every corner). The bank's VCTRL wiring is in its
   extraction, which the node deck simulates, so pll_vco may now hold none.

Oscillator bench past its time limit
   With the extraction in every run, the oscillator bench at ss_cold spent
   about 2600 CPU-s and reached its 45-minute limit waiting for cores (CI
   run of commit baa1e82), so the run could not pass. The oscillator, model
   and loop benches are allowed 90 minutes, and in the CI run of commit
   e8b167d the whole run took about 69 minutes. Making the benches cheaper
   is still open (pending row loop_bench_cost).

15. Cost of the sign-off
------------------------

Runs copied between benches
   Within one sign-off run the oscillator, model and loop benches copied
   the window, band choice and trim runs from whichever bench had run them
   first, so a wrong run reached three benches and a bench run alone did
   other work. The store was removed, and every bench now simulates each
   deck that it reads, at the cost stated in datasheet section 9.

Lock time read early from a short settling run
   The static phase error keeps drifting after lock (at tt from 6.3 ps at
   2 us to 5.9 ps at 3 us), so a settling run whose final window ends
   before about 3 us reads a wrong final value and a short lock time
   (1.24 us at a 2 us stop against 1.38 us at 5 us, tt). A shorter run must
   take its stop from the sampled model's lock time with a margin, and
   fail where the lock reaches into the final window.

Trim trial cost set by the detector
   A trim trial waits 50 ns because the amplitude detector's hold node
   climbs about 200 mV from its level without signal, while the tank
   itself is within 0.1 % of its amplitude by 6 ns (tt, band 16, code 16).
   Neither 20 steps a cycle (64.6 against 57.7 CPU-s) nor a preset of the
   hold node by .ic (the node sagged 14 mV as the tank started) shortened
   it, and every ACLK edge kicks the hold node by 15 to 20 mV, so a second
   code in the same run needs about 30 ns more. The cut must come from
   fewer confirmation runs, with the amplitude read from short steady runs.

Coarser steps for the Kvco points and the ripple step
   Kvco points at 100 steps a cycle started at 3 ns moved the upper edge's
   Kvco by 0.8 % and the lock point by 13 mV (tt), because the frequency
   had not settled and the two runs of a pair settle differently. The
   ripple step at 50 steps a cycle read the core's pushing as 10.07
   against 8.65 MHz/V and moved the sideband by 1.1 dB. Both stay at 200
   steps a cycle.

Fewer steps for the tail-step runs
   The steady tail-step run at the lower window edge at tt read -0.04635 %
   at 50 steps a cycle, -0.04687 % at 40 and -0.04721 % at 32, which is too
   large a move for a row judged at 0.05 %, and 32 steps cost no less than
   50 because the solver took more iterations a point. The runs stay at 50
   steps a cycle.

16. Cheaper bench runs
----------------------

Supply pushing read from one stepped run
   The model bench stepped VDD and then VB inside one 60 ns run and took a
   straight-line drift out of the four windows. After each step the
   frequency recovers with about 4.5 ns, and the start-up creep is still
   0.14 MHz/ns at 10 ns, so the straight line under-corrected each segment
   by about 0.6 MHz. At tt (model bench functions called alone at commit
   3897a70, extracted bank) the run read the core's pushing as +8.65 MHz/V
   and VB's as -198 MHz/V, and the sideband as -47.6 dBc. One run a level,
   each from its own operating point, reads -11.08 and -183.7 MHz/V and
   -41.1 dBc, and a stepped run with a 30 ns start and 20 ns a level reads
   -4.35 and -187.7 MHz/V. The level runs are now the measurement. The row
   supply_ripple keeps about 1 dB of margin at tt and misses at ff
   (-39.80 dBc) and ss_cold (-39.93 dBc) in the CI run of commit cc6080c,
   where the VB pushing through the VB network dominates.

Band table from the bank driven alone
   The bank's capacitance at every code, driven at the tank's swing and
   frequency, with bands 0 and 31 fitting the coil and a fixed capacitance,
   put band edges up to 0.064 % (bottom of the control range) and 0.097 %
   (top) off the 32 band runs at tt (commit 52a95b1, extracted bank). The error follows bank bits 3 and 4
   and did not move with a drive at each code's own frequency and swing or
   a longer settle, so the running tank sees those bits differently from
   the bank driven alone. Bands 12 and 20 were added to the fit with a bow
   and a bit-4 term, which leaves 0.031 % (commit 2615bee). Fitted to all 32 bands, three
   such terms still leave 0.0195 %, so 0.02 % needs a bank deck that sees
   what the tank sees rather than a better fit.

Window flip moved by the VCTRL step
   A step of VCTRL kicks the window's edge nodes EH and EL through the
   comparators' input pair, and the kick decays with their 72 ns time
   constant. A single read of 22 levels put the upper flip at ff_hot 2 mV
   high (1.003 against 1.001 V, commit 8bd3362, extracted bank). The read now runs each threshold alone and
   starts it at its first fine level.

Trim confirmation dearer than the search
   Confirming the derived word and its neighbour with two trial runs cost
   183 CPU-s at tt, where the full search ends on its first trial (about
   77; commit 70e8cbb, extracted bank). The search now confirms the final word alone, and the amplitude per
   unit comes from short runs at the lock word and its neighbour.

CPU time taken under load
   The same 200-step deck of the model bench cost 2.9 ms a step on a quiet
   machine and 4.7 ms with the load average at 10 (tt, commit 3897a70), so CPU-seconds of runs taken at different
   loads cannot be compared. Cost figures in the datasheet come from whole
   bench runs, and each comparison of two settings ran both at one load.

Ten-cycle runs at 50 steps a cycle
   At tt (loop bench functions called alone at commit 35de3db, extracted
   bank) the paired step response at 50 steps a cycle read a model error of
   2.78 % of the step against 4.59 % at 100 steps, with the same sign, no
   slip and a first phase 0.01 ps apart. The trap error that the pair
   cancels is larger at 50 steps, but the row's 20 % limit is far off, and
   the runs cost 138 to 146 CPU-s each against 229 to 275.

Window read falling back at ff
   In make bench_check at commit 8de0b03 the held read's lower flip at ff
   lay outside the six fine levels about its prediction, so every bench
   ran the two sweeps there (about 240 CPU-s each). A flip off its levels
   is now read again with the levels moved 12 mV toward it, up to twice,
   and in the CI run of commit cc6080c every bench at ff found the flip in
   its second read.

Comparison stopped by a CPU row
   The first make bench_check run (commit 8de0b03) computed every part at
   five corners and then refused the model part's CPU time, a row of
   infinite tolerance, so it printed only the loop part's rows. Each part
   now prints and keeps its rows as it ends, and a row of infinite
   tolerance is printed and not judged.

Solver options for a cheaper step
   The kit's models leave each step's cost in the device evaluation (4.2
   of 6.1 s of a 5.5 ns band run at 50 steps a cycle, tt), so ngspice's
   device bypass and a looser reltol were tried on copies of the decks of
   the loop bench at commit 627e799 (tt, extracted bank, all runs of one
   comparison at one load). On the band run, bypass cut the CPU time by
   18 %, reltol 1e-3 by 33 % and both by 48 %, and moved the frequency by
   -26, -104 and -330 ppm and the amplitude by -0.13, -0.09 and -0.88 %:
   too much for the band table, the trim and am_fm. On the ten-cycle pair,
   bypass left the CPU time as it was (127.1 against 127.1 CPU-s) and the
   paired step response within 0.23 ps, but moved the plain run's
   feedback phase by 18 ps over ten cycles (about 230 ppm of the tank's
   frequency). On the settling run it cut 22 % (178 against 228 CPU-s)
   and moved the static phase error from 6.09 to 6.28 ps. None was taken.

Sign-off over its CPU budget
   At commit 627e799 the three command benches took 2466 CPU-seconds at
   tt run side by side (datasheet section 9), which over five corners is
   about 205 CPU-minutes before the load of a whole sign-off run, against
   the budget of 100; the CI run of commit 7a003f5, shared for most of its
   time with make bench_check, took 302. One step of pll_top at 50 steps a VCO cycle costs
   about 7.8 ms (127 CPU-s for the 16,300 steps of a ten-cycle run), and
   the warm-up and three ten-cycle runs that the ten-cycle rows and the
   20 ps step of FL-1 need take 474 CPU-s a corner, 40 CPU-minutes in
   all, before any other run. The remaining cost is spread over the
   oscillator rows (tail steps, start-up, trim, band table), each already
   at the cheapest run found to hold its row. The budget needs fewer
   transistor runs at 4 GHz, not cheaper steps.

17. Enable, bias loads and the bank's sides
-------------------------------------------

Bias outputs loaded unlike pll_top
   The decks that leave out a block loaded its bias output with a diode of
   their own: IB_CP with one nfet of W 2 / L 1 against the pump's 14 units
   of W 1.2 / L 2, IB_VCO with W 10 / L 1 against the core's W 5 / L 0.5,
   and IB_DIV and IB_BUF with W 5 / L 1 against W 4 / L 0.5. Every such
   load is now the consumer's own diode, multiplier included, and a test
   reads each deck's loads against the consumers' netlists. The first fix
   found the loads by their nets' names (ib_cp, IBCP), so the window decks
   and the divider bench, whose outputs are wcp or bcp, kept one W 2 / L 1
   diode on IB_CP, IB_DIV and IB_BUF; the test now takes each output by its
   place in the pll_bias instance, and those loads are mended too.

Start-up from EN_VCO slower than from a running tail
   With IB_VCO held at VSS until EN_VCO rises, the tail's diode and gates
   charge from the 100 uA of IB_VCO alone and reach 0.84 V only after about
   5 ns (tt), so band 31 grew to 80 % at 16.5 ns against 7.0 ns from a
   kick with the tail running. A kick 1 ns after EN_VCO read 16.0 ns and
   was still growing at 20 ns, so the kick stays at EN_VCO's edge.

Bank sides unbalanced by the switches' stripes
   Each switch of two or more fingers had both outer diffusion stripes on
   SP, about 2 fF more than SN while off, and the sides differed by 0.81
   LSB at tt. Moving the outer stripes of bits 2 and 4 to SN gave 0.39 LSB,
   and of bits 2 to 4 0.244, 0.269 and 0.215 LSB at tt, ss and ff, still
   over 0.25 at ss, because any two bits with their extra stripe on one
   side reach the limit.

Switch lines as resistive as the switches
   Bit 1's lines are 0.3 um metal2 over about 55 um and the lines of bits 2
   to 4 0.6 um over 50 to 60 um, 9 to 25 ohm a net at ss from their squares,
   against a few ohm for a switch of 8 or 16 fingers. With each net's
   resistance at its far end the least start-up margin at ss fell from
   1.344 to 1.057 (make line_study), so the lines, not the switches, set
   the bank's loss at band 31.

Duty scan's turn lost in the buffer's ringing
   In the CI run of commit 1f79856 one mismatch sample of the duty bench at
   ss_cold (sample 14) gave no value: CLKP's duty swung by about 7 % over
   the first 4 ns after the clocks started and by about 3 % for the rest of
   the record, more than the 2.2 % step by which the scan turns, so the
   post script found no turn in the duty record. The turn is now read from
   the first flip of DUTY_HI, at which the bench turns the scan, and a flip
   within 8 ns of the clocks' start fails. The 79 other samples of that run
   read the same error within 0.0007 % of period, and sample 14 reads
   0.4875 % (post script run again on the run's records). Whether the
   buffer's duty ringing is a weakness of pll_outbuf in that sample is not
   studied yet.

Logic tables refused the band choice of one run
   The band choice runs each candidate at VCEN alone since the choice was
   made cheaper, but the logic tables' reader still took a band entry of
   one point as garbled, so no table could be written from a sign-off run
   of the drawn bank. An entry needs one point or more now, and the band
   ends are still checked to hold both ends of the control range.

Comparison run out of time beside the CI runs
   make bench_check at commit 627e799 shared the eight cores with two CI
   runs and a study (load average 14 to 18), and every corner reached the
   bench's 120-minute limit with its trim, loop and model parts unfinished.
   The vcorest part failed at every corner of that run, because the band
   choice, which now runs the chosen band alone, gave no neighbour band for
   the bank step; the step is now taken from the band table, as the
   oscillator bench takes it, and the part agreed when run alone.

Window edges from the nodes at ss_cold
   The loop benches' lower window edge, read from EL with the detector held,
   lay 6.1 mV under the comparator's read at ss_cold (0.6449 against 0.6510
   V), against 0.5 mV at tt, because the comparator's offset and kick grow
   in the cold slow corner. It moves only where the loop benches take the
   far edge's Kvco; the tolerance of 3 mV is kept and the miss is listed.

18. PFD cells and the loop bandwidth
------------------------------------

Pump gain from PFD cells without junctions
   The benches simulated the six kit cells of pll_pfd from the kit's plain
   netlists, which carry no junction areas and no wiring. From the kit's
   layouts, extracted, the PFD's pulse grows more slowly with the phase
   error near lock, and at ff_hot the pump's small-signal gain at the lock
   point fell from 71.04 to 67.60 uA, 15 % above the large-signal current
   instead of 21 %. The bandwidth at the window's upper edge there read
   1.355 MHz against 1.4 (model bench at ff_hot, signoff sim). Every bench
   that holds pll_pfd now simulates its kit cells from their extracted
   layouts, and the pump bench loads REF, FB, UP, UPB, DN, DNB and IB_CP
   with pll_top's wire estimates.

PFD started with DN set
   With the extracted cells the operating point at ss_cold left the FB
   flip-flop of pll_pfd set in some runs of the pump bench. The first REF
   edge then only cleared it, the run with REF 2 ns ahead held DN for 6 ns
   a cycle, and the bench read UP as -140 uA and stopped. REF and FB now
   share one extra edge 2.5 ns ahead of the first pair, which leaves the
   PFD idle from any state. A first try put the extra edge on the leading
   input alone, so the near-lock runs of either sign began with a long
   pulse of opposite sign, and at tt the small-signal gain of the one-cycle
   window read 85.2 uA against 64.6 uA of the full window. With the shared edge every run
   begins with a pulse as in lock, and at tt the pump's figures moved by
   0.4 % or less.

Bandwidth short at the upper window edge
   With the extracted cells the bandwidth at ff_hot's upper window edge
   read 1.355 MHz against 1.4. The filter's R was raised from 30 to
   32 kohm (ten units of L 12.85 um instead of 11.95 um), which reads
   1.429 MHz there (model bench at ff_hot, CI run of commit a9412b8). A
   first try of 34 kohm (L 13.55 um) read 1.488 MHz at ff_hot and
   2.405 MHz at ss_cold's lower edge, but 2.664 MHz at ff_cap_high's lower
   edge, over 2.6 (model bench of make crossings), so it was left out. Over the corners and the crossings the
   highest and lowest bandwidths (ff_cap_high's lower edge and ff_hot's
   upper edge) differ by a factor of 1.80 against the 1.86 of the limits,
   so R is set near the middle of what is left.
