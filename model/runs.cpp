// =============================================================================
// runs.cpp    standard model runs and their measurements
// =============================================================================

#include "runs.hpp"

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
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
// Settled start
// ----------------------------------------------------------------------------

namespace {

// The ring runs in the fixed band from the first event, with the filter held
// at the preset, and the divider counts whole moduli of its own until the
// edge at first_count. The preset opens at the falling reference edge number
// open_falls, just before that divider edge, and the stand-in sees no divider
// edge until then, so its modulator starts from reset there.
class SettledStandIn : public Logic {
public:
    SettledStandIn(const SettledStart& start, long first_count, long open_falls)
        : standin_(make_standin_logic()), start_(start), first_count_(first_count), open_falls_(open_falls)
    {
        modulus_ = next_modulus();
    }

    std::string name() const override { return "stand-in"; }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        if (in.div_clk && !last_div_ && !started_) {
            count_ += modulus_;
            started_ = count_ == first_count_;
            if (!started_)
                modulus_ = next_modulus();
        }
        if (!in.ref_clk && last_ref_)
            falls_++;
        last_div_ = in.div_clk;
        last_ref_ = in.ref_clk;

        LogicInputs seen = in;
        seen.div_clk = in.div_clk && started_;
        standin_->eval(seen, out);

        const bool open = falls_ >= open_falls_;
        out.pd = false;
        out.en = true;
        out.preset = !open;
        out.vsel = 0;
        out.dacen = open && start_.dac;
        out.band = start_.band;
        out.icp = start_.icp;

        // The deck's code register starts at 0, so its first DAC pulse is
        // empty; the loop's lowest code is 1.
        if (!started_) {
            out.p = int(modulus_);
            out.next = 0;
        }
    }

private:
    // Whole moduli within 6 to 16 that end exactly on first_count
    long next_modulus() const
    {
        const long remaining = first_count_ - count_;
        return remaining <= 16 ? remaining : std::min(16L, remaining - 6);
    }

    std::unique_ptr<Logic> standin_;
    SettledStart start_;
    long first_count_, open_falls_;
    long count_ = 0, modulus_ = 0, falls_ = 0;
    bool started_ = false, last_div_ = false, last_ref_ = false;
};

}  // namespace

// The first reference edge with the pump on is the one, from the 32nd on,
// after which the divider edge at the lead falls nearest a whole count of
// the ring at the word, so the start needs no fraction of a period. The
// filter preset takes the lock voltage for the run.
SettledRun::SettledRun(const Parameters& parameters, const SettledStart& settled, const LoopOptions& options)
    : start(settled)
{
    hz = word_hz(parameters, start.n, start.f);
    lock_v = parameters.vco_volts_for(start.band, hz);
    if (!(lock_v >= 0.45 && lock_v <= 1.25))
        throw std::runtime_error("band " + std::to_string(start.band) + " does not reach the word: lock at " +
                                 std::to_string(lock_v) + " V");
    const double tref = 1 / parameters.fref_hz;
    if (!(start.lead_s >= 0 && start.lead_s < (1 - parameters.ref_duty) * tref))
        throw std::runtime_error("settled start: the lead must lie within the low half of the reference");

    long best_edge = 0;
    double best = 1;
    for (long k = 32; k < 32 + 4096; k++) {
        const double count = hz * ((0.5 + double(k)) * tref - start.lead_s - parameters.div_rise_s);
        const double residue = std::fabs(count - std::round(count));
        if (residue < best) {
            best = residue;
            best_edge = k;
        }
    }
    first_ref = (0.5 + double(best_edge)) * tref;
    const long first_count = std::lround(hz * (first_ref - start.lead_s - parameters.div_rise_s));
    lead_s = first_ref - (double(first_count) / hz + parameters.div_rise_s);
    align(13 / hz + parameters.div_rise_s + start.lead_s);

    Parameters held = parameters;
    held.vpre_search_v = lock_v;
    LoopOptions o = options;
    o.record = true;
    session = std::make_unique<Session>(held, std::make_unique<SettledStandIn>(start, first_count, best_edge), o);

    // the word reaches the stand-in before the divider edge
    session->loop.set_word(start.n, start.f);
    session->loop.finish_transfers(first_ref - start.lead_s - 2 * tref);
}

