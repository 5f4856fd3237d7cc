# ladfrac

ladfrac is a fractional-N clock synthesiser IP for the per-tile clocks of a many-core SoC on SKY130. It makes 350 to 700 MHz from a 50 MHz reference at 1.8 V ±5% over −40 to 125 °C, so that dynamic voltage and frequency scaling can retune a tile within microseconds. A MASH 1-1 modulator dithers a multi-modulus divider, and a current DAC mirrored from the charge pump injects the negated running sum of the modulator's quantization error into the loop filter. Cancelling that error in the charge domain lets the loop run at about 2 MHz of bandwidth.

The analog blocks are hand-written SPICE subcircuits on the sky130A kit, the control logic is SystemVerilog, and the loop model and measurement code are C++. This release adds the control logic (registers, start-up sequencer, band search, lock detector, modulator and sign-LMS), the event-driven loop model around it, a ring whose bands cover the range at every corner, a pump whose Icp·R holds over temperature, a lock window from dacgate, and repairs to the sense, pump, DAC and divider, judged at tt, ss and ff. The loop model's rows are met at all three corners with the pump codes filled at the same temperature; once the die's temperature moves across the range after enable, the bandwidth and phase-margin rows fail (section 6). The closed loop on transistors, the layout and the jitter estimate are still open in part, and are listed in `signoff/pending`.

## 1. Block diagram

```
            ref (50 MHz) ──────────────┬──────────────────────────────┐
                                       v                              v
 div ──> PFD ──up/dn──> PUMP ──┬──> vctrl ──> VCO (4-stage ring) ──> OUTBUF ──> clk_out
          ^               │    │   FILTER     band[3:0]   │
          │          dacref    │   (R, C1, C2)            └──> OUTBUF ──> clkd (CMOS)
          │               v    │      │ vc1                                │
          │              DAC ──┘    SENSE (vctrl − vc1 at ref fall)         │
          │               ^ gate      │ q                                  │
          │            DACGATE <──────┼──────────── clkd ──────────────────┤
          │                           v                                    v
          └───────────────────── ladfrac_ctrl (SystemVerilog) <── div ── MMD (6..16)
                                 registers, sequencer, band search,     p[4:0]
                                 lock, MASH 1-1, DAC code, sign-LMS
 BIAS (beta multiplier for the ring, V/R reference for the pump, preset levels)
 feeds every analog block.
```

## 2. Results

