// =============================================================================
// ladmodel.cpp    loop model runs and figures of the model bench
// =============================================================================

#include "analysis.hpp"
#include "runs.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <iterator>
#include <limits>
#include <set>
#include <string>

#include <sys/wait.h>
#include <unistd.h>

using namespace ladfrac;

static void usage()
{
    std::fprintf(stderr,
                 "usage: ladmodel PARAMETERS figures\n"
                 "       ladmodel PARAMETERS lock N F\n"
                 "       ladmodel PARAMETERS trace N F MICROSECONDS\n"
                 "       ladmodel PARAMETERS step N1 F1 N2 F2 BAND\n"
                 "       ladmodel PARAMETERS spur N F [TRIM]\n"
                 "       ladmodel PARAMETERS compare N F BAND ICP on|off FROM_S TO_S [FIRST_REF_S]\n"
                 "       ladmodel PARAMETERS settle N1 F1 N2 F2 BAND ICP STEP_S LENGTH_S [FIRST_REF_S]\n");
}

static void figure(const char* name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(std::string("figure ") + name + " is not a number");
    std::printf("%s = %.4f\n", name, value);
    std::fflush(stdout);
}

// ----------------------------------------------------------------------------
// Cold start
// ----------------------------------------------------------------------------

constexpr int word_a_n = 13, word_a_f = 47186;

static std::unique_ptr<Session> cold_start(const Parameters& par, int n, int f, bool lms, const LoopOptions& options,
                                           int band = -1)
{
    auto s = std::make_unique<Session>(par, make_verilated_logic(), options);
    s->start(n, f, lms, band);
    if (!s->wait_lock(1e-3))
        throw std::runtime_error("no lock within 1 ms of a cold start at N = " + std::to_string(n) +
                                 ", F = " + std::to_string(f));
    return s;
}

// ----------------------------------------------------------------------------
// Bandwidth and phase margin per band
// ----------------------------------------------------------------------------

// A band is in use when its centre at the search level is the nearest to
// some frequency from 350 to 700 MHz, and it is judged at that centre
// held inside the range.
static void loop_figures(const Parameters& par)
{
    LoopOptions options;
    Session s(par, make_verilated_logic(), options);
    s.start(word_a_n, word_a_f, true);

    // STATUS[11:8] is the sequencer state, 4 once the gain measurement is over
    const double limit = s.loop.time() + 1e-3;
    while (((s.read_register(reg::status) >> 8) & 15) < 4) {
        if (s.loop.time() > limit)
            throw std::runtime_error("the gain measurement did not end within 1 ms of enable");
        s.loop.run_cycles(256);
    }

    int icp[bands];
    for (int b = 0; b < bands; b++)
        icp[b] = s.read_register(reg::icp + b) & 31;

    double centre[bands];
    for (int b = 0; b < bands; b++)
        centre[b] = par.vco_hz_at(b, par.vpre_search_v);
    std::set<int> used;
    for (double f = 350e6; f <= 700e6; f += 1e6) {
        int best = 0;
        for (int b = 1; b < bands; b++)
            if (std::fabs(std::log(centre[b] / f)) < std::fabs(std::log(centre[best] / f)))
                best = b;
        used.insert(best);
    }

    for (int b : used) {
        const double hz = std::clamp(centre[b], 350e6, 700e6);
        const LinearLoop line = LinearLoop::at(par, b, icp[b], hz);
        std::printf("band %2d  centre %7.2f MHz  icp %2d  Kvco/f %.3f /V  bw %.3f MHz  pm %.1f deg\n", b,
                    centre[b] / 1e6, icp[b], line.kvco_hz_per_v / hz, line.bandwidth_hz() / 1e6,
                    line.phase_margin_deg());
    }
    for (int b : used) {
        const double hz = std::clamp(centre[b], 350e6, 700e6);
        figure("bw_mhz", LinearLoop::at(par, b, icp[b], hz).bandwidth_hz() / 1e6);
    }
    for (int b : used) {
        const double hz = std::clamp(centre[b], 350e6, 700e6);
        figure("pm_deg", LinearLoop::at(par, b, icp[b], hz).phase_margin_deg());
    }
}

