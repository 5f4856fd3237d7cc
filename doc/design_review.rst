=========================================
ladfrac design review: findings and cover
=========================================

1. Findings on the plan
=======================

A review of the plan, by reviewers with no part in it, worked concrete cases through the plan and reported only faults that it could show with a failing case. The table below gives each finding with the fix taken into the plan and the run or test that covers it. A finding whose covering part is not built yet names that part, and its row stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAC cancelled with the wrong sign. A longer modulus delays the divider edge, so the lead is (34/32 − e)·Tvco, and a code of 34 + 32·e doubled the modulator noise and drove the LMS to its stop.
     - serious
     - The code is 34 − 32·e, the negated running sum.
     - The model test of cancellation (tests/model) gives 24.6 dB less in-band noise with the DAC at nominal trim than without it, and 11.9 dB at a gain of 0.75, so a reversed code fails it. The logic carries the sign, and the modulator test checks e against an independent running sum and each code against a reference requantizer. The comparison on the transistor charge path, with the DAC on and off from a settled start, is written into the loop bench but has not run yet, and stays on the pending list.
   * - 2
     - The gain crossover was set at 2.0 MHz, which put the closed-loop −3 dB point at 3.55 MHz at nominal and 4.8 MHz at +30% gain, over the 3.5 MHz limit.
     - serious
     - Crossover 1.3 MHz, −3 dB at 2.2 MHz, with R 9.3 kΩ, C1 53 pF, C2 3.5 pF and Icp 50 µA.
     - The model test of the step response matches the closed form of the same loop within 3.4% rms of the step, and fails with the pump current doubled or halved. The model bench prints model.bw_mhz and model.pm_deg in every band in use at tt, ss and ff (2.45 to 2.87 MHz, 54.2 to 56.4°), but it exits non-zero while the loop loses lock through the narrow lock window, so the rows stay pending.
   * - 3
     - The DAC code changed inside its own gate window, since the code register and the gate both switched on the divider edge. At 700 MHz 20 to 35% of each pulse used the neighbouring code.
     - serious
     - The logic computes each code a cycle ahead, and dacgate loads it while the gate is closed.
     - The dacgate bench changes next 2 ns after each divider edge and shows 3.0 ns from the last code change to the next gate rise, and no wrong load, at tt, ss and ff (project rows dacgate_setup and dacgate_loads). The modulator test checks each code, one cycle ahead, bit for bit against a reference requantizer.
   * - 4
     - A two-period DAC pulse left a charge dipole with the DN pulse, which gave a −35.1 dBc reference spur at 350 MHz.
     - serious
     - One-period gate with units of Icp/32, and the retuned loop.
     - The loop bench prints the 50 MHz component of vctrl in lock from its settling run, whose pump, DAC and detector are transistors: 0.58 mV at 700 MHz (tt), against the 6.8 mV that the reference-spur budget allows there. The reference-spur bench with the ring's gain, at 350 and 700 MHz and every corner, is on the pending list.
   * - 5
     - The sense bit was not zero-mean in lock, so a lock detector built on the sense sum never declared lock.
     - serious
     - Lock comes from the PFD window and cycle slips. The remaining LMS bias is carried by the model.
     - The logic bench (control logic closed around the loop model, nominal parameters) declares lock from cold start, after a band change and after hops, and the LMS settles 2.4 to 6.4% above the cancelling gain, against the 2.7 to 4.7% bias of the plan.
   * - 6
     - The band search always chose the band on one side of the target, and the hop window ignored the target's place in its band, so a hop from 600 to 540 MHz lost lock.
     - serious
     - Nearest-centre search, a ±8% hop window about the measured centre, bands of ±15% with centres at most 9% apart, and a restart on a write during a search.
     - The vco bench prints each band's centre and reach and vco.spare_pct (29.1% at tt, 10.8% at ss, 39.7% at ff). The logic bench covers hops inside ±8%, a chained hop that must search, and a write during a search. The settling rows wait on the lock window and stay pending.
   * - 7
     - A 10% in-band step tripped loss of lock through window misses and restarted the search.
     - serious
     - Loss of lock counts cycle slips, and window misses only 128 cycles after a word change.
     - The logic bench steps 10% at 350 and 700 MHz: the band is kept, no search starts, and lock clears at the commit and returns 2.26 to 3.26 µs later.
   * - 8
     - The INL limit allowed a 1 LSB step at the carry from 31 to 32, which gave −29.9 dBc of fractional spur.
     - serious
     - INL within 0.25 LSB over codes 1 to 67, from matched unit cells.
     - The dacinl bench, the DAC's code sweep alone, gives at most 0.13 LSB of INL over codes 1 to 67 in each of 30 fixed-seed mismatch samples at tt (project row dac_inl_mismatch, schematic, `signoff sim signoff/ladfrac.toml dacinl --corner tt --samples 30`). The fractional-spur row with the measured INL spread is not run yet and stays pending.
   * - 9
     - The transistor loop would overrun CI's 30 minutes: about 750 devices and 290k time points after 7 minutes of characterisation in the same lane.
     - moderate
     - A 4 µs run that starts first in its own process, with its speed measured on its first run, and the split run above 30 minutes.
     - The whole loop on transistors reached 2.03 µs of its 4 µs in 133 minutes of CPU at tt, so the loop bench applies the split run of the plan. Its settling run took 65 minutes of CPU at tt (two threads, machine shared), over the 30 minutes aimed at; the bench prints each run's CPU time at every corner, and the README records them.
   * - 10
     - The word check accepted N = 14 with F = 0xFFFF (750 MHz), beyond the bands, and the search repeated forever.
     - moderate
     - word_error for N + F/2^16 outside 7 to 14.
     - The logic bench writes words outside 7 to 14, N = 14 with F > 0 among them: each sets word_error, answers pslverr and leaves the frequency where it was.