The table gives the figures of this release, each with its source and the run that made it. The block figures come from the schematics with estimated wire loads, the loop-dynamics figures from the loop model fitted to those schematics at each corner, and none from a layout. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Limits are the specification's, and the rows marked project are the design's own.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Band cover: worst spare over 350 to 700 MHz | 29.1% tt, 10.8% ss, 39.6% ff | at least 5% | schematic, vco bench, CI run (C) |
| Output duty cycle into a clkbuf_16 input and 50 fF | 50.10 to 50.13% over tt, ss and ff | 45 to 55% | schematic, buffer bench, CI run (C) |
| Output duty cycle into a clkbuf_16 input and 50 fF, 30 fixed-seed mismatch samples | 47.88 to 51.05% | 45 to 55% | schematic, buffer bench, tt, CI run (C) |
| Closed-loop bandwidth in every band in use | 2.00 to 2.15 MHz tt, 1.91 to 2.23 ss, 1.93 to 2.50 ff | 1.2 to 3.5 MHz | model, pump codes filled at the corner's own temperature, CI run (C) |
| Phase margin with the sampling delay | 54.1° tt, 53.9 to 54.8° ss, 51.3 to 52.5° ff | at least 45° | model, pump codes filled at the corner's own temperature, CI run (C) |
| Settling to 0.1% after 10% in-band steps at 350 and 700 MHz | 1.34 µs tt, 1.74 µs ss, 1.06 µs ff | at most 2 µs | model, CI run (C) |
| Settling to 0.1% from 700 to 385 MHz and back, search included | 8.62 µs tt, 8.84 µs ss, 8.40 µs ff | at most 10 µs | model with the preset's measured settling, CI run (C) |
| Uncancelled divider noise against S(f), fref/1000 to fref/4 | 0.68 dB tt, 0.52 dB ss, 0.78 dB ff | at most 1 dB | model, CI run (C) |
| Worst fractional spur over the extended sweep at N = 7 and 13 (first tones from 10 kHz), 2^16 cycles after lock with the LMS running | −43.65 dBc tt, −43.84 dBc ss, −42.75 dBc ff | at most −32 dBc (stretch −38, met) | model, CI run (C) |
| Lock: worse mean frequency error of the two 0.5 µs windows 2 to 3 µs after a 2% word step, from a start settled to 0.1% | 15.1 ppm tt, 47.6 ppm ss, 25.3 ppm ff (C) | at most 100 ppm | schematic charge path with the phase model of the ring, divider and dacgate |
| Model against the settling run, worst difference of the mean frequency a reference period over the 2 µs after the step | 9.9% tt, 11.8% ss, 12.0% ff of the step (C) | at most 20% | model and the same run |
| Power of the whole analog top at 699.7 MHz, cycles runs in lock, logic not included | 5.17 mW tt, 4.42 mW ss, 6.21 mW ff (C) | at most 25 mW | schematic, whole loop on transistors, every block of the analog top on the supply that the figure reads |
| Correction of the cycles runs with the divider 0.5 ns early and late, ten cycles each (project) | first cycle −1.03 and 0.88 of Icp·0.5 ns/(C1 + C2) tt, −1.03 and 0.92 ss, −1.07 and 0.80 ff; over all ten cycles 1.14 and 0.73 of Icp times the measured lead excess tt, 1.06 and 0.84 ss, 1.26 and 0.61 ff (missed) (C) | signs opposite, within 30% | schematic, whole loop on transistors |
| DAC charge a unit at mid trim against Icp·Tvco/32 (project) | 1.017 tt, 1.048 ss, 0.987 ff (C) | 0.95 to 1.05 | schematic, whole loop on transistors |
| Cancellation, ring TIE with the DAC on and off, settled at word A and B | tt 8.1 against 20.5 ps (A), 9.5 against 38.7 ps (B); model 9.5 against 19.8 ps and 8.6 against 93.2 ps | none | schematic charge path with the phase model and the model's runs of the same cycles, run (C); the model's swing with the DAC on is 0.72 and 0.74 of the transistors' at tt |
| Logic bench: failed checks, modulator mean errors, trim-range errors | 0, 0, 0 of 512 checks | 0 | model with the Verilated logic, logic bench, CI run (C) |
| Unknown logic outputs after reset | 0 | 0 | Icarus, reset bench, CI run (C) |
| Sense offset after the start-up trim, 0.45 to 1.25 V common mode (project) | 0.149 mV tt, 0.160 mV ss, 0.085 mV ff | at most 0.3 mV | schematic, sense bench, CI run (C) |
| Pump, UP, DN and DAC load within 1% after en (project) | 0.98 ns tt, 1.35 ns ss, 0.82 ns ff | at most 100 ns | schematic, pump bench, CI run (C) |
| Pump pulse charge against Icp times the lead (project) | 7.4% tt, 7.4% ss, 11.3% ff at 0.45 V, code 31 and a 7 ns lead; within 1.8% at 0.85 V | at most 1% | schematic, pump bench, CI run (C); unmet |
| Bias start-up after 1 µs to 1 ms supply ramps (project) | 4 of 4 at tt, ss and ff | 4 of 4 | schematic, bias bench, CI run (C) |
| DAC INL over codes 1 to 67, 30 fixed-seed mismatch samples (project) | 0.019 to 0.130 LSB | at most 0.25 LSB | schematic, dacinl bench, tt, CI run (C) |
| Divider with the modulus changed every cycle (project) | no error at tt, ss and ff | none | schematic, mmd bench at 1.0, 0.8 and 1.25 GHz, CI run (C) |
| DAC code settled before its gate (project) | 3.11 ns tt, 3.17 ns ss, 3.06 ns ff | at least 50 ps | schematic, dacgate bench, CI run (C) |
| DAC codes loaded wrong (project) | 0 of 16 at tt, ss and ff | none | schematic, dacgate bench, CI run (C) |
| Lock window beyond 2.1·Tvco + 1 ns after the divider edge (project) | 256 ps tt, 306 ps ss, 260 ps ff | at least 0 | schematic, dacgate bench, CI run (C) |
| Preset level within 1 mV after its largest step and after each vsel step (project) | 155 ns tt, 187 ns ss, 105 ns ff | at most 500 ns | schematic, bias bench, CI run (C) |
| Search level against 0.85 V over supply (project) | 1.13% tt, 0.81% ss, 0.89% ff | at most 5% | schematic, bias bench, CI run (C) |
| DAC current within 1% after en and after a pump-code step from 6 to 5 (project) | en 2 ns; code step 838 ns tt, 1,102 ns ss, 634 ns ff | at most 100 ns | schematic, dac bench, CI run (C); unmet |
| DAC gate pulses shorter than half a VCO period in the settling run (project) | 0 at tt, ss and ff (C) | none | phase model of the ring, divider and dacgate |

