// =============================================================================
// test_model.cpp    loop model tests with the stand-in logic
// =============================================================================

#include "analysis.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

using namespace ladfrac;

static int passed = 0, failed = 0;

static void check(bool ok, const std::string& what)
{
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    (ok ? passed : failed)++;
}

static std::string cases;

// ----------------------------------------------------------------------------
// Step response against the closed form
// ----------------------------------------------------------------------------

constexpr int step_n = 13, step_f = 0, step_df = 6554, step_band = 13, step_icp = 11;

// RMS deviation of the cycle frequency from the closed form, as a fraction of
// the step, over 3 us after the step. The step is 0.1 of the reference (0.7%)
// from a word with little modulator noise, so that the cycle frequency is
// smooth and the ring's curve nearly straight.
static double step_deviation(const Parameters& par, const LoopOptions& options)
{
    LoopOptions o = options;
    o.record = true;
    Session s(par, make_standin_logic(), o);
    s.start(step_n, step_f, false, step_band, step_icp);
    s.loop.run_until(10e-6);
    s.commit_word(step_n, step_f + step_df);
    const double commit = s.commit_time;
    s.loop.run_until(commit + 4.5e-6);

    double t0 = -1;
    for (double t : s.loop.div_time)
        if (t > commit) {
            t0 = t;
            break;
        }
    const double f1 = word_hz(par, step_n, step_f);
    const double f2 = word_hz(par, step_n, step_f + step_df);
    const LinearLoop line = LinearLoop::at(par, step_band, step_icp, 0.5 * (f1 + f2));

    double sum = 0;
    int count = 0;
    for (size_t k = 1; k < s.loop.ref_time.size(); k++) {
        const double a = s.loop.ref_time[k - 1], b = s.loop.ref_time[k];
        if (a < t0 || b > t0 + 3e-6)
            continue;
        const double f = (s.loop.ref_phase[k] - s.loop.ref_phase[k - 1]) / (b - a);
        const double expected = f1 + (f2 - f1) * line.step(0.5 * (a + b) - t0);
        if (!std::isfinite(f))
            return 1e9;
        sum += std::pow((f - expected) / (f2 - f1), 2);
        count++;
    }
    return std::sqrt(sum / count);
}

static void test_step(const Parameters& par)
{
    const double limit = 0.05;
    const double nominal = step_deviation(par, LoopOptions{});
    check(nominal < limit, "step response within 5% rms of the step of the closed form: " + std::to_string(nominal));

    LoopOptions doubled;
    doubled.icp_scale = 2;
    const double twice = step_deviation(par, doubled);
    check(twice > limit, "pump current doubled departs from the closed form: " + std::to_string(twice));

    LoopOptions halved;
    halved.icp_scale = 0.5;
    const double half = step_deviation(par, halved);
    check(half > limit, "pump current halved departs from the closed form: " + std::to_string(half));

    LoopOptions swapped;
    swapped.pump_sign = -1;
    const double wrong = step_deviation(par, swapped);
    check(wrong > limit, "UP and DN swapped departs from the closed form: " + std::to_string(wrong));
}

// ----------------------------------------------------------------------------
// Divider noise and cancellation
// ----------------------------------------------------------------------------

constexpr int noise_n = 13, noise_f = 47186;

static std::unique_ptr<Session> locked(const Parameters& par, const LoopOptions& options)
{
    LoopOptions o = options;
    o.record = true;
    auto s = std::make_unique<Session>(par, make_standin_logic(), o);
    s->start(noise_n, noise_f, false, step_band, step_icp);
    s->loop.run_until(10e-6);
    return s;
}

static void test_divider_noise(const Parameters& par)
{
    LoopOptions off;
    off.cancellation = false;
    auto s = locked(par, off);
    const size_t from = s->loop.ref_time.size();
    s->loop.run_cycles(1 << 20);
    const double hz = word_hz(par, noise_n, noise_f);
    const auto noise = divider_noise(s->loop, hz, from);

    const double fref = par.fref_hz;
    const double second = psd_error_db(noise, fref, 2, fref / 1000, fref / 4, 8192);
    check(std::fabs(second) < 1.0, "uncancelled divider noise within 1 dB of S(f), L = 2: " + std::to_string(second) + " dB");
    const double first = psd_error_db(noise, fref, 1, fref / 1000, fref / 4, 8192);
    check(std::fabs(first) > 3.0, "the same noise departs from the first-order shape: " + std::to_string(first) + " dB");
    const double third = psd_error_db(noise, fref, 3, fref / 1000, fref / 4, 8192);
    check(std::fabs(third) > 3.0, "the same noise departs from the third-order shape: " + std::to_string(third) + " dB");
}