// ----------------------------------------------------------------------------
// Divider noise against S(f)
// ----------------------------------------------------------------------------

static void noise_figure(const Parameters& par)
{
    LoopOptions options;
    options.record = true;
    options.cancellation = false;
    auto s = cold_start(par, word_a_n, word_a_f, false, options);
    const size_t from = s->loop.ref_time.size();
    s->loop.run_cycles(1 << 20);
    const auto noise = divider_noise(s->loop, word_hz(par, word_a_n, word_a_f), from);
    std::printf("divider noise: word N = %d, F = %d, DAC held at code 34, 2^20 reference cycles, "
                "Welch with 8192-point Hann segments\n", word_a_n, word_a_f);
    figure("dsm_psd_error_db", std::fabs(psd_error_db(noise, par.fref_hz, 2, par.fref_hz / 1000, par.fref_hz / 4, 8192)));
}

// ----------------------------------------------------------------------------
// Fractional spurs after LMS trim
// ----------------------------------------------------------------------------

// Near-integer words, words near a half, and fractions spread over the
// whole range
static std::vector<int> spur_fractions()
{
    std::vector<int> f;
    const int near[] = {64, 96, 128, 192, 256, 384, 512, 768, 1024, 1536, 2048, 3072, 4096};
    for (int x : near) {
        f.push_back(x);
        f.push_back(65536 - x);
    }

    // first tone at 10.3, 14.9, 20.2 and 30.1 kHz on both sides of an integer
    for (int x : {13, 19, 26, 39}) {
        f.push_back(x);
        f.push_back(65535 - x);
    }
    f.push_back(32768);
    for (int x : {64, 128, 256, 512, 1024, 2048}) {
        f.push_back(32768 - x);
        f.push_back(32768 + x);
    }
    for (int k = 0; k < 26; k++)
        f.push_back(int(65536.0 * (k + 0.5) / 26));
    return f;
}

constexpr int spur_n[] = {7, 13};
constexpr int spur_parts = 2;
constexpr const char* spur_worst_prefix = "sweep worst = ";

// One session for each part of the sweep at one N, from a cold start at its
// first word
static double spur_sweep(const Parameters& par, int n, const std::vector<int>& fractions)
{
    LoopOptions options;
    options.record = true;
    auto s = cold_start(par, n, fractions.front(), true, options);
    double worst = -std::numeric_limits<double>::infinity();
    int widest = 0;
    for (int f : fractions) {
        const SpurWord word = measure_spur(*s, n, f);
        std::printf("%s\n", spur_line(word).c_str());
        worst = std::max(worst, word.dbc);
        widest = std::max(widest, word.trim.high - word.trim.low);
    }
    std::printf("sweep N = %d, F = %d to %d: %zu words, widest trim range over a transform %d codes\n", n,
                fractions.front(), fractions.back(), fractions.size(), widest);
    return worst;
}

// The words in spur_parts runs of about equal length in cycles, in order
static std::vector<std::vector<int>> spur_split(const Parameters& par, int n, const std::vector<int>& fractions)
{
    std::vector<double> cost;
    double total = 0;
    for (int f : fractions) {
        cost.push_back(double(spur_converge + long(word_tones(par, n, f).transform)));
        total += cost.back();
    }
    std::vector<std::vector<int>> parts(1);
    double done = 0;
    for (size_t k = 0; k < fractions.size(); k++) {
        if (done >= total * double(parts.size()) / spur_parts && int(parts.size()) < spur_parts)
            parts.emplace_back();
        parts.back().push_back(fractions[k]);
        done += cost[k];
    }
    return parts;
}

// Each part of the sweep runs in a process of its own, started before the
// other figures, so that the longer sweep adds little wall time. A worker
// prints its lines into a pipe and ends with its worst spur, which the
// parent reads back.
struct SpurWorker {
    int n;
    pid_t pid;
    int pipe_fd;
};

