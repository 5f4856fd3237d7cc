// ==============================================================================
// ladmeas.cpp    command-line measurements on ngspice wrdata files
// ==============================================================================

#include "measure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

using namespace ladmeas;

namespace {

constexpr std::size_t min_edges = 10;

const char* const usage =
    "usage: ladmeas COMMAND FILE [options]\n"
    "\n"
    "  edges  FILE SIGNAL [--level V] [--falling]\n"
    "  lock   FILE --signal S [--level V] --target-hz F --window T0 T1 [--window T0 T1 ...]\n"
    "  power  FILE --voltage S --current S --window T0 T1\n"
    "  tie    FILE --signal S [--level V] --window T0 T1\n"
    "  phase  FILE --ref S --div S [--level V] --window T0 T1\n"
    "  ripple FILE --signal S --period P --window T0 T1\n"
    "  count  FILE --clock S --div S --word S,S,... [--level V] [--sample-delay D]\n"
    "         --window T0 T1\n"
    "  change FILE --signal S --window T0 T1\n"
    "  rate   FILE --phase S --target-hz F [--tie] --window T0 T1 [--window T0 T1 ...]\n"
    "  swing  FILE --ref S --div S --signal S [--level V] --window T0 T1\n"
    "  charge FILE --current S,S,... --div S --word S,S,... [--level V] --from D0 --to D1\n"
    "         --window T0 T1\n"
    "  track  FILE (--phase S | --signal S [--level V]) --period P --window T0 T1\n"
    "  settle FILE --phase S --target-hz F --period P --average N --tolerance X\n"
    "         --window T0 T1\n"
    "  pulses FILE --signal S [--level V] --shorter-than W --window T0 T1\n"
    "\n"
    "FILE is written by ngspice wrdata with wr_singlescale and wr_vecnames set.\n"
    "Edges are rising unless --falling is given. Without --level the level is\n"
    "the mid-point of the signal's minimum and maximum over the whole file.\n"
    "Any input or usage fault exits with status 2.\n";

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

struct OptionRule {
    int values;
    bool required;
    bool repeatable;
};

using Rules = std::map<std::string, OptionRule>;

class Arguments {
public:
    Arguments(int argc, char** argv, const Rules& rules, std::size_t positional_count)
    {
        const std::string command = argv[1];
        for (int i = 2; i < argc; ++i) {
            const std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                positional_.push_back(word);
                continue;
            }

            auto rule = rules.find(word);
            if (rule == rules.end())
                throw Error("unknown option " + word + " for " + command);
            if (!rule->second.repeatable && values_.count(word))
                throw Error(word + " given more than once");

            auto& values = values_[word];
            values.emplace_back();
            for (int n = 0; n < rule->second.values; ++n) {
                if (i + 1 >= argc || std::string(argv[i + 1]).rfind("--", 0) == 0)
                    throw Error(word + " needs " + std::to_string(rule->second.values) +
                                (rule->second.values == 1 ? " value" : " values"));
                values.back().push_back(argv[++i]);
            }
        }

        if (positional_.size() != positional_count)
            throw Error(command + " takes " + std::to_string(positional_count) +
                        (positional_count == 1 ? " file" : " arguments (file, signal)") +
                        ", " + std::to_string(positional_.size()) + " given");
        for (const auto& [name, rule] : rules)
            if (rule.required && !values_.count(name))
                throw Error(command + " needs " + name);
    }

    const std::string& positional(std::size_t i) const { return positional_[i]; }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    // Values of every use of the option, in command-line order
    const std::vector<std::vector<std::string>>& uses(const std::string& name) const
    {
        return values_.at(name);
    }

    const std::string& text(const std::string& name) const { return values_.at(name)[0][0]; }

    double number(const std::string& name, std::size_t use = 0, std::size_t value = 0) const
    {
        const std::string& word = values_.at(name)[use][value];
        char* end = nullptr;
        const double result = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !std::isfinite(result))
            throw Error(name + " value '" + word + "' is not a number");
        return result;
    }

    double positive(const std::string& name) const
    {
        const double result = number(name);
        if (!(result > 0.0))
            throw Error(name + " must be positive");
        return result;
    }

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::vector<std::vector<std::string>>> values_;
};

