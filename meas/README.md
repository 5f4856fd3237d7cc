# ladmeas

ladmeas takes the closed-loop figures (frequency error, supply power, time-interval error, reference-to-divider phase and control ripple) from the waveforms of an ngspice transient run. It reads the text table that `wrdata` writes and prints each figure on its own line as `name = value`, so a bench can pass the lines on unchanged.

## 1. Input

The run must set both variables below before `wrdata`, so that the file holds one time column followed by one column per vector, and a first line with the vector names.

```
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vco) v(ref) v(div) v(vctrl) v(vdd) i(vsup)
```

ngspice 45 writes the names as given on the `wrdata` line, in the same case, so a signal is named on the command line exactly as it was written there (`v(vco)`, `i(vsup)`). Fields are separated by blanks and time steps may be uneven. A lock run on 500k rows of four columns takes about 0.5 s.

## 2. Commands

Every command takes the file first. The figures printed by each command are listed in the table below.

| Command | Arguments | Figures |
|---|---|---|
| edges  | FILE SIGNAL [--level V] [--falling] | one crossing time a line, in s |
| lock   | FILE --signal S [--level V] --target-hz F --window T0 T1 [--window T0 T1 ...] | window1_ppm, window2_ppm, ..., lock_ppm |
| power  | FILE --voltage S --current S --window T0 T1 | power_mw |
| tie    | FILE --signal S [--level V] --window T0 T1 | tie_rms_ps, tie_pp_ps |
| phase  | FILE --ref S --div S [--level V] --window T0 T1 | lead_mean_ps, phase_rms_ps, ref_edges |
| ripple | FILE --signal S --period P --window T0 T1 | ripple_mv, mean_v |
| count  | FILE --clock S --div S --word S,S,... [--level V] [--sample-delay D] --window T0 T1 | cycles, count_errors |
| change | FILE --signal S --window T0 T1 | change_mv |
| rate   | FILE --phase S --target-hz F [--tie] --window T0 T1 [--window T0 T1 ...] | window1_ppm, ..., lock_ppm, and windowN_tie_rms_ps with --tie |
| track  | FILE (--phase S \| --signal S [--level V]) --period P --window T0 T1 | one line a period: start time and mean frequency |
| swing  | FILE --ref S --div S --signal S [--level V] --window T0 T1 | lead_max_ps, swing_max_lead_mv, lead_median_ps, swing_median_lead_mv, swing_cycles |
| charge | FILE --current S,S,... --div S --word S,S,... [--level V] --from D0 --to D1 --window T0 T1 | charge_per_unit_c, mean_code, charge_cycles |
| settle | FILE --phase S --target-hz F --period P --average N --tolerance X --window T0 T1 | settle_s, settled, final_error_ppm, windows |
| pulses | FILE --signal S [--level V] --shorter-than W --window T0 T1 | pulses, short_pulses, narrowest_s |

Values are plain numbers in SI units (`699.72e6`, `3.5e-6`). Every option may be given once, except `--window` of lock, which is given once for each window.

## 3. Measurements

### 3.1 Edges

An edge is a crossing of the level, placed by linear interpolation between the two samples around it. Edges are rising unless `--falling` is given, and lock, tie and phase use rising edges. When `--level` is left out, the level is the mid-point of the signal's minimum and maximum over the whole file. Half of the maximum is not used because it moves with the top rail of the clock. No hysteresis is applied, so the level should lie on the clean part of the edge.

### 3.2 Frequency error

In each window the mean period is the least-squares slope of edge time against edge index. A periodic phase modulation, such as reference feedthrough on the oscillator, moves single edges but leaves the slope nearly unchanged. For a sinusoidal modulation of a seconds at angular frequency w, the slope takes up at most 12·a/(w·T²) of it over a window of length T, which is 0.3 ppm for 2 ps at 50 MHz over 0.5 µs. The error is (f/f_target − 1)·10⁶ in ppm, and lock_ppm is the largest magnitude among the windows. A window with fewer than 10 edges is refused.

### 3.3 Supply power

ngspice gives a voltage source's branch current as flowing into its positive terminal, so a supply that delivers power shows a negative current. The power drawn is −v·i, integrated by the trapezoid rule over the uneven steps and divided by the window length. The window ends are interpolated linearly inside their steps.

### 3.4 Time-interval error

The edges in the window are fitted with the same least-squares line as in 3.2. tie_rms_ps is the rms of the residuals and tie_pp_ps their peak-to-peak value. At least 10 edges are needed.

### 3.5 Reference-to-divider phase

For each rising reference edge in the window, the nearest rising divider edge anywhere in the file is taken, and the offset is the divider edge time minus the reference edge time. The offset is negative when the divider leads, which is the locked state of this loop. lead_mean_ps is the mean offset, phase_rms_ps the rms about that mean and ref_edges the number of reference edges used.

### 3.6 Control ripple

The window is cut from T0 to the last whole period of P that fits. Over that span the complex Fourier coefficient at 1/P is found with trapezoid weights on the uneven samples, and ripple_mv is its magnitude as a peak amplitude. mean_v is the mean over the same span. A window shorter than one period is refused.

### 3.7 Divider counts

Cycle k runs from divider edge k to edge k+1, and its length is the number of clock edges after the first and up to the second. The modulus word is read from its bit signals (most significant first, each high above the level) at divider edge k plus the sample delay, 2 ns unless `--sample-delay` says otherwise, since the word of a cycle arrives after the edge that starts it. count_errors is the number of cycles whose length differs from their word.