// In-band output phase noise, 50 kHz to 500 kHz
static double in_band_noise(const Parameters& par, const LoopOptions& options)
{
    auto s = locked(par, options);
    const size_t from = s->loop.ref_time.size();
    s->loop.run_cycles(1 << 17);
    const auto theta = output_phase(s->loop, word_hz(par, noise_n, noise_f), from);
    const auto psd = welch_psd(theta, par.fref_hz, 8192);
    double sum = 0;
    for (size_t k = 1; k < psd.size(); k++) {
        const double f = double(k) * par.fref_hz / 8192;
        if (f >= 50e3 && f < 500e3)
            sum += psd[k];
    }
    return 10 * std::log10(sum);
}

static void test_cancellation(const Parameters& par)
{
    LoopOptions off;
    off.cancellation = false;
    const double without = in_band_noise(par, off);

    LoopOptions on;
    on.force_trim = 32;
    const double with = in_band_noise(par, on);
    check(without - with >= 20, "cancellation at nominal trim lowers in-band noise by at least 20 dB: " +
                                    std::to_string(without - with) + " dB");

    // A DAC at 0.75 of its gain leaves a quarter of the noise, about 12 dB.
    LoopOptions low;
    low.force_trim = 0;
    const double weak = in_band_noise(par, low);
    check(without - weak > 9 && without - weak < 15,
          "cancellation at 0.75 gain lowers in-band noise by about 12 dB: " + std::to_string(without - weak) + " dB");
}

// ----------------------------------------------------------------------------
// DAC pulse
// ----------------------------------------------------------------------------

// The loop with the pump all but off and the ring held at 700 MHz
static Parameters dac_alone(const Parameters& nominal)
{
    Parameters par = nominal;
    par.up16_a = par.dn16_a = 1e-12;
    par.vco_fit[step_band][0] = 700e6;
    par.vco_fit[step_band][1] = 1e-6;
    par.vco_fit[step_band][2] = 0;
    return par;
}

// A stand-in run with the DAC held at code 34 and mid trim, from its enable
static std::unique_ptr<Session> dac_session(const Parameters& par)
{
    LoopOptions o;
    o.cancellation = false;
    o.force_trim = 32;
    o.record = true;
    auto s = std::make_unique<Session>(par, make_standin_logic(), o);
    s->start(step_n, step_f, false, step_band, step_icp);
    return s;
}

// Charge on the filter per divider edge. Each end of the window lies 5 ns
// after a divider edge, when that edge's pulse is over and the next is some
// 13 ns away.
static double charge_per_pulse(const Parameters& par)
{
    auto run = dac_session(par);
    Session& s = *run;

    auto settle = [&](double t) {
        s.loop.run_until(t);
        s.loop.run_until(std::max(t, s.loop.div_time.back() + 5e-9));
        return std::make_pair(par.c1_f * s.loop.vc1() + par.c2_f * s.loop.vctrl(), s.loop.div_edges());
    };
    const auto first = settle(2e-6);
    const auto last = settle(4e-6);
    return (last.first - first.first) / double(last.second - first.second);
}

static void test_dac_pulse(const Parameters& nominal)
{
    Parameters par = dac_alone(nominal);
    par.dac_pulse_v = {0.5, 1.2};
    par.dac_on_s = {350e-12, 350e-12};
    par.dac_off_s = {450e-12, 450e-12};
    par.dac_close34_c = {-5e-15, -5e-15};
    par.dac_open34_c = {6e-15, 6e-15};
    const double hz = 700e6;

    // The DAC's unit follows the pump's code, not its current.
    const double current = nominal.dac_unit16_a * step_icp / 16.0 * (34 + par.dac_inl_lsb[33]);
    const double width = 1 / hz + par.gate_off_s - par.gate_on_s + par.dac_off_s[0] - par.dac_on_s[0];
    const double expected = current * width + par.dac_close34_c[0] + par.dac_open34_c[0];
    const double got = charge_per_pulse(par);
    check(std::fabs(got / expected - 1) < 1e-3,
          "DAC pulse: code 34 over the gate with the current's delays, plus both switch charges: " +
              std::to_string(got * 1e15) + " fC against " + std::to_string(expected * 1e15) + " fC");

    par.dac_pulse_v = {0.55, 0.85, 1.15};
    const std::vector<double> close = {-1e-15, -5e-15, -12e-15};
    const double between = par.dac_pulse_at(close, 0.7), below = par.dac_pulse_at(close, 0.3),
                 above = par.dac_pulse_at(close, 1.4);
    check(std::fabs(between - 0.5 * (close[0] + close[1])) < 1e-21 && below == close.front() && above == close.back(),
          "DAC pulse: switch charge linear in vctrl between the levels and held beyond them");
}

// ----------------------------------------------------------------------------
// DAC settling after dacen and after a pump-code change
// ----------------------------------------------------------------------------

struct Pulse {
    double start;    // gate's rise
    double charge;
};

