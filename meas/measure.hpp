// ==============================================================================
// measure.hpp    edge, line-fit and integral measurements on waveforms
// ==============================================================================

#pragma once

#include <algorithm>
#include <cstddef>
#include <functional>
#include <vector>

namespace ladmeas {

enum class Slope { rising, falling };

// ------------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------------

double mid_level(const std::vector<double>& signal);

std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& signal,
                              double level, Slope slope);

std::vector<double> edges_within(const std::vector<double>& edges, double t0, double t1);

// ------------------------------------------------------------------------------
// Edge statistics
// ------------------------------------------------------------------------------

// Edge k expected at intercept + period * k
struct EdgeLine {
    double intercept;
    double period;
};

struct Spread {
    double rms;
    double peak_to_peak;
};

struct PhaseOffsets {
    double mean;
    double rms;
    std::size_t count;
};

EdgeLine fit_edges(const std::vector<double>& edges);

double frequency_error_ppm(const std::vector<double>& edges, double target_hz);

Spread time_interval_error(const std::vector<double>& edges);

PhaseOffsets phase_offsets(const std::vector<double>& ref_edges,
                           const std::vector<double>& div_edges);

// ------------------------------------------------------------------------------
// Phase counted in periods
// ------------------------------------------------------------------------------

// Least-squares line of a phase signal in periods over [t0, t1], taken on an
// even grid of points interpolated between the samples, with the rms of the
// residuals in periods
struct PhaseLine {
    double slope;
    double residual_rms;
};

PhaseLine phase_line(const std::vector<double>& time, const std::vector<double>& phase,
                     double t0, double t1);

// Periods counted by time t from rising edges: edge k is period k, linear
// in between. t must lie between the first and last edge.
double edge_phase(const std::vector<double>& edges, double t);

// ------------------------------------------------------------------------------
// Control swing against the divider lead
// ------------------------------------------------------------------------------

// For each reference edge r in [t0, t1], the lead of the nearest divider edge
// d (r - d, positive when the divider leads) and the peak-to-peak of the
// signal from d - 1 ns to r + 8 ns. Cycles are ranked by lead; the top tenth
// and the tenth nearest the median (at least one cycle each) are averaged.
struct SwingByLead {
    double max_lead;
    double max_swing;
    double median_lead;
    double median_swing;
    std::size_t count;
};

SwingByLead swing_by_lead(const std::vector<double>& time, const std::vector<double>& signal,
                          const std::vector<double>& ref_edges,
                          const std::vector<double>& div_edges);

// ------------------------------------------------------------------------------
// Divider counts
// ------------------------------------------------------------------------------

// Value of a sampled signal at time t, linear between samples
double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t);

struct CountCheck {
    std::size_t cycles;
    std::size_t errors;
};

// Cycle k runs from divider edge k to edge k+1, and its length is the number
// of clock edges after the first and up to the second. It must equal the
// modulus that word(t) gives at divider edge k plus sample_delay.
CountCheck check_counts(const std::vector<double>& clock_edges,
                        const std::vector<double>& div_edges,
                        const std::function<long(double)>& word, double sample_delay);

// ------------------------------------------------------------------------------
// Integrals over uneven time steps
// ------------------------------------------------------------------------------

// Trapezoid rule over [t0, t1] on the samples y(k) at time[k]. The ends are
// interpolated linearly inside their own time steps.
template <class Sample>
double trapezoid(const std::vector<double>& time, const Sample& y, double t0, double t1)
{
    const std::size_t last_step = time.size() - 2;
    auto step_of = [&](double t) {
        std::size_t k = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        return std::min(k == 0 ? 0 : k - 1, last_step);
    };
    auto at = [&](std::size_t k, double t) {
        double w = (t - time[k]) / (time[k + 1] - time[k]);
        return y(k) + w * (y(k + 1) - y(k));
    };

    const std::size_t first = step_of(t0);
    const std::size_t last = step_of(t1);
    if (first == last)
        return 0.5 * (t1 - t0) * (at(first, t0) + at(first, t1));

    double sum = 0.5 * (time[first + 1] - t0) * (at(first, t0) + y(first + 1));
    for (std::size_t k = first + 1; k < last; ++k)
        sum += 0.5 * (time[k + 1] - time[k]) * (y(k) + y(k + 1));
    sum += 0.5 * (t1 - time[last]) * (y(last) + at(last, t1));
    return sum;
}

double mean_power(const std::vector<double>& time, const std::vector<double>& voltage,
                  const std::vector<double>& current, double t0, double t1);

struct Tone {
    double amplitude;
    double mean;
};

Tone tone(const std::vector<double>& time, const std::vector<double>& signal,
          double period, double t0, double t1);

}  // namespace ladmeas
