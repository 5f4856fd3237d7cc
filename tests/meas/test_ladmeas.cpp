// ==============================================================================
// test_ladmeas.cpp    known-answer and bad-input tests of ladmeas
// ==============================================================================

#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;

std::string ladmeas;
std::string cases;
std::string scratch;
int passed = 0;
int failed = 0;

// ------------------------------------------------------------------------------
// Running the tool
// ------------------------------------------------------------------------------

struct Run {
    int status;
    std::string out;
    std::string err;
};

std::string shell_word(const std::string& word)
{
    std::string result = "'";
    for (char c : word)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run(const std::vector<std::string>& args)
{
    const std::string out_path = scratch + "/stdout.txt";
    const std::string err_path = scratch + "/stderr.txt";
    std::string command = shell_word(ladmeas);
    for (const auto& arg : args)
        command += " " + shell_word(arg);
    command += " >" + shell_word(out_path) + " 2>" + shell_word(err_path);

    const int raw = std::system(command.c_str());
    const int status = raw != -1 && WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return {status, slurp(out_path), slurp(err_path)};
}

std::map<std::string, double> figures(const std::string& out)
{
    std::map<std::string, double> result;
    std::istringstream lines(out);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        if (equals == "=")
            result[name] = value;
    return result;
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

void record(const std::string& test, bool ok, const std::string& detail)
{
    if (ok) {
        ++passed;
        std::printf("pass  %s\n", test.c_str());
    } else {
        ++failed;
        std::printf("FAIL  %s: %s\n", test.c_str(), detail.c_str());
    }
}

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void expect_figure(const std::string& test, const Run& result, const std::string& name,
                   double expected, double tolerance)
{
    const std::string label = test + " " + name;
    if (result.status != 0) {
        record(label, false, "status " + std::to_string(result.status) + ", " + result.err);
        return;
    }
    const auto found = figures(result.out);
    auto figure = found.find(name);
    if (figure == found.end()) {
        record(label, false, "not printed");
        return;
    }
    const double error = figure->second - expected;
    record(label, std::fabs(error) <= tolerance,
           number(figure->second) + " against " + number(expected) + " +/- " + number(tolerance));
}

void expect_edges(const std::string& test, const Run& result, const std::vector<double>& expected,
                  double tolerance)
{
    std::vector<double> edges;
    std::istringstream lines(result.out);
    for (double t; lines >> t;)
        edges.push_back(t);

    bool ok = result.status == 0 && edges.size() == expected.size();
    std::string detail = "status " + std::to_string(result.status) + ", " +
                         std::to_string(edges.size()) + " edges against " +
                         std::to_string(expected.size());
    for (std::size_t k = 0; ok && k < edges.size(); ++k) {
        if (std::fabs(edges[k] - expected[k]) > tolerance) {
            ok = false;
            detail = "edge " + std::to_string(k) + " at " + number(edges[k]) + " against " +
                     number(expected[k]);
        }
    }
    record(test, ok, detail);
}

// Every refusal must be status 2 with nothing on stdout and a message on
// stderr that names the cause.
void expect_refusal(const std::string& test, const std::string& cause,
                    const std::vector<std::string>& args)
{
    const Run result = run(args);
    const bool ok = result.status == 2 && result.out.empty() &&
                    result.err.rfind("ladmeas: ", 0) == 0 &&
                    result.err.find(cause) != std::string::npos;
    record("refuse " + test, ok,
           "status " + std::to_string(result.status) + ", stderr '" + result.err + "'");
}

// ------------------------------------------------------------------------------
// Waveform generation
// ------------------------------------------------------------------------------

using Signal = std::function<double(double)>;

// Steps drawn uniformly from [min_step, max_step] with a fixed seed. Each time
// is rounded as wrdata prints it, so the signals are evaluated where written.
std::vector<double> uneven_grid(double start, double stop, double min_step, double max_step,
                                unsigned seed)
{
    std::mt19937 random(seed);
    std::vector<double> time;
    char text[32];
    for (double t = start; t < stop;) {
        std::snprintf(text, sizeof text, "%.8e", t);
        time.push_back(std::strtod(text, nullptr));
        const double u = static_cast<double>(random()) / 4294967296.0;
        t += min_step + u * (max_step - min_step);
    }
    std::snprintf(text, sizeof text, "%.8e", stop);
    time.push_back(std::strtod(text, nullptr));
    return time;
}

void write_table(const std::string& path, const std::vector<double>& time,
                 const std::vector<std::pair<std::string, Signal>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::fprintf(stderr, "cannot write %s\n", path.c_str());
        std::exit(1);
    }
    std::fprintf(file, " %-15s", "time");
    for (const auto& column : columns)
        std::fprintf(file, " %-15s", column.first.c_str());
    std::fputc('\n', file);
    for (double t : time) {
        std::fprintf(file, " %.8e ", t);
        for (const auto& column : columns)
            std::fprintf(file, " %.8e ", column.second(t));
        std::fputc('\n', file);
    }
    std::fclose(file);
}

// Sine clock 0 to 1.8 V whose rising 0.9 V crossings fall where the phase in
// cycles is a whole number
Signal sine_clock(std::function<double(double)> cycles)
{
    return [cycles](double t) {
        const double phase = cycles(t);
        return 0.9 + 0.9 * std::sin(2.0 * pi * (phase - std::floor(phase)));
    };
}

// Pulses 0 to 1.8 V with 100 ps linear ramps centred on the given rising edges
Signal pulse_train(std::vector<double> rising, double width)
{
    return [rising, width](double t) {
        const double ramp = 100e-12;
        auto next = std::upper_bound(rising.begin(), rising.end(), t + 0.5 * ramp);
        if (next == rising.begin())
            return 0.0;
        const double since = t - (*(next - 1) - 0.5 * ramp);
        double fraction = 0.0;
        if (since < ramp)
            fraction = since / ramp;
        else if (since < width)
            fraction = 1.0;
        else if (since < width + ramp)
            fraction = 1.0 - (since - width) / ramp;
        return 1.8 * fraction;
    };
}

// ------------------------------------------------------------------------------
// Edges of the committed clock
// ------------------------------------------------------------------------------

// The crossings in clock.txt follow from its samples by linear interpolation.
// Rails 0.2 and 1.6 V put the default level at 0.9 V, where half of the top
// rail would give 0.8 V. The sample at 4.4 ns lies exactly on 0.9 V.
void test_edges()
{
    const std::string file = cases + "/clock.txt";
    const double tolerance = 1e-15;

    expect_edges("edges rising at the default level", run({"edges", file, "v(clk)"}),
                 {1.25e-9, 4.4e-9, 7.125e-9}, tolerance);
    expect_edges("edges falling at the default level",
                 run({"edges", file, "v(clk)", "--falling"}), {3.1e-9, 6.05e-9}, tolerance);
    expect_edges("edges rising at 0.5 V", run({"edges", file, "v(clk)", "--level", "0.5"}),
                 {1.0e-9 + 0.5e-9 * 0.3 / 1.4, 4.0e-9 + 0.4e-9 * 0.3 / 0.7,
                  7.0e-9 + 0.25e-9 * 0.3 / 1.4},
                 tolerance);
    expect_edges("edges falling at 0.5 V",
                 run({"edges", file, "v(clk)", "--falling", "--level", "0.5"}),
                 {3.0e-9 + 0.2e-9 * 1.0 / 1.2, 6.0e-9 + 0.1e-9 * 1.1 / 1.4}, tolerance);

    // 1.8 V, and -1 mA up to 4.0 ns ramping to -3 mA at 4.4 ns
    expect_figure("power of clock.txt",
                  run({"power", file, "--voltage", "v(vdd)", "--current", "i(vsup)",
                       "--window", "1.1e-9", "7.3e-9"}),
                  "power_mw", 1.8 * (2.9 + 0.8 + 8.7) / 6.2, 1e-6);
    expect_figure("power of clock.txt ending in the ramp",
                  run({"power", file, "--voltage", "v(vdd)", "--current", "i(vsup)",
                       "--window", "2.0e-9", "4.2e-9"}),
                  "power_mw", 1.8 * (2.0 + 0.2 + 0.5 * 0.2 * 1.0) / 2.2, 1e-6);
}

// ------------------------------------------------------------------------------
// Lock windows
// ------------------------------------------------------------------------------

constexpr double target_hz = 699.72e6;

// VCO at +ppm_before until 3.5 us and ppm_after from then on, phase continuous
Signal stepped_vco(double ppm_before, double ppm_after)
{
    const double f1 = target_hz * (1.0 + 1e-6 * ppm_before);
    const double f2 = target_hz * (1.0 + 1e-6 * ppm_after);
    const double step = 3.5e-6;
    return sine_clock([=](double t) {
        return t < step ? f1 * t : f1 * step + f2 * (t - step);
    });
}

void check_lock(const std::string& test, const std::string& file, double ppm_early,
                double ppm_late)
{
    const std::string early_from = "3.0e-6", early_to = "3.5e-6";
    const std::string late_from = "3.5e-6", late_to = "4.0e-6";
    const double worst = std::max(std::fabs(ppm_early), std::fabs(ppm_late));
    const double tolerance = 0.1;

    const Run in_order = run({"lock", file, "--signal", "v(vco)", "--level", "0.9",
                              "--target-hz", "699.72e6", "--window", early_from, early_to,
                              "--window", late_from, late_to});
    expect_figure(test, in_order, "window1_ppm", ppm_early, tolerance);
    expect_figure(test, in_order, "window2_ppm", ppm_late, tolerance);
    expect_figure(test, in_order, "lock_ppm", worst, tolerance);

    const Run reversed = run({"lock", file, "--signal", "v(vco)", "--level", "0.9",
                              "--target-hz", "699.72e6", "--window", late_from, late_to,
                              "--window", early_from, early_to});
    expect_figure(test + " reversed", reversed, "window1_ppm", ppm_late, tolerance);
    expect_figure(test + " reversed", reversed, "window2_ppm", ppm_early, tolerance);
    expect_figure(test + " reversed", reversed, "lock_ppm", worst, tolerance);
}

// The first file is full size, 0 to 4 us at 3 to 13 ps steps (about 500k
// rows), beside a 50 MHz reference in another column.
void test_lock()
{
    const std::string big = scratch + "/lock_plus2_minus5.txt";
    std::vector<double> reference_edges;
    for (double t = 1e-9; t < 4.0e-6; t += 20e-9)
        reference_edges.push_back(t);
    write_table(big, uneven_grid(0.0, 4.0e-6, 3e-12, 13e-12, 11),
                {{"v(ref)", pulse_train(reference_edges, 10e-9)},
                 {"v(vco)", stepped_vco(2.0, -5.0)},
                 {"v(vdd)", [](double) { return 1.8; }}});

    const auto start = std::chrono::steady_clock::now();
    check_lock("lock +2/-5 ppm", big, 2.0, -5.0);
    const std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
    std::printf("      two lock runs on about 500k rows took %.2f s\n", elapsed.count());

    const std::string small = scratch + "/lock_minus2_plus5.txt";
    write_table(small, uneven_grid(2.9e-6, 4.0e-6, 3e-12, 13e-12, 12),
                {{"v(vco)", stepped_vco(-2.0, 5.0)}});
    check_lock("lock -2/+5 ppm", small, -2.0, 5.0);
}

// ------------------------------------------------------------------------------
// Phase modulation
// ------------------------------------------------------------------------------

// Clock at +3 ppm with its edges moved by 2 ps * cos(2 pi 50 MHz t). The
// least-squares slope takes up at most 12 a / (w T^2) of such a modulation,
// 0.3 ppm here at the worst phase. This phase is even about the centre of each
// window, where the slope reads about 0.06 ppm of it and a first-to-last span
// 0.28 ppm. About the fitted line the edges keep the whole modulation, so the
// TIE is a / sqrt(2) rms and 2 a peak to peak.
void test_phase_modulation()
{
    const double frequency = target_hz * (1.0 + 3e-6);
    const double amplitude = 2e-12;
    const double modulation = 50e6;
    const std::string file = scratch + "/phase_modulated.txt";
    write_table(file, uneven_grid(2.9e-6, 4.0e-6, 3e-12, 13e-12, 21),
                {{"v(vco)", sine_clock([=](double t) {
                      return frequency * (t + amplitude * std::cos(2.0 * pi * modulation * t));
                  })}});

    const Run lock = run({"lock", file, "--signal", "v(vco)", "--level", "0.9", "--target-hz",
                          "699.72e6", "--window", "3.0e-6", "3.5e-6", "--window", "3.5e-6",
                          "4.0e-6"});
    expect_figure("modulated lock", lock, "window1_ppm", 3.0, 0.1);
    expect_figure("modulated lock", lock, "window2_ppm", 3.0, 0.1);

    const Run tie = run({"tie", file, "--signal", "v(vco)", "--level", "0.9", "--window",
                         "3.0e-6", "3.5e-6"});
    expect_figure("modulated tie", tie, "tie_rms_ps", 1e12 * amplitude / std::sqrt(2.0),
                  0.01 * 1e12 * amplitude / std::sqrt(2.0));
    expect_figure("modulated tie", tie, "tie_pp_ps", 2e12 * amplitude, 0.03 * 2e12 * amplitude);
}

// ------------------------------------------------------------------------------
// Supply power
// ------------------------------------------------------------------------------

// v = 1.8 + 0.2 sin(w t) and i = -(5 mA + 4 mA sin(w t + 0.5)) at 50 MHz over a
// window of part periods. The mean of -v*i follows in closed form.
void test_power()
{
    const double w = 2.0 * pi * 50e6;
    const double v0 = 1.8, v1 = 0.2, i0 = 5e-3, i1 = 4e-3, theta = 0.5;
    const double t0 = 0.1003e-6, t1 = 0.6117e-6;

    auto integral_sin = [&](double phase) {
        return (std::cos(w * t0 + phase) - std::cos(w * t1 + phase)) / w;
    };
    auto integral_cos2 = [&](double phase) {
        return (std::sin(2.0 * w * t1 + phase) - std::sin(2.0 * w * t0 + phase)) / (2.0 * w);
    };
    const double energy = v0 * i0 * (t1 - t0) + v0 * i1 * integral_sin(theta) +
                          v1 * i0 * integral_sin(0.0) +
                          0.5 * v1 * i1 * (std::cos(theta) * (t1 - t0) - integral_cos2(theta));
    const double expected_mw = 1e3 * energy / (t1 - t0);

    const std::string file = scratch + "/supply.txt";
    write_table(file, uneven_grid(0.0, 0.7e-6, 5e-12, 100e-12, 31),
                {{"v(vdd)", [&](double t) { return v0 + v1 * std::sin(w * t); }},
                 {"i(vsup)", [&](double t) { return -(i0 + i1 * std::sin(w * t + theta)); }}});

    const Run result = run({"power", file, "--voltage", "v(vdd)", "--current", "i(vsup)",
                            "--window", number(t0), number(t1)});
    expect_figure("power", result, "power_mw", expected_mw, 1e-4 * expected_mw);
}

// ------------------------------------------------------------------------------
// Reference to divider phase
// ------------------------------------------------------------------------------

// Reference edges at 1 ns + k 20 ns. The divider leads each by 1500 ps, 200 ps
// more and less in turn, so the offsets are -1700 and -1300 ps alternately.
void test_phase()
{
    std::vector<double> ref_edges, div_edges;
    for (int k = 0; k < 35; ++k) {
        const double ref = 1e-9 + 20e-9 * k;
        ref_edges.push_back(ref);
        div_edges.push_back(ref - 1500e-12 + (k % 2 ? -200e-12 : 200e-12));
    }

    const std::string file = scratch + "/phase.txt";
    write_table(file, uneven_grid(0.0, 0.7e-6, 2e-12, 20e-12, 41),
                {{"v(ref)", pulse_train(ref_edges, 10e-9)},
                 {"v(div)", pulse_train(div_edges, 10e-9)}});

    // reference edges 5 to 30
    const Run result = run({"phase", file, "--ref", "v(ref)", "--div", "v(div)", "--level", "0.9",
                            "--window", "0.1e-6", "0.62e-6"});
    expect_figure("phase", result, "lead_mean_ps", -1500.0, 0.01);
    expect_figure("phase", result, "phase_rms_ps", 200.0, 0.01);
    expect_figure("phase", result, "ref_edges", 26.0, 0.0);
}

// ------------------------------------------------------------------------------
// Control ripple
// ------------------------------------------------------------------------------

// 0.8 V with 2.5 mV at 50 MHz, 1.0 mV at 100 MHz and 0.5 mV at 150 MHz. The
// first window holds 24.985 periods of 20 ns and is cut to 24. The second holds
// 48.05 periods of 10 ns and is cut to 48, an even number, so that the 50 MHz
// tone stays out of the 100 MHz coefficient.
void test_ripple()
{
    const double w = 2.0 * pi * 50e6;
    const std::string file = scratch + "/ripple.txt";
    write_table(file, uneven_grid(0.0, 0.7e-6, 10e-12, 100e-12, 51),
                {{"v(vctrl)", [w](double t) {
                      return 0.8 + 2.5e-3 * std::sin(w * t + 0.7) + 1.0e-3 * std::sin(2.0 * w * t) +
                             0.5e-3 * std::cos(3.0 * w * t);
                  }}});

    const Run fundamental = run({"ripple", file, "--signal", "v(vctrl)", "--period", "20e-9",
                                 "--window", "0.1003e-6", "0.6e-6"});
    expect_figure("ripple 50 MHz", fundamental, "ripple_mv", 2.5, 0.005 * 2.5);
    expect_figure("ripple 50 MHz", fundamental, "mean_v", 0.8, 1e-6);

    const Run second = run({"ripple", file, "--signal", "v(vctrl)", "--period", "10e-9",
                            "--window", "0.1003e-6", "0.5808e-6"});
    expect_figure("ripple 100 MHz", second, "ripple_mv", 1.0, 0.005 * 1.0);
}

// ------------------------------------------------------------------------------
// Divider counts and control drift
// ------------------------------------------------------------------------------

// A 1 GHz clock with its rising edges at 0.5 ns + k ns. The divider rises
// 300 ps after the clock edge that ends each cycle, and the word of the next
// cycle changes 1 ns after that. With one cycle made a clock longer than its
// word, exactly one error must be found, and none on the true sequence.
void check_counts_case(const std::string& test, int wrong_cycle, double expected_errors)
{
    const std::vector<int> moduli = {13, 14, 15, 13, 12, 16, 6, 9, 7, 8, 13, 14, 15, 13};
    std::vector<double> clock_edges, div_edges, word_times;
    std::vector<int> word_values;
    long clock_index = 20;
    for (std::size_t k = 0; k < moduli.size(); ++k) {
        div_edges.push_back(0.5e-9 + 1e-9 * clock_index + 300e-12);
        word_times.push_back(div_edges.back() + 1e-9);
        word_values.push_back(moduli[k]);
        clock_index += moduli[k] + (static_cast<int>(k) == wrong_cycle ? 1 : 0);
    }
    for (long n = 0; n < clock_index + 30; ++n)
        clock_edges.push_back(0.5e-9 + 1e-9 * n);

    auto bit = [=](int position) {
        return Signal([=](double t) {
            int value = 13;
            for (std::size_t k = 0; k < word_times.size(); ++k)
                if (t >= word_times[k])
                    value = word_values[k];
            return (value >> position) & 1 ? 1.8 : 0.0;
        });
    };

    const std::string file = scratch + "/count.txt";
    write_table(file, uneven_grid(0.0, 1e-9 * (clock_index + 25), 5e-12, 40e-12, 61),
                {{"v(clk)", pulse_train(clock_edges, 0.4e-9)},
                 {"v(div)", pulse_train(div_edges, 3e-9)},
                 {"v(p4)", bit(4)}, {"v(p3)", bit(3)}, {"v(p2)", bit(2)},
                 {"v(p1)", bit(1)}, {"v(p0)", bit(0)}});

    const Run result = run({"count", file, "--clock", "v(clk)", "--div", "v(div)", "--word",
                            "v(p4),v(p3),v(p2),v(p1),v(p0)", "--level", "0.9", "--window",
                            "1e-9", number(div_edges.back() + 1e-9)});
    expect_figure(test, result, "cycles", static_cast<double>(moduli.size() - 1), 0.0);
    expect_figure(test, result, "count_errors", expected_errors, 0.0);
}

void test_count()
{
    check_counts_case("count true sequence", -1, 0.0);
    check_counts_case("count one long cycle", 5, 1.0);
}

// vc1 falls 50 mV/us up to 200 ns and then rises 40 mV/us; each window stays
// clear of the corner, so the answers are -7.5 and +3.2 mV
void test_change()
{
    const std::string file = scratch + "/change.txt";
    write_table(file, uneven_grid(0.0, 300e-9, 10e-12, 200e-12, 71),
                {{"v(vc1)", [](double t) {
                      return t < 200e-9 ? 0.85 - 0.05 * t / 1e-6 : 0.84 + 0.04 * (t - 200e-9) / 1e-6;
                  }}});
    expect_figure("change falling", run({"change", file, "--signal", "v(vc1)", "--window", "0",
                                         "150e-9"}), "change_mv", -7.5, 1e-3);
    expect_figure("change rising", run({"change", file, "--signal", "v(vc1)", "--window",
                                        "220e-9", "300e-9"}), "change_mv", 3.2, 1e-3);
}

// ------------------------------------------------------------------------------
// Phase counted in periods
// ------------------------------------------------------------------------------

// A phase ramp at +2 ppm then -5 ppm of 699.72 MHz, with 2 ps of 50 MHz
// phase modulation in the second file. The rate is the least-squares slope,
// so the modulation moves it by at most 12 a / (w T^2), 0.31 ppm, and its
// residual is a / sqrt(2) rms, 1.414 ps. The file's nine digits leave about
// 0.004 ps of residual on a clean ramp.
Signal phase_ramp(double ppm_early, double ppm_late, double modulation_s)
{
    return [=](double t) {
        const double f = 699.72e6;
        const double switch_at = 3.5e-6;
        const double early = f * (1 + 1e-6 * ppm_early);
        const double late = f * (1 + 1e-6 * ppm_late);
        const double ramp = t < switch_at ? early * t : early * switch_at + late * (t - switch_at);
        return ramp + f * modulation_s * std::sin(2.0 * pi * 50e6 * t);
    };
}

void test_rate()
{
    const std::string file = scratch + "/rate.txt";
    write_table(file, uneven_grid(2.9e-6, 4.0e-6, 50e-12, 400e-12, 51),
                {{"v(ph)", phase_ramp(2.0, -5.0, 0.0)}, {"v(ph2)", phase_ramp(-2.0, 5.0, 2e-12)}});

    auto rate = [&](const std::string& name, const std::string& a0, const std::string& a1,
                    const std::string& b0, const std::string& b1) {
        return run({"rate", file, "--phase", name, "--target-hz", "699.72e6", "--tie",
                    "--window", a0, a1, "--window", b0, b1});
    };
    const Run in_order = rate("v(ph)", "3.0e-6", "3.5e-6", "3.5e-6", "4.0e-6");
    expect_figure("rate +2/-5 ppm", in_order, "window1_ppm", 2.0, 0.01);
    expect_figure("rate +2/-5 ppm", in_order, "window2_ppm", -5.0, 0.01);
    expect_figure("rate +2/-5 ppm", in_order, "lock_ppm", 5.0, 0.01);
    expect_figure("rate +2/-5 ppm", in_order, "window1_tie_rms_ps", 0.0, 0.01);
    const Run reversed = rate("v(ph)", "3.5e-6", "4.0e-6", "3.0e-6", "3.5e-6");
    expect_figure("rate reversed", reversed, "window1_ppm", -5.0, 0.01);
    expect_figure("rate reversed", reversed, "window2_ppm", 2.0, 0.01);

    const Run modulated = rate("v(ph2)", "3.5e-6", "4.0e-6", "3.0e-6", "3.5e-6");
    expect_figure("rate -2/+5 ppm modulated", modulated, "window1_ppm", 5.0, 0.32);
    expect_figure("rate -2/+5 ppm modulated", modulated, "window2_ppm", -2.0, 0.32);
    expect_figure("rate -2/+5 ppm modulated", modulated, "lock_ppm", 5.0, 0.32);
    expect_figure("rate -2/+5 ppm modulated", modulated, "window1_tie_rms_ps", 2.0 / std::sqrt(2.0),
                  0.01 * 2.0 / std::sqrt(2.0));
}

// 686.0 MHz until 1 us and 699.7 MHz after it, as a phase and as a clock.
// Each line of track is one 20 ns period; the one that straddles the step at
// 1 us reads the mean of the two. The file's nine digits of phase hold the
// frequency to about 50 Hz.
void test_track()
{
    const double f0 = 686.0e6, f1 = 699.7e6, step_at = 1e-6;
    auto cycles = [=](double t) { return t < step_at ? f0 * t : f0 * step_at + f1 * (t - step_at); };
    const std::string file = scratch + "/track.txt";
    write_table(file, uneven_grid(0.9e-6, 1.1e-6, 3e-12, 13e-12, 61),
                {{"v(ph)", cycles}, {"v(clk)", sine_clock(cycles)}});

    for (const std::string source : {"--phase", "--signal"}) {
        const std::string name = source == "--phase" ? "v(ph)" : "v(clk)";
        const Run result = run({"track", file, source, name, "--period", "20e-9", "--window",
                                "0.91e-6", "1.01e-6"});
        std::vector<double> values;
        std::istringstream lines(result.out);
        for (double t, f; lines >> t >> f;)
            values.push_back(f);
        const std::vector<double> expected = {f0, f0, f0, f0, 0.5 * (f0 + f1)};
        bool ok = result.status == 0 && values.size() == expected.size();
        std::string detail = std::to_string(values.size()) + " periods";
        const double tolerance = source == "--phase" ? 100.0 : 0.05e6;
        for (std::size_t k = 0; ok && k < values.size(); ++k) {
            if (std::fabs(values[k] - expected[k]) > tolerance) {
                ok = false;
                detail = "period " + std::to_string(k) + " at " + number(values[k]);
            }
        }
        record("track from " + source.substr(2), ok, detail);
    }
}

// 700 MHz with an error of +0.5% or -0.5% until 1 us, exact after it. A
// window of 16 periods of 20 ns is off by more than 0.1% while more than a
// fifth of it, 64 ns, lies before 1 us: the last such window starts at
// 920 ns, and its centre 1.08 us after the span's start at 0. A span that
// ends at 0.9 us never settles, and its last window reads the whole error.
void test_settle()
{
    const double f = 700e6, settle_at = 1e-6;
    for (const double sign : {1.0, -1.0}) {
        auto cycles = [=](double t) {
            return t < settle_at ? f * (1 + sign * 0.005) * t : f * (1 + sign * 0.005) * settle_at + f * (t - settle_at);
        };
        const std::string file = scratch + "/settle.txt";
        write_table(file, uneven_grid(0.0, 3e-6, 20e-12, 60e-12, 67), {{"v(ph)", cycles}});
        const std::string label = sign > 0 ? "settle from above" : "settle from below";
        auto settle = [&](const std::string& t1) {
            return run({"settle", file, "--phase", "v(ph)", "--target-hz", "700e6", "--period", "20e-9",
                        "--average", "16", "--tolerance", "1e-3", "--window", "0", t1});
        };
        const Run whole = settle("3e-6");
        expect_figure(label, whole, "settle_s", 1.08e-6, 1e-12);
        expect_figure(label, whole, "settled", 1.0, 0.0);
        expect_figure(label, whole, "final_error_ppm", 0.0, 0.01);
        expect_figure(label, whole, "windows", 135.0, 0.0);
        const Run early = settle("0.9e-6");
        expect_figure(label + " unsettled", early, "settled", 0.0, 0.0);
        expect_figure(label + " unsettled", early, "final_error_ppm", sign * 5000.0, 0.1);
    }
}

// Eight gate pulses of 1.3 ns and three of 0.2 ns between them, at 20 ns
// spacing, where pulse k rises at 10 ns + 20 ns k. Pulses narrower than
// 0.7 ns are short. The second window leaves out the first two pulses and the
// last.
void test_pulses()
{
    std::vector<double> wide, narrow;
    for (int k = 0; k < 11; ++k)
        (k == 3 || k == 6 || k == 9 ? narrow : wide).push_back(10e-9 + 20e-9 * k);
    const Signal wide_train = pulse_train(wide, 1.3e-9);
    const Signal narrow_train = pulse_train(narrow, 0.2e-9);
    const std::string file = scratch + "/pulses.txt";
    write_table(file, uneven_grid(0.0, 0.24e-6, 3e-12, 13e-12, 71),
                {{"v(gate)", [=](double t) { return std::max(wide_train(t), narrow_train(t)); }}});

    auto pulses = [&](const std::string& t0, const std::string& t1) {
        return run({"pulses", file, "--signal", "v(gate)", "--level", "0.9", "--shorter-than", "0.7e-9",
                    "--window", t0, t1});
    };
    const Run all = pulses("0", "0.24e-6");
    expect_figure("pulses", all, "pulses", 11.0, 0.0);
    expect_figure("pulses", all, "short_pulses", 3.0, 0.0);
    expect_figure("pulses", all, "narrowest_s", 0.2e-9, 1e-12);
    const Run part = pulses("40e-9", "200e-9");
    expect_figure("pulses in part", part, "pulses", 8.0, 0.0);
    expect_figure("pulses in part", part, "short_pulses", 3.0, 0.0);
    const Run inner = pulses("80e-9", "0.24e-6");
    expect_figure("pulses after two short", inner, "pulses", 7.0, 0.0);
    expect_figure("pulses after two short", inner, "short_pulses", 2.0, 0.0);
}

// ------------------------------------------------------------------------------
// Control swing against the lead
// ------------------------------------------------------------------------------

// Thirty cycles with leads of 1500 to 2400 ps in a shuffled order. Each cycle
// carries a bump of lead / 1 ns millivolts 0.5 ns after its divider edge,
// so the three cycles of 2400 ps swing 2.4 mV. Sorted, the median tenth is
// cycles 13 to 15: two of 1900 ps and one of 2000 ps.
void test_swing()
{
    std::vector<double> ref_edges, div_edges, heights;
    for (int k = 0; k < 30; ++k) {
        const double ref = 10e-9 + 20e-9 * k;
        const double lead = 1500e-12 + 100e-12 * ((7 * k) % 10);
        ref_edges.push_back(ref);
        div_edges.push_back(ref - lead);
        heights.push_back(1e-3 * lead / 1e-9);
    }
    auto bumps = [=](double t) {
        double v = 0.8;
        for (std::size_t k = 0; k < div_edges.size(); ++k) {
            const double x = std::fabs(t - div_edges[k] - 0.5e-9);
            if (x < 0.1e-9)
                v += heights[k];
            else if (x < 0.4e-9)
                v += heights[k] * (0.4e-9 - x) / 0.3e-9;
        }
        return v;
    };
    const std::string file = scratch + "/swing.txt";
    write_table(file, uneven_grid(0.0, 0.64e-6, 5e-12, 20e-12, 81),
                {{"v(ref)", pulse_train(ref_edges, 10e-9)},
                 {"v(div)", pulse_train(div_edges, 5e-9)},
                 {"v(vctrl)", bumps}});

    const Run result = run({"swing", file, "--ref", "v(ref)", "--div", "v(div)", "--signal",
                            "v(vctrl)", "--level", "0.9", "--window", "5e-9", "0.62e-6"});
    expect_figure("swing", result, "lead_max_ps", 2400.0, 0.01);
    expect_figure("swing", result, "swing_max_lead_mv", 2.4, 0.01);
    expect_figure("swing", result, "lead_median_ps", (2 * 1900.0 + 2000.0) / 3, 0.01);
    expect_figure("swing", result, "swing_median_lead_mv", (2 * 1.9 + 2.0) / 3, 0.01);
    expect_figure("swing", result, "swing_cycles", 30.0, 0.0);
}

// ------------------------------------------------------------------------------
// Charge per code unit
// ------------------------------------------------------------------------------

// Ten cycles with codes 20, 23, ... 47 on seven bits, which change 5 ns after
// each divider edge for the next cycle. Two currents share a 1 ns pulse of
// -50 fC per unit from each divider edge, three quarters and one quarter, so
// the charge per unit is -50 fC. The pulses' square edges fall between samples
// 2 to 10 ps apart, which leaves up to about 0.5% of error.
void test_charge()
{
    std::vector<double> div_edges;
    std::vector<long> codes;
    for (int k = 0; k < 10; ++k) {
        div_edges.push_back(10e-9 + 20e-9 * k);
        codes.push_back(20 + 3 * k);
    }
    auto code_at = [=](double t) {
        long code = codes.front();
        for (std::size_t k = 1; k < codes.size(); ++k)
            if (t >= div_edges[k - 1] + 5e-9)
                code = codes[k];
        return code;
    };
    auto pulse = [=](double share) {
        return [=](double t) {
            for (std::size_t k = 0; k < div_edges.size(); ++k)
                if (t >= div_edges[k] && t < div_edges[k] + 1e-9)
                    return -share * 50e-15 * codes[k] / 1e-9;
            return 0.0;
        };
    };
    std::vector<std::pair<std::string, Signal>> columns = {
        {"v(div)", pulse_train(div_edges, 5e-9)}, {"i(a)", pulse(0.75)}, {"i(b)", pulse(0.25)}};
    for (int bit = 6; bit >= 0; --bit)
        columns.push_back({"v(c" + std::to_string(bit) + ")", [=](double t) {
                               return (code_at(t) >> bit) & 1 ? 1.8 : 0.0;
                           }});
    const std::string file = scratch + "/charge.txt";
    write_table(file, uneven_grid(0.0, 0.22e-6, 2e-12, 10e-12, 91), columns);

    const std::string word = "v(c6),v(c5),v(c4),v(c3),v(c2),v(c1),v(c0)";
    const Run both = run({"charge", file, "--current", "i(a),i(b)", "--div", "v(div)", "--word",
                          word, "--level", "0.9", "--from", "-0.5e-9", "--to", "3e-9", "--window",
                          "5e-9", "0.2e-6"});
    expect_figure("charge", both, "charge_per_unit_c", -50e-15, 0.01 * 50e-15);
    expect_figure("charge", both, "mean_code", 33.5, 1e-6);
    expect_figure("charge", both, "charge_cycles", 10.0, 0.0);
    const Run one = run({"charge", file, "--current", "i(a)", "--div", "v(div)", "--word", word,
                         "--level", "0.9", "--from", "-0.5e-9", "--to", "3e-9", "--window",
                         "5e-9", "0.2e-6"});
    expect_figure("charge of one current", one, "charge_per_unit_c", -37.5e-15, 0.01 * 37.5e-15);
}

// ------------------------------------------------------------------------------
// Bad input
// ------------------------------------------------------------------------------

void test_refusals()
{
    const std::string clock = cases + "/clock.txt";
    auto edges_of = [&](const std::string& name) {
        return std::vector<std::string>{"edges", cases + "/" + name, "v(clk)"};
    };
    auto power_over = [&](const std::string& t0, const std::string& t1) {
        return std::vector<std::string>{"power", clock, "--voltage", "v(vdd)", "--current",
                                        "i(vsup)", "--window", t0, t1};
    };

    // committed cases present
    for (const char* name : {"clock.txt", "empty.txt", "header_only.txt", "no_header.txt",
                             "short_row.txt", "long_row.txt", "bad_number.txt", "nan_field.txt",
                             "time_repeat.txt", "time_back.txt", "no_singlescale.txt"})
        record(std::string("case ") + name, std::filesystem::exists(cases + "/" + name),
               "missing from " + cases);

    // files
    expect_refusal("missing file",    "cannot open",          edges_of("no_such_file.txt"));
    expect_refusal("empty file",      "empty",                edges_of("empty.txt"));
    expect_refusal("header only",     "fewer than two",       edges_of("header_only.txt"));
    expect_refusal("no names",        "wr_vecnames",          edges_of("no_header.txt"));
    expect_refusal("short row",       "found 3",              edges_of("short_row.txt"));
    expect_refusal("long row",        "found 5",              edges_of("long_row.txt"));
    expect_refusal("garbled number",  "not a number",         edges_of("bad_number.txt"));
    expect_refusal("nan field",       "not a number",         edges_of("nan_field.txt"));
    expect_refusal("repeated time",   "does not increase",    edges_of("time_repeat.txt"));
    expect_refusal("time going back", "does not increase",    edges_of("time_back.txt"));
    expect_refusal("time columns",    "wr_singlescale",       edges_of("no_singlescale.txt"));

    // signals
    expect_refusal("unknown signal", "v(nothere)", {"edges", clock, "v(nothere)"});
    expect_refusal("edges without a signal", "takes 2", {"edges", clock});
    expect_refusal("lock without --signal", "--signal",
                   {"lock", clock, "--target-hz", "699.72e6", "--window", "1e-9", "7e-9"});
    expect_refusal("power without --current", "--current",
                   {"power", clock, "--voltage", "v(vdd)", "--window", "1e-9", "7e-9"});
    expect_refusal("unknown current", "i(vnone)",
                   {"power", clock, "--voltage", "v(vdd)", "--current", "i(vnone)", "--window",
                    "1e-9", "7e-9"});

    // options
    expect_refusal("unknown command", "jitter", {"jitter", clock});
    expect_refusal("no command", "no command", {});
    expect_refusal("unknown option", "--rising", {"edges", clock, "v(clk)", "--rising"});
    expect_refusal("option twice", "more than once",
                   {"edges", clock, "v(clk)", "--level", "0.9", "--level", "0.8"});
    expect_refusal("flag twice", "more than once",
                   {"edges", clock, "v(clk)", "--falling", "--falling"});
    expect_refusal("option without value", "needs 1 value", {"edges", clock, "v(clk)", "--level"});
    expect_refusal("level not a number", "not a number",
                   {"edges", clock, "v(clk)", "--level", "0.9V"});
    expect_refusal("window with one value", "needs 2 values",
                   {"tie", clock, "--signal", "v(clk)", "--window", "1e-9"});
    expect_refusal("power window twice", "more than once",
                   {"power", clock, "--voltage", "v(vdd)", "--current", "i(vsup)", "--window",
                    "1e-9", "2e-9", "--window", "3e-9", "4e-9"});
    expect_refusal("negative target", "positive",
                   {"lock", clock, "--signal", "v(clk)", "--target-hz", "-1e6", "--window",
                    "1e-9", "7e-9"});
    expect_refusal("zero period", "positive",
                   {"ripple", clock, "--signal", "v(clk)", "--period", "0", "--window", "1e-9",
                    "7e-9"});
    expect_refusal("extra argument", "takes 1",
                   {"tie", clock, "extra", "--signal", "v(clk)", "--window", "1e-9", "7e-9"});

    // windows
    expect_refusal("window past the end",     "outside", power_over("1e-9", "9e-9"));
    expect_refusal("window before the start", "outside", power_over("-1e-9", "7e-9"));
    expect_refusal("reversed window",         "reversed", power_over("7e-9", "1e-9"));
    expect_refusal("ripple window under one period", "one period",
                   {"ripple", clock, "--signal", "v(clk)", "--period", "20e-9", "--window",
                    "1e-9", "7e-9"});

    // too few edges
    expect_refusal("lock on two edges", "at least 10",
                   {"lock", clock, "--signal", "v(clk)", "--target-hz", "699.72e6", "--window",
                    "1e-9", "7e-9"});
    expect_refusal("tie on three edges", "at least 10",
                   {"tie", clock, "--signal", "v(clk)", "--window", "0", "8e-9"});
    expect_refusal("phase with no reference edge in the window", "no rising edge",
                   {"phase", clock, "--ref", "v(clk)", "--div", "v(clk)", "--window", "1.5e-9",
                    "4e-9"});
    expect_refusal("count with an unknown bit", "v(p9)",
                   {"count", clock, "--clock", "v(clk)", "--div", "v(clk)", "--word", "v(p9)",
                    "--window", "0", "8e-9"});
    expect_refusal("count with an empty bit name", "empty bit name",
                   {"count", clock, "--clock", "v(clk)", "--div", "v(clk)", "--word", "v(clk),",
                    "--window", "0", "8e-9"});
    expect_refusal("count with a flat divider", "fewer than two",
                   {"count", clock, "--clock", "v(clk)", "--div", "v(vdd)", "--word", "v(clk)",
                    "--window", "0", "8e-9"});
    expect_refusal("change with no signal", "needs --signal",
                   {"change", clock, "--window", "0", "8e-9"});
    expect_refusal("rate with an unknown phase", "v(ph)",
                   {"rate", clock, "--phase", "v(ph)", "--target-hz", "699.72e6", "--window",
                    "0", "8e-9"});
    expect_refusal("track with both sources", "either --phase or --signal",
                   {"track", clock, "--phase", "v(clk)", "--signal", "v(clk)", "--period",
                    "2e-9", "--window", "0", "8e-9"});
    expect_refusal("track with no source", "either --phase or --signal",
                   {"track", clock, "--period", "2e-9", "--window", "0", "8e-9"});
    expect_refusal("swing with no reference edge in the window", "no rising edge",
                   {"swing", clock, "--ref", "v(clk)", "--div", "v(clk)", "--signal", "v(clk)",
                    "--window", "1.5e-9", "4e-9"});
    expect_refusal("charge with an empty current name", "empty name",
                   {"charge", clock, "--current", "i(vsup),", "--div", "v(clk)", "--word",
                    "v(clk)", "--from", "0", "--to", "1e-9", "--window", "0", "8e-9"});
    expect_refusal("charge with a reversed span", "--to must lie after --from",
                   {"charge", clock, "--current", "i(vsup)", "--div", "v(clk)", "--word",
                    "v(clk)", "--from", "1e-9", "--to", "0", "--window", "0", "8e-9"});
    auto settle_over = [&](const std::string& phase, const std::string& average) {
        return std::vector<std::string>{"settle", clock, "--phase", phase, "--target-hz", "699.72e6",
                                        "--period", "1e-9", "--average", average, "--tolerance",
                                        "1e-3", "--window", "0", "8e-9"};
    };
    expect_refusal("settle over fewer periods than it averages", "fewer than 16",
                   settle_over("v(clk)", "16"));
    expect_refusal("settle over a part period", "whole number", settle_over("v(clk)", "2.5"));
    expect_refusal("settle with an unknown phase", "v(ph)", settle_over("v(ph)", "2"));
    expect_refusal("pulses without a width", "--shorter-than",
                   {"pulses", clock, "--signal", "v(clk)", "--window", "0", "8e-9"});
    expect_refusal("pulses of an unknown signal", "v(gate)",
                   {"pulses", clock, "--signal", "v(gate)", "--shorter-than", "1e-9", "--window",
                    "0", "8e-9"});
    expect_refusal("phase with a flat divider", "no rising edge",
                   {"phase", clock, "--ref", "v(clk)", "--div", "v(vdd)", "--window", "0",
                    "8e-9"});
}

}  // namespace

// ------------------------------------------------------------------------------
// Entry
// ------------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_ladmeas LADMEAS CASES SCRATCH\n");
        return 2;
    }
    ladmeas = argv[1];
    cases = argv[2];
    scratch = argv[3];
    std::filesystem::create_directories(scratch);

    test_edges();
    test_lock();
    test_phase_modulation();
    test_power();
    test_phase();
    test_ripple();
    test_count();
    test_change();
    test_rate();
    test_track();
    test_settle();
    test_pulses();
    test_swing();
    test_charge();
    test_refusals();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
