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
     - The dac bench gives at most 0.13 LSB of INL over codes 1 to 67 in each of 30 fixed-seed mismatch samples at tt (project row dac_inl_mismatch). The fractional-spur row with the measured INL spread waits on the lock window and stays pending.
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
