# ladfrac

ladfrac is a fractional-N clock synthesiser IP for the per-tile clocks of a many-core SoC on SKY130. It makes 350 to 700 MHz from a 50 MHz reference at 1.8 V ±5% over −40 to 125 °C, so that dynamic voltage and frequency scaling can retune a tile within microseconds. A MASH 1-1 modulator dithers a multi-modulus divider, and a current DAC mirrored from the charge pump injects the negated running sum of the modulator's quantization error into the loop filter. Cancelling that error in the charge domain lets the loop run at about 2 MHz of bandwidth.

The analog blocks are hand-written SPICE subcircuits on the sky130A kit, the logic is SystemVerilog, and the measurement code is C++. This release holds every block on transistors and closes the loop at the typical corner by the split run of the plan. The loop model, the rest of the logic, the corners and the layout are later work, listed in `signoff/pending`.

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
          └───────────────────── modulator logic (SystemVerilog) <── div ── MMD (6..16)
                                 MASH 1-1, modulus word, DAC code       p[4:0]
 BIAS (beta multiplier, start-up) feeds every analog block.
```

## 2. Results

The table gives the figures that this release measures, with the run that made each. All come from schematics with estimated wire loads, at the typical corner (tt, 1.8 V, 27 °C) unless a corner is named. None comes from a layout or from the loop model, which are not built yet. Limits are the specification's.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Lock: worse mean frequency error of the two 0.5 µs windows after a preset phase error and a 2% word step | 4.0 ppm (window 1 1.8 ppm, window 2 4.0 ppm) | at most 100 ppm | schematic, loop bench, settling run (section 4.3), tt |
| Power near 700 MHz (word B, 699.7 MHz) | 2.82 mW | at most 25 mW | schematic, loop bench, cycles run of the whole loop on transistors, tt; the ring is still 1 to 2% below its final frequency there |
| Divider counts over the cycles run | no error in 9 cycles | every cycle right | schematic, loop bench, cycles run, tt |
| Correction with the divider 0.5 ns early | vc1 falls 9.1 mV in 9 cycles | falls | schematic, loop bench, cycles run, tt |
| Band cover: worst spare over 350 to 700 MHz | 13.6% at tt, −1.3% at ss, −11.1% at ff | at least 5% | schematic, vco bench; unmet at ss and ff |
| Output duty cycle | 50.10 to 50.13% over tt, ss and ff | 45 to 55% | schematic, buffer bench |
| Output duty cycle, 30 fixed-seed mismatch samples | 47.88 to 51.05% | 45 to 55% | schematic, buffer bench, tt |
| Divider with the modulus changed every cycle | no error at tt and ff, 95 of 112 periods wrong at ss | none | schematic, mmd bench; the ss stimulus is timed from tt (section 6) |
| DAC code settled before its gate | 3.0 ns at tt, ss and ff | at least 50 ps | schematic, dacgate bench |
| DAC codes loaded wrong | none at tt, ss and ff | none | schematic, dacgate bench |

The figures at ss and ff come from the sign-off run's benches at those corners. The bandwidth, phase margin, jitter, spurs, settling times and model agreement need the loop model, and the logic rows need the logic block, so they are not measured yet.

The closed-loop figures come from the split run of the plan, because the whole 4 µs run on transistors takes far more than 30 minutes of CPU a corner (section 4.3).

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and then run the main job or the tests. Each installs the Debian packages the project uses, builds the logic models and the measurement tool from source, and runs.

| Command | What it does |
|---|---|
| `make setup loop` | the closed loop at tt (the split run, about 40 minutes on a free machine) |
| `make setup test` | the logic, measurement and co-simulation tests |

Other targets run one block bench at one corner (`make bench-vco CORNER=ss`), the whole loop on transistors (`make loop-full`), the behavioural loop (`make loop-behavioural`), the DAC comparison of the design review (`make loop-dac-compare`) and sign-off (`make signoff`).

The project needs these tools, which the machine image provides: ngspice 45 with its XSPICE code models and the `vlnggen` script, Verilator 5, Icarus Verilog, g++, and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run signoff/ladfrac.toml` is signed off; this release ends SIGNOFF OPEN, with every open item in `signoff/pending`.

## 4. Design

### 4.1 Frequency plan