// Charge of each DAC pulse on the filter, alone on it. The run starts from
// the stand-in's enable, and change_icp, when above zero, is written to the
// band's pump code once the loop has run to change_s. Each pulse is the
// filter charge from 5 ns before its divider edge to 5 ns after it.
static std::vector<Pulse> dac_pulses(const Parameters& nominal, double end_s, double change_s = 0,
                                     int change_icp = 0, double* event_s = nullptr)
{
    const Parameters par = dac_alone(nominal);
    auto run = dac_session(par);
    Session& s = *run;

    auto charge = [&]() { return par.c1_f * s.loop.vc1() + par.c2_f * s.loop.vctrl(); };
    std::vector<Pulse> pulses;
    bool enabled = false, changed = false;
    double before = 0;
    long edges = s.loop.div_edges();
    while (s.loop.time() < end_s) {
        s.loop.run_until(s.loop.time() + 1e-9);
        if (!enabled && s.loop.outputs().dacen) {
            enabled = true;
            if (event_s && change_icp <= 0)
                *event_s = s.loop.time();
        }
        if (change_icp > 0 && !changed && s.loop.time() >= change_s) {
            changed = true;
            s.loop.write(reg::icp + step_band, static_cast<uint16_t>(change_icp));
        }
        if (change_icp > 0 && changed && event_s && *event_s == 0 && s.loop.outputs().icp == change_icp)
            *event_s = s.loop.time();

        // 5 ns before the next divider edge of a 13-period count
        if (!s.loop.div_time.empty() && s.loop.div_edges() == edges &&
            s.loop.time() > s.loop.div_time.back() + 13 / 700e6 - 5e-9 && before == 0)
            before = charge();
        if (s.loop.div_edges() != edges) {
            edges = s.loop.div_edges();
            const double edge = s.loop.div_time.back();
            s.loop.run_until(edge + 5e-9);
            if (enabled && before != 0)
                pulses.push_back({edge + par.gate_on_s, charge() - before});
            before = 0;
        }
    }
    return pulses;
}

static void test_dac_settling(const Parameters& nominal)
{
    const double tau = 1e-6;

    // Enable: every pulse after dacen carries the full charge with no time
    // constant, and 1 - exp(-t/tau) of it with one.
    double enabled = 0;
    const auto at_once = dac_pulses(nominal, 3e-6, 0, 0, &enabled);
    Parameters slow = nominal;
    slow.dac_enable_tau_s = tau;
    double enabled_slow = 0;
    const auto delayed = dac_pulses(slow, 3e-6, 0, 0, &enabled_slow);
    const double full = at_once.empty() ? 0 : at_once.back().charge;
    double worst_at_once = 0, worst_delayed = 0, first_ratio = 0;
    const size_t count = std::min(at_once.size(), delayed.size());
    for (size_t k = 0; k < count && k < 40; k++) {
        worst_at_once = std::max(worst_at_once, std::fabs(at_once[k].charge / full - 1));
        const double expected = -std::expm1(-(delayed[k].start - enabled_slow) / tau);
        worst_delayed = std::max(worst_delayed, std::fabs(delayed[k].charge / full - expected));
        if (k == 0)
            first_ratio = delayed[k].charge / full;
    }
    check(count >= 40 && full > 0 && worst_at_once < 0.01,
          "DAC enabled at once: the first 40 pulses within 1% of the settled pulse: " +
              std::to_string(worst_at_once));
    check(count >= 40 && worst_delayed < 0.02 && first_ratio < 0.1,
          "DAC enabled with a 1 us time constant: the first 40 pulses follow 1 - exp(-t/tau) within 2% "
          "of the settled pulse, the first at " + std::to_string(first_ratio) + " of it: " +
              std::to_string(worst_delayed));

    // Pump code from 11 to 5 at 10 us, when the reference has long settled
    // from the bias's start: each pulse follows the code's exponential, or
    // steps at once with no time constant.
    Parameters code_slow = nominal;
    code_slow.dac_code_tau_s = tau;
    double changed = 0, changed_slow = 0;
    const auto stepped = dac_pulses(nominal, 13e-6, 10e-6, 5, &changed);
    const auto followed = dac_pulses(code_slow, 13e-6, 10e-6, 5, &changed_slow);
    double worst_stepped = 0, worst_followed = 0;
    int after = 0;
    for (size_t k = 0; k < std::min(stepped.size(), followed.size()); k++) {
        if (followed[k].start < changed_slow + 20e-9)
            continue;
        const double code = 5 + (step_icp - 5) * std::exp(-(followed[k].start - changed_slow) / tau);
        worst_followed = std::max(worst_followed, std::fabs(followed[k].charge / full - code / step_icp));
        worst_stepped = std::max(worst_stepped, std::fabs(stepped[k].charge / full - 5.0 / step_icp));
        after++;
    }
    check(after >= 40 && changed > 0 && worst_stepped < 0.01,
          "pump code 11 to 5 with no time constant: every later pulse at 5/11 of the pulse at 11 within 1%: " +
              std::to_string(worst_stepped));
    check(after >= 40 && changed_slow > 0 && worst_followed < 0.02,
          "pump code 11 to 5 with a 1 us time constant: the pulses follow the code's exponential within 2%: " +
              std::to_string(worst_followed));
}

