# Loop: the settling run's step fell inside the acquisition of its start error

The settling run started from the lock preset of word A with the reference 5 ns late and stepped to word B at 1 µs. The lock plot of that run showed the frequency still up to ±3% from word A before the step, so its settling time of 0.80 µs after the step at tt described the start's acquisition and the step together, and the model's agreement was judged on both. The plan's settling run lasts 5 µs: lock at 686.0 MHz from the preset phase error, which must have settled to 0.1% by 2 µs, the 2% step to 699.7 MHz at 2 µs, and the two 0.5 µs lock windows from 4 µs.

## Fix

The settling run is now the plan's. The bench stops when the mean frequency over the last 16 reference periods before the step lies more than 0.1% from word A. Both settling times are taken on a mean over 16 reference periods, sliding by one period, at the centre of the last window outside 0.1%, as the loop model times its settling (`ladmeas settle`). The model's agreement is judged over the 2 µs after the step at 2 µs, and the lock plot shows the step from lock.

## Runs

The table gives the loop bench at each corner (`signoff sim signoff/ladfrac.toml loop --corner C`, schematic charge path with the phase model of the ring, divider and dacgate).

| Corner | Start settled to 0.1% | Step settled to 0.1% | Lock, 4.0 to 4.5 and 4.5 to 5.0 µs | Model agreement | Lead against (34/32)·Tvco | CPU of the run |
|---|---|---|---|---|---|---|
| tt | 0.72 µs | 0.76 µs after the step | 35.3 and 12.9 ppm | 4.9% at 2.20 µs | 0.992 | 1,583 s |
| ss | 0.84 µs | 0.96 µs after the step | 44.8 and 24.5 ppm | 16.9% at 2.22 µs | 1.016 | 1,537 s |
| ff | 0.74 µs | 0.68 µs after the step | 4.2 and 22.4 ppm | 7.8% at 2.12 µs | 0.966 | 1,400 s |

At tt the mean frequency over 100 ns is 3.1% low over the first 0.1 µs, 0.29% high at 0.4 to 0.5 µs, and within 0.013% of word A from 1.3 µs to the step. The run takes 114,000 time points, about 23,000 a microsecond. Its CPU was 8 to 11 minutes for 4 µs in CI run (C). The 5 µs length adds a quarter to that, and the rest of the rise came with the machine, which was shared with other runs at a load of 7 to 12 on 8 cores: a 0.4 µs cut of the same deck took 125 to 134 s of CPU there, before and after the phase model's gate fix alike.