2. Cases from a second review
=============================

A second reading of the plan and the specification raised five cases. Each was checked against the design as built, with the shortest run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With N = 7 and a fractional word the modulus moves among 6, 7, 8 and 9. A cell that is bypassed while it is still clocked can stop in its terminal state, so an 8 after a 7 ends after 4 VCO periods and kicks the loop by half a reference cycle.
     - serious
     - The divider holds each bypassed cell in its start-of-count state (reset decoded from the modulus register) until it is engaged.
     - The mmd bench changes the modulus every cycle through all 16 ordered pairs in 6 to 9 and in 13 to 16 at 1.1 GHz and checks every period: 40 periods, no error, and no bypassed cell away from its start state (tt). It is kept as the project's rows mmd_pairs and mmd_bypass.
   * - 2
     - A cycle-slip detector that looks for a reference period with no divider edge or two fires in normal lock whenever e exceeds the mean lead, and on upward steps, and sends a healthy loop into a search.
     - serious
     - Count divider edges between falling reference edges, and apply the 128-cycle hold-off to slips too, restarted when the preset is released.
     - The lock detector counts divider edges between falling reference edges, with the hold-off restarted at the preset release. The logic bench forces an extra and a missing divider edge and checks that lock is lost and a search starts, and that fractional words hold lock.
   * - 3
     - The DAC code was loaded at the gate's fall, about one VCO period after the divider edge, while the logic's code, launched by the same edge, can take about 2 ns to settle at the slow corner. At 700 MHz the load could catch the old code or a mixture.
     - serious
     - dacgate loads the code on the fourth VCO edge after the divider edge, with the gate closed; the flow must also constrain next[6:0] and p[4:0] against the edges that capture them.
     - The dacgate bench changes next 2 ns after each divider edge and shows 3.0 ns from the last code change to the next gate and no load error at 700 and 350 MHz (tt), kept as the project's rows dacgate_setup and dacgate_loads. The flow constraint is on the pending list with the logic block.
   * - 4
     - Nothing clears lock on a word change, so a 5% DVFS step reads lock at once while the clock is still up to 5% off, and the supply is lowered too early.
     - serious
     - Clear lock in the cycle that commits a word, and set it again only after the settling time and 64 cycles in a window narrow enough for 0.1% frequency error.
     - The logic bench's 10% steps check that lock clears in the cycle that commits the word and returns only after the settling time and 64 cycles in the window. The window is 2.1·Tvco plus 1 ns in the plan (design review finding 13), and its signal from the divider is still too narrow (pending list).
   * - 5
     - Four binary comparisons among 16 bands can pick the fastest band without ever counting it, so a later word in that band is compared with a centre that was never stored and starts a needless search.
     - moderate
     - When the fastest band is chosen by default, store its centre as the second-fastest band's count raised by the nominal band step, and test an in-band step there.
     - The logic bench runs a ring at 0.70 of typical, where band 15 is chosen without a count, and keeps band 15 for words at and beyond its stored centre.