// ----------------------------------------------------------------------------
// Pump delays and edge charge
// ----------------------------------------------------------------------------

// Mean lead in lock with the DAC off. The delays shift each pump current and
// keep its width, so they leave the balance alone; a DN edge charge q at
// code 16 is balanced with UP time, and moves the lead by q over the DN
// current at code 16.
static double mean_lead(const Parameters& par)
{
    LoopOptions off;
    off.dac = false;
    auto s = locked(par, off);
    const size_t from = s->loop.ref_time.size();
    s->loop.run_cycles(4096);
    const std::vector<double> ref(s->loop.ref_time.begin() + long(from), s->loop.ref_time.end());
    return pfd_phase(ref, s->loop.div_time).lead_mean_s;
}

static void test_pump(const Parameters& nominal)
{
    const double base = mean_lead(nominal);

    Parameters delayed = nominal;
    delayed.up_delay_s = 570e-12;
    delayed.dn_delay_s = 550e-12;
    const double shift = mean_lead(delayed) - base;
    check(std::fabs(shift) < 2e-12, "pump delays leave the mean lead in place: " + std::to_string(shift * 1e12) + " ps");

    Parameters charged = nominal;
    charged.pump_edge16_c = -2e-15;
    const double moved = mean_lead(charged) - base;
    const double expected = -charged.pump_edge16_c / charged.dn16_a;
    check(std::fabs(moved / expected - 1) < 0.1, "pump edge charge: mean lead moves by q / Idn: " +
                                                     std::to_string(moved * 1e12) + " ps against " +
                                                     std::to_string(expected * 1e12) + " ps");
}

// ----------------------------------------------------------------------------
// Lock window sampler
// ----------------------------------------------------------------------------

// Counts the window samples that the logic takes at its reference edges, and
// the time of each change of that input after the reference edge before it
class WindowProbe : public Logic {
public:
    explicit WindowProbe(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    std::string name() const override { return inner_->name(); }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        const double now = loop ? loop->time() : 0;
        if (in.ref_clk && !ref_last_) {
            last_ref_ = now;
            if (counting) {
                samples++;
                misses += !in.div_sample;
            }
        }
        if (in.div_sample != sample_last_ && counting) {
            latest_change = std::max(latest_change, now - last_ref_);
            earliest_change = std::min(earliest_change, now - last_ref_);
        }
        ref_last_ = in.ref_clk;
        sample_last_ = in.div_sample;
        inner_->eval(in, out);
    }

    const Loop* loop = nullptr;
    bool counting = false;
    long samples = 0, misses = 0;
    double earliest_change = 1, latest_change = -1;

private:
    std::unique_ptr<Logic> inner_;
    bool ref_last_ = false, sample_last_ = false;
    double last_ref_ = 0;
};

struct WindowCount {
    long samples, misses;
    double earliest_change, latest_change;
};

static WindowCount window_count(const Parameters& par)
{
    auto probe = std::make_unique<WindowProbe>(make_standin_logic());
    WindowProbe* seen = probe.get();
    Session s(par, std::move(probe), LoopOptions{});
    seen->loop = &s.loop;
    s.start(noise_n, noise_f, false, step_band, step_icp);
    s.loop.run_until(10e-6);
    seen->counting = true;
    s.loop.run_cycles(4096);
    return {seen->samples, seen->misses, seen->earliest_change, seen->latest_change};
}

// The window opens 0.5 ns after the divider edge, later than many leads in
// lock, and the sampler's delay of 0.62 ns covers it.
static void test_window(const Parameters& nominal)
{
    Parameters late = nominal;
    late.win_rise_s = 0.5e-9;
    late.win_sample_s = 0;
    const WindowCount at_edge = window_count(late);
    check(at_edge.misses > 0, "window sampled at the reference edge misses small leads: " +
                                  std::to_string(at_edge.misses) + " of " + std::to_string(at_edge.samples));

    late.win_sample_s = 0.62e-9;
    const WindowCount delayed = window_count(late);
    check(delayed.samples == 4096 && delayed.misses == 0,
          "window sampled 0.62 ns after the reference edge: " + std::to_string(delayed.misses) + " misses in " +
              std::to_string(delayed.samples));

    // The logic's input changes only at the sampler's edge, so the sample the
    // logic takes is the one of the reference edge before.
    late.win_sample_s = 0.2e-9;
    const WindowCount changes = window_count(late);
    const double error = std::max(std::fabs(changes.earliest_change - late.win_sample_s),
                                  std::fabs(changes.latest_change - late.win_sample_s));
    check(changes.misses > 0 && changes.latest_change >= 0 && error < 1e-15,
          "window input changes only 0.2 ns after the reference edge: " + std::to_string(error * 1e12) + " ps off, " +
              std::to_string(changes.misses) + " misses");
}

