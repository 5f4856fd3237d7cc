// =============================================================================
// logic_bench.cpp    control logic closed around the loop model
// =============================================================================

#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <memory>
#include <string>
#include <vector>

using namespace ladfrac;

namespace {

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

enum class Group { logic, mean, trim_range };

struct Tally {
    int checks = 0;
    int failures = 0;
    int mean_errors = 0;
    int trim_range_errors = 0;
    std::vector<std::string> missed;
};

Tally tally;
std::string case_name;

bool check(bool ok, const std::string& what, Group group = Group::logic)
{
    tally.checks++;
    if (ok)
        return true;
    const std::string name = case_name + ": " + what;
    tally.missed.push_back(name);
    if (group == Group::mean)
        tally.mean_errors++;
    else if (group == Group::trim_range)
        tally.trim_range_errors++;
    else
        tally.failures++;
    std::printf("FAIL  %s\n", name.c_str());
    std::fflush(stdout);
    return false;
}

std::string text(const char* format, double a, double b = 0, double c = 0, double d = 0)
{
    char buffer[256];
    std::snprintf(buffer, sizeof buffer, format, a, b, c, d);
    return buffer;
}

// ----------------------------------------------------------------------------
// Words and bands
// ----------------------------------------------------------------------------

// Logic constants as built
constexpr double gain_k = 293.0 / 256;
constexpr int gain_modulus = 7;
constexpr int gain_cycles = 512;
constexpr int search_cycles = 80;
constexpr int preset_cycles = 25;
constexpr int settle_cycles = 100;
constexpr int endstop_updates = 1024;

// Mean of sign(s) e within which the trim holds its code, HOLD_MARGIN over
// 2^9 codes
constexpr double hold_band = 10.0 / 512;

struct Word {
    int n, f;
};

Word word_for(const Parameters& par, double hz)
{
    const double x = hz / par.fref_hz - 1 / 131072.0;
    const int n = int(std::floor(x));
    int f = int(std::lround((x - n) * 65536));
    return {n, std::min(f, 65535)};
}

double hz_of(const Parameters& par, Word w) { return word_hz(par, w.n, w.f); }

double centre(const Parameters& par, int band) { return par.vco_hz_at(band, par.vpre_search_v); }

int nearest_band(const Parameters& par, double hz)
{
    int best = 0;
    for (int b = 1; b < bands; b++)
        if (std::fabs(std::log(hz / centre(par, b))) < std::fabs(std::log(hz / centre(par, best))))
            best = b;
    return best;
}

// A search decides on counts of about 80 edges, so a band within about one
// count of the nearest is as good a result.
bool near_enough(const Parameters& par, int band, double hz)
{
    const double best = std::fabs(std::log(hz / centre(par, nearest_band(par, hz))));
    return std::fabs(std::log(hz / centre(par, band))) <= best + 0.015;
}

Parameters ring_scaled(const Parameters& par, double k)
{
    Parameters p = par;
    for (int b = 0; b < bands; b++)
        for (double& a : p.vco_fit[b])
            a *= k;
    for (auto& row : p.vco_hz)
        for (double& f : row)
            f *= k;
    return p;
}

Parameters dac_scaled(const Parameters& par, double k)
{
    Parameters p = par;
    p.dac_unit16_a *= k;
    return p;
}

// DAC gain that cancels the DN charge exactly
double gain_needed(const Parameters& par) { return par.dn16_a / (32 * par.dac_unit16_a); }

double trim_for(const Parameters& par, double gain)
{
    if (gain <= par.dac_gain32)
        return 32 * (gain - par.dac_gain0) / (par.dac_gain32 - par.dac_gain0);
    return 32 + 31 * (gain - par.dac_gain32) / (par.dac_gain63 - par.dac_gain32);
}

// ----------------------------------------------------------------------------
// Watch on the logic's ports
// ----------------------------------------------------------------------------

struct Change {
    double time;
    LogicOutputs out;
};

bool same(const LogicOutputs& a, const LogicOutputs& b)
{
    return a.pd == b.pd && a.en == b.en && a.dacen == b.dacen && a.preset == b.preset && a.vsel == b.vsel &&
           a.band == b.band && a.icp == b.icp && a.strim == b.strim && a.trim == b.trim && a.lock == b.lock &&
           a.fail == b.fail;
}

// Sits between the loop and the logic, logs every change of the slow
// outputs, and can hide divider pulses or window samples from the logic.
class Watch : public Logic {
public:
    explicit Watch(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    std::string name() const override { return inner_->name(); }

    void eval(const LogicInputs& in, LogicOutputs& out) override
    {
        LogicInputs seen = in;

        // Divider pulses hidden. The top samples the pulse's window on the
        // delayed reference edge, so the logic takes that sample on the
        // second reference edge after the pulse, and only that one is hidden.
        const bool ref_edge = in.ref_clk && !ref_last_;
        if (in.div_clk && !div_last_ && hidden_pulses > 0) {
            hiding_ = true;
            hidden_pulses--;
            hidden_windows_ = 2;
            last_hidden = loop ? loop->time() : 0;
        }
        if (!in.div_clk)
            hiding_ = false;
        div_last_ = in.div_clk;
        if (hiding_)
            seen.div_clk = false;
        if (ref_edge && hidden_windows_ > 0 && --hidden_windows_ == 0)
            seen.div_sample = false;

        // Window samples blinded
        if (blind_edges > 0) {
            seen.div_sample = false;
            if (ref_edge)
                blind_edges--;
        }
        if (ref_edge && out.lock) {
            window_samples++;
            window_misses += !in.div_sample;
        }
        ref_last_ = in.ref_clk;

        // Sense bit against the error of the same pulse. Before a divider
        // edge's evaluation next holds the code of the pulse that the edge
        // starts, and the sense bit of the pulse before it has been taken at
        // the reference fall between the two edges. The logic's own e moves
        // at each edge by the new modulus less N + alpha, so it is the
        // running sum of that less a constant. A code differs from
        // 34 - 32 e only by a difference of the requantizer's residue, so
        // the codes give the constant.
        const bool divider_edge = in.div_clk && !div_seen_;
        if (divider_edge) {
            if (pairing && code_last_ > 0) {
                const double sign = in.sense_q ? 1 : -1;
                sign_error_ += sign * error_last_;
                signs_ += sign;
                offsets_ += (34 - code_last_) / 32.0 - error_last_;
                pairs++;
            }
            code_last_ = out.next;
            error_last_ = error_;
        }
        div_seen_ = in.div_clk;

        inner_->eval(seen, out);
        if (divider_edge)
            error_ += out.p - pairing_word.n - (2.0 * pairing_word.f + 1) / 131072;
        if (log.empty() || !same(log.back().out, out))
            log.push_back({loop ? loop->time() : 0, out});
    }

    const Loop* loop = nullptr;
    int hidden_pulses = 0;
    double last_hidden = -1;   // time of the last pulse hidden
    int blind_edges = 0;
    long window_samples = 0, window_misses = 0;   // in lock, as the loop drives them
    std::vector<Change> log;

    // Mean of sign(s) e over the pulses while pairing, for the word in use
    void start_pairing(Word word)
    {
        pairing_word = word;
        pairing = true;
        pairs = 0;
        error_ = error_last_ = sign_error_ = signs_ = offsets_ = 0;
    }
    double correlation() const { return pairs > 0 ? (sign_error_ + signs_ * offsets_ / pairs) / pairs : 0; }
    bool pairing = false;
    Word pairing_word{10, 0};
    long pairs = 0;

private:
    std::unique_ptr<Logic> inner_;
    bool div_last_ = false, ref_last_ = false, hiding_ = false, div_seen_ = false;
    int code_last_ = 0;
    double error_ = 0, error_last_ = 0, sign_error_ = 0, signs_ = 0, offsets_ = 0;
    int hidden_windows_ = 0;
};

using Test = std::function<bool(const LogicOutputs&)>;

// ----------------------------------------------------------------------------
// Loop and logic together
// ----------------------------------------------------------------------------

struct Access {
    uint16_t data;
    bool error;
    double time;
};

class Rig {
public:
    Rig(const Parameters& parameters, LoopOptions options = {})
    {
        options.record = true;
        auto inner = std::make_unique<Watch>(make_verilated_logic());
        watch = inner.get();
        session = std::make_unique<Session>(parameters, std::move(inner), options);
        watch->loop = &session->loop;
        tref = 1 / parameters.fref_hz;
    }

    Parameters& par() { return session->par; }
    Loop& loop() { return session->loop; }
    const LogicOutputs& out() { return session->loop.outputs(); }
    double now() { return session->loop.time(); }
    void run(double seconds) { loop().run_until(now() + seconds); }
    void cycles(long n) { loop().run_cycles(n); }

    Access access(bool write, uint8_t address, uint16_t data = 0)
    {
        const size_t id = write ? loop().write(address, data) : loop().read(address);
        loop().finish_transfers(1e-6);
        const ApbTransfer& t = loop().transfer(id);
        return {t.read_data, t.error, t.time};
    }
    uint16_t read(uint8_t address) { return access(false, address).data; }
    int state() { return (read(reg::status) >> 8) & 15; }

    // FRAC transfer of a word
    Access word(Word w)
    {
        loop().write(reg::nint, uint16_t(w.n));
        return access(true, reg::frac, uint16_t(w.f));
    }

    // Runs until test holds on the outputs; the time it first held, or -1
    double wait(const Test& test, double limit)
    {
        const double start = now();
        while (now() < start + limit) {
            if (test(out())) {
                const double since = first(start - tref, test, true);
                return since >= 0 ? since : start;
            }
            cycles(4);
        }
        return -1;
    }
    double wait_lock(double limit)
    {
        return wait([](const LogicOutputs& o) { return o.lock; }, limit);
    }

    // First logged change at or after from whose outputs pass test; with
    // last_run, the start of the run of passing changes that ends the log
    double first(double from, const Test& test, bool last_run = false) const
    {
        const auto& log = watch->log;
        if (last_run) {
            double start = -1;
            for (const Change& c : log)
                if (c.time >= from)
                    start = test(c.out) ? (start < 0 ? c.time : start) : -1;
            return start;
        }
        for (const Change& c : log)
            if (c.time >= from && test(c.out))
                return c.time;
        return -1;
    }

    // Outputs in effect at a time
    LogicOutputs at(double time) const
    {
        LogicOutputs o;
        for (const Change& c : watch->log)
            if (c.time <= time)
                o = c.out;
        return o;
    }