static std::vector<SpurWorker> spur_workers;
static std::string spur_start_error;

static void start_spur_sweep(const Parameters& par)
{
    std::vector<std::pair<int, std::vector<int>>> parts;
    for (int n : spur_n)
        for (const auto& part : spur_split(par, n, spur_fractions()))
            parts.emplace_back(n, part);

    for (const auto& [n, fractions] : parts) {
        int fds[2];
        if (pipe(fds) != 0)
            throw std::runtime_error("spur sweep: no pipe");
        std::fflush(nullptr);
        const pid_t pid = fork();
        if (pid < 0)
            throw std::runtime_error("spur sweep: no process");
        if (pid == 0) {
            close(fds[0]);
            dup2(fds[1], STDOUT_FILENO);
            int status = 0;
            try {
                const double worst = spur_sweep(par, n, fractions);
                std::printf("%s%.6f\n", spur_worst_prefix, worst);
            } catch (const std::exception& error) {
                std::printf("spur sweep at N = %d failed: %s\n", n, error.what());
                status = 1;
            }
            std::fflush(stdout);
            _exit(status);
        }
        close(fds[1]);
        spur_workers.push_back({n, pid, fds[0]});
    }
}

// The worker's lines in order, its worst spur taken out and checked
static double collect(const SpurWorker& worker)
{
    std::string text;
    char buffer[4096];
    ssize_t got;
    while ((got = read(worker.pipe_fd, buffer, sizeof buffer)) > 0)
        text.append(buffer, size_t(got));
    close(worker.pipe_fd);
    int status = 0;
    if (waitpid(worker.pid, &status, 0) != worker.pid)
        throw std::runtime_error("spur sweep at N = " + std::to_string(worker.n) + ": process lost");

    double worst = NAN;
    size_t begin = 0;
    while (begin < text.size()) {
        size_t end = text.find('\n', begin);
        if (end == std::string::npos)
            end = text.size();
        const std::string line = text.substr(begin, end - begin);
        begin = end + 1;
        if (line.rfind(spur_worst_prefix, 0) != 0) {
            std::printf("%s\n", line.c_str());
            continue;
        }
        const char* number = line.c_str() + std::strlen(spur_worst_prefix);
        char* after = nullptr;
        worst = std::strtod(number, &after);
        if (after == number || *after != '\0')
            worst = NAN;
    }
    std::fflush(stdout);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("the spur sweep failed at N = " + std::to_string(worker.n));
    if (!std::isfinite(worst))
        throw std::runtime_error("the spur sweep at N = " + std::to_string(worker.n) + " gave no readable worst spur");
    return worst;
}

static void spur_figure(const Parameters&)
{
    if (!spur_start_error.empty())
        throw std::runtime_error(spur_start_error);
    if (spur_workers.size() != std::size(spur_n) * spur_parts)
        throw std::runtime_error("the spur sweep was not started");
    double worst = -std::numeric_limits<double>::infinity();
    std::string failure;
    for (const SpurWorker& worker : spur_workers) {
        try {
            worst = std::max(worst, collect(worker));
        } catch (const std::exception& error) {
            failure += failure.empty() ? error.what() : std::string("; ") + error.what();
        }
    }
    spur_workers.clear();
    if (!failure.empty())
        throw std::runtime_error(failure);
    std::printf("fractions: %zu at N = 7 and 13, tones at k alpha for k = 1 to %d from %.0f kHz up\n",
                spur_fractions().size(), spur_harmonics, spur_lowest_hz / 1e3);
    figure("frac_spur_dbc", worst);
}

// ----------------------------------------------------------------------------
// Settling
// ----------------------------------------------------------------------------

// Frequency of a word in a band, in volts, or nan outside 0.45 to 1.25 V
static double reach(const Parameters& par, int band, double hz)
{
    const double v = par.vco_volts_for(band, hz);
    return v >= 0.45 && v <= 1.25 ? v : NAN;
}

