// =============================================================================
// analysis.hpp    linear loop, spectra and settling of model runs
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

}  // namespace ladfrac