const OptionRule flag     {0, false, false};
const OptionRule optional {1, false, false};
const OptionRule required {1, true,  false};
const OptionRule window   {2, true,  false};
const OptionRule windows  {2, true,  true };

// ------------------------------------------------------------------------------
// Shared steps
// ------------------------------------------------------------------------------

struct Window {
    double t0;
    double t1;
};

Window read_window(const Arguments& args, const Waveform& wave, std::size_t use = 0)
{
    const Window w{args.number("--window", use, 0), args.number("--window", use, 1)};
    wave.check_window(w.t0, w.t1);
    return w;
}

std::vector<double> signal_edges(const Arguments& args, const Waveform& wave,
                                 const std::string& name, Slope slope = Slope::rising)
{
    const auto& signal = wave.column(name);
    const double level = args.has("--level") ? args.number("--level") : mid_level(signal);
    return crossings(wave.time(), signal, level, slope);
}

std::vector<double> window_edges(const std::vector<double>& edges, const Window& w,
                                 const std::string& name)
{
    auto inside = edges_within(edges, w.t0, w.t1);
    if (inside.size() < min_edges) {
        char message[200];
        std::snprintf(message, sizeof message,
                      "%s has %zu edges in the window %.9g to %.9g s, at least %zu needed",
                      name.c_str(), inside.size(), w.t0, w.t1, min_edges);
        throw Error(message);
    }
    return inside;
}

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------

int run_edges(int argc, char** argv)
{
    const Arguments args(argc, argv, {{"--level", optional}, {"--falling", flag}}, 2);
    const Waveform wave = Waveform::read(args.positional(0));
    const Slope slope = args.has("--falling") ? Slope::falling : Slope::rising;

    for (double t : signal_edges(args, wave, args.positional(1), slope))
        std::printf("%.12e\n", t);
    return 0;
}

int run_lock(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--signal", required}, {"--level", optional},
                          {"--target-hz", required}, {"--window", windows}}, 1);
    const double target = args.positive("--target-hz");
    const Waveform wave = Waveform::read(args.positional(0));
    const std::string name = args.text("--signal");
    const auto edges = signal_edges(args, wave, name);

    std::vector<double> errors;
    for (std::size_t use = 0; use < args.uses("--window").size(); ++use) {
        const Window w = read_window(args, wave, use);
        errors.push_back(frequency_error_ppm(window_edges(edges, w, name), target));
    }

    // worst window by magnitude
    double worst = 0.0;
    for (std::size_t i = 0; i < errors.size(); ++i) {
        std::printf("window%zu_ppm = %.4f\n", i + 1, errors[i]);
        worst = std::max(worst, std::fabs(errors[i]));
    }
    std::printf("lock_ppm = %.4f\n", worst);
    return 0;
}

int run_power(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--voltage", required}, {"--current", required}, {"--window", window}},
                         1);
    const Waveform wave = Waveform::read(args.positional(0));
    const auto& voltage = wave.column(args.text("--voltage"));
    const auto& current = wave.column(args.text("--current"));
    const Window w = read_window(args, wave);

    std::printf("power_mw = %.6f\n", 1e3 * mean_power(wave.time(), voltage, current, w.t0, w.t1));
    return 0;
}

int run_tie(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--signal", required}, {"--level", optional}, {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const std::string name = args.text("--signal");
    const auto edges = signal_edges(args, wave, name);
    const Window w = read_window(args, wave);
    const Spread tie = time_interval_error(window_edges(edges, w, name));

    std::printf("tie_rms_ps = %.4f\n", 1e12 * tie.rms);
    std::printf("tie_pp_ps = %.4f\n", 1e12 * tie.peak_to_peak);
    return 0;
}