// The band that holds both words with the most margin to the tuning ends
static int band_for(const Parameters& par, double a, double b)
{
    int best = -1;
    double margin = 0;
    for (int band = 0; band < bands; band++) {
        const double va = reach(par, band, a), vb = reach(par, band, b);
        if (std::isnan(va) || std::isnan(vb))
            continue;
        const double m = std::min({va - 0.45, 1.25 - va, vb - 0.45, 1.25 - vb});
        if (m > margin) {
            margin = m;
            best = band;
        }
    }
    return best;
}

struct Word {
    int n, f;
};

static double settle_run(const Parameters& par, Word from, Word to, int band, const char* what)
{
    LoopOptions options;
    options.record = true;
    auto s = cold_start(par, from.n, from.f, true, options, band);
    s->loop.run_cycles(1 << 12);
    s->commit_word(to.n, to.f);
    const double start = s->commit_time;
    s->loop.run_until(start + 20e-6);
    const double t = settle_time(s->loop, start, word_hz(par, to.n, to.f));
    if (t < 0)
        throw std::runtime_error(std::string("no settling within 20 us: ") + what);
    std::printf("settle %-24s band %2d  %.3f us\n", what, s->loop.outputs().band, t * 1e6);
    return t * 1e6;
}

static void settle_figures(const Parameters& par)
{
    const Word f350{7, 0}, f385{7, 45875}, f700{14, 0}, f630{12, 39321};

    const int low = band_for(par, word_hz(par, 7, 0), word_hz(par, 7, 45875));
    const int high = band_for(par, word_hz(par, 14, 0), word_hz(par, 12, 39321));
    if (low < 0 || high < 0)
        throw std::runtime_error("no band holds both words of a 10% step");
    double worst = 0;
    worst = std::max(worst, settle_run(par, f350, f385, low, "350 to 385 MHz"));
    worst = std::max(worst, settle_run(par, f385, f350, low, "385 to 350 MHz"));
    worst = std::max(worst, settle_run(par, f700, f630, high, "700 to 630 MHz"));
    worst = std::max(worst, settle_run(par, f630, f700, high, "630 to 700 MHz"));
    figure("settle_in_band_us", worst);

    double cross = 0;
    cross = std::max(cross, settle_run(par, f700, f385, -1, "700 to 385 MHz, search"));
    cross = std::max(cross, settle_run(par, f385, f700, -1, "385 to 700 MHz, search"));
    figure("settle_band_cross_us", cross);
}

// ----------------------------------------------------------------------------
// Runs of the loop bench
// ----------------------------------------------------------------------------

// The loop bench's runs with the phase model start settled and are timed on
// the deck's axis. FIRST_REF_S, when given, puts the first reference edge
// where the deck's run has it, so that both take the same cycles.
constexpr double late_start = 5e-9;

struct Deck {
    Word word;
    int band;
    int icp;
    double first_ref;    // 0 for the nominal place
};

// lead at which the DAC's mean code of 34 cancels the DN charge
static double cancelling_lead(double hz) { return 34.0 / 32 / hz; }

static double cpu_seconds(std::clock_t since) { return double(std::clock() - since) / CLOCKS_PER_SEC; }

static std::unique_ptr<SettledRun> settled_run(const Parameters& par, const Deck& deck, bool dac, double lead_s)
{
    SettledStart start;
    start.n = deck.word.n;
    start.f = deck.word.f;
    start.band = deck.band;
    start.icp = deck.icp;
    start.dac = dac;
    start.lead_s = lead_s;
    LoopOptions options;
    options.force_trim = 32;
    auto run = std::make_unique<SettledRun>(par, start, options);
    if (deck.first_ref > 0)
        run->align(deck.first_ref);
    std::printf("settled start: N %d F %d (%.3f MHz), band %d, lock at %.4f V, pump code %d, trim 32, DAC %s, "
                "divider lead %.1f ps at the first reference edge (deck time %.3f ns)\n",
                start.n, start.f, run->hz / 1e6, start.band, run->lock_v, start.icp, dac ? "on" : "off",
                run->lead_s * 1e12, run->deck_time(run->first_ref) * 1e9);
    return run;
}