Runs named (C) are the `.ci/run` on a clean clone of commit ace7e57 beside the shared lock files, with an empty HOME, on 8 cores. It ended SIGNOFF OPEN (exit 0) after 46.9 minutes and 304 minutes of CPU (sign-off spec 2,386 s, faults 292 s, all three caught), with every miss on the pending list. Runs named (L) are the loop bench alone at one corner, `signoff sim signoff/ladfrac.toml loop --corner C`, run once at each of tt, ss and ff before commit c8bf6ea merged the loop bench with the present bias, DAC, filter and top, so they ran on the earlier bias (without the preset's class AB buffer and bandgap), DAC, filter and top, with the fit and ring runs from a cold start and the machine shared by other runs. The DAC's INL samples of run (C) come from the dacinl deck, whose samples draw other mismatch values than the dac deck's earlier samples (0.02 to 0.12 LSB), because a sample draws its mismatch in instance order and the dacinl deck holds fewer instances. Jitter and the reference spur are not measured in this release, for the reasons in section 6.

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and then run the main job or the tests. Each installs the Debian packages the project uses, builds the logic models and the measurement tool from source, and runs.

| Command | What it does |
|---|---|
| `make setup loop` | the closed loop at tt (the loop bench, 28 minutes at ss alone on a shared machine, 29 to 34 minutes a corner beside the other benches in CI run (C)) |
| `make setup test` | the logic, model, measurement and co-simulation tests |

Other targets run one block bench at one corner (`make bench-vco CORNER=ss`), the settling run alone (`make loop-behavioural`), the cycles runs on transistors (`make loop-cycles`), the whole loop on transistors (`make loop-full`), the DAC comparison of the design review (`make loop-dac-compare`), the settling run's phase model against VCO-rate blocks (`make loop-accept`), the logic's lint and synthesis (`make lint-ctrl`, `make synth-ctrl`) and sign-off (`make signoff`).

The project needs these tools, which the machine image provides: ngspice 45 with its XSPICE code models and the `vlnggen` script, Verilator 5, Icarus Verilog, g++, and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run signoff/ladfrac.toml` is signed off; this release ends SIGNOFF OPEN, with every open item in `signoff/pending`.

## 4. Design

### 4.1 Frequency plan

The output is f = (N + F/2^16 + 2^-17)·50 MHz with N from 7 to 14. The modulator's two 17-bit accumulators take 2F + 1, so its output y lies in {−1, 0, 1, 2}, the divider modulus N + y in 6 to 16, and its mean is exact over 2^18 cycles. The running sum e of (y − mean) lies in (−1, 1) VCO periods, and a positive e delays the divider edge. The loop locks with the divider edge leading the reference by (34/32 − e) VCO periods, so only the DN current carries phase. The DAC sources (34 − 32·e) units of Icp/32 for one VCO period from the divider edge, which cancels the DN charge of that cycle. The logic computes each code one divider cycle ahead, requantized to 7 bits by first-order error feedback, and dacgate loads it four VCO periods after the divider edge, while the gate is closed.

### 4.2 Blocks

Each block is one subcircuit in `spice/`, with the reason for each size beside the device, and has its own bench in `benches/`. The figures below are from the schematics with estimated wire loads, run by `signoff sim signoff/ladfrac.toml BENCH --corner tt` in this release's design work unless the sign-off run is named.

| Block | Bench | Main figures at tt |
|---|---|---|
| bias | bias | beta multiplier for the ring (nb unit 10.07 µA); pump reference ncp as 0.26·vdd over a res_high_po resistor (unit 10.29 µA); preset levels 0.751 and 0.952 V selected by vsel; starts after supply ramps of 1 µs to 1 ms |
| pfd | pfd | reset pulse 601 ps (reset delay 456 ps), gain at ±10 ps 103% of ideal, so no dead zone (previous release) |
| sense | sense | native-pair preamplifier ahead of a StrongARM; offset after the start-up trim search at most 0.149 mV over 0.45 to 1.25 V with the loop filter on its inputs; trim step 0.25 mV, range ±3.88 mV; peak kick 5.4 to 6.4 fC, 0.18 fC left a cycle on; 158 µW |
| pump | pump | 50.16 µA (DN) at code 16, UP against DN within 0.70% over 0.45 to 1.25 V; Icp·R 0.467 V; references biased while en is low, so UP, DN and the DAC load are within 1% of final 0.98 ns after en; dump held within 0.16 mV of out; 496 µA of supply |
| dac | dac, dacinl | one-period charge at code 34 and mid trim 1.048 (700 MHz) and 1.049 (350 MHz) of 34·Icp·Tvco/32 at pump code 11, with the gate from dacgate; trim charge 0.725 to 1.357 (dac bench on commit 1c6895d); a dummy switch on out for every two out switches, so the edge charge at code 34 stays within about 2 fC from 0.55 to 1.00 V of out (10 fC before); INL 0.02 to 0.13 LSB over 30 fixed-seed mismatch samples of the code sweep alone (dacinl bench, CI run (C)) |
| dacgate | dacgate | gate 0.922 periods at 700 MHz and 0.960 at 350 MHz; 3.11 ns from the last code change to the next gate; lock window win (div or the two clk counts after it) of 2.99 periods, 265 ps beyond 2.1·Tvco + 1 ns, rising 73 ps after div (dacgate bench, commit 2229cd3) |
| filter | filter | R 9.31 kΩ, C1 42.2 pF (24 MIM units, see section 4.5), C2 3.52 pF |
| vco | vco | 15 geometric capacitor steps of 7.5 to 7.8% in a thermometer bank; band centres 279 to 839 MHz; 29.1% spare over 350 to 700 MHz; Kvco/f 0.98 to 1.12 per volt at the band centres; 1052 µA at 700 MHz |
| divcell, mmd | mmd | word taken on the fourth clk edge after div, leaving the logic 3.57 periods at 1.0 GHz; no error with the modulus changed every cycle through every ordered pair in 6..9 and 13..16; clock to div 389.1 to 389.2 ps over every edge of the run, with a 20 ps step cap (`doc/failures/mmd-delay-spread.md`); div high 0.94 to 1.00 periods |
| outbuf | buffer | duty 50.09% at 700 MHz into a clkbuf_16 input and 50 fF, delay 289 ps, 287 µA (previous release) |

The tuning curves of the ring, from the vco bench at tt, are in `doc/plots/vco_tuning.png`.

The table gives the CPU of the block benches that cost the most, before and after the changes of this release that cut it, as run on this machine shared by other runs. Every figure that these benches print is the same before and after to its printed digits unless the table says otherwise. The vco bench now solves with KLU and starts each operating point with gmin stepping, since the direct Newton attempt on the stopped ring always failed. Its time steps are unchanged, because a step cap of 25 rather than 40 steps a cycle moved the frequency of band 0 by 0.4% in a scratch run of the schematic at ff.

| Bench | Corner | CPU before | CPU after | Runs |
|---|---|---|---|---|
| vco | tt | 303 s | 242 s | before by hand on the run folder's deck, after by `signoff sim signoff/ladfrac.toml vco --corner tt`, at a load of about 4 |
| vco | ff | 732 s | 553 s | both decks by hand side by side from the run folder of `signoff sim signoff/ladfrac.toml vco --corner ff`, at a load of 1 to 4; run one after the other at a load of 7 to 8 they took 562 and 546 s |

The mmd bench is unchanged. It took 602 s of CPU at ff (signoff sim, load about 8), nearly all in its one transient at 5.7 Newton iterations a time point, and its 20 ps step cap is what holds the clock-to-div delay within 0.03 ps over the run (a 40 ps cap saved 5% and spread it by 2.9 ps in a scratch run of the first 100 periods). The pump bench is unchanged as well. It took 614 s of CPU at ff (signoff sim), nine tenths of it in the twelve pulse-train runs, whose charge integral needs their 10 ps step cap (a 50 ps cap moved the charge errors by up to 4.0 points in a run of the same pulse trains by hand at ff) and reads about −100% with device bypass. The dacgate bench is unchanged too. It took 350 s of CPU at ff, run by hand on the run folder's deck, 158 s for the 700 MHz pass and 190 s for the 350 MHz pass, and altering its clock in place instead of the reset between the passes took 369 s with the same figures within 0.1 ps.

### 4.3 Control logic

`rtl/ladfrac_ctrl.sv` is the control logic. It runs on two clocks, the reference and the divider output, and crosses between them with two-flop synchronisers and a request and acknowledge handshake. The registers sit on an APB port clocked by the reference, with 16-bit data and word addresses.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] enable, [1] lms_en |
| 0x01 | NINT | RW | [3:0] N; a write holds N for the next FRAC write, a read returns the N in use |
| 0x02 | FRAC | RW | [15:0] F; a write commits the held N and F as one word, a read returns the F in use |
| 0x03 | STATUS | RO | [0] lock, [1] fail of the band in use, [2] word_error, [7:4] band, [11:8] state |
| 0x04 | BAND_OVERRIDE | RW | [4] override on, [3:0] band |
| 0x05 | LMS_STEP | RW | [3:0] step shift, 5 to 9, 6 after reset |
| 0x06 | FAIL | RO | [15:0] fail of each band |
| 0x10 to 0x1F | ICP | RW | [4:0] pump code of each band |
| 0x20 to 0x2F | TRIM | RW | [5:0] DAC trim of each band; a write clears that band's fail |

A word with N + F/2^16 outside 7 to 14 sets word_error, answers with pslverr and is ignored, so the synthesiser keeps its frequency. The held N then returns to the N in use, so NINT and FRAC read the word that the synthesiser runs on, and a later FRAC write alone changes F only. A write of 0 to 4 or 10 to 15 to LMS_STEP answers with pslverr and leaves the step unchanged. Above 9 every update would round to zero, and below 5 the trim no longer holds one code (`doc/failures/logic-lms-small-step.md`). An access to an unmapped address or a write to STATUS or FAIL also answers with pslverr. When CTRL.enable is set, the sequencer waits 10 µs for the bias, trims the sense offset by a binary search with the preset open and the pump off, measures every band's gain from divider counts at the two preset levels and fills the ICP table, searches the band, releases the preset and then detects lock. The ICP table is rewritten at every enable. The band search counts divider edges over 80 reference cycles a step against nearest-centre thresholds, and keeps the band for a new word within ±8% of its measured centre or beyond the centre of an end band on its outer side. Lock is set after 64 reference cycles inside the window once 2 µs have passed since the last change, and is cleared when a word is committed. A cycle slip or four window misses in 16 cycles start a new search.

Every gain and search count waits for vctrl to settle on the preset level and for the divider domain to take its setting. A count starts at least 25 reference cycles (0.5 µs, the settling of vpre within 1 mV after its largest step into the filter) after the last change of vsel or preset, and only once the divider domain has acknowledged the setting word that carries the band and the modulus, since the divider clock can run at half the reference at the slowest band and corner. A search entered from lock then takes 366 reference cycles (7.3 µs) in the logic bench: the preset's settling, four counts of 80 cycles, three acknowledgements and the sequencing.

In lock the sign-LMS trims the DAC gain per band. Each divider cycle it adds sign(s)·e, scaled by 2^−(8 + LMS_STEP), to an offset from the centre of the code in use, and the offset leaks back towards that centre by the same fraction of itself. The code moves by one only when the offset passes ten codes. The trim therefore holds one code wherever the mean of sign(s)·e at that code, averaged over about 2^(8 + LMS_STEP) updates, lies within ±0.0195 (ten codes over 2^9), and otherwise moves towards the equilibrium, where that mean changes sign. The hold is needed because each step of the trim changes the gain of the DAC's pedestal of 34 units, which moves the loop's static lead by about 1% of a VCO period (15 ps at 700 MHz and ff in the model). A trim that stepped between two codes at the rate of a near-integer word's first tone raised that tone to about −30 dBc at ff (`doc/failures/lms-trim-steps-near-integer.md`). The hold band spans less than a code either side of the equilibrium where sign(s)·e changes steeply with the code (0.025 a code at 686 MHz in the logic bench) and up to about four codes where it changes slowly (0.004 a code at 385 MHz), where a held code costs little spur. A drift of the DAC gain moves the mean beyond the band, and the trim follows it code by code. The LMS stops while lock is cleared and keeps its position and offset while the band stays, so words written within the band do not restart it (`doc/failures/logic-lms-word-write-restart.md`). It takes its position again from the band's TRIM, with the offset at the centre, while the sequencer is outside run, when the band changes and when the TRIM of the band in use is written. The code's position runs up to four codes beyond either end of the trim while the DAC stays at the end. Each position beyond the end moves the level to which the offset leaks by ten codes back towards the range, as a code of a steep band would, so the position passes the end by more than a code only where the mean of sign(s)·e at the end code lies beyond twice the hold band (`doc/failures/logic-end-stop-walk.md`). When it has stayed more than one code beyond for 1024 consecutive updates, the band's fail flag is set and its code is held, while the LMS goes on in the other bands. STATUS.fail shows the flag of the band in use, and FAIL the flags of every band. Clearing CTRL.enable clears every flag, and a write to a band's TRIM clears its flag and restarts its trim from the value written.

The logic passes its Icarus testbench (`tests/logic/ctrl_tb.sv`, 118 checks), a reset run in Icarus with no unknown output (`reset` bench), Verilator lint with no warning and Yosys synthesis (9,155 cells, no latches). The modulator's own test (`tests/logic/mash_tb.sv`) checks the exact mean over 2^18 cycles and every 2^17-cycle window for nine words.

### 4.4 Loop model

`model/` holds the event-driven loop model in C++ around the Verilated control logic. Between events the filter's two nodes are solved exactly, the ring's phase is integrated from its frequency table per band, and the divider counts VCO periods per modulus with its measured delay and output high time. The lock window from dacgate rises with its measured delay after the divider edge and falls on the third VCO edge after it. The top samples it on the reference edge delayed through four kit delay cells (0.47 to 0.86 ns over the corners), later than its rise at the smallest lead in lock, and the logic takes that sample on the next reference edge. The PFD, pump and DAC act through their measured charges, and the sense decides at the falling reference edge with its offset. The `model` bench characterises the blocks at each corner from their schematics (ring frequency per band at three control voltages, pump and DAC charges, PFD reset delay, divider and window sampler delays, sense offset), writes the parameter file and runs the model. Its characterisation of the schematics took 461 s of CPU at tt and 817 s at ff (`signoff sim signoff/ladfrac.toml model --corner tt` and `--corner ff` at commit c9a52be, with the machine shared at a load of about 4), against 717 and 1156 s (load about 4 and 7) before each ring point stopped at its fourth crossing and the operating points went straight to gmin stepping. Its parameter file stayed within 0.07% on every ring point and within 0.001% on every charge, and its delays within 0.02 ps (`doc/failures/model-bench-cpu.md`). Its tests (`tests/model`, 33 checks) compare the step response with the closed form of the same loop (3.4% rms of the step), the uncancelled divider noise with S(f) for L = 2 (0.58 dB worst from fref/1000 to fref/4), and the in-band noise with the DAC at nominal trim against without it (24.6 dB lower).

The `logic` bench closes the control logic's loops around the model with nominal parameters. It runs the registers, cold start to lock, 10% in-band steps at 350 and 700 MHz, band changes with the preset's wait and one with the divider held at the start of the search, hops, words beyond the end bands, a write during a search, bad words and the word in use, slips and loss of lock, the fastest band chosen without a count, lock after fractional words, disable and enable in lock, LMS convergence in three bands at two DAC gains, the largest LMS step, a trim held on one code at near-integer words, a drift of the DAC gain by 5% either way, the stand-in's LMS against the logic's, a trim held on its end code, a DAC gain outside the trim range, a fail kept per band and the modulator's mean, 464 checks in all. The bench measures the model's mean of sign(s)·e with the LMS off and the trim held code by code, with e rebuilt from the moduli as the logic computes it, and the trim must rest where that mean lies within the hold band. The equilibrium lies 6.6% above the cancelling gain at 385 MHz, 4.0% at 525 MHz and 3.0 to 3.1% at 686 MHz, against 4.8, 3.5 and 2.7% from 0.56·Tvco/τ (`doc/failures/logic-bench-lms-expectation.md`, `doc/failures/logic-bench-lms-code-error.md`).

### 4.5 Closed loop

The loop is designed from the measured oscillator gain. The new ring's Kvco/f is 0.98 to 1.12 per volt at the band centres at tt, 0.61 to 0.71 at ss and 1.41 to 1.59 at ff (vco bench), so the logic measures each band's gain at cold start and sets its pump code to hold Icp·R·Kvco/N at the planned value. Icp·R itself holds within −8.4% to +4.5% over the corners and crossings (pump bench), since the pump reference is a fraction of vdd over a resistor of the filter's film. The model bench run once outside CI at the two crossings gives 2.49 to 2.59 MHz and 53.0 to 53.4° at ss and −40 °C (pump code 4), and 2.52 to 2.71 MHz and 53.0° at ff, 125 °C and 1.71 V (pump codes 12 and 13), in every band (`signoff sim signoff/ladfrac.toml model --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`). At ss and −40 °C its worst fractional spur is −36.69 dBc and its band-crossing settling 9.46 µs. At ff, 125 °C and 1.71 V, with the DAC's dummy out switches, the spur is −35.88 dBc and the divider noise shape 0.844 dB (model bench, `build/signoff-dacswitch-model-ff-hot-2`); before the dummies they were −32.91 dBc and 1.028 dB. The ss −40 °C run was made before the dummies. The filter is R 9.3 kΩ, C1 42.2 pF and C2 3.5 pF. The plan's C1 of 53 pF left the in-band settling at 2.10 µs at ss, where R and C1 both sit high and the zero's slow tail scales with R·C1, and 24 MIM units in place of 30 bring it to 1.78 µs for about 2° of phase margin (`doc/failures/loop-settle-ss.md`). The LMS step resets to 6, a quarter of the former update, because at ff the trim hunted over three codes near integer words and the fractional spur reached −27.4 dBc (`doc/failures/lms-step-hunting.md`).

The whole loop on transistors costs about 4 s of CPU a simulated nanosecond, so the loop bench applies the split run of the plan at each corner. Its runs are these. The characterisation starts in four lanes beside the fit. The settling run and then, at tt, the DAC on and off runs at word B go in one lane, the DAC on and off runs at word A beside it once the characterisation has ended, and the ring, divider and cycles runs in a third, so that the bench keeps to five processes. At ss and ff the DAC on and off runs, about 15 minutes of CPU a corner, are left to the make target `loop-dac-compare`, so that CI keeps within its time.

| Run | Circuit | What it gives |
|---|---|---|
| fit | ring, buffers and bias on transistors, one run from the operating point with the supply at its value (a cold start read the ring 1.1% fast, `doc/failures/loop-fit-cold-start.md`); the kit buffer that drives div, into the PFD | the band by the logic's rule (centre at the search level nearest word A, stepping down from band 15 until a band runs below word A), the pump code by the logic's gain rule from the frequencies at 0.75 and 0.95 V, the ring's frequency against vctrl about 0.85 V, and the buffer's delay for the phase model |
| characterisation | the model bench's block runs at the corner, in four lanes, in the bench's own folder | the model's parameter file, the divider's and gate's delays for the phase model, and C1 and C2 for the cycles runs |
| settling | PFD, pump, DAC, filter, bias and sense on transistors; ring, divider and dacgate as one phase model fitted above; 5 µs from a lock preset of word A with the reference 5 ns late, which must settle to 0.1% by 2 µs, and a 2% word step at 2 µs | loop.lock_ppm over 4.0 to 4.5 and 4.5 to 5.0 µs; loop.model_error_pct against the model's run of the same deck over the 2 µs after the step; loop.gate_short_pulses |
| DAC on and off (tt) | as the settling run, 0.7 µs settled at word A or B, with the DAC enabled or disabled | phase error at the PFD, 50 MHz ripple, TIE and in-cycle swing of vctrl, each with the model's figure for the same cycles |
| ring, divider, cycles | whole loop on transistors, started in lock at word B with the reference 0.5 ns late and early, ten reference cycles each | the count, lead excess, correction and DAC code of every cycle, the correction against Icp·0.5 ns/(C1 + C2) and Icp times the lead excess, the DAC charge per unit, loop.power_mw |

The phase model makes each divider edge from the ring's integrated phase and opens the DAC gate at the dacgate's measured delays, so nothing in the settling run switches at the VCO rate. It places its edge into the kit buffer that drives div by that buffer's delay as the fit measures it at the corner (128 ps at tt, 174 ps at ss, 104 ps at ff), and it holds the gate low while its target moves at each load, where the gate had pulsed for about 1.3 ps (`doc/failures/loop-phase-model-gate-pulse.md`). It still needs a 50 ps step cap, since ngspice steps over the model's edges without one. The first version of this run stepped at 0.5 µs and judged lock 1.0 to 2.0 µs later, inside the tail of the loop's zero, about 300 ppm in the model and the transistors alike (`doc/failures/loop-settle-tail.md`). The next stepped at 1 µs, inside the acquisition of the 5 ns start error (`doc/failures/loop-settle-start-overlap.md`), so the run now follows the plan: the start settles to 0.1% of word A 0.90, 0.92 and 0.88 µs after the preset at tt, ss and ff, the step to 0.1% of word B 0.88, 1.02 and 0.80 µs after it, on a mean over 16 reference periods as the model times it, with a mean lead of 0.997, 1.022 and 0.969 of (34/32)·Tvco (run (C)). The settling deck puts 1 TΩ from every node to ground, because without it Newton took about 35 iterations a step at tt and ss, and the run took over 35 minutes of CPU there against 10 at ff (`doc/failures/loop-settle-newton.md`). The cycles runs hold the divider run's state by .ic and start from a held-state operating point found once. ngspice applies every .ic again at each Newton iteration of an operating point, so that operating point holds only the nets that drive the analog blocks and takes the rest of the state as a .nodeset (`doc/failures/loop-cycles-held-state.md`). Every figure that the bench prints is checked to be a number first, and every measurement in its decks is bounded and checked, since ngspice keeps a failed measurement's last value (`doc/failures/loop-bench-unchecked-figures.md`). loop.power_mw is the supply power of the transistor loop with its kit cells; the control logic runs in d_cosim and draws nothing there, so it is not in the figure, and the bench prints a line that says so. One source feeds every block of the analog top and the logic's twelve output drivers, while the reference, enable and reset buffers and the user's clock-tree buffer sit on a supply of their own. A copy of the early cycles run's deck at tt (the deck of `make loop-cycles` on commit 312c835, which gave the same 5.17 mW as run (C)) with a 0 V source in each block's supply read the blocks summing to the total within 1 µA: ring 2.05 mW, the two output buffers 0.50 and 0.50, pump 0.80, bias 0.38, DAC 0.32, divider 0.26, sense 0.15, dacgate 0.15, PFD 0.04 and the rest 0.02, 5.17 mW in all.

The table gives the CPU of each run in seconds. Runs (L) are the loop bench before its fit and ring runs started from the operating point, with the machine shared at a load of 3 to 12 on 8 cores. The row ss (S) is the loop bench alone at ss on commit ad7d965, with the fit and ring from the operating point and the DAC on and off runs left to the make target, at a load of 6 to 13. The rows (C) are the same bench in CI run (C), with the other benches beside it at a load of up to about 20.

| Run | Characterisation | Fit | Ring | Divider | Held state | Cycles, early and late | Settling | DAC on and off, four runs | Whole bench (CPU) | Wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (L) | 715 | 330 | 137 | 306 | 166 | 964, 945 | 1,583 | 885 | 6,031 s | 36.3 min |
| ss (L) | 696 | 287 | 135 | 274 | 112 | 899, 885 | 1,537 | 866 | 5,693 s | 40.9 min |
| ff (L) | 1,065 | 487 | 161 | 344 | 135 | 1,167, 1,154 | 1,400 | 759 | 6,671 s | 39.0 min |
| ss (S) | 727 | 116 | 33 | 282 | 145 | 816, 818 | 1,404 | none | 4,378 s | 28.4 min |
| tt (C) | 406 | 156 | 20 | 175 | 132 | 525, 537 | 831 | 456 | 3,239 s | 31.6 min |
| ss (C) | 378 | 118 | 19 | 160 | 108 | 503, 512 | 799 | none | 2,596 s | 28.7 min |
| ff (C) | 572 | 263 | 22 | 263 | 143 | 708, 707 | 819 | none | 3,497 s | 34.2 min |

The fit's one run covers the band choice, the tuning points and the buffer's delay, about 285 ns at tt and 410 ns at ff, where word A lies in band 8 and the sweep runs through eight bands. Ten cycles take each cycles run from about 97 to 205 ns of simulated time. The settling and cycles runs at ss took 799 and about 508 s of CPU in CI run (C) against 1,404 and about 817 s in run (S) on an earlier day, on the same decks and circuits, so CPU figures taken here on different days differ by up to two times.

### 4.6 Estimated wire loads

Every net between blocks carries an estimated routing capacitance to ground of 0.15 fF per µm: 20 fF on an ordinary net between blocks, 10 fF for each ring output into a buffer, 30 fF on vctrl and 50 fF on the reference. They are in `spice/ladfrac.spice` and in the benches at each block's ports. Inside the blocks, each of the ring's stage nodes carries 9 fF (60 µm), the DAC's gg, out and dump nets 38, 38 and 30 fF, and the pump's cell nodes xu and xd 18 and 12 fF.

## 5. Design notes

Each design failure met on the way is kept in `doc/failures/` as a short note with its cause and fix. The findings of the design review of the plan, the cases of a second review and the cases from the review of the first loop are in `doc/design_review.rst`, with the run or test that covers each.

## 6. Open items

`signoff/pending` lists every row of the specification that is not met yet, with its reason and best figure, and every part not built yet, and CI prints it. The main ones among the parts that are built are these.

- At mid trim the loop holds a static offset of about −66 to −100 ps at ff (−45 to −68 ps at tt), a DN-side charge of about 1.0 to 1.6 fC a cycle that no block bench accounts for (run (C)). The DAC's dummy out switches, which brought the fractional spur and the divider noise shape at ff within their limits, took 1% off its charge at ff and put the cycles runs' correction at ff outside 30%; a fixed trim stack of 1.6% restored it (`doc/failures/dac-out-switch-charge.md`, `doc/failures/loop-correction-static-offset.md`). Since the cycles runs judge ten reference cycles, the loop pulls the lead excess through zero within them, and the offset then takes the correction over all cycles outside 30% at ff (1.26 and 0.61), while at tt and ss it holds (1.14 and 0.73, 1.06 and 0.84), and the first cycle and the two runs' difference (0.93 to 0.99 of Icp) hold at every corner (run (C)) (`doc/failures/loop-cycles-ten-correction.md`).
- The settling run's phase model agrees with a run of VCO-rate behavioural blocks within 0.8% of the step, but their lock figures are 16.5 and 6.3 ppm, about 5 ps of ring phase, so the acceptance of the plan is not met as worded (`doc/failures/loop-phase-model-acceptance.md`).
- With the DAC on, the model's in-cycle swing of vctrl is 0.72 and 0.74 of the transistors' at tt (run (C)), and in runs (L) on the earlier circuits 0.78 at ss and 0.82 to 0.83 at ff, with its TIE 158% high at ss, word A, and 16 to 26% high at ff. Its DAC-off runs can start with a transient that the transistor runs lack, and its 50 MHz ripple of vctrl is far below theirs.
- The PFD's reset delay cell uses a kit transistor bin whose ss parameters are invalid, so its delay at ss (454 ps against 456 ps at tt) is not to be trusted. Delays of valid bins spread about twice from ff to ss, with no margin inside the plan's 0.3 to 0.6 ns (`doc/failures/pfd-delay-cell-ss.md`).
- The pump's pulse charge misses 1% of Icp times the lead at 0.45 V with long leads and at 1.25 V with short ones.
- The sense trim range covers about ±2.5 sigma of the offset spread, and its peak kick is larger than before, although it returns within 9 ns.
- Several benches run longer than the few minutes aimed at (pump, model, vco and mmd).
- CI run (C) took 46.9 minutes on 8 cores but 304 minutes of CPU, which sets its time on a machine with fewer cores; the loop bench's three corners carry 156 of them (pending list, ci_time).
- The DAC's current takes 634 to 1,102 ns (run (C)) to come within 1% after the pump code steps from 6 to 5, against 100 ns, since every mirror from the pump's reference to the DAC's tb runs on a few microamperes at code 5 (`doc/failures/dac-idle-references.md`).
- The ring's FM noise from its bias, its supply pushing, its bands' drift over temperature and the loop gain at the ends of each band's hop window are not measured yet.
- The ring's Kvco/f moves by about three over temperature at one process corner, and the pump codes filled at enable do not follow it as the die warms or cools, so the bandwidth and phase-margin rows fail once the die's temperature moves across the range after enable.
- The jitter estimate, the reference-spur bench, the drawn pump and DAC, the logic's OpenROAD flow, the layout fault, the other blocks' benches at the crossings and the datasheet are later work. Two circuit faults are planted (the bias start-up sense on pb, caught by bias_starts, and the filter resistor drawn narrow, caught by phase_margin) beside the logic fault.