int run_phase(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--ref", required}, {"--div", required}, {"--level", optional},
                          {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const std::string ref_name = args.text("--ref");
    const std::string div_name = args.text("--div");
    const auto ref_edges = signal_edges(args, wave, ref_name);
    const auto div_edges = signal_edges(args, wave, div_name);
    const Window w = read_window(args, wave);

    const auto ref_inside = edges_within(ref_edges, w.t0, w.t1);
    if (ref_inside.empty())
        throw Error(ref_name + " has no rising edge in the window");
    if (div_edges.empty())
        throw Error(div_name + " has no rising edge in the file");
    const PhaseOffsets phase = phase_offsets(ref_inside, div_edges);

    std::printf("lead_mean_ps = %.4f\n", 1e12 * phase.mean);
    std::printf("phase_rms_ps = %.4f\n", 1e12 * phase.rms);
    std::printf("ref_edges = %zu\n", phase.count);
    return 0;
}

int run_ripple(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--signal", required}, {"--period", required}, {"--window", window}}, 1);
    const double period = args.positive("--period");
    const Waveform wave = Waveform::read(args.positional(0));
    const auto& signal = wave.column(args.text("--signal"));
    const Window w = read_window(args, wave);
    const Tone ripple = tone(wave.time(), signal, period, w.t0, w.t1);

    std::printf("ripple_mv = %.4f\n", 1e3 * ripple.amplitude);
    std::printf("mean_v = %.6f\n", ripple.mean);
    return 0;
}

// The word's bits are named most significant first and read at the level.
int run_count(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--clock", required}, {"--div", required}, {"--word", required},
                          {"--level", optional}, {"--sample-delay", optional},
                          {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);
    const double delay = args.has("--sample-delay") ? args.positive("--sample-delay") : 2e-9;

    std::vector<const std::vector<double>*> bits;
    std::string names = args.text("--word");
    for (std::size_t start = 0; start <= names.size();) {
        const std::size_t end = std::min(names.find(',', start), names.size());
        if (end == start)
            throw Error("--word has an empty bit name");
        bits.push_back(&wave.column(names.substr(start, end - start)));
        start = end + 1;
    }

    const auto& time = wave.time();
    const std::string div_name = args.text("--div");
    const double level = args.has("--level") ? args.number("--level")
                                             : mid_level(wave.column(div_name));
    auto word = [&](double t) {
        long value = 0;
        for (const auto* bit : bits)
            value = 2 * value + (value_at(time, *bit, t) > level ? 1 : 0);
        return value;
    };

    const auto div_edges = edges_within(signal_edges(args, wave, div_name), w.t0, w.t1);
    if (div_edges.size() < 2)
        throw Error(div_name + " has fewer than two rising edges in the window");
    const CountCheck counts =
        check_counts(signal_edges(args, wave, args.text("--clock")), div_edges, word, delay);

    std::printf("cycles = %zu\n", counts.cycles);
    std::printf("count_errors = %zu\n", counts.errors);
    return 0;
}

int run_change(int argc, char** argv)
{
    const Arguments args(argc, argv, {{"--signal", required}, {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const auto& signal = wave.column(args.text("--signal"));
    const Window w = read_window(args, wave);

    const double change = value_at(wave.time(), signal, w.t1) - value_at(wave.time(), signal, w.t0);
    std::printf("change_mv = %.4f\n", 1e3 * change);
    return 0;
}

// The phase signal counts periods, so its slope is the mean frequency. With
// --tie the rms of the phase about that line is printed too, in time at the
// target frequency.
int run_rate(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--phase", required}, {"--target-hz", required}, {"--window", windows},
                          {"--tie", flag}}, 1);
    const double target = args.positive("--target-hz");
    const Waveform wave = Waveform::read(args.positional(0));
    const auto& phase = wave.column(args.text("--phase"));

    double worst = 0.0;
    for (std::size_t use = 0; use < args.uses("--window").size(); ++use) {
        const Window w = read_window(args, wave, use);
        const PhaseLine line = phase_line(wave.time(), phase, w.t0, w.t1);
        const double error = 1e6 * (line.slope / target - 1.0);
        std::printf("window%zu_ppm = %.4f\n", use + 1, error);
        if (args.has("--tie"))
            std::printf("window%zu_tie_rms_ps = %.4f\n", use + 1, 1e12 * line.residual_rms / target);
        worst = std::max(worst, std::fabs(error));
    }
    std::printf("lock_ppm = %.4f\n", worst);
    return 0;
}

// The in-cycle swing of the control voltage for the cycles of largest lead
// and for those nearest the median lead
int run_swing(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--ref", required}, {"--div", required}, {"--signal", required},
                          {"--level", optional}, {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);
    const auto ref_edges = edges_within(signal_edges(args, wave, args.text("--ref")), w.t0, w.t1);
    const auto div_edges = signal_edges(args, wave, args.text("--div"));
    if (ref_edges.empty())
        throw Error(args.text("--ref") + " has no rising edge in the window");
    if (div_edges.empty())
        throw Error(args.text("--div") + " has no rising edge in the file");
    const SwingByLead swing =
        swing_by_lead(wave.time(), wave.column(args.text("--signal")), ref_edges, div_edges);

    std::printf("lead_max_ps = %.4f\n", 1e12 * swing.max_lead);
    std::printf("swing_max_lead_mv = %.4f\n", 1e3 * swing.max_swing);
    std::printf("lead_median_ps = %.4f\n", 1e12 * swing.median_lead);
    std::printf("swing_median_lead_mv = %.4f\n", 1e3 * swing.median_swing);
    std::printf("swing_cycles = %zu\n", swing.count);
    return 0;
}

// One line for each whole period P in the window: its start time and the
// mean frequency over it, from a phase signal or from rising edges
int run_track(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--phase", optional}, {"--signal", optional}, {"--level", optional},
                          {"--period", required}, {"--window", window}}, 1);
    if (args.has("--phase") == args.has("--signal"))
        throw Error("track takes either --phase or --signal");
    const double period = args.positive("--period");
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);

    std::function<double(double)> periods;
    std::vector<double> edges;
    if (args.has("--phase")) {
        const auto& phase = wave.column(args.text("--phase"));
        periods = [&](double t) { return value_at(wave.time(), phase, t); };
    } else {
        edges = signal_edges(args, wave, args.text("--signal"));
        periods = [&](double t) { return edge_phase(edges, t); };
    }

    const auto count = static_cast<std::size_t>(std::floor((w.t1 - w.t0) / period + 1e-9));
    if (count == 0)
        throw Error("the window is shorter than one period");
    for (std::size_t k = 0; k < count; ++k) {
        const double start = w.t0 + period * k;
        std::printf("%.6e %.9e\n", start, (periods(start + period) - periods(start)) / period);
    }
    return 0;
}