// Settled deck with the DAC on or off: lead at the PFD, 50 MHz ripple of
// vctrl, the ring's TIE and the in-cycle swing of vctrl by lead
static void compare_deck(const Parameters& par, const Deck& deck, bool dac, double from, double to)
{
    const std::clock_t begin = std::clock();
    const double lead = dac ? cancelling_lead(word_hz(par, deck.word.n, deck.word.f)) : 0;
    auto run = settled_run(par, deck, dac, lead);
    const CompareFigures figures = compare_figures(*run, from, to);
    std::printf("window %.3f to %.3f us on the deck's axis, %zu reference edges\n", from * 1e6, to * 1e6,
                figures.phase.edges);

    figure("lead_mean_ps", 1e12 * figures.phase.lead_mean_s);
    figure("phase_rms_ps", 1e12 * figures.phase.rms_s);
    figure("ripple_mv", 1e3 * figures.ripple.amplitude);
    figure("mean_v", figures.ripple.mean);
    figure("tie_rms_ps", 1e12 * figures.tie_rms_s);
    figure("lead_max_ps", 1e12 * figures.swing.max_lead_s);
    figure("swing_max_lead_mv", 1e3 * figures.swing.max_swing);
    figure("lead_median_ps", 1e12 * figures.swing.median_lead_s);
    figure("swing_median_lead_mv", 1e3 * figures.swing.median_swing);
    std::printf("swing_cycles = %zu\n", figures.swing.cycles);
    figure("cpu_s", cpu_seconds(begin));
}

// Settling deck: the first word from the lock preset with the reference 5 ns
// late, the second from the first divider edge after the step, DAC on. One
// line for each reference period over length from the step, its start on the
// deck's axis and the ring's mean frequency over it, as the bench's frequency
// track prints them.
static void settling_deck(const Parameters& par, const Deck& deck, Word to, double step, double length)
{
    const std::clock_t begin = std::clock();
    const double lead = cancelling_lead(word_hz(par, deck.word.n, deck.word.f)) + late_start;
    auto run = settled_run(par, deck, true, lead);
    const auto track = step_track(*run, to.n, to.f, step, length);
    const double hz = word_hz(par, to.n, to.f);
    std::printf("step to N %d F %d (%.3f MHz, %+.3f MHz) at %.3f us on the deck's axis\n", to.n, to.f, hz / 1e6,
                (hz - run->hz) / 1e6, step * 1e6);
    for (const TrackPoint& point : track)
        std::printf("%.6e %.9e\n", point.deck_s, point.hz);
    figure("cpu_s", cpu_seconds(begin));
}

