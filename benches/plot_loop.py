#!/usr/bin/env python3
# ==============================================================================
# plot_loop.py    lock transient of the settling run, doc/plots/loop_lock.png
# ==============================================================================
# Generates doc/plots/loop_lock.png from the waveform of the loop bench's
# settling run (loop_settle.txt in the bench's run folder), whose phase
# model writes the ring's phase in periods as v(ph).
# Usage: python3 benches/plot_loop.py WAVE [PNG]

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

WORD_A_HZ = (13 + 47186 / 65536 + 1 / 131072) * 50e6
WORD_B_HZ = (13 + 65169 / 65536 + 1 / 131072) * 50e6
STEP_S = 2e-6


def read_wave(path):
    with open(path) as wave:
        names = wave.readline().split()
        table = np.loadtxt(wave)
    if table.ndim != 2 or table.shape[1] != len(names):
        sys.exit(f"{path}: not a wrdata table with a name line")
    return {name: table[:, k] for k, name in enumerate(names)}


def main():
    wave = read_wave(sys.argv[1])
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/loop_lock.png"
    time = wave["time"]
    phase = wave["v(ph)"]

    # mean frequency over each reference period
    starts = np.arange(time[0], time[-1] - 20e-9, 20e-9)
    frequency = (np.interp(starts + 20e-9, time, phase) - np.interp(starts, time, phase)) / 20e-9
    centres = starts + 10e-9

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(centres * 1e6, frequency / 1e6, lw=0.8)
    for word in (WORD_A_HZ, WORD_B_HZ):
        upper.axhline(word / 1e6, color="grey", lw=0.6, ls="--")
    upper.axvline(STEP_S * 1e6, color="grey", lw=0.6, ls=":")
    upper.set_ylabel("frequency (MHz)")
    upper.set_ylim(WORD_A_HZ / 1e6 * 0.985, WORD_B_HZ / 1e6 * 1.015)
    upper.grid(alpha=0.3)
    upper.set_title("Lock at 686.0 MHz and 2% word step at 2 us, settling run (tt)")
    lower.plot(time * 1e6, wave["v(vctrl)"], lw=0.6)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main()