// Mean frequency over every N consecutive periods P from T0, the windows
// sliding by one period. settle_s is the time from T0 to the centre of the
// last window whose error exceeds the tolerance, 0 when none does, and
// settled is 0 when that window is the last in the span.
int run_settle(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--phase", required}, {"--target-hz", required}, {"--period", required},
                          {"--average", required}, {"--tolerance", required}, {"--window", window}},
                         1);
    const double target = args.positive("--target-hz");
    const double period = args.positive("--period");
    const double tolerance = args.positive("--tolerance");
    const double average = args.positive("--average");
    if (average != std::floor(average))
        throw Error("--average must be a whole number of periods");
    const auto n = static_cast<std::size_t>(average);
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);
    const auto& phase = wave.column(args.text("--phase"));

    const auto count = static_cast<std::size_t>(std::floor((w.t1 - w.t0) / period + 1e-9));
    if (count < n)
        throw Error("the window holds fewer than " + std::to_string(n) + " periods");
    std::vector<double> periods(count + 1);
    for (std::size_t k = 0; k <= count; ++k)
        periods[k] = value_at(wave.time(), phase, w.t0 + period * k);

    double last_off = -1.0;
    double error = 0.0;
    for (std::size_t k = n; k <= count; ++k) {
        error = (periods[k] - periods[k - n]) / (n * period) / target - 1.0;
        if (std::fabs(error) > tolerance)
            last_off = period * (k - 0.5 * n);
    }
    const bool settled = std::fabs(error) <= tolerance;
    std::printf("settle_s = %.6e\n", last_off < 0 ? 0.0 : last_off);
    std::printf("settled = %d\n", settled ? 1 : 0);
    std::printf("final_error_ppm = %.3f\n", 1e6 * error);
    std::printf("windows = %zu\n", count - n + 1);
    return 0;
}