3. Cases from the review of the first loop
==========================================

The netlists and the sign-off waveforms of the first closed loop were read again, together with a review of the revised plan. Each line below is a fault found that way, with the fix made at its cause and the shortest run or test that covers it. Figures are from the schematics with estimated wire loads, or from the model where named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ten-cycle transistor run did not start in lock. The supply ramped from 0 under uic, so the preset dacref and pb rode up to 2.4 and 2.0 V, pc and the DAC's tb were not preset, and UP and DAC current stayed at zero for about 400 ns. A correction check of sign alone would have passed with the PFD disconnected.
     - serious
     - The cycles runs start from the ring's state at the lock voltage (a ring run written out as a full .ic list), a short divider run that leaves the divider and dacgate running, and an operating point of the rest with the supply at its value from t = 0. They run twice, with the divider 0.5 ns early and 0.5 ns late.
     - The loop bench runs both cycles runs at tt, ss and ff. The first cycle's correction is −1.06 and 0.88 of Icp·0.5 ns/(C1 + C2) at tt, −1.04 and 0.91 at ss and −1.09 and 0.82 at ff, and over all cycles 0.79 to 1.15, 0.90 to 1.07 and 0.72 to 1.23 of Icp times the measured lead excess (project row loop_correction). The DAC gives 1.011, 1.042 and 0.983 of Icp·Tvco/32 a unit (project row loop_dac_unit), and loop.power_mw is 4.63, 4.21 and 5.48 mW (row power). CI run of commit 1c6895d. The loop at mid trim holds a static offset of about −70 to −110 ps at ff, which put the all-cycles figure at ff outside 30% when the DAC's dummy out switches took 1% off its charge, until a fixed trim stack restored it (failure note on the cycles-run correction).
   * - 2
     - While en was low the pump pulled pc and dacref to vdd, so after each enable DN returned in about 0.3 µs and UP and the DAC in about 0.6 µs.
     - moderate
     - The pump's references stay biased while en is low, and only the output switches are disabled.
     - The pump bench runs from en with the supply and bias settled: UP, DN and the DAC load current are within 1% of final 0.98 ns after en at tt, 1.42 ns at ss and 0.77 ns at ff (project row pump_enable).
   * - 3
     - Cancellation was not shown, because the DAC on and off runs were still acquiring. In lock, vctrl swung 12.5 to 14.7 mV within the cycles of longest lead against a 4 mV median, an in-cycle dipole that grows with |e|. Two runs of the same lock also disagreed (−0.5 and 18.2 ppm against 1.8 and 4.0 ppm).
     - serious
     - Settling runs from a settled start with the DAC on and off at both words, and a model that carries each pulse's timing, so that its fractional spur includes the dipole.
     - The loop bench runs the four settled runs at every corner and prints the phase error at the PFD, the 50 MHz ripple, the TIE and the in-cycle swing of each, with the model's figure for the same cycles beside it. At tt the TIE is 14.2 ps with the DAC on against 30.2 ps off at word A, and 16.7 against 47.6 ps at word B (model 14.7, 31.1, 13.7 and 131.8 ps). The model takes the DAC's measured pulse delays and edge charges. Its swing with the DAC on is 0.88 to 0.89 of the transistors' at tt, 0.85 at ff and 0.77 to 0.78 at ss, outside the 20% aimed at there, and its 50 MHz ripple is far below theirs (pending list). With the DAC's dummy out switches the model's worst fractional spur is −41.7, −42.4 and −35.9 dBc at tt, ss and ff (row frac_spur). The two lock windows of the settling run give 27.8 ppm at tt, 9.3 at ss and 8.5 at ff (rows lock and lock_typical). CI run of commit 1c6895d.
   * - 4
     - Band cover missed at ss (−1.3%) and ff (−11.1%), and at the extreme corners the ends of the range lay up to 11% beyond the end bands' centres.
     - serious
     - A thermometer bank of 15 geometric capacitor steps of about 7.6% on each stage node, decoded from band[3:0] in the block, with 9 fF of estimated route on every stage node. The slowest and fastest bands keep any word on their outer side.
     - vco.spare_pct is 29.1% at tt, 10.8% at ss and 39.7% at ff (row band_cover met), with each band's centre and reach printed. The logic bench keeps band 0 and band 15 for words beyond their centres on the outer side.
   * - 5
     - Icp·R moved from 0.71 to 1.44 of nominal with temperature, and Kvco/f by a factor of 2.5 over process, so the loop gain reached 0.43 and 2.1 of nominal at the crossings.
     - serious
     - The pump reference is a fraction of vdd forced across a res_high_po resistor of the filter's film, so Icp·R holds within −8.4% to +4.5% over the corners and crossings (pump bench). The logic measures each band's gain at cold start, from counts at two preset levels 0.2 V apart, and fills the ICP table.
     - The model bench prints bw_mhz and pm_deg in every band in use with the ICP table that the logic fills: 2.52 to 2.70 MHz and 53.3 to 53.7° at tt, 2.45 to 2.62 MHz and 52.3 to 53.1° at ss, 2.80 to 2.90 MHz and 52.5 to 52.6° at ff (rows bandwidth and phase_margin met, model bench at each corner, commit bf00b2d). The new ring's Kvco/f is 0.98 to 1.12 per volt at tt, so the table holds pump codes of 5 to 9, where one code is 11 to 20% of the current. The loop bench picks its pump code by the same rule from its own tuning points. The model bench, run once outside CI at the crossings, gives 2.49 to 2.59 MHz and 53.0 to 53.4° at ss and −40 °C and 2.52 to 2.71 MHz and 53.0° at ff, 125 °C and 1.71 V in every band. Its lock-dependent rows at the crossings are open (pending list).
   * - 6
     - A 1 mV sense offset is a 7.1% dead zone in DAC gain against 3%. The kickback landed on C2 at inp and on C1 at inn, which the old bench never saw, and the offset after trim was 3.3 mV at 0.45 V.
     - serious
     - A static native-pair preamplifier ahead of an NMOS StrongARM and a finer 5-bit trim. The bench puts the filter itself on the inputs with the preset open and trims by the sequencer's binary search.
     - The offset after trim is at most 0.15 mV at tt, 0.16 mV at ss and 0.09 mV at ff over 0.45 to 1.25 V (project row sense_trim), and at most 0.19 mV at the two crossings run by hand. The peak kick of 4.4 to 8.3 fC returns within 9 ns, leaving 0.1 to 0.9 fC a cycle. The trim range covers about ±2.5 sigma of the offset spread, not ±3 (pending list).
   * - 7
     - The pump's dump followers sank at most 20 µA, so dump slewed during the DN-only lead (up to 140 mV at code 31) and added 1 to 14 fC of UP charge at reset.
     - serious
     - Two-stage amplifiers hold dump at out and sink whatever the steering sends in, with a dummy DN of 1.3·Icp on dump while DN is on.
     - Dump stays within 0.16 mV of out. The pump bench prints the pulse charge against lead, code and vctrl, which the model reads. Its error is within 1.8% at 0.85 V but reaches −7.4% at 0.45 V with code 31 and a 7 ns lead, where the output leaves the DN cells' compliance, so the row pump_charge stays pending with its attempts.
   * - 8
     - The DAC's trim topped out at 1.237, its INL was judged without mismatch, and its gg, out and dump nets and the pump's xu and xd nets carried no wire load.
     - moderate
     - Units of w=8 l=8, a trim mirror of one array unit per 12, and estimated routes on gg, out and dump (38, 38 and 30 fF) and on the pump's xu and xd (18 and 12 fF).
     - The trim's charge runs from 0.69 to 1.34 at every corner. INL is at most 0.13 LSB in each of 30 fixed-seed mismatch samples (project row dac_inl_mismatch, dacinl bench at tt on the schematic). The model's fractional spur with that spread is not run yet.
   * - 9
     - The divider took its word 2T − 0.38 ns after its edge, which left the logic 2 ns only up to 830 MHz, and the mmd bench timed its stimulus from tt and clocked at 1.1 GHz everywhere, which left ss unjudged and ran past 30 minutes at ff.
     - serious
     - The divider holds the word in kit latches that close on the fourth clk edge after div, and each cell swallows at the end of its period, which leaves the logic about 3.5 VCO periods. The bench clocks at 1.0, 0.8 and 1.25 GHz by corner, and its word changes 600 ps after each div edge of the same run.
     - mmd.pair_errors and mmd.bypass_leaks are 0 at tt, ss and ff (rows mmd_pairs and mmd_bypass), with 455, 376 and 537 s of CPU. With this divider the dacgate bench loads all 16 codes right at tt, ss and ff once it judges from the divider's first whole cycle (row dacgate_loads); the start-up cycles before the divider takes its own word are shorter.
   * - 10
     - CI took 116 minutes against its limit of 120, with the settling run 90 minutes of CPU at tt, and the whole loop costs about 4 s of CPU a simulated nanosecond.
     - moderate
     - The settling run's ring, divider and dacgate are one phase model, which makes the divider edge from the ring's integrated phase, so nothing in that run switches at the VCO rate. The loop decks set xtrtol=3 and save only what they measure, the settling run lasts 2.5 µs with the step at 0.5 µs, and the cycles runs left the split bench.
     - The settling run lasts 4 µs with the step at 1 µs, since lock judged 1 to 2 µs after the step fell in the tail of the loop's zero. With 1 TΩ from every node to ground, which ended about 35 Newton iterations a step at tt and ss, it takes 812, 785 and 716 s of CPU at tt, ss and ff in the CI run of commit 1c6895d. The cycles runs' held-state operating point holds only the nets that drive the analog blocks, because ngspice applies every .ic again at each Newton iteration, and the cycles runs take the window sampler's nets into their nodeset; each cycles run then took 310 to 370 s of CPU against up to 920 s. The model bench runs its characterisation in four lanes, and the loop bench takes the model bench's logs of the same runs at the same corner. The clean-clone .ci/run of commit 1c6895d with an empty HOME took 46.0 minutes on 8 cores and ended SIGNOFF OPEN, with the loop bench 32 to 33 minutes a corner. The acceptance against a settling run with the ring, divider and dacgate clocked at the VCO rate gives the step response within 0.80% of the step at tt, but lock figures of 16.5 and 6.3 ppm, so it is not met as worded and stays on the pending list (loop bench, accept mode). The bench prints the CPU time of each run.
   * - 11
     - The mean lead in lock was 1.21 ns against (34/32)·Tvco = 1.52 ns, which put the DAC's charge at mid trim near 0.8 of the DN charge a unit, and the divider edge fell within 50 ps of, or after, the reference edge in 3 of 100 cycles.
     - serious
     - The DAC stretches its own gate to make up the switch delays, and its unit is set so that a one-period pulse at mid trim carries Icp·Tvco/32 with the pump's extra DN charge included. The behavioural gate of the settling run had ended about 0.2 periods early.
     - The dac bench, with the gate from dacgate and the pump from the PFD, gives a one-period charge at code 34 and mid trim of 0.975 to 1.032 of 34·Icp·Tvco/32 at 700 and 350 MHz over tt, ss and ff, and 0.957 to 1.025 with the pump's extra charge (dac bench on commit 7913c45, with the dummy out switches); the fixed trim stack added after it raises the charge at mid trim by about 1.6%, to 1.048 and 1.049 at tt (dac bench on commit 1c6895d). The cycles runs give 1.011, 1.042 and 0.983 of Icp·Tvco/32 a unit at tt, ss and ff, and the settling run's mean lead is 0.99, 1.02 and 0.97 of (34/32)·Tvco (CI run of commit 1c6895d).
   * - 12
     - The bench decks named the kit by a fixed absolute path.
     - minor
     - Every deck takes the kit from $PDK_ROOT, which ngspice expands.
     - ngspice 45 expands $PDK_ROOT in .lib and .include lines: a scratch deck run with PDK_ROOT pointing elsewhere fails to find the kit, and with it set finds it.
   * - 13
     - The logic samples the divider output at the reference edge as its lock window, but the divider holds it high for one VCO period, while the lead in lock reaches 2.06 periods. In the model the loop then restarts its search every 150 cycles or so.
     - serious
     - dacgate gives win, the OR of div and its first two clk counts, high from the divider edge to the third clk edge after it. The logic samples win, and the model takes its rise and fall from the characterisation.
     - The dacgate bench measures win at 700 and 350 MHz: 2.99 periods, 265 ps beyond 2.1·Tvco + 1 ns at tt, 306 ps at ss and 263 ps at ff (row dacgate_window). win rises 0.19 to 0.33 ns after div over the corners (model bench), later than the smallest lead in lock, so the top samples it on the reference delayed through four kit delay cells, 0.47 to 0.86 ns, and the logic takes that sample on the next edge. The model takes the delay from the model bench and counts no window miss in lock over the fractional-spur sweep at tt, ss and ss at −40 °C, against 6958 in 2129920 at tt with win sampled at the reference edge. The model bench, which had lost lock in that sweep at ss, now holds it at tt, ss, ff and ss at −40 °C (failure note "Logic: lock window opens after the smallest lock lead", model bench runs on commit f96267e).

