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
constexpr int settle_cycles = 100;
constexpr int endstop_updates = 1024;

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

        inner_->eval(seen, out);
        if (log.empty() || !same(log.back().out, out))
            log.push_back({loop ? loop->time() : 0, out});
    }

    const Loop* loop = nullptr;
    int hidden_pulses = 0;
    int blind_edges = 0;
    long window_samples = 0, window_misses = 0;   // in lock, as the loop drives them
    std::vector<Change> log;

private:
    std::unique_ptr<Logic> inner_;
    bool div_last_ = false, ref_last_ = false, hiding_ = false;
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

// Cold start to lock; the enable's time in enabled
std::unique_ptr<Rig> cold_start(const Parameters& par, Word w, bool lms, double* enabled = nullptr,
                                LoopOptions options = {})
{
    auto rig = std::make_unique<Rig>(par, options);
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

    int wrong = 0;
    for (int address = 0; address < 64; address++) {
        const bool mapped = address <= 5 || (address >= 0x10 && address <= 0x2f);
        wrong += r.access(false, uint8_t(address)).error == mapped;
    }
    check(wrong == 0, text("%.0f addresses with pslverr on reads other than the unmapped ones", wrong));
    check(r.access(true, 0x06, 1).error, "write to unmapped 0x06 answers pslverr");
    check(r.access(true, 0x3f, 1).error, "write to unmapped 0x3F answers pslverr");
    check(r.access(true, reg::status, 0xffff).error, "write to STATUS answers pslverr");
    check((r.read(reg::status) & 7) == 0, "STATUS unchanged by its write");

    check(!r.access(true, reg::icp + 5, 0x17).error && r.read(reg::icp + 5) == 0x17, "ICP[5] written and read");
    check(!r.access(true, reg::trim + 9, 0x25).error && r.read(reg::trim + 9) == 0x25, "TRIM[9] written and read");
    check(!r.access(true, reg::lms_step, 3).error && r.read(reg::lms_step) == 3, "LMS_STEP written and read");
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

// Bands on the port between two times, in order
std::vector<int> bands_shown(const Rig& r, double from, double to)
{
    std::vector<int> shown;
    for (const Change& c : r.watch->log)
        if (c.time >= from && c.time < to && (shown.empty() || shown.back() != c.out.band))
            shown.push_back(c.out.band);
    return shown;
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
    check(gain_cycles_taken >= 16 * 2 * 537 && gain_cycles_taken <= 16 * 2 * 537 + 16 * 40,
          text("gain measurement %.0f cycles", gain_cycles_taken));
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
    const double search_cycles = (run - search) / tref;
    check(search_cycles >= 335 && search_cycles <= 350, text("band search %.1f cycles, 4 counts of 80", search_cycles));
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
    const double length = (up.search_end - up.commit) / r->tref;
    check(length >= 335 && length <= 350, text("search %.1f cycles", length));
    r->cycles(1 << 11);
    follow(*r, low, "686 to 385 MHz", true);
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
    check(end > 0 && length >= 335 && length <= 350,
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
        check(r.read(reg::frac) == good.f, label + ": FRAC keeps the old word");
        r.cycles(200);
        check(!r.any(start, r.now(), is_unlocked) && !r.any(start, r.now(), out_of_run) && r.out().band == band,
              label + ": lock, run and band kept");
        const double error = r.mean_hz(150) / hz - 1;
        check(std::fabs(error) < 1e-4, label + text(": frequency kept, off by %.5f%%", 100 * error));
    }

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

// The LMS settles above the cancelling gain by about 0.56 Tvco/tau, as the
// resistor weights the DN and DAC charges by their age; the bound allows half
// as much again, one trim code below, and the dead zone of the sense offset
// left by the start-up trim.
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
            auto r = cold_start(par, w, true);
            r->cycles(1 << 16);
            const int band = r->out().band;
            const int table = r->read(reg::trim + band);
            const int trim = r->out().trim;
            r->cycles(1 << 12);
            const int later = r->out().trim;

            const double offset = par.sense_threshold16_v - (r->out().strim - 16) * par.sense_step_v;
            const double icp = par.pump_dn_a(r->out().icp);
            const double dead = std::fabs(offset) / (0.78 * icp * tvco / par.c2_f);
            const double bias = 0.56 * tvco / tau;
            const double target = trim_for(par, needed * (1 + bias));
            const double error = par.dac_gain(trim) / needed - 1;
            std::printf("  %-30s band %2d  trim %2d, 2^12 later %2d, cancelling %.1f, expected %.1f, gain error "
                        "%+.2f%%, bias %.2f%%, dead zone %.2f%%\n",
                        label.c_str(), band, trim, later, trim_for(par, needed), target, 100 * error, 100 * bias,
                        100 * dead);
            check(error >= -code - dead && error <= 1.5 * bias + code + dead,
                  label + text(": trim %.0f leaves %+.2f%% of gain error", trim, 100 * error));
            check((trim - 32) * (target - 32) > 0 && std::fabs(trim - 32) >= 0.5 * std::fabs(target - 32),
                  label + text(": trim %.0f moved at least half way from 32 to %.1f", trim, target));
            check(std::abs(table - trim) <= 1, label + text(": TRIM[%.0f] reads %.0f", band, table));
            check(std::abs(later - trim) <= 2, label + text(": trim settled, %.0f then %.0f", trim, later));
            check(!r->out().fail && r->out().lock, label + ": locked, no fail");
        }
    }
}

// A DAC beyond the trim's reach: the LMS runs to the stop, flags fail after
// 1024 updates there and holds the code even once the DAC returns in range.
void trim_range(const Parameters& nominal)
{
    const struct {
        double k;
        int stop;
    } cases[] = {{0.60, 63}, {1.46, 0}};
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
        check(reached > 0, label + text(": trim reaches %.0f", c.stop), g);
        check(fail > 0, label + ": fail set", g);
        const double after = (fail - reached) / r.tref;
        const double last_move = r.first(reached, [stop](const LogicOutputs& o) { return o.trim == stop; }, true);
        const double held = (fail - last_move) / r.tref;
        check(reached > 0 && fail > 0 && after >= endstop_updates - 24 && held >= endstop_updates - 24 &&
                  held <= endstop_updates + 40,
              label + text(": fail %.1f cycles after the trim last came to the stop, %.0f updates", held,
                           endstop_updates), g);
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
        std::printf("  %-16s band %2d  stop reached %.2f us after lock, fail %.1f cycles later\n", label.c_str(), band,
                    (reached - locked) * 1e6, after);
    }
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
        if (!divider)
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

    bool divider = true;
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

    // The divider clock starts only in run, so the modulator leaves reset
    // with the reset word N 10, F 0 and its moduli count from there.
    c.divider = false;
    c.reset();
    c.write(reg::band_override, 0x17);
    c.write(reg::ctrl, 1);
    for (int k = 0; k < 40000 && !c.out().dacen; k++)
        c.cycle();
    check(c.out().dacen, "sequencer reaches run with BAND_OVERRIDE on", Group::mean);
    c.divider = true;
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
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMETERS\n");
        return 2;
    }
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
            {"lms", [&] { lms(par); }},
            {"trim range", [&] { trim_range(par); }},
            {"modulator mean", [&] { modulator_mean(); }},
        };
        for (const auto& c : cases) {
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