// Rising edges in the window, each with the width to the next falling edge.
// short_pulses counts those narrower than W. A pulse still high at the end of
// the file counts as a pulse of unknown width, not a short one.
int run_pulses(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--signal", required}, {"--level", optional},
                          {"--shorter-than", required}, {"--window", window}}, 1);
    const double shortest = args.positive("--shorter-than");
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);
    const std::string name = args.text("--signal");
    const auto rises = edges_within(signal_edges(args, wave, name), w.t0, w.t1);
    const auto falls = signal_edges(args, wave, name, Slope::falling);

    std::size_t brief = 0, measured = 0;
    double narrowest = 0.0;
    for (double rise : rises) {
        auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end())
            continue;
        const double width = *fall - rise;
        if (width < shortest)
            ++brief;
        if (measured++ == 0 || width < narrowest)
            narrowest = width;
    }
    std::printf("pulses = %zu\n", rises.size());
    std::printf("short_pulses = %zu\n", brief);
    std::printf("narrowest_s = %.6e\n", narrowest);
    return 0;
}

// bit_names "a,b,c": the names between the commas, none empty
std::vector<std::string> bit_names(const std::string& names, const std::string& option)
{
    std::vector<std::string> list;
    for (std::size_t start = 0; start <= names.size();) {
        const std::size_t end = std::min(names.find(',', start), names.size());
        if (end == start)
            throw Error(option + " has an empty name");
        list.push_back(names.substr(start, end - start));
        start = end + 1;
    }
    return list;
}

// Charge of the summed currents from D0 to D1 about each divider edge in the
// window, against the code that the word's bits show at the edge. A cycle of
// code 0 counts in the cycles but not in the charge per unit.
int run_charge(int argc, char** argv)
{
    const Arguments args(argc, argv,
                         {{"--current", required}, {"--div", required}, {"--word", required},
                          {"--level", optional}, {"--from", required}, {"--to", required},
                          {"--window", window}}, 1);
    const Waveform wave = Waveform::read(args.positional(0));
    const Window w = read_window(args, wave);
    const double from = args.number("--from");
    const double to = args.number("--to");
    if (!(to > from))
        throw Error("--to must lie after --from");

    std::vector<const std::vector<double>*> currents, bits;
    for (const auto& name : bit_names(args.text("--current"), "--current"))
        currents.push_back(&wave.column(name));
    for (const auto& name : bit_names(args.text("--word"), "--word"))
        bits.push_back(&wave.column(name));

    const auto& time = wave.time();
    const std::string div_name = args.text("--div");
    const double level = args.has("--level") ? args.number("--level")
                                             : mid_level(wave.column(div_name));
    auto code_at = [&](double t) {
        long value = 0;
        for (const auto* bit : bits)
            value = 2 * value + (value_at(time, *bit, t) > level ? 1 : 0);
        return value;
    };
    auto total = [&](std::size_t k) {
        double sum = 0.0;
        for (const auto* current : currents)
            sum += (*current)[k];
        return sum;
    };

    const auto div_edges = edges_within(signal_edges(args, wave, div_name), w.t0, w.t1);
    if (div_edges.empty())
        throw Error(div_name + " has no rising edge in the window");
    double charge = 0.0;
    long units = 0;
    for (double d : div_edges) {
        if (d + from < time.front() || d + to > time.back())
            throw Error("a cycle's charge window lies outside the file");
        charge += trapezoid(time, total, d + from, d + to);
        units += code_at(d);
    }
    if (units == 0)
        throw Error("every code in the window is 0");

    std::printf("charge_per_unit_c = %.6e\n", charge / units);
    std::printf("mean_code = %.4f\n", static_cast<double>(units) / div_edges.size());
    std::printf("charge_cycles = %zu\n", div_edges.size());
    return 0;
}

}  // namespace

// ------------------------------------------------------------------------------
// Entry
// ------------------------------------------------------------------------------

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(int, char**)> commands = {
        {"edges", run_edges}, {"lock", run_lock},   {"power", run_power},
        {"tie", run_tie},     {"phase", run_phase}, {"ripple", run_ripple},
        {"count", run_count}, {"change", run_change}, {"rate", run_rate},
        {"track", run_track}, {"swing", run_swing}, {"charge", run_charge},
        {"settle", run_settle}, {"pulses", run_pulses},
    };

    if (argc >= 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::fputs(usage, stdout);
        return 0;
    }

    try {
        if (argc < 2)
            throw Error("no command given");
        auto command = commands.find(argv[1]);
        if (command == commands.end())
            throw Error(std::string("unknown command ") + argv[1]);
        return command->second(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ladmeas: %s\n", error.what());
        if (argc < 2)
            std::fputs(usage, stderr);
        return 2;
    }
}
