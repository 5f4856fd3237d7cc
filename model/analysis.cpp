// =============================================================================
// analysis.cpp    linear loop, spectra, spurs and waveform figures
// =============================================================================

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ladfrac {

using complex = std::complex<double>;
static const double pi = std::acos(-1.0);

// ----------------------------------------------------------------------------
// Linear loop
// ----------------------------------------------------------------------------

LinearLoop LinearLoop::at(const Parameters& p, int band, int icp_code, double hz)
{
    LinearLoop loop;
    loop.icp_a = p.pump_dn_a(icp_code);
    loop.kvco_hz_per_v = p.vco_gain(band, p.vco_volts_for(band, hz));
    loop.n = hz / p.fref_hz;
    loop.r_ohm = p.r_ohm;
    loop.c1_f = p.c1_f;
    loop.c2_f = p.c2_f;
    loop.tref_s = 1 / p.fref_hz;
    return loop;
}

complex LinearLoop::open(double hz, bool delay) const
{
    const complex s(0, 2 * pi * hz);
    const double total = c1_f + c2_f;
    const double tau = r_ohm * c1_f * c2_f / total;
    const complex z = (1.0 + s * r_ohm * c1_f) / (s * total * (1.0 + s * tau));
    complex l = icp_a * kvco_hz_per_v * z / (s * n);
    if (delay)
        l *= std::exp(-s * tref_s / 2.0);
    return l;
}

double LinearLoop::bandwidth_hz() const
{
    auto gain = [&](double f) {
        const complex l = open(f);
        return std::abs(l / (1.0 + l));
    };
    const double edge = 1 / std::sqrt(2.0);
    double f = 1e3;
    while (gain(f) >= edge) {
        f *= 1.01;
        if (f > 1e10)
            throw std::runtime_error("bandwidth: no -3 dB point");
    }
    double low = f / 1.01, high = f;
    for (int i = 0; i < 60; i++) {
        const double mid = std::sqrt(low * high);
        (gain(mid) >= edge ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const
{
    double f = 1e10;
    while (std::abs(open(f)) < 1) {
        f /= 1.01;
        if (f < 1)
            throw std::runtime_error("phase margin: no crossover");
    }
    double low = f, high = f * 1.01;
    for (int i = 0; i < 60; i++) {
        const double mid = std::sqrt(low * high);
        (std::abs(open(mid)) >= 1 ? low : high) = mid;
    }
    return 180 + std::arg(open(low)) * 180 / pi;
}

// polynomial in s, lowest power first
using Polynomial = std::vector<complex>;

static complex evaluate(const Polynomial& p, complex s)
{
    complex y = 0;
    for (size_t k = p.size(); k-- > 0;)
        y = y * s + p[k];
    return y;
}

static Polynomial derivative(const Polynomial& p)
{
    Polynomial d;
    for (size_t k = 1; k < p.size(); k++)
        d.push_back(p[k] * double(k));
    return d;
}

// Durand-Kerner on a scaled polynomial
static std::vector<complex> roots(const Polynomial& p, double scale)
{
    const size_t n = p.size() - 1;
    Polynomial q(p.size());
    for (size_t k = 0; k <= n; k++)
        q[k] = p[k] * std::pow(scale, double(k)) / (p[n] * std::pow(scale, double(n)));
    std::vector<complex> r(n);
    for (size_t i = 0; i < n; i++)
        r[i] = std::pow(complex(0.4, 0.9), double(i));
    for (int iteration = 0; iteration < 2000; iteration++) {
        double moved = 0;
        for (size_t i = 0; i < n; i++) {
            complex denominator = 1;
            for (size_t j = 0; j < n; j++)
                if (j != i)
                    denominator *= r[i] - r[j];
            const complex step = evaluate(q, r[i]) / denominator;
            r[i] -= step;
            moved = std::max(moved, std::abs(step));
        }
        if (moved < 1e-15)
            break;
    }
    for (auto& x : r)
        x *= scale;
    return r;
}

double LinearLoop::step(double t) const
{
    const double total = c1_f + c2_f;
    const double tau = r_ohm * c1_f * c2_f / total;
    const double z = r_ohm * c1_f;
    const double h = tref_s / 4;
    const double k = icp_a * kvco_hz_per_v / (n * total);

    const Polynomial num = {k, k * (z - h), -k * z * h};
    const Polynomial characteristic = {k, k * (z - h), 1 - k * z * h, tau + h, tau * h};
    const Polynomial slope = derivative(characteristic);

    double y = 1;
    for (const complex p : roots(characteristic, std::sqrt(k)))
        y += std::real(evaluate(num, p) / (evaluate(slope, p) * p) * std::exp(p * t));
    return y;
}

// ----------------------------------------------------------------------------
// Spectra
// ----------------------------------------------------------------------------

void fft(std::vector<complex>& a)
{
    const size_t n = a.size();
    if (n == 0 || (n & (n - 1)))
        throw std::runtime_error("fft: length must be a power of two");
    for (size_t i = 1, j = 0; i < n; i++) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(a[i], a[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const complex w = std::polar(1.0, -2 * pi / double(length));
        for (size_t i = 0; i < n; i += length) {
            complex wk = 1;
            for (size_t k = 0; k < length / 2; k++) {
                const complex u = a[i + k], v = a[i + k + length / 2] * wk;
                a[i + k] = u + v;
                a[i + k + length / 2] = u - v;
                wk *= w;
            }
        }
    }
}

std::vector<double> welch_psd(const std::vector<double>& x, double fs, size_t m)
{
    if (x.size() < m)
        throw std::runtime_error("welch: record shorter than one segment");
    std::vector<double> window(m);
    double power = 0;
    for (size_t i = 0; i < m; i++) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * double(i) / double(m));
        power += window[i] * window[i];
    }
    std::vector<double> psd(m / 2 + 1, 0.0);
    size_t segments = 0;
    for (size_t start = 0; start + m <= x.size(); start += m / 2) {
        double mean = 0;
        for (size_t i = 0; i < m; i++)
            mean += x[start + i];
        mean /= double(m);
        std::vector<complex> a(m);
        for (size_t i = 0; i < m; i++)
            a[i] = (x[start + i] - mean) * window[i];
        fft(a);
        for (size_t k = 0; k <= m / 2; k++)
            psd[k] += std::norm(a[k]);
        segments++;
    }
    for (size_t k = 0; k <= m / 2; k++)
        psd[k] *= (k == 0 || k == m / 2 ? 1.0 : 2.0) / (fs * power * double(segments));
    return psd;
}

// Blackman-Harris window evaluated at the tone itself, so there is no
// scalloping; a tone of amplitude b rad is a pair of sidebands of b/2 each.
double tone_dbc(const std::vector<double>& x, size_t m, double cycles_per_sample)
{
    if (x.size() < m)
        throw std::runtime_error("tone: record shorter than the window");
    const size_t start = x.size() - m;
    double mean = 0;
    for (size_t i = 0; i < m; i++)
        mean += x[start + i];
    mean /= double(m);
    complex sum = 0;
    double weight = 0;
    for (size_t i = 0; i < m; i++) {
        const double u = 2 * pi * double(i) / double(m);
        const double w = 0.35875 - 0.48829 * std::cos(u) + 0.14128 * std::cos(2 * u) - 0.01168 * std::cos(3 * u);
        sum += (x[start + i] - mean) * w * std::polar(1.0, -2 * pi * cycles_per_sample * double(i));
        weight += w;
    }
    const double amplitude = 2 * std::abs(sum) / weight;
    return 20 * std::log10(std::max(amplitude, 1e-30) / 2);
}

double mash_phase_psd(double f, double fref, int order)
{
    const double shaping = std::pow(2 * std::sin(pi * f / fref), 2.0 * (order - 1));
    return 4 * pi * pi / (12 * fref) * shaping;
}

// ----------------------------------------------------------------------------
// Waveform figures
// ----------------------------------------------------------------------------

double Trace::at(double t) const
{
    const double x = (t - start_s) / step_s;
    if (x <= 0)
        return value.front();
    const size_t k = size_t(x);
    if (k + 1 >= value.size())
        return value.back();
    const double w = x - double(k);
    return value[k] + w * (value[k + 1] - value[k]);
}

// Trapezoid rule over [t0, t1], with the ends interpolated in their steps
template <class Sample>
static double integral(const Trace& trace, const Sample& y, double t0, double t1)
{
    if (t0 < trace.start_s || t1 > trace.end_s() || t1 < t0)
        throw std::runtime_error("waveform: window outside the samples");
    const size_t first = std::min(size_t((t0 - trace.start_s) / trace.step_s), trace.value.size() - 2);
    const size_t last = std::min(size_t((t1 - trace.start_s) / trace.step_s), trace.value.size() - 2);
    auto time = [&](size_t k) { return trace.start_s + trace.step_s * double(k); };
    auto at = [&](size_t k, double t) {
        const double w = (t - time(k)) / trace.step_s;
        return y(k) + w * (y(k + 1) - y(k));
    };
    if (first == last)
        return 0.5 * (t1 - t0) * (at(first, t0) + at(first, t1));
    double sum = 0.5 * (time(first + 1) - t0) * (at(first, t0) + y(first + 1));
    for (size_t k = first + 1; k < last; k++)
        sum += 0.5 * trace.step_s * (y(k) + y(k + 1));
    sum += 0.5 * (t1 - time(last)) * (y(last) + at(last, t1));
    return sum;
}

PfdPhase pfd_phase(const std::vector<double>& ref_edges, const std::vector<double>& div_edges)
{
    if (ref_edges.empty() || div_edges.empty())
        throw std::runtime_error("pfd phase: no reference or divider edge");
    std::vector<double> offsets;
    for (double r : ref_edges) {
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), r);
        double nearest = after != div_edges.end() ? *after - r : INFINITY;
        if (after != div_edges.begin() && r - *(after - 1) < std::fabs(nearest))
            nearest = *(after - 1) - r;
        offsets.push_back(nearest);
    }

    double mean = 0;
    for (double x : offsets)
        mean += x / double(offsets.size());
    double squares = 0;
    for (double x : offsets)
        squares += (x - mean) * (x - mean);
    return {mean, std::sqrt(squares / double(offsets.size())), offsets.size()};
}

Ripple ripple(const Trace& signal, double period_s, double t0, double t1)
{
    const double periods = std::floor((t1 - t0) / period_s * (1 + 1e-9));
    if (periods < 1)
        throw std::runtime_error("ripple: window shorter than one period");
    const double length = periods * period_s;
    const double end = std::min(t0 + length, t1);
    const double omega = 2 * pi / period_s;
    auto time = [&](size_t k) { return signal.start_s + signal.step_s * double(k); };

    auto in_phase = [&](size_t k) { return signal.value[k] * std::cos(omega * (time(k) - t0)); };
    auto quadrature = [&](size_t k) { return signal.value[k] * std::sin(omega * (time(k) - t0)); };
    auto level = [&](size_t k) { return signal.value[k]; };

    const double a = 2 / length * integral(signal, in_phase, t0, end);
    const double b = 2 / length * integral(signal, quadrature, t0, end);
    return {std::hypot(a, b), integral(signal, level, t0, end) / length};
}

double tie_rms_s(const Trace& phase, double hz, double t0, double t1)
{
    constexpr size_t points = 4096;
    const double step = (t1 - t0) / (points - 1);
    std::vector<double> y(points);
    double mean = 0;
    for (size_t k = 0; k < points; k++) {
        y[k] = phase.at(t0 + step * double(k));
        mean += y[k] / points;
    }

    // centred
    auto x = [&](size_t k) { return step * (double(k) - 0.5 * (points - 1)); };
    double xy = 0, xx = 0;
    for (size_t k = 0; k < points; k++) {
        xy += x(k) * (y[k] - mean);
        xx += x(k) * x(k);
    }
    const double slope = xy / xx;

    double squares = 0;
    for (size_t k = 0; k < points; k++) {
        const double r = y[k] - mean - slope * x(k);
        squares += r * r;
    }
    return std::sqrt(squares / points) / hz;
}

SwingByLead swing_by_lead(const Trace& signal, const std::vector<double>& ref_edges,
                          const std::vector<double>& div_edges)
{
    if (ref_edges.empty() || div_edges.empty())
        throw std::runtime_error("swing: no reference or divider edge");
    struct Cycle {
        double lead;
        double swing;
    };
    std::vector<Cycle> cycles;
    for (double r : ref_edges) {
        auto after = std::lower_bound(div_edges.begin(), div_edges.end(), r);
        double d;
        if (after == div_edges.end())
            d = div_edges.back();
        else if (after == div_edges.begin())
            d = *after;
        else
            d = r - *(after - 1) <= *after - r ? *(after - 1) : *after;

        const double from = d - 1e-9, to = r + 8e-9;
        if (from < signal.start_s || to > signal.end_s())
            throw std::runtime_error("swing: a cycle's window lies outside the samples");
        double low = std::min(signal.at(from), signal.at(to));
        double high = std::max(signal.at(from), signal.at(to));
        for (size_t k = size_t(std::ceil((from - signal.start_s) / signal.step_s));
             k < signal.value.size() && signal.start_s + signal.step_s * double(k) < to; k++) {
            low = std::min(low, signal.value[k]);
            high = std::max(high, signal.value[k]);
        }
        cycles.push_back({r - d, high - low});
    }

    std::sort(cycles.begin(), cycles.end(), [](const Cycle& a, const Cycle& b) { return a.lead < b.lead; });
    const size_t n = cycles.size();
    const size_t tenth = std::max<size_t>(1, n / 10);
    auto mean_of = [&](size_t first) {
        Cycle sum{0, 0};
        for (size_t k = first; k < first + tenth; k++) {
            sum.lead += cycles[k].lead / double(tenth);
            sum.swing += cycles[k].swing / double(tenth);
        }
        return sum;
    };
    const Cycle top = mean_of(n - tenth);
    const Cycle median = mean_of(std::min(n - tenth, (n - 1) / 2 - (tenth - 1) / 2));
    return {top.lead, top.swing, median.lead, median.swing, n};
}

}  // namespace ladfrac
