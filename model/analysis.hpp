// =============================================================================
// analysis.hpp    linear loop, spectra and waveform figures of model runs
// =============================================================================

#pragma once

#include "params.hpp"

#include <complex>
#include <vector>

namespace ladfrac {

// Linearised loop: K (1 + s z) / (s^2 (1 + s tau)) with the pump's half-period
// sampling delay
struct LinearLoop {
    double icp_a;
    double kvco_hz_per_v;
    double n;
    double r_ohm, c1_f, c2_f;
    double tref_s;

    static LinearLoop at(const Parameters& p, int band, int icp_code, double hz);
    std::complex<double> open(double hz, bool delay = true) const;
    double bandwidth_hz() const;
    double phase_margin_deg() const;

    // Output frequency step response, fraction of the step, at t after the
    // step; the delay enters as a first-order Pade term.
    double step(double t) const;
};

// One-sided PSD of x sampled at fs, Welch: Hann segments of length m, half overlap
std::vector<double> welch_psd(const std::vector<double>& x, double fs, size_t m);

// Tone amplitude of phase samples x (rad) at frequency cycles_per_sample,
// Blackman-Harris window over the last m samples, in dBc
double tone_dbc(const std::vector<double>& x, size_t m, double cycles_per_sample);

// Divider noise of a MASH of order L referred to the output, rad^2/Hz
double mash_phase_psd(double f, double fref, int order);

void fft(std::vector<std::complex<double>>& data);

// ----------------------------------------------------------------------------
// Waveform figures, taken as the loop bench takes them from its runs
// ----------------------------------------------------------------------------

// Samples on an even time grid, linear between samples
struct Trace {
    double start_s = 0;
    double step_s = 1;
    std::vector<double> value;

    double end_s() const { return start_s + step_s * double(value.size() - 1); }
    double at(double t) const;
};

// For each reference edge, the nearest divider edge d: offsets d - r, so
// negative when the divider leads
struct PfdPhase {
    double lead_mean_s;
    double rms_s;           // about the mean
    size_t edges;
};
PfdPhase pfd_phase(const std::vector<double>& ref_edges, const std::vector<double>& div_edges);

// Fourier coefficient at 1/period over the whole periods from t0, as a peak
// amplitude, and the mean over the same span
struct Ripple {
    double amplitude;
    double mean;
};
Ripple ripple(const Trace& signal, double period_s, double t0, double t1);

// rms of a phase in periods about its least-squares line on 4096 even points
// from t0 to t1, as time at hz
double tie_rms_s(const Trace& phase, double hz, double t0, double t1);

// Each reference edge r with its nearest divider edge d gives the lead r - d
// and the signal's peak-to-peak from d - 1 ns to r + 8 ns. The top tenth of
// the cycles by lead and the tenth nearest the median, at least one cycle
// each, are averaged.
struct SwingByLead {
    double max_lead_s;
    double max_swing;
    double median_lead_s;
    double median_swing;
    size_t cycles;
};
SwingByLead swing_by_lead(const Trace& signal, const std::vector<double>& ref_edges,
                          const std::vector<double>& div_edges);

}  // namespace ladfrac