Traces sample_loop(Loop& loop, double t0, double t1, double step_s)
{
    if (loop.time() > t0)
        throw std::runtime_error("sample: the loop has run past the window");
    Traces out;
    out.vctrl.start_s = out.phase.start_s = t0;
    out.vctrl.step_s = out.phase.step_s = step_s;
    const size_t count = size_t(std::ceil((t1 - t0) / step_s)) + 1;
    for (size_t k = 0; k < count; k++) {
        loop.run_until(t0 + step_s * double(k));
        out.vctrl.value.push_back(loop.vctrl());
        out.phase.value.push_back(loop.phase());
    }
    return out;
}

CompareFigures compare_figures(SettledRun& run, double from, double to, double sample_step)
{
    // 12 ns either side hold every cycle's swing window
    Loop& loop = run.session->loop;
    const double t0 = run.loop_time(from), t1 = run.loop_time(to);
    loop.run_until(t0 - 12e-9);
    const Traces traces = sample_loop(loop, t0 - 12e-9, t1 + 12e-9, sample_step);

    std::vector<double> ref;
    for (double t : loop.ref_time)
        if (t >= t0 && t <= t1)
            ref.push_back(t);
    CompareFigures figures;
    figures.phase = pfd_phase(ref, loop.div_time);
    figures.ripple = ripple(traces.vctrl, 1 / run.session->par.fref_hz, t0, t1);
    figures.tie_rms_s = tie_rms_s(traces.phase, run.hz, t0, t1);
    figures.swing = swing_by_lead(traces.vctrl, ref, loop.div_time);
    return figures;
}