The output is f = (N + F/2^16 + 2^-17)·50 MHz with N from 7 to 14. The modulator's two 17-bit accumulators take 2F + 1, so its output y lies in {−1, 0, 1, 2}, the divider modulus N + y in 6 to 16, and its mean is exact over 2^18 cycles. The running sum e of (y − mean) lies in (−1, 1) VCO periods, and a positive e delays the divider edge. The loop locks with the divider edge leading the reference by (34/32 − e) VCO periods, so only the DN current carries phase. The DAC sources (34 − 32·e) units of Icp/32 for one VCO period from the divider edge, which cancels the DN charge of that cycle. The logic computes each code one divider cycle ahead, requantized to 7 bits by first-order error feedback, and dacgate loads it four VCO periods after the divider edge, while the gate is closed.

### 4.2 Blocks

Each block is one subcircuit in `spice/`, with the reason for each size beside the device, and has its own bench in `benches/`. The figures below are from the benches at tt, as run by `signoff sim signoff/ladfrac.toml BENCH --corner tt`.

| Block | Bench | Main figures at tt |
|---|---|---|
| bias | bias | unit currents 10.07 µA (nb) and 9.95 µA (pb), vpre 0.847 V, 90% of its current 0.87 µs into a 1 µs supply ramp, 57.8 µA |
| pfd | pfd | reset pulse 601 ps (reset delay 456 ps), gain at ±10 ps 103% of ideal, so no dead zone |
| sense | sense | q = 1 at +1 mV and 0 at −1 mV at the trimmed code 17; offset 1.33 mV at code 16 and −0.08 mV trimmed; trim step 1.44 mV; kickback 3.26 fC |
| pump | pump | UP 48.69 to 48.94 µA and DN 48.97 to 49.02 µA over 0.45 to 1.25 V at code 16, mismatch at most 0.68%; 24.5 µA at code 8 and 94.5 µA at code 31 |
| dac | dac | unit 1.515 µA at pump code 16, INL 0.0002 LSB without mismatch over codes 1 to 67, gain 0.729 to 1.237 over the trim, charge of a 1.43 ns gate at code 34 within 0.83% |
| dacgate | dacgate | gate 1356 ps (0.949 periods) at 700 MHz, 3.0 ns from the last code change to the next gate, no load error at 700 and 350 MHz |
| filter | filter | R 9.31 kΩ, C1 52.8 pF, C2 3.52 pF, preset of vctrl in 18.5 ns |
| vco | vco | 16 bands from 302 to 912 MHz, centres at most 7.7% apart, each reaching at least ±16%, 13.4% spare over 350 to 700 MHz, Kvco/f 0.54 to 0.57 per volt at the band centres, 656 µA at 699.7 MHz |
| divcell, mmd | mmd | counts 6 to 16 right at 1.1 GHz; 40 periods with the modulus changed every cycle through all ordered pairs in 6..9 and 13..16, no error; clock to div 376 ps |
| outbuf | buffer | duty 50.09% at 700 MHz and 50.10% at worst over 350 MHz to 1.1 GHz, delay 289 ps, 287 µA; 47.9 to 51.1% over 30 fixed-seed mismatch samples |

The tuning curves of the ring, from the vco bench at tt, are in `doc/plots/vco_tuning.png`.

The modulator logic (`rtl/ladfrac_mash.sv`) holds the MASH 1-1, the modulus word and the DAC code. Its test (`tests/logic/mash_tb.sv`) checks, for nine words including F = 0, 1 and 65535, that the mean of y equals F/2^16 + 2^-17 exactly over 2^18 cycles from reset and within 2^-17 over every 2^17-cycle window, and that e, the code and the modulus stay in range. In the loop decks the logic runs as a Verilator model under ngspice's d_cosim, with a 600 ps clock-to-output delay, and drives the analog blocks through bridges and kit buffers.

### 4.3 Loop

The loop was designed from the measured oscillator gain. In band 13 at tt the ring's Kvco/f is 0.52 per volt near lock (loop fit), not the 0.375 of the plan, so the pump runs at code 11 (34.4 µA) to keep Icp·R·Kvco/N at its planned value. The filter is R 9.3 kΩ, C1 53 pF and C2 3.5 pF as planned.

