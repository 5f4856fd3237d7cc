// =============================================================================
// runs.cpp    standard model runs and their measurements
// =============================================================================

#include "runs.hpp"

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ladfrac {

static const double pi = std::acos(-1.0);

double word_hz(const Parameters& p, int n, int f)
{
    return (n + f / 65536.0 + 1 / 131072.0) * p.fref_hz;
}

Session::Session(const Parameters& parameters, std::unique_ptr<Logic> control, const LoopOptions& options)
    : par(parameters),
      logic(std::move(control)),
      loop(par, *logic, options),
      verilated(logic->name() != "stand-in")
{
}

// ----------------------------------------------------------------------------
// Register access
// ----------------------------------------------------------------------------

void Session::write_register(uint8_t address, uint16_t data)
{
    const size_t id = loop.write(address, data);
    loop.finish_transfers(1e-6);
    if (loop.transfer(id).error)
        throw std::runtime_error("register write refused at " + std::to_string(address));
}

uint16_t Session::read_register(uint8_t address)
{
    const size_t id = loop.read(address);
    loop.finish_transfers(1e-6);
    return loop.transfer(id).read_data;
}

void Session::commit_word(int n, int f)
{
    loop.write(reg::nint, static_cast<uint16_t>(n));
    const size_t id = loop.write(reg::frac, static_cast<uint16_t>(f));
    loop.finish_transfers(1e-6);
    if (loop.transfer(id).error)
        throw std::runtime_error("word refused");

    commit_time = loop.transfer(id).time;
}

void Session::start(int n, int f, bool lms, int band, int icp)
{
    if (!verilated) {
        for (int b = 0; b < bands; b++)
            loop.write(reg::icp + b, static_cast<uint16_t>(icp));
        loop.write(reg::band_override, static_cast<uint16_t>(0x10 | (band < 0 ? 13 : band)));
    } else if (band >= 0) {
        loop.write(reg::band_override, static_cast<uint16_t>(0x10 | band));
    }
    loop.set_word(n, f);
    loop.write(reg::ctrl, static_cast<uint16_t>(lms ? 3 : 1));
    loop.finish_transfers(1e-6);
}

bool Session::wait_lock(double limit_s)
{
    const double end = loop.time() + limit_s;
    while (loop.time() < end) {
        loop.run_cycles(16);
        if (verilated ? loop.outputs().lock : loop.time() > 8e-6)
            return true;
    }
    return false;
}

// ----------------------------------------------------------------------------
// Phase records
// ----------------------------------------------------------------------------

std::vector<double> output_phase(const Loop& loop, double hz, size_t from)
{
    std::vector<double> theta;
    for (size_t k = from; k < loop.ref_time.size(); k++)
        theta.push_back(2 * pi * (loop.ref_phase[k] - hz * loop.ref_time[k]));
    return theta;
}

std::vector<double> divider_noise(const Loop& loop, double hz, size_t from)
{
    const auto& divider = loop.div_time;
    std::vector<double> noise;
    size_t j = 0;
    for (size_t k = from; k < loop.ref_time.size(); k++) {
        const double t = loop.ref_time[k];
        while (j + 1 < divider.size() && std::fabs(divider[j + 1] - t) < std::fabs(divider[j] - t))
            j++;
        if (divider.empty())
            throw std::runtime_error("divider noise: no divider edges");
        const double theta = 2 * pi * (loop.ref_phase[k] - hz * t);
        noise.push_back(theta + 2 * pi * hz * (divider[j] - t));
    }
    return noise;
}

std::vector<double> cycle_frequency(const Loop& loop, size_t from)
{
    std::vector<double> f;
    for (size_t k = from + 1; k < loop.ref_time.size(); k++)
        f.push_back((loop.ref_phase[k] - loop.ref_phase[k - 1]) / (loop.ref_time[k] - loop.ref_time[k - 1]));
    return f;
}

double settle_time(const Loop& loop, double start, double hz, double tolerance)
{
    // The output carries a few picoseconds of residual modulator jitter, which
    // alone moves the frequency of a single cycle by about 0.05%, so the
    // frequency is taken over settle_window cycles.
    const auto& t = loop.ref_time;
    const auto& phase = loop.ref_phase;
    double last_out = start;
    bool any = false;
    for (size_t k = settle_window; k < t.size(); k++) {
        const double centre = 0.5 * (t[k] + t[k - settle_window]);
        if (t[k - settle_window] < start)
            continue;
        any = true;
        const double f = (phase[k] - phase[k - settle_window]) / (t[k] - t[k - settle_window]);
        if (std::fabs(f / hz - 1) > tolerance)
            last_out = centre;
    }
    if (!any)
        throw std::runtime_error("settle: no samples after the step");

    // unsettled within the last microsecond of the record
    if (t.back() - last_out < 1e-6)
        return -1;
    return last_out - start;
}

double fractional_spur_dbc(const std::vector<double>& theta, size_t m, double alpha, double lowest, double* at)
{
    double worst = -1000;
    for (int k = 1; k <= 16; k++) {
        double offset = k * alpha - std::floor(k * alpha);
        offset = std::min(offset, 1 - offset);
        if (offset * double(m) < lowest)
            continue;
        const double level = tone_dbc(theta, m, offset);
        if (level > worst) {
            worst = level;
            if (at)
                *at = offset;
        }
    }
    return worst;
}

// S(f) is a two-sided density, half of the one-sided Welch estimate.
double psd_error_db(const std::vector<double>& noise, double fref, int order, double low, double high, size_t m)
{
    const auto psd = welch_psd(noise, fref, m);
    const double df = fref / double(m);
    double worst = 0;
    const int per_decade = 10;
    const double decades = std::log10(high / low);
    const int count = int(std::ceil(decades * per_decade - 1e-9));
    for (int b = 0; b < count; b++) {
        const double f1 = low * std::pow(10.0, double(b) / per_decade);
        const double f2 = std::min(high, low * std::pow(10.0, double(b + 1) / per_decade));
        double measured = 0, expected = 0;
        int bins = 0;
        for (size_t k = 1; k < psd.size(); k++) {
            const double f = double(k) * df;
            if (f < f1 || f >= f2)
                continue;
            measured += psd[k] / 2;
            expected += mash_phase_psd(f, fref, order);
            bins++;
        }
        if (bins == 0)
            throw std::runtime_error("psd: band without bins, use a longer segment");
        const double error = 10 * std::log10(measured / expected);
        if (std::fabs(error) > std::fabs(worst))
            worst = error;
    }
    return worst;
}

}  // namespace ladfrac