// ----------------------------------------------------------------------------
// Settled decks of the loop bench
// ----------------------------------------------------------------------------

constexpr int deck_n = 13, deck_f = 47186, deck_band = 11;
constexpr double deck_from = 0.2e-6, deck_to = 0.68e-6;

static std::unique_ptr<SettledRun> settled(const Parameters& par, bool dac, double lead_s)
{
    SettledStart start;
    start.n = deck_n;
    start.f = deck_f;
    start.band = deck_band;
    start.icp = step_icp;
    start.dac = dac;
    start.lead_s = lead_s;
    LoopOptions options;
    options.force_trim = 32;
    return std::make_unique<SettledRun>(par, start, options);
}

// With UP and DN equal, a cycle's swing is the net DN charge over the lead
// on C2, less the little that R passes to C1 meanwhile.
static void test_settled_decks(const Parameters& par)
{
    const double hz = word_hz(par, deck_n, deck_f);
    const double icp = par.pump_dn_a(step_icp);

    auto plain = settled(par, false, 0);
    auto sampled = settled(par, false, 0);
    plain->session->loop.run_until(plain->loop_time(deck_to + 12e-9));
    const CompareFigures off = compare_figures(*sampled, deck_from, deck_to);
    const auto& a = plain->session->loop.div_time;
    const auto& b = sampled->session->loop.div_time;
    double moved = a.size() == b.size() ? 0 : 1;
    for (size_t k = 0; k < std::min(a.size(), b.size()); k++)
        moved = std::max(moved, std::fabs(a[k] - b[k]));
    check(moved < 1e-15, "sampling vctrl between events leaves the divider edges in place: " + std::to_string(moved * 1e15) + " fs");

    const double expected = icp * off.swing.max_lead_s / par.c2_f;
    check(std::fabs(off.swing.max_swing / expected - 1) < 0.05,
          "DAC off: swing at the longest lead within 5% of Icp lead / C2: " + std::to_string(off.swing.max_swing * 1e3) +
              " mV against " + std::to_string(expected * 1e3) + " mV");
    check(std::fabs(off.phase.lead_mean_s * hz) < 0.1,
          "DAC off: mean lead within 0.1 VCO period of zero: " + std::to_string(off.phase.lead_mean_s * 1e12) + " ps");

    const double cancelling = 34.0 / 32 / hz;
    auto with_dac = settled(par, true, cancelling);
    const CompareFigures on = compare_figures(*with_dac, deck_from, deck_to);
    check(std::fabs(-on.phase.lead_mean_s - cancelling) * hz < 0.1,
          "DAC on: mean lead within 0.1 VCO period of 34/32 periods: " + std::to_string(-on.phase.lead_mean_s * 1e12) +
              " ps");
    check(on.tie_rms_s < 0.5 * off.tie_rms_s, "DAC on: the ring's TIE at most half that with the DAC off: " +
                                                   std::to_string(on.tie_rms_s * 1e12) + " ps against " +
                                                   std::to_string(off.tie_rms_s * 1e12) + " ps");
}

// The settling deck's step: the first reference period after it still runs
// at the old word, and the loop ends near the new one.
static void test_settling_deck(const Parameters& par)
{
    const double from = word_hz(par, deck_n, deck_f), to = word_hz(par, deck_n, 65169);
    auto run = settled(par, true, 34.0 / 32 / from + 5e-9);
    const auto track = step_track(*run, deck_n, 65169, 0.5e-6, 2e-6);
    check(track.size() == 100 && std::fabs(track.front().deck_s - 0.5e-6) < 1e-15,
          "settling deck: 100 reference periods from the step on the deck's axis");
    check(std::fabs(track.front().hz / from - 1) < 2e-3,
          "settling deck: the period after the step runs at the old word: " + std::to_string(track.front().hz / 1e6) + " MHz");
    check(std::fabs(track.back().hz / to - 1) < 1e-3,
          "settling deck: 2 us after the step within 0.1% of the new word: " + std::to_string(track.back().hz / 1e6) + " MHz");
}

// ----------------------------------------------------------------------------
// Fractional spur
// ----------------------------------------------------------------------------

struct TestTone {
    double cycles_per_sample;
    double dbc;
    double phase;
};

// Phase samples with each tone's pair of sidebands at its level, and a few
// hundred samples ahead of the transform that must not count
static std::vector<double> tone_record(size_t m, const std::vector<TestTone>& list)
{
    const double pi = std::acos(-1.0);
    std::vector<double> theta(m + 300, 0.1);
    for (size_t i = 0; i < theta.size(); i++)
        for (const TestTone& t : list)
            theta[i] += 2 * std::pow(10.0, t.dbc / 20) * std::cos(2 * pi * t.cycles_per_sample * double(i) + t.phase);
    return theta;
}

