// ==============================================================================
// measure.cpp    edge, line-fit and integral measurements on waveforms
// ==============================================================================

#include "measure.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace ladmeas {

constexpr double pi = 3.14159265358979323846;

// ------------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------------

double mid_level(const std::vector<double>& signal)
{
    const auto [low, high] = std::minmax_element(signal.begin(), signal.end());
    return 0.5 * (*low + *high);
}

// A sample lying exactly on the level counts once, as the end of its crossing.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& signal,
                              double level, Slope slope)
{
    std::vector<double> edges;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double v0 = signal[k];
        const double v1 = signal[k + 1];
        const bool crossed = slope == Slope::rising ? (v0 < level && v1 >= level)
                                                    : (v0 > level && v1 <= level);
        if (!crossed)
            continue;

        // linear interpolation between samples
        const double t0 = time[k];
        const double t1 = time[k + 1];
        edges.push_back(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
    }
    return edges;
}

std::vector<double> edges_within(const std::vector<double>& edges, double t0, double t1)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), t0);
    auto last = std::upper_bound(first, edges.end(), t1);
    return std::vector<double>(first, last);
}

// ------------------------------------------------------------------------------
// Divider counts
// ------------------------------------------------------------------------------

double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t)
{
    auto next = std::upper_bound(time.begin(), time.end(), t);
    if (next == time.begin())
        return signal.front();
    if (next == time.end())
        return signal.back();
    const std::size_t k = (next - time.begin()) - 1;
    const double w = (t - time[k]) / (time[k + 1] - time[k]);
    return signal[k] + w * (signal[k + 1] - signal[k]);
}

CountCheck check_counts(const std::vector<double>& clock_edges,
                        const std::vector<double>& div_edges,
                        const std::function<long(double)>& word, double sample_delay)
{
    CountCheck result{0, 0};
    for (std::size_t k = 0; k + 1 < div_edges.size(); ++k) {
        auto first = std::upper_bound(clock_edges.begin(), clock_edges.end(), div_edges[k]);
        auto last = std::upper_bound(first, clock_edges.end(), div_edges[k + 1]);
        const long length = last - first;
        ++result.cycles;
        if (length != word(div_edges[k] + sample_delay))
            ++result.errors;
    }
    return result;
}

// ------------------------------------------------------------------------------
// Edge statistics
// ------------------------------------------------------------------------------

// Least squares of edge time against edge index
EdgeLine fit_edges(const std::vector<double>& edges)
{
    const double n = static_cast<double>(edges.size());
    const double index_mean = 0.5 * (n - 1.0);
    double time_mean = 0.0;
    for (double t : edges)
        time_mean += t;
    time_mean /= n;

    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double dk = static_cast<double>(k) - index_mean;
        covariance += dk * (edges[k] - time_mean);
        variance += dk * dk;
    }
    const double period = covariance / variance;
    return {time_mean - period * index_mean, period};
}

// The mean period is the slope of the fitted line, not the first-to-last edge
// span. A periodic phase modulation (reference feedthrough, the DAC's pattern)
// moves single edges but nearly cancels out of the slope, so it is not read as
// a frequency error.
double frequency_error_ppm(const std::vector<double>& edges, double target_hz)
{
    const double frequency = 1.0 / fit_edges(edges).period;
    return (frequency / target_hz - 1.0) * 1e6;
}

Spread time_interval_error(const std::vector<double>& edges)
{
    const EdgeLine line = fit_edges(edges);
    double sum_squares = 0.0;
    double low = 0.0;
    double high = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double error = edges[k] - (line.intercept + line.period * static_cast<double>(k));
        sum_squares += error * error;
        low = k == 0 ? error : std::min(low, error);
        high = k == 0 ? error : std::max(high, error);
    }
    return {std::sqrt(sum_squares / static_cast<double>(edges.size())), high - low};
}

// Offset of the nearest divider edge after or before each reference edge
PhaseOffsets phase_offsets(const std::vector<double>& ref_edges,
                           const std::vector<double>& div_edges)
{
    std::vector<double> offsets;
    for (double ref : ref_edges) {
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), ref);
        double nearest = after != div_edges.end() ? *after - ref
                                                   : std::numeric_limits<double>::infinity();
        if (after != div_edges.begin() && ref - *(after - 1) < std::fabs(nearest))
            nearest = *(after - 1) - ref;
        offsets.push_back(nearest);
    }

    double mean = 0.0;
    for (double offset : offsets)
        mean += offset;
    mean /= static_cast<double>(offsets.size());

    double sum_squares = 0.0;
    for (double offset : offsets)
        sum_squares += (offset - mean) * (offset - mean);
    return {mean, std::sqrt(sum_squares / static_cast<double>(offsets.size())), offsets.size()};
}

// ------------------------------------------------------------------------------
// Integrals
// ------------------------------------------------------------------------------

// A voltage source's branch current in ngspice flows into its positive
// terminal, so a supply that delivers power shows a negative current. The
// power drawn from it is -v*i.
double mean_power(const std::vector<double>& time, const std::vector<double>& voltage,
                  const std::vector<double>& current, double t0, double t1)
{
    auto power = [&](std::size_t k) { return -voltage[k] * current[k]; };
    return trapezoid(time, power, t0, t1) / (t1 - t0);
}

// Fourier coefficient at 1/period over the whole periods that fit in the
// window from t0
Tone tone(const std::vector<double>& time, const std::vector<double>& signal,
          double period, double t0, double t1)
{
    const double periods = std::floor((t1 - t0) / period * (1.0 + 1e-9));
    if (periods < 1.0) {
        char message[160];
        std::snprintf(message, sizeof message,
                      "window %.9g to %.9g s is shorter than one period of %.9g s", t0, t1, period);
        throw Error(message);
    }
    const double length = periods * period;
    const double end = std::min(t0 + length, t1);
    const double omega = 2.0 * pi / period;

    auto in_phase = [&](std::size_t k) { return signal[k] * std::cos(omega * (time[k] - t0)); };
    auto quadrature = [&](std::size_t k) { return signal[k] * std::sin(omega * (time[k] - t0)); };
    auto level = [&](std::size_t k) { return signal[k]; };

    const double a = 2.0 / length * trapezoid(time, in_phase, t0, end);
    const double b = 2.0 / length * trapezoid(time, quadrature, t0, end);
    return {std::hypot(a, b), trapezoid(time, level, t0, end) / length};
}

}  // namespace ladmeas