    // Whether the outputs pass test at any time within [from, to]
    bool any(double from, double to, const Test& test) const
    {
        const auto& log = watch->log;
        for (size_t k = 0; k < log.size(); k++) {
            const double end = k + 1 < log.size() ? log[k + 1].time : 1e9;
            if (end > from && log[k].time <= to && test(log[k].out))
                return true;
        }
        return false;
    }

    // Mean ring frequency over the last count reference cycles
    double mean_hz(size_t count)
    {
        const auto& t = loop().ref_time;
        const auto& p = loop().ref_phase;
        if (t.size() <= count)
            return 0;
        const size_t a = t.size() - 1 - count, b = t.size() - 1;
        return (p[b] - p[a]) / (t[b] - t[a]);
    }

    Watch* watch;
    std::unique_ptr<Session> session;
    double tref;
};

Test is_lock = [](const LogicOutputs& o) { return o.lock; };
Test is_unlocked = [](const LogicOutputs& o) { return !o.lock; };
Test in_run = [](const LogicOutputs& o) { return o.dacen && !o.preset; };
Test out_of_run = [](const LogicOutputs& o) { return !o.dacen || o.preset; };
Test has_fail = [](const LogicOutputs& o) { return o.fail; };

// Cold start to lock, with LMS_STEP written before enable; the enable's
// time in enabled
std::unique_ptr<Rig> cold_start(const Parameters& par, Word w, bool lms, double* enabled = nullptr,
                                LoopOptions options = {}, int lms_step = 6)
{
    auto rig = std::make_unique<Rig>(par, options);
    if (lms_step != 6)
        check(!rig->access(true, reg::lms_step, uint16_t(lms_step)).error, text("LMS_STEP %.0f accepted", lms_step));
    rig->session->start(w.n, w.f, lms);
    if (enabled)
        *enabled = rig->now();
    const double lock = rig->wait_lock(1e-3);
    check(lock > 0, text("lock within 1 ms of a cold start at %.3f MHz", hz_of(par, w) / 1e6));
    return rig;
}

// ----------------------------------------------------------------------------
// Word change followed to lock
// ----------------------------------------------------------------------------

struct Followed {
    double commit, search_end, lock, settle;
    bool searched;
};

// Commits a word and checks what every word change must do: lock cleared at
// the commit, a search only when expected, the band, and lock set again
// only after the settling time and at the new frequency.
Followed follow(Rig& r, Word to, const std::string& label, bool expect_search, int expect_band = -1)
{
    const Parameters& par = r.par();
    const double hz = hz_of(par, to);
    const int band_before = r.out().band;
    const bool locked_before = r.out().lock;

    const Access a = r.word(to);
    Followed result{};
    result.commit = a.time;
    check(!a.error, label + ": word accepted");
    result.lock = r.wait_lock(100e-6);
    r.run(6e-6);

    if (locked_before) {
        const double cleared = r.first(result.commit - 0.25 * r.tref, is_unlocked);
        check(cleared >= 0 && cleared - result.commit < 0.25 * r.tref,
              label + text(": lock cleared at the commit (%.1f cycles)", (cleared - result.commit) / r.tref));
    }

    result.searched = r.any(result.commit, result.lock > 0 ? result.lock : r.now(), out_of_run);
    result.search_end = result.searched ? r.first(r.first(result.commit, out_of_run), in_run) : result.commit;
    check(result.searched == expect_search, label + (expect_search ? ": search started" : ": no search"));

    const int band = r.out().band;
    if (!result.searched && result.lock > 0) {
        const double from = result.commit + 16 * r.tref;
        const int trim = r.at(from).trim;
        check(!r.any(from, result.lock - r.tref, [trim](const LogicOutputs& o) { return o.trim != trim; }),
              label + ": trim held until lock returns");
    }
    if (expect_band >= 0)
        check(band == expect_band, label + text(": band %.0f, expected %.0f", band, expect_band));
    else if (!expect_search)
        check(band == band_before, label + text(": band %.0f kept, now %.0f", band_before, band));
    else
        check(near_enough(par, band, hz), label + text(": band %.0f, nearest %.0f", band, nearest_band(par, hz)));

    check(result.lock > 0, label + ": lock set again");
    if (result.lock > 0) {
        const double after = (result.lock - std::max(result.commit, result.search_end)) / r.tref;
        check(after >= settle_cycles - 1.5,
              label + text(": lock %.1f cycles after the last change, at least %.0f", after, settle_cycles));
        result.settle = settle_time(r.loop(), result.commit, hz);
        check(result.settle >= 0 && result.lock - result.commit >= result.settle,
              label + text(": lock at %.2f us, after settling to 0.1%% at %.2f us",
                           (result.lock - result.commit) * 1e6, result.settle * 1e6));
        check(r.out().lock, label + ": lock held 6 us on");
    }
    const double error = r.mean_hz(200) / hz - 1;
    check(std::fabs(error) < 1e-3, label + text(": frequency off by %.4f%%", 100 * error));
    std::printf("  %-28s band %2d -> %2d  search %d  lock %6.2f us  settled %5.2f us\n", label.c_str(), band_before,
                band, int(result.searched), (result.lock - result.commit) * 1e6, result.settle * 1e6);
    return result;
}

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

void registers(const Parameters& par)
{
    Rig r(par);
    r.cycles(16);

    Access a = r.access(false, reg::ctrl);
    check(!a.error && a.data == 0, text("CTRL after reset %.0f", a.data));
    a = r.access(false, reg::nint);
    check(!a.error && a.data == 10, text("NINT after reset %.0f", a.data));
    a = r.access(false, reg::lms_step);
    check(!a.error && a.data == 6, text("LMS_STEP after reset %.0f", a.data));
    a = r.access(false, reg::status);
    check(!a.error && a.data == 0x0070, text("STATUS after reset %.0f, 112 expected (band 7)", a.data));

    a = r.access(false, reg::fail);
    check(!a.error && a.data == 0, text("FAIL after reset %.0f", a.data));

    int wrong = 0;
    for (int address = 0; address < 64; address++) {
        const bool mapped = address <= 6 || (address >= 0x10 && address <= 0x2f);
        wrong += r.access(false, uint8_t(address)).error == mapped;
    }
    check(wrong == 0, text("%.0f addresses with pslverr on reads other than the unmapped ones", wrong));
    check(r.access(true, 0x07, 1).error, "write to unmapped 0x07 answers pslverr");
    check(r.access(true, 0x3f, 1).error, "write to unmapped 0x3F answers pslverr");
    check(r.access(true, reg::status, 0xffff).error, "write to STATUS answers pslverr");
    check((r.read(reg::status) & 7) == 0, "STATUS unchanged by its write");
    check(r.access(true, reg::fail, 0xffff).error, "write to FAIL answers pslverr");
    check(r.read(reg::fail) == 0, "FAIL unchanged by its write");

    check(!r.access(true, reg::icp + 5, 0x17).error && r.read(reg::icp + 5) == 0x17, "ICP[5] written and read");
    check(!r.access(true, reg::trim + 9, 0x25).error && r.read(reg::trim + 9) == 0x25, "TRIM[9] written and read");

    // LMS_STEP takes 5 to 9. Every update rounds to zero beyond, and below
    // the trim no longer holds one code at near-integer words.
    check(!r.access(true, reg::lms_step, 7).error && r.read(reg::lms_step) == 7, "LMS_STEP written and read");
    int taken = 0;
    for (int step = 10; step <= 15; step++)
        taken += !r.access(true, reg::lms_step, uint16_t(step)).error || r.read(reg::lms_step) != 7;
    check(taken == 0, text("LMS_STEP 10 to 15: %.0f writes without pslverr or taken", taken));
    taken = 0;
    for (int step = 0; step <= 4; step++)
        taken += !r.access(true, reg::lms_step, uint16_t(step)).error || r.read(reg::lms_step) != 7;
    check(taken == 0, text("LMS_STEP 0 to 4: %.0f writes without pslverr or taken", taken));
    check(!r.access(true, reg::lms_step, 9).error && r.read(reg::lms_step) == 9, "LMS_STEP 9 accepted");
    check(!r.access(true, reg::lms_step, 5).error && r.read(reg::lms_step) == 5, "LMS_STEP 5 accepted");

    // NINT and FRAC read the word in use
    check(!r.access(true, reg::nint, 12).error && r.read(reg::nint) == 10, "NINT reads 10, the N in use, before FRAC");
    check(!r.access(true, reg::frac, 0).error && r.read(reg::nint) == 12 && r.read(reg::frac) == 0,
          "NINT reads 12 once FRAC commits it");
    r.access(true, reg::nint, 15);
    a = r.access(true, reg::frac, 0);
    check(a.error && r.read(reg::nint) == 12 && r.read(reg::frac) == 0,
          text("N 15 answers pslverr and NINT reads %.0f, the N in use", r.read(reg::nint)));
    a = r.access(true, reg::frac, 5);
    check(!a.error && r.read(reg::nint) == 12 && r.read(reg::frac) == 5 && !(r.read(reg::status) & 4),
          "FRAC alone after a rejected word commits N 12 F 5, the N in use");

    check(r.out().pd && !r.out().en && r.out().preset && !r.out().dacen && !r.out().lock,
          "outputs off while CTRL.enable is low");
}

// ----------------------------------------------------------------------------
// Cold start
// ----------------------------------------------------------------------------

// The sense trim keeps each bit while the majority of q is low; with the
// filter idle the comparator sees no differential.
int expected_strim(const Parameters& par)
{
    int code = 0;
    for (int bit = 4; bit >= 0; bit--) {
        const int trial = code | (1 << bit);
        const double threshold = par.sense_threshold16_v - (trial - 16) * par.sense_step_v;
        if (!(0 > threshold))
            code = trial;
    }
    return code;
}

double expected_icp(const Parameters& par, int band)
{
    const double scale = gain_cycles / (gain_modulus * par.fref_hz);
    const double low = par.vco_hz_at(band, par.vpre_low_v) * scale;
    const double high = par.vco_hz_at(band, par.vpre_high_v) * scale;
    return std::clamp(gain_k * (low + high) / 2 / (high - low), 1.0, 31.0);
}

// Sequencer steps of a cold start, from the port log
struct Steps {
    double bias, trim, gain, search, run, lock;
};

Steps sequencer_steps(const Rig& r, double enabled)
{
    Steps s;
    s.bias = r.first(enabled - r.tref, [](const LogicOutputs& o) { return !o.pd; });
    s.trim = r.first(s.bias, [](const LogicOutputs& o) { return !o.pd && !o.en && !o.preset; });
    s.gain = r.first(s.trim, [](const LogicOutputs& o) { return o.en; });
    const double last_band = r.first(s.gain, [](const LogicOutputs& o) { return o.band == 15; });
    s.search = r.first(last_band, [](const LogicOutputs& o) { return o.band != 15; });
    s.run = r.first(s.search, in_run);
    s.lock = r.first(s.run, is_lock);
    return s;
}

// Runs of one port value between two times: value and length in cycles
struct Run {
    int value;
    double cycles;
};

std::vector<Run> runs_of(const Rig& r, double from, double to, const std::function<int(const LogicOutputs&)>& value)
{
    std::vector<Run> runs;
    double start = from;
    int current = value(r.at(from));
    for (const Change& c : r.watch->log) {
        if (c.time <= from || c.time >= to || value(c.out) == current)
            continue;
        runs.push_back({current, (c.time - start) / r.tref});
        start = c.time;
        current = value(c.out);
    }
    runs.push_back({current, (to - start) / r.tref});
    return runs;
}

// Bands on the port between two times, in order
std::vector<int> bands_shown(const Rig& r, double from, double to)
{
    std::vector<int> shown;
    for (const Change& c : r.watch->log)
        if (c.time >= from && c.time < to && (shown.empty() || shown.back() != c.out.band))
            shown.push_back(c.out.band);
    return shown;
}

// A search lasts its four counts, the preset's settling before the first,
// and the divider's acknowledgements and sequencing within the band-crossing
// budget: 0.5 us of preset, 6.4 us of counts, 0.3 us of acknowledgements and
// 0.2 us of sequencing. The first band is held for the preset's settling and
// a count from the step.
void check_search(const Rig& r, double from, double to, const std::string& label)
{
    const double length = (to - from) / r.tref;
    check(length >= preset_cycles + 4 * search_cycles && length <= 370,
          label + text(": search %.1f cycles, 4 counts of %.0f after %.0f of preset settling, 370 at most", length,
                       search_cycles, preset_cycles));
    const std::vector<Run> steps = runs_of(r, from, to, [](const LogicOutputs& o) { return o.band; });
    check(!steps.empty() && steps[0].cycles >= preset_cycles + search_cycles,
          label + text(": first band of the search held %.1f cycles from the preset step, %.0f at least",
                       steps.empty() ? 0.0 : steps[0].cycles, preset_cycles + search_cycles));
    std::printf("  %s: search %.1f cycles, bands", label.c_str(), length);
    for (const Run& step : steps)
        std::printf(" %d for %.1f", step.value, step.cycles);
    std::printf("\n");
}

void cold_start_case(const Parameters& par)
{
    const Word w{13, 47186};
    const double hz = hz_of(par, w);
    double enabled = 0;
    auto rig = cold_start(par, w, true, &enabled);
    Rig& r = *rig;
    const double tref = r.tref;

    const Steps steps = sequencer_steps(r, enabled);
    const double bias = steps.bias, trim = steps.trim, gain = steps.gain;
    const double search = steps.search, run = steps.run, lock = steps.lock;
    check(bias >= 0 && trim > bias && gain > trim && search > gain && run > search && lock > run,
          "sequencer passes bias settle, sense trim, gain measurement, band search, run and lock in order");

    const double bias_cycles = (trim - bias) / tref;
    // ncp reaches 90% about 5.5 us after a 1 us supply ramp (bias bench, ss), so
    // the sequencer waits 10 us.
    check(bias_cycles >= 499 && bias_cycles <= 503, text("bias settle %.1f cycles, 500 expected", bias_cycles));
    check(!r.any(bias, trim - tref, [](const LogicOutputs& o) { return o.en || o.dacen || !o.preset; }),
          "bias settle keeps the ring off and the preset closed");

    const double trim_cycles = (gain - trim) / tref;
    check(trim_cycles >= 330 && trim_cycles <= 350, text("sense trim %.1f cycles", trim_cycles));
    check(!r.any(trim, gain - tref, [](const LogicOutputs& o) { return o.en || o.dacen || o.preset; }),
          "sense trim with the preset open and the pump and DAC off");
    const int strim = r.out().strim;
    check(strim == expected_strim(par), text("sense trim ends at %.0f, expected %.0f", strim, expected_strim(par)));

    int rises = 0;
    bool high = false;
    for (const Change& c : r.watch->log) {
        if (c.time > gain && c.time < search)
            rises += (c.out.vsel & 2) && !high;
        high = c.out.vsel & 2;
    }
    check(rises == 16, text("gain measurement selects the high level %.0f times, 16 expected", rises));
    const double gain_cycles_taken = (search - gain) / tref;
    const double level_cycles = preset_cycles + gain_cycles;
    check(gain_cycles_taken >= 16 * 2 * level_cycles && gain_cycles_taken <= 16 * 2 * level_cycles + 16 * 48,
          text("gain measurement %.0f cycles", gain_cycles_taken));

    // A count starts only once vctrl has settled on the level that the port
    // shows, so each level lasts the preset's settling and a whole count. The
    // low level holds nothing else, and the high one adds the division.
    int short_levels = 0, long_low = 0;
    const std::vector<Run> levels = runs_of(r, gain, search, [](const LogicOutputs& o) { return o.vsel; });
    for (const Run& level : levels) {
        short_levels += level.cycles < level_cycles;
        long_low += level.value == 1 && level.cycles > level_cycles + 8;
    }
    check(levels.size() == 32 && short_levels == 0 && long_low == 0,
          text("%.0f gain levels, %.0f shorter than %.0f cycles, %.0f low ones longer than 8 more", levels.size(),
               short_levels, level_cycles, long_low));
    int wrong = 0;
    std::printf("  icp table:");
    for (int b = 0; b < bands; b++) {
        const int code = r.read(reg::icp + b);
        const double expected = expected_icp(par, b);
        std::printf(" %d", code);
        wrong += std::fabs(code - expected) > 1;
    }
    std::printf("  (expected %.2f in band 0 to %.2f in band 15)\n", expected_icp(par, 0), expected_icp(par, 15));
    check(wrong == 0, text("%.0f pump codes more than 1 from the measured gain", wrong));

    const std::vector<int> tested = bands_shown(r, search, run);
    check(tested.size() == 4 && tested[0] == 7, text("search counts %.0f bands starting at band %.0f, 4 from band 7",
                                                     tested.size(), tested.empty() ? -1 : tested[0]));
    check_search(r, search, run, "cold start");
    check(!r.any(search, run - tref, [](const LogicOutputs& o) { return o.vsel || o.dacen || !o.preset || !o.en; }),
          "band search with the ring on, preset closed at the search level and DAC off");
    const int band = r.out().band;
    check(near_enough(par, band, hz), text("band %.0f, nearest centre is band %.0f", band, nearest_band(par, hz)));

    const double wait = (lock - run) / tref;
    check(wait >= settle_cycles - 1.5 && wait < 1000, text("lock %.1f cycles after the preset release", wait));
    r.run(2e-6);
    const double error = r.mean_hz(100) / hz - 1;
    check(std::fabs(error) < 1e-3, text("frequency 2 us after lock off by %.4f%%", 100 * error));

    const uint16_t status = r.read(reg::status);
    check((status & 1) && ((status >> 8) & 15) == 5 && int((status >> 4) & 15) == band && !(status & 6),
          text("STATUS %.0f in lock", status));
    const double held_from = r.now();
    r.cycles(1 << 13);
    check(!r.any(held_from, r.now(), is_unlocked), "lock held for 2^13 cycles");
    std::printf("  enable to lock %.2f us: bias %.1f, trim %.1f, gain %.1f, search %.1f, run to lock %.2f us; "
                "strim %d, band %d, trim %d\n",
                (lock - enabled) * 1e6, (trim - bias) * 1e6, (gain - trim) * 1e6, (search - gain) * 1e6,
                (run - search) * 1e6, (lock - run) * 1e6, strim, band, r.out().trim);
}

// The search ends on the highest code whose threshold is not below zero,
// whatever the untrimmed offset, out to both ends of the trim.
void sense_trim(const Parameters& nominal)
{
    const double offsets[] = {-30e-3, -10.3e-3, 1.33e-3, 7.9e-3, 30e-3};
    for (const double v : offsets) {
        Parameters par = nominal;
        par.sense_threshold16_v = v;
        Rig r(par);
        r.session->start(13, 47186, false);
        r.wait([](const LogicOutputs& o) { return o.en; }, 20e-6);
        const int strim = r.out().strim, expected = expected_strim(par);
        const double left = v - (strim - 16) * par.sense_step_v;
        check(strim == expected, text("offset %.2f mV at code 16: trim %.0f, expected %.0f", 1e3 * v, strim, expected));
        std::printf("  offset %6.2f mV at code 16: trim %2d leaves %+.2f mV\n", 1e3 * v, strim, 1e3 * left);
    }
}

// ----------------------------------------------------------------------------
// Word changes
// ----------------------------------------------------------------------------

// Each step starts at the word whose nearest centre puts both ends of the
// step inside the band's hop window.
void steps(const Parameters& par)
{
    {
        const Word low{7, 0}, high{7, 45875};
        auto r = cold_start(par, high, true);
        r->cycles(1 << 11);
        follow(*r, low, "385 to 350 MHz", false);
        follow(*r, high, "350 to 385 MHz", false);
    }
    {
        const Word high{14, 0}, low{12, 39321};
        auto r = cold_start(par, high, true);
        r->cycles(1 << 11);
        follow(*r, low, "700 to 630 MHz", false);
        follow(*r, high, "630 to 700 MHz", false);
    }
}

void band_change(const Parameters& par)
{
    const Word low{7, 45875}, high{13, 47186};
    auto r = cold_start(par, low, true);
    r->cycles(1 << 11);
    const Followed up = follow(*r, high, "385 to 686 MHz", true);
    check_search(*r, r->first(up.commit, out_of_run), up.search_end, "385 to 686 MHz");
    r->cycles(1 << 11);
    const Followed down = follow(*r, low, "686 to 385 MHz", true);
    check_search(*r, r->first(down.commit, out_of_run), down.search_end, "686 to 385 MHz");
    r->cycles(1 << 11);

    // The divider's edges held from the logic for 200 edges from the commit,
    // longer than the preset's settling: the first count waits for the
    // divider domain to take the search's modulus.
    const double commit = r->word(high).time;
    Watch& w = *r->watch;
    w.hidden_pulses = 200;
    r->cycles(4);
    const double end = r->wait(in_run, 40e-6);
    const double from = r->first(commit, out_of_run);
    const std::vector<Run> steps = runs_of(*r, from, end, [](const LogicOutputs& o) { return o.band; });
    const double held = (w.last_hidden - from) / r->tref;
    check(w.hidden_pulses == 0 && held > preset_cycles,
          text("divider held %.1f cycles after the preset step, longer than its settling", held));
    check(end > 0 && !steps.empty() && steps[0].cycles >= held + search_cycles,
          text("first band held %.1f cycles, the divider's %.1f and a count of 80", steps.empty() ? 0.0 : steps[0].cycles,
               held));
    check(r->wait_lock(50e-6) > 0, "divider held at the search: lock regained");
    r->run(4e-6);
    const double hz = hz_of(par, high);
    check(near_enough(par, r->out().band, hz), text("divider held at the search: band %.0f, nearest %.0f",
                                                    r->out().band, nearest_band(par, hz)));
    const double error = r->mean_hz(100) / hz - 1;
    check(std::fabs(error) < 1e-3, text("divider held at the search: frequency off by %.4f%%", 100 * error));
    std::printf("  divider held %.1f cycles: first band held %.1f cycles, search %.1f cycles\n", held,
                steps.empty() ? 0.0 : steps[0].cycles, (end - from) / r->tref);
}

// A hop near the next band's centre keeps the band, and the window is taken
// from the measured centre, so a second hop beyond it searches.
void hop(const Parameters& par)
{
    const int band = 7;
    const double c = centre(par, band);
    auto r = cold_start(par, word_for(par, c), true);
    check(r->out().band == band, text("band %.0f at its own centre, %.0f expected", r->out().band, band));
    r->cycles(1 << 11);
    follow(*r, word_for(par, 1.06 * c), "hop to +6% of the centre", false, band);
    follow(*r, word_for(par, 0.94 * c), "hop to -6% of the centre", false, band);
    follow(*r, word_for(par, 1.06 * c), "hop back to +6%", false, band);
    follow(*r, word_for(par, 1.115 * c), "hop on to +11.5%", true);
}

// The ring at 1.30 of tt puts the slowest band's centre above 378 MHz and at
// 0.70 of tt the fastest band's stored centre below 648 MHz, so the end-band
// rule decides words inside the range.
void end_bands(const Parameters& par)
{
    {
        const Parameters fast = ring_scaled(par, 1.30);
        case_name = "end band, slowest";
        auto r = cold_start(fast, Word{7, 45875}, true);
        check(r->out().band == 0, text("band %.0f at 385 MHz with the fast ring, 0 expected", r->out().band));
        r->cycles(1 << 11);
        follow(*r, Word{7, 0}, "350 MHz below band 0's centre", false, 0);
    }
    {
        const Parameters slow = ring_scaled(par, 0.70);
        case_name = "fastest band";
        const Word start = word_for(slow, 650e6);
        double enabled = 0;
        auto r = cold_start(slow, start, true, &enabled);
        check(r->out().band == 15, text("band %.0f at 650 MHz with the slow ring, 15 expected", r->out().band));
        const Steps steps = sequencer_steps(*r, enabled);
        const std::vector<int> tested = bands_shown(*r, steps.search, steps.run);
        check(tested == std::vector<int>{7, 11, 13, 14}, "search counts bands 7, 11, 13 and 14 and never 15");
        r->cycles(1 << 11);
        follow(*r, word_for(slow, 620e6), "620 MHz from the stored centre", false, 15);
        case_name = "end band, fastest";
        follow(*r, Word{14, 0}, "700 MHz above band 15's centre", false, 15);
    }
}

// A second word during the search restarts it, and it ends on that word.
void write_during_search(const Parameters& par)
{
    auto r = cold_start(par, Word{7, 45875}, true);
    r->cycles(1 << 11);
    const Word first{13, 47186}, second{9, 0};
    const Access a = r->word(first);
    r->cycles(150);
    check(r->state() == 4, "search under way 150 cycles after the first word");
    const Access b = r->word(second);
    check(!a.error && !b.error, "both words accepted");
    const double end = r->wait(in_run, 40e-6);
    const double length = (end - b.time) / r->tref;
    check(end > 0 && length >= preset_cycles + 4 * search_cycles && length <= 370,
          text("search ends %.1f cycles after the second word, a full search", length));
    const double lock = r->wait_lock(50e-6);
    check(lock > 0, "lock after the restarted search");
    r->run(4e-6);
    const double hz = hz_of(par, second);
    check(near_enough(par, r->out().band, hz),
          text("band %.0f, nearest to the second word %.0f", r->out().band, nearest_band(par, hz)));
    const double error = r->mean_hz(100) / hz - 1;
    check(std::fabs(error) < 1e-3, text("frequency off the second word by %.4f%%", 100 * error));
}

// BAND_OVERRIDE sets the band at once, keeps it for any word, and a search
// follows when it is turned off.
void band_override(const Parameters& par)
{
    const Word low{7, 45875}, high{13, 47186};
    auto rig = cold_start(par, low, true);
    Rig& r = *rig;
    r.cycles(1 << 10);

    const int band = r.out().band + 1;
    const double start = r.access(true, reg::band_override, uint16_t(0x10 | band)).time;
    r.cycles(4);
    check(r.out().band == band, text("override sets band %.0f, now %.0f", band, r.out().band));
    check(!r.out().lock, "override restarts the lock timers");
    const double lock = r.wait_lock(50e-6);
    check(lock > 0 && (lock - start) / r.tref >= settle_cycles - 1.5, "lock after the override's settling time");
    check(!r.any(start, r.now(), out_of_run), "override: no search");
    r.run(2e-6);
    const double error = r.mean_hz(100) / hz_of(par, low) - 1;
    check(std::fabs(error) < 1e-3, text("override: frequency off by %.4f%%", 100 * error));

    const double far = r.word(high).time;
    r.run(20e-6);
    check(!r.any(far, r.now(), out_of_run) && r.out().band == band,
          text("override: a word far off keeps band %.0f, now %.0f, no search", band, r.out().band));

    const double off = r.access(true, reg::band_override, 0).time;
    r.cycles(8);
    check(r.any(off, r.now(), out_of_run), "override off starts a search");
    check(r.wait_lock(50e-6) > 0, "lock after override off");
    r.run(2e-6);
    const double hz = hz_of(par, high);
    check(near_enough(par, r.out().band, hz),
          text("band %.0f after override off, nearest %.0f", r.out().band, nearest_band(par, hz)));
}

// ----------------------------------------------------------------------------
// Words outside 7 to 14
// ----------------------------------------------------------------------------

void bad_words(const Parameters& par)
{
    const Word good{13, 47186};
    const double hz = hz_of(par, good);
    auto rig = cold_start(par, good, true);
    Rig& r = *rig;
    r.cycles(1 << 11);
    const int band = r.out().band;

    const Word bad[] = {{15, 0}, {6, 65535}, {14, 1}, {14, 65535}, {0, 0}};
    for (const Word w : bad) {
        const std::string label = text("N %.0f F %.0f", w.n, w.f);
        const double start = r.now();
        const Access a = r.word(w);
        check(a.error, label + ": pslverr");
        check(r.read(reg::status) & 4, label + ": word_error set");
        check(r.read(reg::frac) == good.f && r.read(reg::nint) == good.n,
              label + text(": NINT and FRAC read the word in use, N %.0f", r.read(reg::nint)));
        r.cycles(200);
        check(!r.any(start, r.now(), is_unlocked) && !r.any(start, r.now(), out_of_run) && r.out().band == band,
              label + ": lock, run and band kept");
        const double error = r.mean_hz(150) / hz - 1;
        check(std::fabs(error) < 1e-4, label + text(": frequency kept, off by %.5f%%", 100 * error));
    }

    // FRAC alone after a rejected word takes the N in use
    const Word nearby{good.n, good.f + 64};
    r.word(Word{15, 0});
    const Access a = r.access(true, reg::frac, uint16_t(nearby.f));
    check(!a.error && r.read(reg::nint) == nearby.n && r.read(reg::frac) == nearby.f,
          text("FRAC alone after N 15 commits N %.0f F %.0f", r.read(reg::nint), r.read(reg::frac)));
    check(r.wait_lock(50e-6) > 0 && r.out().band == band, "FRAC alone: lock in the same band");
    r.run(2e-6);
    const double error = r.mean_hz(100) / hz_of(par, nearby) - 1;
    check(std::fabs(error) < 1e-4, text("FRAC alone: frequency off N %.0f F %.0f by %.5f%%", nearby.n, nearby.f,
                                        100 * error));

    const Word edge[] = {{14, 0}, {7, 0}};
    for (const Word w : edge) {
        const Access a = r.word(w);
        check(!a.error && !(r.read(reg::status) & 4), text("N %.0f F %.0f accepted, word_error clear", w.n, w.f));
        r.wait_lock(50e-6);
    }
    r.word(Word{15, 0});
    r.word(good);
    check(!(r.read(reg::status) & 4), "a good word clears word_error");
}

// ----------------------------------------------------------------------------
// Slips and loss of lock
// ----------------------------------------------------------------------------

// A loss restarts the search; the word is unchanged, so the band is too.
void expect_loss(Rig& r, const std::string& label, const std::function<void()>& disturb)
{
    const int band = r.out().band;
    check(r.out().lock, label + ": locked before");
    const double start = r.now();
    disturb();
    r.cycles(40);
    check(r.any(start, r.now(), out_of_run), label + ": search started");
    check(r.wait_lock(50e-6) > 0, label + ": lock regained");
    check(r.out().band == band, label + text(": band %.0f after the search, %.0f before", r.out().band, band));
    r.cycles(1 << 10);
}

void expect_no_loss(Rig& r, const std::string& label, const std::function<void()>& disturb)
{
    const double start = r.now();
    disturb();
    r.cycles(200);
    check(!r.any(start, r.now(), out_of_run), label + ": no search");
}

// The word keeps the divider's lead well inside the window, so the misses
// counted are the ones made here.
void slips(const Parameters& par)
{
    const Word word{10, 21845};
    auto rig = cold_start(par, word, true);
    Rig& r = *rig;
    Watch& w = *r.watch;
    r.cycles(1 << 11);

    expect_loss(r, "one divider pulse missing", [&] { w.hidden_pulses = 1; });
    expect_loss(r, "8 window misses", [&] { w.blind_edges = 8; });
    expect_no_loss(r, "3 window misses", [&] { w.blind_edges = 3; });
    check(r.out().lock, "3 window misses: lock kept");

    // Inside the hold-off after a word change
    const double start = r.now();
    r.word(Word{word.n, word.f + 300});
    expect_no_loss(r, "slip 40 cycles after a word", [&] {
        r.cycles(40);
        w.hidden_pulses = 1;
        r.cycles(20);
        w.blind_edges = 8;
    });
    check(r.wait_lock(20e-6) > 0 && !r.any(start, r.now(), out_of_run), "lock after the hold-off, no search");

    // The ring itself jumps by 4%
    r.cycles(1 << 10);
    const int band = r.out().band;
    const double jump_start = r.now();
    for (auto& row : r.par().vco_fit[band])
        row *= 0.96;
    r.cycles(200);
    check(r.any(jump_start, r.now(), out_of_run), "ring 4% slower at once: loss starts a search");
    check(r.wait_lock(50e-6) > 0, "ring 4% slower at once: lock regained");
    r.run(4e-6);
    const double error = r.mean_hz(100) / hz_of(par, Word{word.n, word.f + 300}) - 1;
    check(std::fabs(error) < 1e-3, text("ring 4%% slower at once: frequency off by %.4f%%", 100 * error));
}

// ----------------------------------------------------------------------------
// Lock after fractional words
// ----------------------------------------------------------------------------

void fractional_lock(const Parameters& par)
{
    const Word words[] = {{8, 1}, {9, 32768}, {10, 21845}, {11, 65535}, {12, 4096}, {13, 47186}};
    auto r = cold_start(par, Word{10, 0}, true);
    for (const Word w : words) {
        const std::string label = text("N %.0f F %.0f", w.n, w.f);
        const double commit = r->word(w).time;
        const double lock = r->wait_lock(50e-6);
        check(lock > 0, label + ": lock");
        const double from = r->now();
        const long samples = r->watch->window_samples, misses = r->watch->window_misses;
        r->cycles(1 << 12);
        check(!r->any(from, r->now(), is_unlocked), label + ": lock held 2^12 cycles");
        std::printf("  %-16s lock %.2f us after the word, window missed %ld times in %ld cycles\n", label.c_str(),
                    (lock - commit) * 1e6, r->watch->window_misses - misses, r->watch->window_samples - samples);
        const double error = r->mean_hz(1 << 12) / hz_of(par, w) - 1;
        check(std::fabs(error) < 1e-5, label + text(": mean frequency off by %.6f%%", 100 * error));
    }
}

// ----------------------------------------------------------------------------
// LMS
// ----------------------------------------------------------------------------

// Mean of sign(s) e over count divider cycles with the trim held at trim by
// its TRIM register and the LMS off. The LMS integrates this sum, so it
// pushes the trim up where the mean is positive.
double correlation_at(Rig& r, int band, int trim, long count)
{
    r.access(true, reg::trim + band, uint16_t(trim));
    const Word word{r.read(reg::nint), r.read(reg::frac)};
    r.cycles(256);
    Watch& w = *r.watch;
    w.start_pairing(word);
    r.cycles(count);
    w.pairing = false;
    return w.correlation();
}

// Trim at which the model's sign(s) e changes sign, found by walking from
// start and interpolating between the codes either side. It is -1 when no
// change lies within four codes. The mean at start itself goes to at_start.
// A word near a simple fraction repeats its pattern of e only over 2^17
// cycles, so each mean is taken over that many.
double model_equilibrium(Rig& r, int band, int start, double* at_start = nullptr)
{
    const long count = 1 << 17;
    int low = std::clamp(start, 0, 63);
    double c_low = correlation_at(r, band, low, count);
    if (at_start)
        *at_start = c_low;
    const int step = c_low > 0 ? 1 : -1;
    for (int k = 0; k < 4; k++) {
        const int next = low + step;
        if (next < 0 || next > 63)
            return -1;
        const double c_next = correlation_at(r, band, next, count);
        if ((c_next > 0) != (c_low > 0)) {
            const int below = std::min(low, next);
            const double c_below = below == low ? c_low : c_next, c_above = below == low ? c_next : c_low;
            return below + c_below / (c_below - c_above);
        }
        low = next;
        c_low = c_next;
    }
    return -1;
}

double dac_gain_at(const Parameters& par, double trim)
{
    const int below = std::clamp(int(std::floor(trim)), 0, 62);
    return par.dac_gain(below) + (trim - below) * (par.dac_gain(below + 1) - par.dac_gain(below));
}

// Mean DAC trim on the port over the last count reference cycles
double mean_trim(Rig& r, long count)
{
    const size_t from = r.loop().trim_at_ref.size();
    r.cycles(count);
    const auto& t = r.loop().trim_at_ref;
    double sum = 0;
    for (size_t k = from; k < t.size(); k++)
        sum += t[k];
    return t.size() > from ? sum / double(t.size() - from) : -1;
}

// Whether the DAC trim on the port kept one value from a time on
bool trim_held(Rig& r, double from)
{
    const int trim = r.at(from).trim;
    return !r.any(from, r.now(), [trim](const LogicOutputs& o) { return o.trim != trim; });
}

// The sign-LMS would settle where the model's sign(s) e averages zero, which
// lies above the cancelling gain by about 0.56 Tvco/tau, as the resistor
// weights the DN and DAC charges by their age. That figure is a first-order
// one: at 385 MHz the model's equilibrium lies 6.6% above the cancelling
// gain, not 4.8%, so the equilibrium is measured with the LMS off and the
// trim held code by code, and its gain error may be half as much again as
// 0.56 Tvco/tau, a trim code and the dead zone of the sense offset left by
// the start-up trim. The logic holds its code wherever the mean of
// sign(s) e there lies within the hold band, so the trim moves from 32 only
// when the mean at 32 lies beyond it, and must end where the mean lies
// within it. Where the mean changes by 0.004 a code (385 MHz) that band is
// several codes wide about the equilibrium, and where it changes by 0.026
// (686 MHz) less than a code either side.
void lms(const Parameters& nominal)
{
    const double dac[] = {0.88, 1.10};
    const Word words[] = {{7, 45875}, {10, 32768}, {13, 47186}};
    for (const double k : dac) {
        const Parameters par = dac_scaled(nominal, k);
        const double needed = gain_needed(par);
        const double code = (par.dac_gain63 - par.dac_gain32) / 31;
        const double tau = par.r_ohm * par.c1_f * par.c2_f / (par.c1_f + par.c2_f);
        for (const Word w : words) {
            const std::string label = text("DAC unit x%.2f, %.1f MHz", k, hz_of(par, w) / 1e6);
            const double tvco = 1 / hz_of(par, w);
            auto rig = cold_start(par, w, true);
            Rig& r = *rig;
            r.cycles(1 << 16);
            const double converged = r.now();
            const int band = r.out().band;
            const int table = r.read(reg::trim + band);
            const int trim = r.out().trim;
            r.cycles(1 << 12);
            const double mean = mean_trim(r, 1 << 15);
            const bool held = trim_held(r, converged);
            check(!r.out().fail && r.out().lock, label + ": locked, no fail");

            r.access(true, reg::ctrl, 1);
            double at_trim = 0;
            const double equilibrium = model_equilibrium(r, band, trim, &at_trim);
            const double at_seed = correlation_at(r, band, 32, 1 << 17);

            const double offset = par.sense_threshold16_v - (r.out().strim - 16) * par.sense_step_v;
            const double icp = par.pump_dn_a(r.out().icp);
            const double dead = std::fabs(offset) / (0.78 * icp * tvco / par.c2_f);
            const double bias = 0.56 * tvco / tau;
            const double error = par.dac_gain(trim) / needed - 1;
            const double model_bias = equilibrium >= 0 ? dac_gain_at(par, equilibrium) / needed - 1 : 0;
            std::printf("  %-30s band %2d  trim %2d, mean %.2f; sign(s) e %+.4f there, %+.4f at 32; model's "
                        "equilibrium %.2f, cancelling %.1f; gain error %+.2f%%, model's bias %+.2f%%, "
                        "0.56 Tvco/tau %.2f%%, dead zone %.2f%%\n",
                        label.c_str(), band, trim, mean, at_trim, at_seed, equilibrium, trim_for(par, needed),
                        100 * error, 100 * model_bias, 100 * bias, 100 * dead);
            check(equilibrium >= 0, label + ": the model's sign(s) e changes sign within four codes of the trim");
            check(std::fabs(at_trim) <= hold_band,
                  label + text(": sign(s) e %+.4f at trim %.0f, within the hold band of %.4f", at_trim, trim,
                               hold_band));
            check(std::fabs(at_seed) > hold_band ? (trim - 32) * at_seed > 0 : trim == 32,
                  label + text(": trim %.0f from 32, where sign(s) e is %+.4f against the hold band of %.4f", trim,
                               at_seed, hold_band));
            check(equilibrium >= 0 && model_bias >= -code - dead && model_bias <= 1.5 * bias + code + dead,
                  label + text(": the model's equilibrium %.2f leaves %+.2f%% of gain error", equilibrium,
                               100 * model_bias));
            check(held, label + text(": trim %.0f held over the 2^12 + 2^15 cycles after convergence", trim));
            check(std::abs(table - trim) <= 1, label + text(": TRIM[%.0f] reads %.0f", band, table));
        }
    }
}

// Once converged the trim holds one code, since each step moves the DAC's
// pedestal and the loop's static phase with it. The words put the first
// tone of the fraction at 10.3 kHz on either side of an integer, where the
// trim stepped between codes at the tone's rate before the hold band. The
// case runs at the reset step and at the smallest that LMS_STEP takes.
void lms_hold(const Parameters& nominal, int step)
{
    const Word words[] = {{13, 65522}, {13, 13}, {7, 65522}};
    for (const double k : {1.00, 1.10}) {
        const Parameters par = dac_scaled(nominal, k);
        for (const Word w : words) {
            const std::string label = text("LMS_STEP %.0f, DAC unit x%.2f, N %.0f F %.0f", step, k, w.n, w.f);
            auto rig = cold_start(par, w, true, nullptr, {}, step);
            Rig& r = *rig;
            r.cycles(1 << 16);
            const double converged = r.now();
            const int band = r.out().band, trim = r.out().trim;
            r.cycles(1 << 17);
            const std::vector<Run> codes = runs_of(r, converged, r.now(), [](const LogicOutputs& o) { return o.trim; });
            check(codes.size() == 1 && r.out().lock && !r.out().fail,
                  label + text(": trim %.0f held over 2^17 cycles, %.0f codes shown", trim, codes.size()));
            r.access(true, reg::ctrl, 1);
            const double at_trim = correlation_at(r, band, trim, 1 << 17);
            check(std::fabs(at_trim) <= hold_band,
                  label + text(": sign(s) e %+.4f at trim %.0f, within the hold band", at_trim, trim));
            std::printf("  %-40s band %2d  trim %2d held, %zu codes over 2^17 cycles; sign(s) e %+.4f there\n",
                        label.c_str(), band, trim, codes.size(), at_trim);
        }
    }
}

// The DAC's gain moves with temperature after calibration. A ramp of the
// DAC unit by 5% over 2^16 cycles moves the model's equilibrium by several
// codes; the trim must follow it in one direction and hold again where
// sign(s) e lies within the hold band, and the code it left must lie
// outside the band with the new gain, so the move was needed.
void lms_drift(const Parameters& nominal)
{
    const Word w{13, 47186};
    const struct {
        double from, change;
    } cases[] = {{1.10, -0.05}, {0.88, +0.05}};
    for (const auto& c : cases) {
        const std::string label = text("DAC unit x%.2f by %+.0f%%", c.from, 100 * c.change);
        auto rig = cold_start(dac_scaled(nominal, c.from), w, true);
        Rig& r = *rig;
        r.cycles(1 << 16);
        const int band = r.out().band, before = r.out().trim;
        const double start = r.now();
        const double unit = r.par().dac_unit16_a;
        for (int step = 1; step <= 16; step++) {
            r.par().dac_unit16_a = unit * (1 + c.change * step / 16);
            r.cycles(1 << 12);
        }
        r.cycles(1 << 16);
        const double settled = r.now();
        r.cycles(1 << 15);
        const int after = r.out().trim;
        const std::vector<Run> codes = runs_of(r, start, settled, [](const LogicOutputs& o) { return o.trim; });
        bool one_way = true;
        for (size_t k = 1; k < codes.size(); k++)
            one_way = one_way && (codes[k].value - codes[k - 1].value) * (after - before) > 0;
        check(r.out().lock && !r.out().fail && !r.any(start, r.now(), has_fail), label + ": lock held, no fail");
        check(after != before && one_way && (after - before) * c.change < 0,
              label + text(": trim from %.0f to %.0f in %.0f steps of one direction", before, after,
                           codes.size() - 1));
        check(trim_held(r, settled), label + text(": trim %.0f held after the drift", after));

        r.access(true, reg::ctrl, 1);
        const double at_after = correlation_at(r, band, after, 1 << 17);
        const double at_before = correlation_at(r, band, before, 1 << 17);
        check(std::fabs(at_after) <= hold_band,
              label + text(": sign(s) e %+.4f at trim %.0f, within the hold band", at_after, after));
        check(std::fabs(at_before) > hold_band,
              label + text(": sign(s) e %+.4f at the former trim %.0f, beyond the hold band", at_before, before));
        std::printf("  %-22s band %2d  trim %2d to %2d; sign(s) e %+.4f at %d and %+.4f at %d with the new gain\n",
                    label.c_str(), band, before, after, at_before, before, at_after, after);
    }
}

// Frequency scaling writes words often, and each word within the band
// clears lock for about 170 cycles while the LMS stops. The same drift as
// above, with the word hopping within the band every 40 us, must still move
// the trim in one direction to where sign(s) e, averaged over the two
// words, lies within the hold band, since the LMS keeps its position and
// offset while the band stays.
void lms_drift_hops(const Parameters& nominal)
{
    const Word words[] = {{13, 47186}, {13, 56178}};
    const double interval = 40e-6;
    auto rig = cold_start(dac_scaled(nominal, 0.88), words[0], true);
    Rig& r = *rig;
    r.cycles(1 << 16);
    const int band = r.out().band, before = r.out().trim;
    const double start = r.now();
    const double unit = r.par().dac_unit16_a;

    // Hops end on the first word
    int hops = 0;
    double next_hop = start + interval;
    const auto run_hopping = [&](long cycles) {
        const double end = r.now() + cycles * r.tref;
        while (r.now() < end) {
            if (r.now() >= next_hop) {
                r.word(words[++hops % 2]);
                next_hop += interval;
            }
            r.cycles(16);
        }
    };
    for (int step = 1; step <= 16; step++) {
        r.par().dac_unit16_a = unit * (1 + 0.05 * step / 16);
        run_hopping(1 << 12);
    }
    run_hopping(1 << 16);
    const double settled = r.now();
    run_hopping(1 << 15);
    if (hops % 2)
        r.word(words[++hops % 2]);
    check(r.wait_lock(50e-6) > 0, "lock after the last hop");
    const int after = r.out().trim;
    const std::vector<Run> codes = runs_of(r, start, settled, [](const LogicOutputs& o) { return o.trim; });
    bool one_way = true;
    for (size_t k = 1; k < codes.size(); k++)
        one_way = one_way && codes[k].value - codes[k - 1].value == (after < before ? -1 : 1);
    check(!r.any(start, r.now(), out_of_run) && r.out().band == band && !r.any(start, r.now(), has_fail),
          text("%.0f hops in band %.0f, no search and no fail", hops, band));
    check(after < before && one_way,
          text("trim from %.0f to %.0f in %.0f steps of one code downwards", before, after, codes.size() - 1));
    check(trim_held(r, settled), text("trim %.0f held after the drift", after));

    r.access(true, reg::ctrl, 1);
    double at_after = 0, at_before = 0;
    for (const Word w : words) {
        r.word(w);
        r.wait_lock(50e-6);
        at_after += correlation_at(r, band, after, 1 << 17) / 2;
        at_before += correlation_at(r, band, before, 1 << 17) / 2;
    }
    check(std::fabs(at_after) <= hold_band,
          text("sign(s) e %+.4f at trim %.0f over the two words, within the hold band", at_after, after));
    check(std::fabs(at_before) > hold_band,
          text("sign(s) e %+.4f at the former trim %.0f over the two words, beyond the hold band", at_before,
               before));
    std::printf("  DAC unit x0.88 by +5%%, %d hops every %.0f us: band %2d  trim %2d to %2d; sign(s) e over the two "
                "words %+.4f at %d and %+.4f at %d with the new gain\n",
                hops, interval * 1e6, band, before, after, at_before, before, at_after, after);
}

// A TRIM write to the band in use restarts its trim from the value written.
// The DAC takes the code at once and the LMS moves on from it one code at a
// time, with its offset back at the centre. The first run holds 26 at
// 686 MHz and is written 32, where sign(s) e lies far beyond the hold band,
// so the trim returns to 26 code by code after the offset has built up
// again. The second holds 32 at 385 MHz and is written 29, inside the wide
// band there, and a step of the DAC unit by -6% then moves the trim up from
// the code written.
void lms_trim_write(const Parameters& nominal)
{
    const Parameters par = dac_scaled(nominal, 1.10);
    const auto trim_of = [](const LogicOutputs& o) { return o.trim; };
    const auto one_code_steps = [](const std::vector<Run>& codes) {
        int jumps = 0;
        for (size_t k = 1; k < codes.size(); k++)
            jumps += std::abs(codes[k].value - codes[k - 1].value) != 1;
        return jumps;
    };
    // Converged, then the TRIM of the band in use written
    const auto converged_and_written = [&par](Word w, int value, int& band, int& held, double& written) {
        auto rig = cold_start(par, w, true);
        rig->cycles(1 << 16);
        band = rig->out().band;
        held = rig->out().trim;
        written = rig->access(true, uint8_t(reg::trim + band), uint16_t(value)).time;
        return rig;
    };
    int band = 0, held = 0;
    double written = 0;
    {
        auto rig = converged_and_written(Word{13, 47186}, 32, band, held, written);
        Rig& r = *rig;
        r.cycles(1 << 15);
        const std::vector<Run> codes = runs_of(r, written + 3 * r.tref, r.now(), trim_of);
        const int jumps = one_code_steps(codes);
        check(codes[0].value == 32 && (codes.size() == 1 || codes[0].cycles >= 1024),
              text("686 MHz: trim %.0f from the write, held %.0f cycles, 1024 at least", codes[0].value,
                   codes[0].cycles));
        check(jumps == 0 && std::abs(r.out().trim - held) <= 1,
              text("686 MHz: trim from 32 to %.0f in %.0f changes, %.0f of more than one code; %.0f before the write",
                   r.out().trim, codes.size() - 1, jumps, held));
        check(r.read(reg::trim + band) == r.out().trim && r.out().lock && !r.out().fail,
              "686 MHz: TRIM reads the code in use, lock held, no fail");
        std::printf("  DAC unit x1.10, 686.0 MHz: trim %d written 32, first step after %.0f cycles, %d after 2^15 "
                    "cycles in %zu changes\n",
                    held, codes[0].cycles, r.out().trim, codes.size() - 1);
    }
    {
        auto rig = converged_and_written(Word{7, 45875}, 29, band, held, written);
        Rig& r = *rig;
        r.cycles(1 << 12);
        check(r.out().trim == 29 && trim_held(r, written + 3 * r.tref),
              text("385 MHz: trim %.0f held after 29 was written, %.0f before", r.out().trim, held));
        const double stepped = r.now();
        r.par().dac_unit16_a *= 0.94;
        r.cycles(1 << 16);
        const std::vector<Run> codes = runs_of(r, stepped, r.now(), trim_of);
        const int jumps = one_code_steps(codes);
        check(codes.size() >= 2 && codes[1].value == 30 && jumps == 0,
              text("385 MHz: DAC unit -6%%, trim from 29 first to %.0f, %.0f changes of more than one code",
                   codes.size() >= 2 ? codes[1].value : -1, jumps));
        std::printf("  DAC unit x1.10, 385.0 MHz: trim %d written 29; DAC unit -6%%, trim 29 to %d in %zu changes\n",
                    held, r.out().trim, codes.size() - 1);
    }
}

// The stand-in's sign-LMS computes as the logic's does, so on the same loop
// it must hold a code within the logic's hold band. It runs with the band
// and pump code that the logic chose and with the sense offset that the
// logic's start-up trim left, since the stand-in leaves the sense trim at
// its middle code.
void standin_lms(const Parameters& nominal)
{
    const Parameters par = dac_scaled(nominal, 1.10);
    const Word w{13, 47186};
    auto rig = cold_start(par, w, true);
    Rig& r = *rig;
    r.cycles(1 << 16);
    const int band = r.out().band, icp = r.out().icp, trim = r.out().trim;

    Parameters same = par;
    same.sense_threshold16_v = par.sense_threshold16_v - (r.out().strim - 16) * par.sense_step_v;
    LoopOptions options;
    options.record = true;
    Session s(same, make_standin_logic(), options);
    s.start(w.n, w.f, true, band, icp);
    s.loop.run_cycles(1 << 16);
    const int standin = s.loop.outputs().trim;
    s.loop.trim_at_ref.clear();
    s.loop.run_cycles(1 << 15);
    const auto [low, high] = std::minmax_element(s.loop.trim_at_ref.begin(), s.loop.trim_at_ref.end());
    check(*low == standin && *high == standin,
          text("stand-in trim %.0f held over 2^15 cycles, %.0f to %.0f shown", standin, *low, *high));

    r.access(true, reg::ctrl, 1);
    const double at_standin = correlation_at(r, band, standin, 1 << 17);
    check(std::fabs(at_standin) <= hold_band,
          text("stand-in trim %.0f, where the logic's loop has sign(s) e %+.4f, within the hold band", standin,
               at_standin));
    std::printf("  DAC unit x1.10, 686.0 MHz: logic trim %d, stand-in trim %d with sign(s) e %+.4f there\n", trim,
                standin, at_standin);
}

// A DAC beyond the trim's reach: the LMS runs to the stop, flags fail after
// 1024 updates there and holds the code even once the DAC returns in range.
void trim_range(const Parameters& nominal)
{
    const struct {
        double k;
        int stop;
        bool far;
    } cases[] = {{0.60, 63, true}, {1.46, 0, false}};
    const Group g = Group::trim_range;
    for (const auto& c : cases) {
        const Parameters par = dac_scaled(nominal, c.k);
        const std::string label = text("DAC unit x%.2f", c.k);
        auto rig = cold_start(par, Word{13, 47186}, true);
        Rig& r = *rig;
        const double locked = r.now();
        const double fail = r.wait(has_fail, 400e-6);
        const int stop = c.stop;
        const double reached = r.first(locked - 4e-6, [stop](const LogicOutputs& o) { return o.trim == stop; });

        // Fail comes 1024 updates after the accumulator last passed a code
        // beyond the trim's range. Far beyond, it crosses the last code and
        // the one after about as fast as the one before. Near, it returns
        // within now and then, and each return restarts the count.
        const int before = stop == 63 ? 62 : 1;
        const std::vector<Run> codes = runs_of(r, locked - 4e-6, reached, [](const LogicOutputs& o) { return o.trim; });
        double crossing = 0;
        for (const Run& code : codes)
            if (code.value == before)
                crossing = code.cycles;
        const double limit = c.far ? endstop_updates + 2 * crossing + 40 : 4 * endstop_updates;
        check(reached > 0, label + text(": trim reaches %.0f", c.stop), g);
        check(fail > 0, label + ": fail set", g);
        const double after = (fail - reached) / r.tref;
        const double last_move = r.first(reached, [stop](const LogicOutputs& o) { return o.trim == stop; }, true);
        const double held = (fail - last_move) / r.tref;
        check(reached > 0 && fail > 0 && after >= endstop_updates - 24 && held >= endstop_updates - 24 &&
                  held <= limit,
              label + text(": fail %.1f cycles after the trim last came to the stop, %.0f to %.0f", held,
                           endstop_updates, limit), g);
        check(r.read(reg::status) & 2, label + ": STATUS.fail", g);

        const int band = r.out().band;
        r.par().dac_unit16_a = nominal.dac_unit16_a;
        const double from = r.now();
        r.cycles(1 << 12);
        check(r.out().trim == c.stop && !r.any(from, r.now(), [stop](const LogicOutputs& o) { return o.trim != stop; }),
              label + text(": code held at %.0f with the DAC back in range", c.stop), g);
        check(r.read(reg::trim + band) == c.stop, label + text(": TRIM[%.0f] holds the stop", band), g);
        check(r.out().fail, label + ": fail kept", g);

        r.access(true, reg::ctrl, 0);
        r.cycles(8);
        check(!r.out().fail && !(r.read(reg::status) & 2) && r.out().pd, label + ": disable clears fail", g);
        std::printf("  %-16s band %2d  stop reached %.2f us after lock, fail %.1f cycles later, %.1f after the code "
                    "last came to the stop; code %d held %.1f cycles\n",
                    label.c_str(), band, (reached - locked) * 1e6, after, held, before, crossing);
    }
}

// LMS_STEP 9, the largest that the register takes, still moves the trim: its
// updates are the sign of e where |e| reaches half a VCO period.
void lms_step(const Parameters& nominal)
{
    const Parameters par = dac_scaled(nominal, 1.10);
    const Word w{13, 47186};
    Rig r(par);
    r.access(true, reg::lms_step, 9);
    r.session->start(w.n, w.f, true);
    check(r.wait_lock(1e-3) > 0, "LMS_STEP 9: lock from a cold start");
    const Access a = r.access(true, reg::lms_step, 10);
    check(a.error && r.read(reg::lms_step) == 9, "LMS_STEP 10 in lock answers pslverr and 9 is kept");
    r.cycles(1 << 16);
    const int band = r.out().band;
    const double mean = mean_trim(r, 1 << 14);
    r.access(true, reg::ctrl, 1);
    const double equilibrium = model_equilibrium(r, band, int(std::lround(mean)));
    check(equilibrium >= 0 && (mean - 32) * (equilibrium - 32) > 0 &&
              std::fabs(mean - 32) >= 0.5 * std::fabs(equilibrium - 32),
          text("LMS_STEP 9: mean trim %.2f moved at least half way from 32 to %.2f", mean, equilibrium));
    std::printf("  LMS_STEP 9, DAC unit x1.10, %.1f MHz: mean trim %.2f after 2^16 cycles, model's equilibrium %.2f\n",
                hz_of(par, w) / 1e6, mean, equilibrium);
}

// A trim on its end code proves nothing by itself. With the DAC unit at
// x0.838 or x0.837 the model's sign(s) e at 686 MHz is still positive at
// trim 63, so the gain that the LMS seeks lies beyond the last code, but by
// less than the hold band, and beyond it at 62. The position then comes to
// 63 and stays, and no fail must follow. Beyond the end the mean no longer
// changes with the position, so noise in the offset can walk the position
// out; the runs last 2^19 cycles, at the reset step and the smallest, whose
// offset is the noisier. The premise is measured afterwards with the LMS
// off.
void end_stop_inside(const Parameters& nominal)
{
    const struct {
        double k;
        int step;
    } cases[] = {{0.838, 6}, {0.837, 6}, {0.838, 5}};
    for (const auto& c : cases) {
        const std::string label = text("DAC unit x%.3f, LMS_STEP %.0f", c.k, c.step);
        const Parameters par = dac_scaled(nominal, c.k);
        auto rig = cold_start(par, Word{13, 47186}, true, nullptr, {}, c.step);
        Rig& r = *rig;
        const double locked = r.now();
        r.cycles(1 << 16);
        const double from = r.now();
        r.cycles(1 << 19);
        const int band = r.out().band;
        const std::vector<Run> codes = runs_of(r, from, r.now(), [](const LogicOutputs& o) { return o.trim; });
        const double failed = r.first(locked, has_fail);
        check(failed < 0 && r.read(reg::fail) == 0 && !(r.read(reg::status) & 2),
              label + text(": no fail over 2^16 + 2^19 cycles from lock, set %.0f cycles after lock",
                           failed < 0 ? -1.0 : (failed - locked) / r.tref));
        check(codes.size() == 1 && codes[0].value == 63 && r.out().lock,
              label + text(": trim held on 63 in lock over 2^19 cycles, %.0f codes shown, the first %.0f",
                           codes.size(), codes[0].value));

        r.access(true, reg::ctrl, 1);
        const double c62 = correlation_at(r, band, 62, 1 << 17), c63 = correlation_at(r, band, 63, 1 << 17);
        check(c62 > hold_band && c63 > 0 && c63 <= hold_band,
              label + text(": model's sign(s) e %+.4f at trim 62 and %+.4f at 63: beyond the hold band of %.4f at 62, "
                           "within it and positive at 63",
                           c62, c63, hold_band));
        std::printf("  %-28s 686.0 MHz: trim %d over 2^19 cycles, %zu codes shown, fail %s; sign(s) e %+.4f at 62, "
                    "%+.4f at 63\n",
                    label.c_str(), codes[0].value, codes.size(),
                    failed < 0 ? "never" : text("%.0f cycles after lock", (failed - locked) / r.tref).c_str(), c62,
                    c63);
    }
}

// Fail is kept per band: a band whose trim failed holds its code while the
// LMS runs in the others, and a TRIM write starts it again.
void fail_per_band(const Parameters& nominal)
{
    const Word high{13, 47186}, low{7, 45875};
    auto rig = cold_start(dac_scaled(nominal, 0.60), high, true);
    Rig& r = *rig;
    const int failed = r.out().band;
    check(r.wait(has_fail, 400e-6) > 0, text("fail in band %.0f", failed));
    check(r.read(reg::fail) == 1 << failed && (r.read(reg::status) & 2),
          text("FAIL reads %.0f, band %.0f's bit alone, and STATUS.fail is set", r.read(reg::fail), failed));

    // Another band with the DAC back in range
    r.par().dac_unit16_a = nominal.dac_unit16_a;
    r.cycles(1 << 10);
    follow(r, low, "to 385 MHz with band " + std::to_string(failed) + " failed", true);
    const int other = r.out().band;
    const double locked = r.now();
    r.cycles(1 << 15);
    const int trim = r.out().trim;
    check(other != failed && !r.any(locked, r.now(), has_fail) && !(r.read(reg::status) & 2) &&
              r.read(reg::fail) == 1 << failed,
          text("band %.0f: no fail, STATUS.fail clear, FAIL %.0f", other, r.read(reg::fail)));
    check(trim >= 35, text("band %.0f trims from 32 to %.0f, 35 at least", other, trim));

    // Back to the failed band, whose code is held
    follow(r, high, "back to 686 MHz", true);
    const double back = r.now();
    r.cycles(1 << 12);
    check(r.out().trim == 63 && !r.any(back, r.now(), [](const LogicOutputs& o) { return o.trim != 63; }),
          text("band %.0f holds trim 63", failed));
    check(r.out().fail && (r.read(reg::status) & 2) && r.read(reg::trim + other) == trim,
          "STATUS.fail set again in the failed band, the other band's TRIM kept");

    // A TRIM write clears the band's fail and the LMS starts from its value
    const double written = r.access(true, reg::trim + failed, 32).time;
    r.cycles(8);
    check(!r.out().fail && !(r.read(reg::status) & 2) && r.read(reg::fail) == 0,
          text("TRIM[%.0f] write clears its fail", failed));
    const int first = r.at(written + 3 * r.tref).trim;
    r.cycles(1 << 15);
    check(first == 32 && r.out().trim >= 35 && !r.out().fail && r.out().lock,
          text("the LMS starts again from 32 (trim %.0f after the write) and reaches %.0f", first, r.out().trim));
    std::printf("  band %d failed; band %d trims to %d; band %d from 32 to %d after its TRIM write\n", failed, other,
                trim, failed, r.out().trim);
}

// Disable in lock stops everything at once and keeps the tables. Enable runs
// the whole start-up again, and the LMS resumes from the trim it left.
void disable_in_lock(const Parameters& par)
{
    const Word w{13, 47186};
    auto rig = cold_start(par, w, true);
    Rig& r = *rig;
    r.cycles(1 << 15);
    const int band = r.out().band;
    const int trim = r.read(reg::trim + band);
    std::vector<int> icp(bands);
    for (int b = 0; b < bands; b++)
        icp[b] = r.read(reg::icp + b);

    r.access(true, reg::ctrl, 0);
    r.cycles(3);
    check(r.out().pd && !r.out().en && r.out().preset && !r.out().dacen && !r.out().lock && r.state() == 0,
          "disable in lock: pd, ring and DAC off, preset closed, lock cleared, state 0");
    r.run(20e-6);
    check(r.read(reg::trim + band) == trim && r.read(reg::nint) == w.n && r.read(reg::frac) == w.f,
          "TRIM and the word kept while disabled");

    const double enabled = r.access(true, reg::ctrl, 3).time;
    const double lock = r.wait_lock(1e-3);
    check(lock > 0, "lock after enable");
    const Steps steps = sequencer_steps(r, enabled);
    const double bias_cycles = (steps.trim - steps.bias) / r.tref;
    check(steps.bias >= 0 && steps.trim > steps.bias && steps.gain > steps.trim && steps.search > steps.gain &&
              steps.run > steps.search && lock > steps.run && bias_cycles >= 499 && bias_cycles <= 503,
          text("enable repeats bias settle (%.1f cycles), sense trim, gain, search and run in order", bias_cycles));
    int changed = 0;
    for (int b = 0; b < bands; b++)
        changed += std::abs(r.read(reg::icp + b) - icp[b]) > 1;
    check(changed == 0, text("gain measurement again: %.0f pump codes more than one count's code apart", changed));
    check(r.out().band == band && r.at(lock).trim == trim,
          text("band %.0f and trim %.0f at lock, %.0f and %.0f before", r.out().band, r.at(lock).trim, band, trim));
    r.run(2e-6);
    const double error = r.mean_hz(100) / hz_of(par, w) - 1;
    check(std::fabs(error) < 1e-3, text("enable again: frequency off by %.4f%%", 100 * error));
    std::printf("  enable to lock %.2f us, band %d, trim %d\n", (lock - enabled) * 1e6, band, trim);
}

// ----------------------------------------------------------------------------
// Modulator mean on the logic alone
// ----------------------------------------------------------------------------

// Reference and divider clocks alternate one cycle each, and every divider
// rise records the modulus that starts there.
class Clocked {
public:
    Clocked() : logic_(make_verilated_logic()) {}