static bool refused(const std::function<void()>& run, const std::string& words, std::string& message)
{
    try {
        run();
    } catch (const std::exception& error) {
        message = error.what();
        return message.find(words) != std::string::npos;
    }
    message = "not refused";
    return false;
}

// N = 13, F = 13 has its first tone at 27 fref / 2^17 = 10.30 kHz with the
// LSB dither (9.92 kHz without it), the nearest to 10 kHz above it. A tone
// read at the wrong bin or without the factor of 2 of its sidebands misses
// by far more than 0.05 dB.
static void test_spur_tones(const Parameters& par)
{
    const double fref = par.fref_hz;
    const double alpha = word_hz(par, 13, 13) / fref - 13;
    const SpurTones near = spur_tones(alpha, fref);
    check(std::fabs(near.judged.front() * fref - 27 * fref / 131072) < 1e-3 && near.transform == 65536 &&
              near.judged.size() == 16 && near.below == 0,
          "spur: N = 13, F = 13 has its first tone at " + std::to_string(near.judged.front() * fref / 1e3) +
              " kHz, 16 tones judged in a transform of " + std::to_string(near.transform));

    const std::vector<double> first = tone_record(near.transform, {{alpha, -40, 0.3}, {3 * alpha, -46, 1.1}});
    const Tone a = fractional_spur(first, near.transform, alpha, fref);
    check(std::fabs(a.dbc + 40) < 0.05 && std::fabs(a.cycles_per_sample - alpha) < 1e-12,
          "spur: -40 dBc at the first tone over -46 dBc at the third, read " + std::to_string(a.dbc) + " dBc at " +
              std::to_string(a.cycles_per_sample * fref / 1e3) + " kHz");
    const std::vector<double> third = tone_record(near.transform, {{alpha, -46, 0.3}, {3 * alpha, -40, 1.1}});
    const Tone b = fractional_spur(third, near.transform, alpha, fref);
    check(std::fabs(b.dbc + 40) < 0.05 && std::fabs(b.cycles_per_sample - 3 * alpha) < 1e-12,
          "spur: -40 dBc at the third tone over -46 dBc at the first, read " + std::to_string(b.dbc) + " dBc at " +
              std::to_string(b.cycles_per_sample * fref / 1e3) + " kHz");

    // F = 32768 puts its first tone 381 Hz below half the reference, so it
    // needs 2^19 cycles to clear its image, and is read right at any phase.
    const double half = word_hz(par, 13, 32768) / fref - 13;
    const SpurTones top = spur_tones(half, fref);
    check(top.transform == size_t(1) << 19 && top.below == 8,
          "spur: F = 32768 needs a transform of 2^19 and has its eight even tones below 10 kHz: " +
              std::to_string(top.transform) + ", " + std::to_string(top.below) + " below");
    double worst_error = 0;
    for (double phase : {0.0, 0.8, 1.5708}) {
        const Tone c = fractional_spur(tone_record(top.transform, {{half, -40, phase}}), top.transform, half, fref);
        worst_error = std::max(worst_error, std::fabs(c.dbc + 40));
    }
    check(worst_error < 0.05, "spur: -40 dBc next to half the reference read within " + std::to_string(worst_error) +
                                  " dB at three phases");

    std::string message;
    bool ok = refused([&] { fractional_spur(first, near.transform / 2, alpha, fref); }, "does not resolve", message);
    check(ok, "spur: a transform of 2^15 refused at F = 13: " + message);
    ok = refused([&] { fractional_spur(tone_record(1 << 14, {{half, -40, 0}}), 1 << 14, half, fref); },
                 "does not resolve", message);
    check(ok, "spur: a transform of 2^14 refused next to half the reference: " + message);
    for (int f : {12, 1, 0, 65535}) {
        const double low = word_hz(par, 13, f) / fref - 13;
        ok = refused([&] { spur_tones(low, fref); }, "below 10.00 kHz", message);
        check(ok, "spur: N = 13, F = " + std::to_string(f) + " refused: " + message);
    }
}

static void test_trim_range()
{
    const TrimRange rising = trim_range({50, 31, 33, 36, 32}, 4);
    const TrimRange falling = trim_range({10, 36, 32, 33, 31}, 4);
    check(rising.low == 31 && rising.high == 36 && falling.low == 31 && falling.high == 36,
          "trim range: 31 to 36 over the last four codes, either order, with 50 and 10 just ahead");
    std::string message;
    const bool ok = refused([] { trim_range({32, 33}, 3); }, "asked for", message);
    check(ok, "trim range: short record refused: " + message);
}

// Reports a trim that steps through 30 to 34, a code every 1000 reference
// edges, while the DAC is held at mid trim, so that every transform of a
// few thousand cycles or more sees exactly 30 to 34.
class TrimPattern : public Logic {
public:
    explicit TrimPattern(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    std::string name() const override { return inner_->name(); }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        if (in.ref_clk && !ref_last_)
            edges_++;
        ref_last_ = in.ref_clk;
        inner_->eval(in, out);
        out.trim = 30 + int((edges_ / 1000) % 5);
    }

private:
    std::unique_ptr<Logic> inner_;
    bool ref_last_ = false;
    long edges_ = 0;
};