The whole loop on transistors has about 1,700 devices, most of them in the kit flip-flops of the divider and dacgate, and it steps at 25 ps or less. It reached 2.03 µs of the 4 µs run in 133 minutes of CPU at tt (`make loop-full`, stopped there, with other runs sharing the machine), so the run of the plan takes hours a corner. The loop bench therefore applies the split run of the plan:

| Run | Circuit | What it shows |
|---|---|---|
| fit | ring, buffers and bias on transistors, three tuning points in band 13 | the behavioural ring's centre and gain, the lock voltages |
| bias | bias, pump and DAC on transistors, operating point | nb, pb and dacref settled, to preset the cycles run |
| start | whole loop on transistors, 80 ns, no reference | the first divider edge and the divider delay |
| settling | phase detector, pump, DAC, filter, bias and sampler on transistors; ring, buffers, divider and dacgate behavioural, fitted above; 4 µs | lock after a preset phase error and a 2% word step (loop.lock_ppm) |
| cycles | whole loop on transistors, ten reference cycles with the divider 0.5 ns early | the divider's counts, a correction of the right sign, power (loop.power_mw) |

The settling run makes the dacgate and the buffers behavioural as well as the ring and divider. On transistors they switch at the VCO rate and set the time step, and with them the settling run ran no faster than the whole loop. The ten cycles do not start in lock, because the ring's bias settles over about 200 ns after a cold start (section 6).

The settling run at tt locked with 4.0 ppm of frequency error in the worse window, a mean divider lead of 1.20 ns, 6.1 ps rms of time-interval error at the output (deterministic, from a noiseless run, not random jitter) and 0.58 mV of 50 MHz ripple on vctrl (settling run of the loop bench at tt in this session, lock windows 3.0 to 3.5 and 3.5 to 4.0 µs, the other figures over 3 to 4 µs). Its lock transient is `doc/plots/loop_lock.png`, made by `benches/plot_loop.py` from that run. The first 0.8 µs are an acquisition from the cold start, because the DAC and UP currents share dacref, which settles about 0.6 µs after the pump is enabled, so the 2% step at 1 µs meets the end of that acquisition. The settling run took 65 minutes of CPU on two threads at tt, with other runs on the machine; the loop bench now runs each ngspice on one thread and prints the CPU time of each of its runs (cpu_fit_s, cpu_settle_s, cpu_cycles_s), so the sign-off run records them at every corner. The cycles run took 27 minutes of CPU with its start run.

The loop bench allows 110 minutes a corner. At ss, band 13 cannot reach the words (the fit puts lock at 1.77 V), and the bench stops there with that reason.

### 4.4 Estimated wire loads

Every net between blocks carries an estimated routing capacitance to ground of 0.15 fF per µm: 20 fF on an ordinary net between blocks, 10 fF for each ring output into a buffer, 30 fF on vctrl and 50 fF on the reference. They are in `spice/ladfrac.spice` and in the benches at each block's ports.

## 5. Design notes

Each design failure met on the way is kept in `doc/failures/` as a short note with its cause and fix. The findings of the design review of the plan, and the cases of a second review, are in `doc/design_review.rst` with the run or test that covers each.

## 6. Open items

`signoff/pending` lists every row of the specification that is not met yet, with its reason and best figure, and every part not built yet. CI prints it. The main ones are the loop model and its rows, the logic blocks other than the modulator, the corners, the drawn pump and DAC, and the four faults. Among the parts that are built:

- The ring's bands do not cover 350 to 700 MHz at ss and ff. Its speed moves by about a third each way with the corner, more than 16 binary bands at most 9% apart can span.
- The mmd bench times its modulus stimulus from the divider at tt and clocks it at 1.1 GHz at every corner, which is above the fastest band at ss. At ss it reports 95 wrong periods, so the divider is not yet judged there.
- The ten-cycle transistor run does not start in lock. The ring's bias settles over about 200 ns after a cold start, and vctrl sits about 17 mV below vc1 through those cycles, a net current of about 1.8 µA out of vctrl that no block bench shows.
- The comparison of the loop's phase error with the DAC on and off, which the design review asks for, is not shown yet.
- The sampler's offset after trim is 3.3 mV at 0.45 V common mode, against 1 mV.
