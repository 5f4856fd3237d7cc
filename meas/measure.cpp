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
PhaseLine phase_line(const std::vector<double>& time, const std::vector<double>& phase,
                     double t0, double t1)
{
    constexpr std::size_t points = 4096;
    const double step = (t1 - t0) / (points - 1);
    std::vector<double> y(points);
    double mean = 0.0;
    for (std::size_t k = 0; k < points; ++k) {
        y[k] = value_at(time, phase, t0 + step * k);
        mean += y[k] / points;
    }

    // centred sums keep the slope exact to well under 0.01 ppm
    auto x_of = [&](std::size_t k) { return step * (k - 0.5 * (points - 1)); };
    double sum_xy = 0.0, sum_xx = 0.0;
    for (std::size_t k = 0; k < points; ++k) {
        sum_xy += x_of(k) * (y[k] - mean);
        sum_xx += x_of(k) * x_of(k);
    }
    const double slope = sum_xy / sum_xx;

    double sum_rr = 0.0;
    for (std::size_t k = 0; k < points; ++k) {
        const double r = y[k] - mean - slope * x_of(k);
        sum_rr += r * r;
    }
    return {slope, std::sqrt(sum_rr / points)};
}

SwingByLead swing_by_lead(const std::vector<double>& time, const std::vector<double>& signal,
                          const std::vector<double>& ref_edges,
                          const std::vector<double>& div_edges)
{
    struct Cycle {
        double lead;
        double swing;
    };
    std::vector<Cycle> list;
    for (double r : ref_edges) {
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), r);
        double d;
        if (after == div_edges.end())
            d = div_edges.back();
        else if (after == div_edges.begin())
            d = *after;
        else
            d = (r - *(after - 1) <= *after - r) ? *(after - 1) : *after;

        const double from = d - 1e-9;
        const double to = r + 8e-9;
        if (from < time.front() || to > time.back())
            throw Error("a cycle's swing window lies outside the file");
        double low = value_at(time, signal, from);
        double high = low;
        const double end_value = value_at(time, signal, to);
        low = std::min(low, end_value);
        high = std::max(high, end_value);
        auto k = std::upper_bound(time.begin(), time.end(), from) - time.begin();
        for (; k < static_cast<long>(time.size()) && time[k] < to; ++k) {
            low = std::min(low, signal[k]);
            high = std::max(high, signal[k]);
        }
        list.push_back({r - d, high - low});
    }
    if (list.empty())
        throw Error("no reference edge in the window");

    std::sort(list.begin(), list.end(), [](const Cycle& a, const Cycle& b) { return a.lead < b.lead; });
    const std::size_t n = list.size();
    const std::size_t tenth = std::max<std::size_t>(1, n / 10);
    auto mean_of = [&](std::size_t first, std::size_t count) {
        double lead = 0.0, swing = 0.0;
        for (std::size_t i = first; i < first + count; ++i) {
            lead += list[i].lead / count;
            swing += list[i].swing / count;
        }
        return Cycle{lead, swing};
    };
    const Cycle top = mean_of(n - tenth, tenth);
    const std::size_t middle = std::min(n - tenth, (n - 1) / 2 - (tenth - 1) / 2);
    const Cycle median = mean_of(middle, tenth);
    return {top.lead, top.swing, median.lead, median.swing, n};
}

double edge_phase(const std::vector<double>& edges, double t)
{
    auto after = std::upper_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin() || after == edges.end())
        throw Error("time outside the edges");
    const std::size_t k = (after - edges.begin()) - 1;
    return k + (t - edges[k]) / (edges[k + 1] - edges[k]);
}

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