// A stand-in run of one word: the transform starts 2^16 cycles after lock
// and the line prints the trim's range over the transform.
static void test_spur_word(const Parameters& par)
{
    LoopOptions o;
    o.record = true;
    o.force_trim = 32;
    Session s(par, std::make_unique<TrimPattern>(make_standin_logic()), o);
    s.start(13, 13, false, step_band, step_icp);
    s.loop.run_until(10e-6);

    std::string message;
    const double before = s.loop.time();
    const bool ok = refused([&] { measure_spur(s, 13, 1); }, "below", message);
    check(ok && s.loop.time() == before, "spur word: N = 13, F = 1 refused before it runs: " + message);

    const SpurWord word = measure_spur(s, 13, 13);
    const double tref = 1 / par.fref_hz;
    const std::string line = spur_line(word);
    check(word.transform == 65536 && s.loop.trim_at_ref.size() >= word.transform &&
              s.loop.trim_at_ref.size() <= word.transform + 1,
          "spur word: the record holds the transform of 65536 alone: " + std::to_string(s.loop.trim_at_ref.size()));
    check(word.from_s - word.lock_s > 65535 * tref,
          "spur word: transform from " + std::to_string((word.from_s - word.lock_s) / tref) + " cycles after lock");
    check(word.trim.low == 30 && word.trim.high == 34 && line.find(" 30 to 34 ") != std::string::npos,
          "spur word: line prints the trim's range of 30 to 34 over the transform: " + line);
    check(std::isfinite(word.dbc) && word.dbc < -20 && word.dbc > -200 && word.judged == 16,
          "spur word: a spur of " + std::to_string(word.dbc) + " dBc over 16 tones");
}

// ----------------------------------------------------------------------------
// Preset
// ----------------------------------------------------------------------------

// Ring on in one band with the preset closed and the pump off; vsel takes
// each step's value from that reference edge on.
class PresetSteps : public Logic {
public:
    PresetSteps(int band, std::vector<std::pair<long, int>> steps) : steps_(std::move(steps))
    {
        held_.pd = held_.dacen = false;
        held_.en = held_.preset = true;
        held_.band = band;
        held_.icp = 11;
    }

    std::string name() const override { return "preset steps"; }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        if (in.ref_clk && !last_ref_)
            edges_++;
        last_ref_ = in.ref_clk;
        for (const auto& [edge, vsel] : steps_)
            if (edges_ >= edge)
                held_.vsel = vsel;
        out = held_;
    }

private:
    LogicOutputs held_;
    std::vector<std::pair<long, int>> steps_;
    long edges_ = 0;
    bool last_ref_ = false;
};

// Time of the reference edge at which the logic takes a step
static double edge_time(const Parameters& par, long edge) { return (double(edge) - 0.5) / par.fref_hz; }

// vctrl's distance from the level a time after a step from search to low at
// edge 20 and one from low to high at edge 60
struct PresetSamples {
    double fall, rise, split;
};

static PresetSamples preset_samples(const Parameters& par, double after_fall, double after_rise)
{
    PresetSteps logic(step_band, {{0, 0}, {20, 1}, {60, 2}});
    Loop loop(par, logic, LoopOptions{});
    PresetSamples out{};
    loop.run_until(edge_time(par, 20) + after_fall);
    out.fall = loop.vctrl() - par.vpre_low_v;
    out.split = std::fabs(loop.vctrl() - loop.vc1());
    loop.run_until(edge_time(par, 60) + after_rise);
    out.rise = par.vpre_high_v - loop.vctrl();
    return out;
}

static void test_preset_steps(const Parameters& nominal)
{
    Parameters par = nominal;
    par.preset_tau_rise_s = 40e-9;
    par.preset_tau_fall_s = 25e-9;
    const double fall = 0.1, rise = 0.2;
    const double to_fall = par.preset_tau_fall_s * std::log(fall / 1e-3);
    const double to_rise = par.preset_tau_rise_s * std::log(rise / 1e-3);
    const PresetSamples got = preset_samples(par, to_fall, to_rise);
    check(std::fabs(got.fall - 1e-3) < 1e-7 && std::fabs(got.rise - 1e-3) < 1e-7 && got.split < 1e-12,
          "preset: vctrl and vc1 within 1 mV of the level tau ln(step / 1 mV) after a fall and a rise: " +
              std::to_string(got.fall * 1e3) + " and " + std::to_string(got.rise * 1e3) + " mV");

    // the same times with the two constants swapped
    std::swap(par.preset_tau_rise_s, par.preset_tau_fall_s);
    const PresetSamples swapped = preset_samples(par, to_fall, to_rise);
    const double expect_fall = fall * std::exp(-to_fall / par.preset_tau_fall_s);
    const double expect_rise = rise * std::exp(-to_rise / par.preset_tau_rise_s);
    check(std::fabs(swapped.fall / expect_fall - 1) < 1e-4 && std::fabs(swapped.rise / expect_rise - 1) < 1e-4 &&
              swapped.fall > 3e-3 && swapped.rise < 0.3e-3,
          "preset: the constants swapped move the fall to " + std::to_string(swapped.fall * 1e3) + " mV and the rise to " +
              std::to_string(swapped.rise * 1e3) + " mV");
}