// The stand-in takes a word at the rising reference edge of its write, so the
// write goes to the last edge before the step, and no divider edge may fall
// between the two. Session::commit_word's second write ends at the fourth
// rising edge after its call.
std::vector<TrackPoint> step_track(SettledRun& run, int n, int f, double deck_step, double length)
{
    Session& s = *run.session;
    const double tref = 1 / s.par.fref_hz;
    const double step = run.loop_time(deck_step);
    const double write_edge = (0.5 + std::floor(step / tref - 0.5)) * tref;
    s.loop.run_until(write_edge - 4 * tref + 1e-9);
    s.commit_word(n, f);
    if (std::fabs(s.commit_time - write_edge) > 1e-12)
        throw std::runtime_error("step: the word was written at " + std::to_string(s.commit_time * 1e6) +
                                 " us, not at the edge before the step");
    s.loop.run_until(step);
    if (s.loop.div_time.back() > s.commit_time)
        throw std::runtime_error("step: a divider edge fell between the write and the step");

    std::vector<TrackPoint> track;
    const long periods = std::lround(length / tref);
    double last = s.loop.phase();
    for (long k = 1; k <= periods; k++) {
        s.loop.run_until(step + double(k) * tref);
        track.push_back({run.deck_time(s.loop.time() - tref), (s.loop.phase() - last) / tref});
        last = s.loop.phase();
    }
    return track;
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

// ----------------------------------------------------------------------------
// Fractional spur
// ----------------------------------------------------------------------------

// Bins from the carrier and from the image, whichever is nearer
static double clearance_bins(double tone, size_t m)
{
    return std::min(tone, 2 * (0.5 - tone)) * double(m);
}

static std::string khz(double hz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f kHz", hz / 1e3);
    return text;
}

SpurTones spur_tones(double alpha, double fref_hz)
{
    if (!(alpha > 0 && alpha < 1))
        throw std::runtime_error("spur: fraction " + std::to_string(alpha) + " lies outside 0 to 1");

    SpurTones tones;
    for (int k = 1; k <= spur_harmonics; k++) {
        double tone = k * alpha - std::floor(k * alpha);
        tone = std::min(tone, 1 - tone);
        if (tone * fref_hz < spur_lowest_hz) {
            if (k == 1)
                throw std::runtime_error("spur: the first tone at " + khz(tone * fref_hz) + " lies below " +
                                         khz(spur_lowest_hz) + ", the lower end of the tones judged");
            tones.below++;
            continue;
        }
        tones.judged.push_back(tone);
    }

    tones.transform = spur_shortest;
    for (double tone : tones.judged)
        while (clearance_bins(tone, tones.transform) < spur_clear_bins) {
            if (tones.transform >= spur_longest)
                throw std::runtime_error("spur: the tone at " + khz(tone * fref_hz) +
                                         " needs a transform longer than " + std::to_string(spur_longest) +
                                         " cycles to clear the carrier and its image");
            tones.transform *= 2;
        }
    return tones;
}

SpurTones word_tones(const Parameters& p, int n, int f)
{
    try {
        return spur_tones(word_hz(p, n, f) / p.fref_hz - n, p.fref_hz);
    } catch (const std::exception& error) {
        throw std::runtime_error("N = " + std::to_string(n) + ", F = " + std::to_string(f) + ": " + error.what());
    }
}

Tone fractional_spur(const std::vector<double>& theta, size_t m, double alpha, double fref_hz)
{
    const SpurTones tones = spur_tones(alpha, fref_hz);
    std::optional<Tone> worst;
    for (double tone : tones.judged) {
        if (clearance_bins(tone, m) < spur_clear_bins)
            throw std::runtime_error("spur: a transform of " + std::to_string(m) + " cycles does not resolve the tone at " +
                                     khz(tone * fref_hz));
        const double level = tone_dbc(theta, m, tone);
        if (!std::isfinite(level))
            throw std::runtime_error("spur: the tone at " + khz(tone * fref_hz) + " is not a number");
        if (!worst || level > worst->dbc)
            worst = Tone{level, tone};
    }
    if (!worst)
        throw std::runtime_error("spur: no tone judged");
    return *worst;
}

TrimRange trim_range(const std::vector<int>& trim, size_t m)
{
    if (m == 0 || trim.size() < m)
        throw std::runtime_error("trim range: " + std::to_string(trim.size()) + " samples, " + std::to_string(m) +
                                 " asked for");
    const auto first = trim.end() - long(m);
    const auto [low, high] = std::minmax_element(first, trim.end());
    return {*low, *high};
}

SpurWord measure_spur(Session& session, int n, int f)
{
    Loop& loop = session.loop;
    const double fref = session.par.fref_hz;
    const double hz = word_hz(session.par, n, f);
    const double alpha = hz / fref - n;
    const SpurTones tones = word_tones(session.par, n, f);
    const std::string word = "N = " + std::to_string(n) + ", F = " + std::to_string(f);

    SpurWord result;
    result.n = n;
    result.f = f;
    result.transform = tones.transform;
    result.judged = int(tones.judged.size());
    result.below = tones.below;

    session.commit_word(n, f);
    if (!session.wait_lock(200e-6))
        throw std::runtime_error("spur: no lock within 200 us at " + word);
    result.lock_s = loop.time();
    result.trim_at_lock = loop.outputs().trim;
    loop.run_cycles(spur_converge);

    // The records restart at the transform, since a sweep runs some ten
    // million cycles.
    loop.ref_time.clear();
    loop.ref_phase.clear();
    loop.div_time.clear();
    loop.trim_at_ref.clear();
    const long edges_before = loop.div_edges();
    const long samples_before = loop.window_samples(), misses_before = loop.window_misses();
    result.from_s = loop.time();
    loop.run_cycles(long(tones.transform));

    const long edges = loop.div_edges() - edges_before;
    const bool held = !session.verilated || loop.outputs().lock;
    if (!held || std::labs(edges - long(tones.transform)) > 1)
        throw std::runtime_error("spur: lock lost in the transform at " + word);
    if (loop.ref_time.size() < tones.transform)
        throw std::runtime_error("spur: " + std::to_string(loop.ref_time.size()) + " reference edges in a transform of " +
                                 std::to_string(tones.transform) + " at " + word);

    const Tone worst = fractional_spur(output_phase(loop, hz, 0), tones.transform, alpha, fref);
    result.trim = trim_range(loop.trim_at_ref, tones.transform);
    result.band = loop.outputs().band;
    result.dbc = worst.dbc;
    result.at_hz = worst.cycles_per_sample * fref;
    result.window_misses = loop.window_misses() - misses_before;
    result.window_samples = loop.window_samples() - samples_before;
    return result;
}

std::string spur_line(const SpurWord& w)
{
    char text[256];
    std::snprintf(text, sizeof text,
                  "spur N %2d F %5d  band %2d  transform %6zu  trim %2d at lock, %2d to %2d  %7.2f dBc at %8.1f kHz  "
                  "tones %2d judged, %2d below  window missed %ld of %ld",
                  w.n, w.f, w.band, w.transform, w.trim_at_lock, w.trim.low, w.trim.high, w.dbc, w.at_hz / 1e3,
                  w.judged, w.below, w.window_misses, w.window_samples);
    return text;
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