// ----------------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 3) {
        usage();
        return 2;
    }
    try {
        const Parameters par = load_parameters(argv[1]);
        const std::string command = argv[2];
        std::printf("ring fits: worst residual %.2f%% of frequency\n", 100 * par.vco_fit_error);

        if (command == "figures") {
            try {
                start_spur_sweep(par);
            } catch (const std::exception& error) {
                spur_start_error = error.what();
            }

            // Each figure is tried on its own, so that one that cannot be
            // measured does not hide the others; any such figure fails the run.
            const std::pair<const char*, void (*)(const Parameters&)> figures[] = {
                {"bw_mhz and pm_deg", loop_figures},   {"settling", settle_figures},
                {"dsm_psd_error_db", noise_figure},    {"frac_spur_dbc", spur_figure},
            };
            int missing = 0;
            for (const auto& [what, run] : figures) {
                try {
                    run(par);
                } catch (const std::exception& error) {
                    std::fprintf(stderr, "ladmodel: %s not measured: %s\n", what, error.what());
                    std::printf("not measured: %s: %s\n", what, error.what());
                    missing++;
                }
            }
            if (missing)
                return 1;
        } else if (command == "lock" && argc == 5) {
            LoopOptions options;
            options.record = true;
            auto s = cold_start(par, std::atoi(argv[3]), std::atoi(argv[4]), true, options);
            std::printf("lock at %.2f us, band %d, icp %d, strim %d, trim %d\n", s->loop.time() * 1e6,
                        s->loop.outputs().band, s->loop.outputs().icp, s->loop.outputs().strim,
                        s->loop.outputs().trim);
        } else if (command == "step" && argc == 8) {
            LoopOptions options;
            options.record = true;
            auto s = cold_start(par, std::atoi(argv[3]), std::atoi(argv[4]), true, options, std::atoi(argv[7]));
            s->loop.run_cycles(1 << 12);
            const int n = std::atoi(argv[5]), f = std::atoi(argv[6]);
            s->commit_word(n, f);
            const size_t from = s->loop.ref_time.size();
            s->loop.run_until(s->commit_time + 20e-6);
            const double hz = word_hz(par, n, f);
            const auto cycle = cycle_frequency(s->loop, from);
            for (size_t k = 0; k < cycle.size(); k += 5)
                std::printf("%7.3f us  %+9.4f%%  trim %d\n", (s->loop.ref_time[from + k] - s->commit_time) * 1e6,
                            100 * (cycle[k] / hz - 1), s->loop.trim_at_ref[from + k]);
        } else if (command == "spur" && (argc == 5 || argc == 6)) {
            // A sixth argument holds the DAC's trim there, while the line
            // still prints the logic's own trim.
            LoopOptions options;
            options.record = true;
            if (argc == 6) {
                options.force_trim = std::atoi(argv[5]);
                if (options.force_trim < 0 || options.force_trim > 63)
                    throw std::runtime_error("trim " + std::string(argv[5]) + " lies outside 0 to 63");
                std::printf("DAC trim held at %d\n", options.force_trim);
            }
            const int n = std::atoi(argv[3]), f = std::atoi(argv[4]);
            word_tones(par, n, f);
            auto s = cold_start(par, n, f, true, options);
            const SpurWord word = measure_spur(*s, n, f);
            std::printf("%s\n", spur_line(word).c_str());
        } else if (command == "compare" && (argc == 10 || argc == 11)) {
            const std::string state = argv[7];
            if (state != "on" && state != "off") {
                usage();
                return 2;
            }
            const Deck deck{{std::atoi(argv[3]), std::atoi(argv[4])}, std::atoi(argv[5]), std::atoi(argv[6]),
                            argc == 11 ? std::atof(argv[10]) : 0};
            compare_deck(par, deck, state == "on", std::atof(argv[8]), std::atof(argv[9]));
        } else if (command == "settle" && (argc == 11 || argc == 12)) {
            const Deck deck{{std::atoi(argv[3]), std::atoi(argv[4])}, std::atoi(argv[7]), std::atoi(argv[8]),
                            argc == 12 ? std::atof(argv[11]) : 0};
            settling_deck(par, deck, Word{std::atoi(argv[5]), std::atoi(argv[6])}, std::atof(argv[9]),
                          std::atof(argv[10]));
        } else if (command == "trace" && argc == 6) {
            LoopOptions options;
            Session s(par, make_verilated_logic(), options);
            s.start(std::atoi(argv[3]), std::atoi(argv[4]), true);
            const double end = std::atof(argv[5]) * 1e-6;
            while (s.loop.time() < end) {
                s.loop.run_until(s.loop.time() + 1e-6);
                const LogicOutputs& o = s.loop.outputs();
                std::printf("%8.2f us  pd %d en %d preset %d vsel %d dacen %d  band %2d icp %2d strim %2d trim %2d "
                            "lock %d fail %d  vctrl %.4f vc1 %.4f  f %.3f MHz  edges %ld\n",
                            s.loop.time() * 1e6, o.pd, o.en, o.preset, o.vsel, o.dacen, o.band, o.icp, o.strim,
                            o.trim, o.lock, o.fail, s.loop.vctrl(), s.loop.vc1(), s.loop.frequency() / 1e6,
                            s.loop.div_edges());
            }
        } else {
            usage();
            return 2;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ladmodel: %s\n", error.what());
        return 1;
    }
    return 0;
}