    void cycle()
    {
        in_.ref_clk = true;
        logic_->eval(in_, out_);
        in_.ref_clk = false;
        logic_->eval(in_, out_);
        if (!out_.en)
            return;
        in_.div_clk = in_.div_sample = true;
        logic_->eval(in_, out_);
        if (recording)
            moduli.push_back(out_.p);
        in_.div_clk = in_.div_sample = false;
        logic_->eval(in_, out_);
    }

    void reset()
    {
        in_.rst_n = false;
        logic_->eval(in_, out_);
        for (int k = 0; k < 4; k++)
            cycle();
        in_.rst_n = true;
        logic_->eval(in_, out_);
        for (int k = 0; k < 4; k++)
            cycle();
    }

    bool write(uint8_t address, uint16_t data)
    {
        in_.psel = in_.pwrite = true;
        in_.penable = false;
        in_.paddr = address;
        in_.pwdata = data;
        logic_->eval(in_, out_);
        cycle();
        in_.penable = true;
        logic_->eval(in_, out_);
        const bool error = out_.pslverr;
        cycle();
        in_.psel = in_.penable = false;
        logic_->eval(in_, out_);
        return error;
    }

    const LogicOutputs& out() const { return out_; }

    bool recording = false;
    std::vector<int> moduli;

private:
    std::unique_ptr<Logic> logic_;
    LogicInputs in_;
    LogicOutputs out_;
};

// The sum over 2^18 cycles of one word is exact for every start once the
// modulator runs on it, so the first start from which all are exact marks
// the word's arrival; it must come within a few cycles of the write.
void check_mean(const std::vector<int>& moduli, Word w, const std::string& label, long latest)
{
    const Group g = Group::mean;
    const long span = 1 << 18, window = 1 << 17;
    const long n = long(moduli.size());
    std::vector<long long> sum(n + 1, 0);
    for (long k = 0; k < n; k++)
        sum[k + 1] = sum[k] + moduli[k];

    const long long exact = (long long)span * w.n + 2 * (2LL * w.f + 1);
    long arrival = 0;
    for (long k = n - span; k >= 0; k--)
        if (sum[k + span] - sum[k] != exact) {
            arrival = k + 1;
            break;
        }
    check(arrival <= latest,
          label + text(": mean exact over 2^18 cycles only from cycle %.0f, %.0f at the latest", arrival, latest), g);

    long wide = 0, range = 0;
    double worst = 0;
    const long long expected = (long long)window * w.n + 2LL * w.f + 1;
    for (long k = arrival; k + window <= n; k++) {
        const long long d = sum[k + window] - sum[k] - expected;
        worst = std::max(worst, double(std::llabs(d)));
        wide += std::llabs(d) > 1;
    }
    for (long k = arrival; k < n; k++)
        range += moduli[k] < 6 || moduli[k] > 16 || std::abs(moduli[k] - w.n) > 2 || moduli[k] - w.n < -1;
    check(wide == 0, label + text(": %.0f windows of 2^17 cycles off by more than 2^-17, worst %.0f", wide, worst), g);
    check(range == 0, label + text(": %.0f moduli outside N-1 to N+2", range), g);
    check(n - arrival >= span + window, label + ": record too short", g);
    std::printf("  %-20s exact over every 2^18 span from cycle %ld, worst 2^17 window %.0f x 2^-17\n", label.c_str(),
                arrival, worst);
}

void modulator_mean()
{
    const long length = (1 << 18) + (1 << 17) + 64;
    Clocked c;

    // The divider clock runs while the ring is enabled, from the gain
    // measurement on, and the modulator runs on the reset word N 10, F 0.
    c.reset();
    c.write(reg::band_override, 0x17);
    c.write(reg::ctrl, 1);
    for (int k = 0; k < 40000 && !c.out().dacen; k++)
        c.cycle();
    check(c.out().dacen, "sequencer reaches run with BAND_OVERRIDE on", Group::mean);
    c.recording = true;
    while (long(c.moduli.size()) < length)
        c.cycle();
    check_mean(c.moduli, Word{10, 0}, "N 10 F 0 at reset", 16);

    const Word words[] = {{7, 0}, {7, 1}, {8, 65535}, {9, 32768}, {11, 12345}, {12, 21845}, {13, 47186}, {14, 0}};
    for (const Word w : words) {
        c.recording = false;
        c.moduli.clear();
        c.write(reg::nint, uint16_t(w.n));
        c.recording = true;
        const bool error = c.write(reg::frac, uint16_t(w.f));
        check(!error, text("N %.0f F %.0f accepted", w.n, w.f), Group::mean);
        while (long(c.moduli.size()) < length)
            c.cycle();
        check_mean(c.moduli, w, text("N %.0f F %.0f", w.n, w.f), 16);
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMETERS [CASE ...]\n");
        return 2;
    }
    const std::vector<std::string> chosen(argv + 2, argv + argc);
    const std::clock_t start = std::clock();
    try {
        const Parameters par = load_parameters(argv[1]);
        const struct {
            const char* name;
            std::function<void()> run;
        } cases[] = {
            {"registers", [&] { registers(par); }},
            {"cold start", [&] { cold_start_case(par); }},
            {"sense trim", [&] { sense_trim(par); }},
            {"in-band steps", [&] { steps(par); }},
            {"band change", [&] { band_change(par); }},
            {"hop", [&] { hop(par); }},
            {"end bands", [&] { end_bands(par); }},
            {"write during search", [&] { write_during_search(par); }},
            {"band override", [&] { band_override(par); }},
            {"bad words", [&] { bad_words(par); }},
            {"slips", [&] { slips(par); }},
            {"fractional lock", [&] { fractional_lock(par); }},
            {"disable in lock", [&] { disable_in_lock(par); }},
            {"lms", [&] { lms(par); }},
            {"lms step", [&] { lms_step(par); }},
            {"lms hold", [&] { lms_hold(par, 6); }},
            {"lms hold at the smallest step", [&] { lms_hold(par, 5); }},
            {"lms drift", [&] { lms_drift(par); }},
            {"lms drift with hops", [&] { lms_drift_hops(par); }},
            {"lms trim write", [&] { lms_trim_write(par); }},
            {"stand-in lms", [&] { standin_lms(par); }},
            {"end stop inside the last code", [&] { end_stop_inside(par); }},
            {"trim range", [&] { trim_range(par); }},
            {"fail per band", [&] { fail_per_band(par); }},
            {"modulator mean", [&] { modulator_mean(); }},
        };
        // Named cases alone, while designing; a name that matches no case
        // stops the run.
        for (const std::string& name : chosen)
            if (std::none_of(std::begin(cases), std::end(cases), [&](const auto& c) { return name == c.name; })) {
                std::fprintf(stderr, "logic_bench: no case named %s\n", name.c_str());
                return 2;
            }
        for (const auto& c : cases) {
            if (!chosen.empty() && std::find(chosen.begin(), chosen.end(), c.name) == chosen.end())
                continue;
            case_name = c.name;
            const int before = int(tally.missed.size());
            const std::clock_t t0 = std::clock();
            std::printf("case %s\n", c.name);
            std::fflush(stdout);
            c.run();
            std::printf("case %s: %d missed, %.1f s of CPU\n", c.name, int(tally.missed.size()) - before,
                        double(std::clock() - t0) / CLOCKS_PER_SEC);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s: %s\n", case_name.empty() ? "parameters" : case_name.c_str(),
                     error.what());
        return 1;
    }

    std::printf("%d checks, %zu missed, %.1f s of CPU\n", tally.checks, tally.missed.size(),
                double(std::clock() - start) / CLOCKS_PER_SEC);
    for (const std::string& name : tally.missed)
        std::printf("missed  %s\n", name.c_str());
    std::printf("failures = %d\n", tally.failures);
    std::printf("mean_errors = %d\n", tally.mean_errors);
    std::printf("trim_range_errors = %d\n", tally.trim_range_errors);
    return 0;
}