4. Cases from the review of the calibrated loop
===============================================

The netlists, the logic, the model, the benches and the sign-off waveforms of the calibrated loop were read again, together with a review of the revised plan. Each line below is a fault found that way, with the fix made at its cause and the shortest run or test that covers it. Lines 10 to 14 came from the trim's behaviour that the repaired spur sweep showed, and from a second reading of the held trim and the preset, made apart from their design. Figures are from the schematics with estimated wire loads, or from the model where named. The runs named are listed under the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop bench took the model bench's characterisation logs from a store under build/, keyed by a hash, outside its own folder. A second sign-off without a clean printed an earlier run's figures.
     - serious
     - The store is gone. The loop bench runs the characterisation script in its own folder beside its loop runs, and every figure that it prints comes from a run in that folder.
     - The loop bench at tt, ss and ff (runs L), whose folder holds the characterisation's decks and logs (715, 696 and 1,065 s of CPU). Outside that folder the bench reads only the project's built tools under build/ (the measurement program, the model and the Verilated logic), no log or figure.
   * - 2
     - The cycles runs judged four reference cycles where the plan asks for ten.
     - moderate
     - Both runs last until the divider edge that closes the tenth cycle, and the counts, the DAC's charge a unit and the power come from those ten cycles.
     - The loop bench at tt, ss and ff (runs L). The first cycle's correction is −1.09 and 0.84 of Icp·0.5 ns/(C1 + C2) at tt, −1.03 and 0.91 at ss and −1.10 and 0.81 at ff. Over all ten cycles the charge is 1.36 and 0.68 of Icp times the summed lead excess at tt and 1.59 and 0.58 at ff, outside 30%, because the loop pulls the excess through zero and the static offset of lock then weighs a third to a half of the sum. The difference of the two runs' charges against Icp times the difference of their excess is 0.958, 0.988 and 0.929, so the correction's size holds, and the row loop_correction stays on the pending list with this cause. The DAC gives 1.012, 1.046 and 0.983 of Icp·Tvco/32 a unit (row loop_dac_unit), and loop.power_mw is 4.58 mW at tt (row power).
   * - 3
     - The fractional spur was taken 2^13 cycles after lock, before the trim converged, and at ff the trim moved during some transforms. The tone search skipped tones within 8 bins of the carrier and returned −1000 dBc when it skipped them all, so N = 13, F = 1 read −1000.00 dBc. No word put its first tone from 10 to 48 kHz.
     - serious
     - Each word runs 2^16 cycles after lock with the LMS on before its transform, and prints the trim's range over the transform. A tone is judged when its main lobe lies 8 bins from the carrier and from its image, in the shortest transform from 2^14 to 2^19 cycles that resolves every judged tone. A word whose first tone lies below 10 kHz is refused with a message. The sweep adds F = 13, 19, 26 and 39 and their mirrors at N = 7 and 13.
     - The model's tests refuse N = 13 with F = 1 and F = 65535 and N = 7 with F = 0. The model bench gives −43.65, −43.84 and −42.76 dBc at tt, ss and ff over the extended sweep with the held trim below (row frac_spur, stretch met), with each word's trim range printed (model bench at each corner on commit 5e5f3c5).
   * - 4
     - While en was low the DAC opened its trim leg and pulled tb to vdd, so it reached 90% of its current 5.4 µs after each enable at pump code 5. The dac bench tied en high, the loop decks held dacen, and the model switched the DAC at once.
     - serious
     - en steers the outputs only, so the references stay biased while it is low. The dac bench runs en at code 5 and pump-code steps between 5 and 6 on a bias, pump and DAC of their own, and the model takes the measured time constants (0.74 ns after en and 346 ns after a code step at tt).
     - The DAC's current lies within 1% of final 2 ns after en at every corner, but 838, 1,098 and 634 ns after the pump code steps from 6 to 5 at tt, ss and ff (dac bench, project row dac_enable). Every mirror from the pump's reference to the DAC's tb runs on a few microamperes at code 5. Three attempts at tt reached 658 and 486 ns, so the row stays on the pending list with them and the cure named there.
   * - 5
     - The preset reached the filter's 46 pF through about 27 kΩ of divider string and took about 7 µs to settle within 1 mV, while the gain measurement waited 0.5 µs. Each preset step also moved the pump's reference by up to 192 mV. The model snapped vctrl to the preset.
     - serious
     - A class AB buffer drives vpre. A bandgap sets the low gain point, and a pump unit of current through two filter-film resistors sets the search level and the high point above it. The pump reference no longer shares the string. The model carries the preset's measured settling, and every search and gain count waits 25 reference cycles after the last preset change and for the divider domain's acknowledge of its setting word.
     - The bias bench's worst preset step settles within 1 mV in 155, 187 and 105 ns at tt, ss and ff (row preset_settle), and 261 and 129 ns at the two crossings run once outside CI. The search level lies within 1.13% of 0.85 V over supply and corners (row preset_level), and vref moves by at most 0.023 mV. The model's band-crossing settling stays met (row settle_band_cross).
   * - 6
     - LMS_STEP took 10 to 15, where every update rounds to zero and the trim froze with no flag. The end stop looked at the code, not at the accumulator's clamp. One band's fail stopped the trim in every band, and NINT read back a rejected N.
     - moderate
     - LMS_STEP takes 5 to 9 and answers other writes with pslverr. The LMS's position runs four codes beyond either end, and fail follows 1024 updates more than a code beyond. Fail is kept a band, in the new FAIL register, and holds that band's code alone. NINT and FRAC read the word in use.
     - The logic bench has a case for each, and one for disable and enable in lock (512 checks, none missed). Each case failed on the logic before its fix (failure notes on the LMS step range, the end stop, the fail per band and the NINT read-back).
   * - 7
     - The cycles script built figures inside command substitutions, where a failed step printed a wrong number. The band and fit decks reused their measured times from one pass to the next. The correction ratios used nominal C1 and C2 at every corner, and the divider delay took a fixed 150 ps for the kit buffer.
     - moderate
     - Every figure is assigned and checked as a number before it is printed. Every meas is bounded and checked. The ratios use C1 and C2 as the characterisation measures them at the corner, and the fit measures the buffer's delay at the corner (128, 174 and 104 ps). loop.power_mw says that the logic, which runs in d_cosim, is not in it.
     - The loop bench at tt, ss and ff (runs L). Its first settling run with the checks stopped on a lead that its own ratio had turned into an unreadable number.
   * - 8
     - The settling run's word step at 1 µs fell inside the acquisition of its 5 ns start error, so its settling time described the two transients together.
     - moderate
     - The settling run of the plan: 5 µs, the step at 2 µs, failing if the start has not settled to 0.1% by then, and the lock windows from 4 µs.
     - The loop bench at tt, ss and ff (runs L). The start settles to 0.1% of word A 0.72, 0.84 and 0.74 µs after the preset, the step 0.76, 0.96 and 0.68 µs after it, and lock is 35.3, 44.8 and 22.4 ppm (rows lock and lock_typical).
   * - 9
     - The phase model's acceptance compared two lock figures of 0.5 µs windows, which differ by a few picoseconds of phase, and its DAC gate pulsed for about 1.3 ps at each load of its target.
     - minor
     - Acceptance as the plan now words it, step responses within 5% of the step and both lock figures meeting their row. The phase model holds the gate low while its target moves.
     - A 0.4 µs cut of the settling deck at tt shows 5 short gate pulses before the fix and none after, and the loop bench counts them at every corner (row loop_gate_pulses). The accept mode on commit d2413d1 gave step responses within 0.80% of the step and lock figures of 16.5 and 6.3 ppm. On the present bench it ran past the bench's 60 minutes at tt with the machine shared, so the acceptance stays on the pending list.
   * - 10
     - The extended sweep put the first tone of near-integer words at 10 kHz, and at ff the trim stepped between codes at that tone's rate. N = 13, F = 65522 gave −29.74 dBc against −32 dBc, while any code held from 33 to 41 gave about −52 dBc.
     - serious
     - The LMS holds one code. It integrates sign(s)·e into an offset from the centre of the code in use, which leaks back to that centre, and the code moves by one only when the offset passes ten codes.
     - The logic bench's hold case and the model bench's sweep (line 3). The failure note on the trim's steps near integer words gives the attempts with LMS_STEP 7 to 9, which left −29 to −35 dBc.
   * - 11
     - With the hold, LMS_STEP below 5 widened the offset's ripple until the code stepped at the first tone's rate again (−23.57 dBc at ff with step 0).
     - serious
     - LMS_STEP takes 5 to 9 only.
     - The logic bench writes 0 to 4 and 10 to 15 and checks pslverr and the step kept.
   * - 12
     - Every word written in lock restarted the offset from the centre, so a trim that frequency scaling rewrites often never followed a drift of the DAC gain.
     - moderate
     - The divider domain keeps the position and offset while lock is cleared within a band. It takes them again from TRIM only outside run, on a band change and on a TRIM write.
     - The logic bench's drift case with words hopping every 40 µs reaches the trim of the case without hops (56 to 49), against 56 with the previous logic.
   * - 13
     - Beyond the end code nothing pushed the position back, so the offset's noise walked it out until a false fail froze a band whose gain lay within range.
     - moderate
     - Each position beyond the end moves the level to which the offset leaks by ten codes back towards the range.
     - The logic bench's end-stop cases at x0.837 and x0.838 with steps 5 and 6 over 2^19 cycles set no fail, where the previous logic failed.
   * - 14
     - A TRIM write in lock changed the code for a moment, but the LMS kept its hidden position, so the value written was lost within about 1,600 cycles.
     - moderate
     - A TRIM write of the band in use reseeds the position from the value written, with the offset at the centre and the end stop's count cleared.
     - The logic bench's TRIM-write cases at 686 and 385 MHz.
   * - 15
     - The bias's preset buffer and bandgap draw 212 µA, which takes the pump, DAC, PFD, sense and bias to about 1.70 mW against the plan's share of 1.5 mW for them. The whole analog top draws 5.17 mW at tt against 25 mW (cycles runs at tt on commit 312c835).
     - minor
     - None yet. The buffer's class AB bias is what settles the preset within 0.5 µs, and the plan's share is a budget line, not a row.
     - loop.power_mw from the cycles runs (row power).

The runs named L are the loop bench alone at one corner, `signoff sim signoff/ladfrac.toml loop --corner C`, run once at each of tt, ss and ff on the loop bench of this release with the machine shared, before commit c8bf6ea merged that bench with the present bias, DAC, filter and top, so on the earlier ones. Bench figures without a named run are from that bench at each corner on this release.