### 3.8 Drift

change_mv is the signal's value at T1 less its value at T0, each interpolated linearly between samples.

### 3.9 Phase rate

A phase signal counts periods, as the settling run's phase model does. rate fits a least-squares line to it on 4096 even points in each window, interpolated between the samples, and the slope is the mean frequency. Its error against the target is printed as in 3.2. With `--tie` the rms of the phase about the line is printed as well, turned into time at the target frequency.

### 3.10 Frequency track

track prints one line for each whole period P from T0: the period's start time and its mean frequency, the phase gained over the period divided by P. The phase comes from a phase signal, or from rising edges of a clock, where edge k is period k and the phase is linear between edges.

### 3.11 Control swing against the lead

For each rising reference edge r in the window, the nearest rising divider edge d gives the lead r − d, positive when the divider leads, and the signal's peak-to-peak from d − 1 ns to r + 8 ns gives the cycle's swing. The cycles are ranked by lead. The top tenth and the tenth nearest the median, at least one cycle each, are averaged for lead and swing.

### 3.12 Charge per code unit

For each rising divider edge in the window, the sum of the named currents is integrated by the trapezoid rule from D0 to D1 about the edge, and the code is read from its bits at the edge, as in 3.7. charge_per_unit_c is the total charge divided by the total of the codes, in coulombs, with the sign of the currents as ngspice gives them.

### 3.13 Settling

settle takes the phase at T0 and at every whole period P after it, and the mean frequency over each run of N consecutive periods, the runs sliding by one period. A run whose frequency lies further than the tolerance (a fraction, 1e-3 for 0.1%) from the target is off. settle_s is the time from T0 to the centre of the last run that is off, and 0 when none is. settled is 1 when the last run of the window is within the tolerance, and final_error_ppm is that run's error. A window that holds fewer than N periods is refused.

### 3.14 Pulses

pulses counts the rising edges in the window and measures each to the next falling edge anywhere in the file. short_pulses is the number narrower than W, and narrowest_s the narrowest width. A pulse still high at the end of the file counts, but is never short.

## 4. Faults

Every fault prints one line starting with `ladmeas:` on stderr and exits with status 2, with nothing on stdout. The faults are:

- a missing or empty file, or one with no data rows
- a first line that holds numbers instead of names, or a repeated name (a repeated time column means wr_singlescale was not set)
- a row with the wrong number of fields, a field that is not a finite number, or a time that does not increase
- an unknown command or option, an option given twice, a missing option or value, or a non-numeric or non-positive value
- a signal that is not in the file
- a window that is empty, reversed or outside the file's time span
- too few edges for lock or tie, no reference or divider edge for phase, or fewer than two divider edges for count
- a settle window shorter than the periods it averages, or an average that is not a whole number of periods
- an empty bit name in the word of count

## 5. Build and test

The tool is built by `make meas` into build/meas/ladmeas. `make test-meas` runs tests/meas/run.sh, which builds the tool and its test program with g++ (-std=c++17 -O2 -Wall -Wextra) and runs the tests.

The test program writes its waveforms (about 45 MB) into build/meas/cases, runs the tool on them and on the committed cases in tests/cases/meas, and closes with `N passed, N failed`. It exits non-zero when any test fails. Each generated waveform has a known answer, and the tolerances are listed in the table below.

| Test | Known answer | Tolerance |
|---|---|---|
| edges | crossings of the committed clock.txt at the default level and at 0.5 V, both slopes | 1 fs |
| lock | +2 then −5 ppm, and −2 then +5 ppm, in two 0.5 µs windows, each in both window orders | 0.1 ppm |
| lock and tie | +3 ppm with 2 ps of 50 MHz phase modulation, TIE of a/√2 rms and 2a peak-to-peak | 0.1 ppm, 1%, 3% |
| power | closed-form mean of −v·i at 50 MHz over part periods, and clock.txt with a window ending inside a current ramp | 0.01%, 1 nW |
| phase | divider leading by 1300 and 1700 ps in turn | 0.01 ps |
| ripple | 2.5 mV at 50 MHz and 1.0 mV at 100 MHz on 0.8 V | 0.5%, 1 µV on the mean |
| count | 13 cycles of moduli 6 to 16 read from five bit signals, with none wrong and with one cycle a clock too long | exact |
| change | −7.5 mV and +3.2 mV on either side of a corner in the slope | 1 µV |
| rate | +2 then −5 ppm in both window orders, and −2 then +5 ppm with 2 ps of 50 MHz phase modulation and its residual of a/√2 rms | 0.01 ppm, 0.32 ppm, 1% |
| track | 686.0 MHz stepping to 699.7 MHz, from a phase and from a clock | 100 Hz, 50 kHz |
| swing | thirty cycles of shuffled leads with a bump in proportion to each lead | 0.01 ps, 10 µV |
| charge | ten codes of 20 to 47 on seven bits with −50 fC a unit split between two currents, and one current alone | 1% |
| settle | 700 MHz 0.5% high or low until 1 µs, so that the last 16-period run off by 0.1% is centred at 1.08 µs, and a span ending unsettled | 1 ps, 0.01 ppm |
| pulses | eight pulses of 1.3 ns and three of 0.2 ns, over the whole file and two parts of it | exact, 1 ps |
| refusals | every fault of section 4 | status 2 and the cause in the message |