// Divider edges at modulus 10 over the first search count, from 12 to 92
// reference cycles after a step from 1.25 V (the high level here) to the
// search level, against the count at the level
struct FirstCount {
    double error;      // relative to the count at the level
    double expected;   // the same from the trajectory integrated by steps
};

static FirstCount first_count(const Parameters& nominal, double tau)
{
    Parameters par = nominal;
    par.vpre_high_v = 1.25;
    par.preset_tau_fall_s = tau;
    PresetSteps logic(step_band, {{0, 2}, {100, 0}});
    Loop loop(par, logic, LoopOptions{});
    const double tref = 1 / par.fref_hz, step = edge_time(par, 100);
    const double from = step + 12 * tref, to = from + 80 * tref;
    loop.run_until(from);
    const double start = loop.phase();
    loop.run_until(to);
    const double count = (loop.phase() - start) / 10;
    const double level = par.vco_hz_at(step_band, par.vpre_search_v) * 80 * tref / 10;

    double sum = 0;
    const int pieces = 200000;
    for (int k = 0; k < pieces; k++) {
        const double t = from - step + (k + 0.5) * (to - from) / pieces;
        const double v = par.vpre_search_v + (1.25 - par.vpre_search_v) * (tau > 0 ? std::exp(-t / tau) : 0);
        sum += par.vco_hz_at(step_band, v) * (to - from) / pieces;
    }
    return {count / level - 1, count / (sum / 10) - 1};
}

static void test_preset_count(const Parameters& par)
{
    const FirstCount snap = first_count(par, 0);
    const FirstCount fast = first_count(par, 40e-9);
    const FirstCount slow = first_count(par, 1.2e-6);
    check(std::fabs(snap.error) < 1e-9 && std::fabs(fast.error) < 1e-4,
          "first search count after a 0.4 V step at the level's count with tau 0 and 40 ns: " +
              std::to_string(fast.error * 100) + "%");
    check(slow.error > 0.02 && std::fabs(slow.expected) < 1e-6,
          "first search count with the former string's 1.2 us: " + std::to_string(slow.error * 100) +
              "% high, as the trajectory integrated by steps within " + std::to_string(std::fabs(slow.expected) * 1e6) +
              " ppm");
}

// ----------------------------------------------------------------------------
// Parameter files
// ----------------------------------------------------------------------------

static void expect_refused(const std::string& file, const std::string& words)
{
    try {
        load_parameters(cases + "/" + file);
        check(false, file + " refused");
    } catch (const ParameterError& error) {
        const std::string message = error.what();
        check(message.find(words) != std::string::npos, file + " refused: " + message);
    }
}

static void test_parameter_files()
{
    expect_refused("absent.params", "cannot open");
    expect_refused("missing_key.params", "missing parameter filter_c2_f");
    expect_refused("garbled_value.params", "not a number");
    expect_refused("short_list.params", "dac_inl_lsb needs 67 values");
    expect_refused("no_equals.params", "expected 'key = value'");
    expect_refused("twice.params", "given twice");
    expect_refused("missing_pump_delay.params", "missing parameter pump_up_delay_s");
    expect_refused("missing_dac_pulse.params", "missing parameter dac_pulse_v");
    expect_refused("short_dac_pulse.params", "shorten its pulse");
    expect_refused("missing_preset.params", "missing parameter preset_tau_rise_s");
    expect_refused("slow_preset.params", "preset_tau_fall_s must lie between 0 and 10 us");
    expect_refused("negative_dac_tau.params", "dac_code_tau_s must lie between 0 and 20 us");
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_model CASES_DIRECTORY\n");
        return 2;
    }
    cases = argv[1];
    try {
        const Parameters par = load_parameters(cases + "/nominal.params");
        test_parameter_files();
        test_step(par);
        test_divider_noise(par);
        test_cancellation(par);
        test_dac_pulse(par);
        test_dac_settling(par);
        test_pump(par);
        test_window(par);
        test_settled_decks(par);
        test_settling_deck(par);
        test_spur_tones(par);
        test_trim_range();
        test_spur_word(par);
        test_preset_steps(par);
        test_preset_count(par);
    } catch (const std::exception& error) {
        std::printf("FAIL  %s\n", error.what());
        failed++;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
