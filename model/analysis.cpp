// =============================================================================
// analysis.cpp    linear loop, spectra and spurs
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

}  // namespace ladfrac
