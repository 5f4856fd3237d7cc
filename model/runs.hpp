// =============================================================================
// runs.hpp    standard model runs and their measurements
// =============================================================================

#pragma once

#include "analysis.hpp"
#include "loop.hpp"

#include <memory>
#include <string>
#include <vector>

namespace ladfrac {

double word_hz(const Parameters& p, int n, int f);

struct Session {
    Session(const Parameters& parameters, std::unique_ptr<Logic> control, const LoopOptions& options);
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Stand-in: band and pump code written, then enable. Logic: enable alone,
    // and the sequencer trims, measures and searches.
    void start(int n, int f, bool lms, int band = -1, int icp = 11);
    bool wait_lock(double limit_s);
    uint16_t read_register(uint8_t address);
    void write_register(uint8_t address, uint16_t data);
    void commit_word(int n, int f);   // time of the commit in commit_time

    Parameters par;
    std::unique_ptr<Logic> logic;
    Loop loop;
    bool verilated;
    double commit_time = 0;
};

// Output phase at the rising reference edges, rad, about the ideal ring
std::vector<double> output_phase(const Loop& loop, double hz, size_t from);

// Divider noise referred to the output: output phase plus the divider edge
// time about its reference edge, rad
std::vector<double> divider_noise(const Loop& loop, double hz, size_t from);

// Mean ring frequency over each reference cycle from index from
std::vector<double> cycle_frequency(const Loop& loop, size_t from);

// Time after start at which the frequency last left 0.1% of hz; negative when
// it never settles inside the record. The frequency is the mean over a window
// of reference cycles, dated at the window's centre.
constexpr int settle_window = 16;
double settle_time(const Loop& loop, double start, double hz, double tolerance = 1e-3);

// Worst band of 10log(PSD/S) over 10 bands a decade between low and high
double psd_error_db(const std::vector<double>& noise, double fref, int order, double low, double high, size_t m);

// ----------------------------------------------------------------------------
// Fractional spur
// ----------------------------------------------------------------------------

// A word's tones lie at the fractional part of k alpha, k = 1 to 16, folded
// into the first half of the reference, where alpha is the word's fraction
// with its LSB dither, so every word has tones. Tones from 10 kHz (the
// jitter band's lower end) up are judged and lower ones are counted. A tone
// is resolved when its Blackman-Harris lobe, 4 bins either side, clears the
// carrier's and that of its own image at the reference less the tone, so it
// lies 8 bins from each. The transform is the shortest power of two from
// 2^14 to 2^19 cycles that resolves every judged tone. A word whose first
// tone lies below 10 kHz, or whose tones 2^19 cycles cannot resolve, is
// refused.
constexpr int spur_harmonics = 16;
constexpr double spur_lowest_hz = 10e3;
constexpr double spur_clear_bins = 8;
constexpr size_t spur_shortest = size_t(1) << 14;
constexpr size_t spur_longest = size_t(1) << 19;

// The trim converges in about 2^16 cycles and may then dither between two
// codes, which belongs to the figure.
constexpr long spur_converge = 1L << 16;

struct SpurTones {
    std::vector<double> judged;   // cycles a sample
    int below = 0;                // tones under spur_lowest_hz
    size_t transform = 0;
};
SpurTones spur_tones(double alpha, double fref_hz);
SpurTones word_tones(const Parameters& p, int n, int f);   // refusal names the word

// Worst judged tone of phase samples (rad) at the reference rate, over the
// last m; refused when m does not resolve every judged tone
struct Tone {
    double dbc;
    double cycles_per_sample;
};
Tone fractional_spur(const std::vector<double>& theta, size_t m, double alpha, double fref_hz);

// Lowest and highest trim code over the last m entries
struct TrimRange {
    int low;
    int high;
};
TrimRange trim_range(const std::vector<int>& trim, size_t m);

// One word of a spur sweep: the word committed, lock, spur_converge cycles
// with the LMS running, then the transform
struct SpurWord {
    int n = 0, f = 0;
    int band = 0;
    double lock_s = 0;          // lock after the commit
    double from_s = 0;          // start of the transform's records
    size_t transform = 0;
    int trim_at_lock = 0;
    TrimRange trim{0, 0};       // over the transform
    double dbc = 0;
    double at_hz = 0;
    int judged = 0, below = 0;
    long window_misses = 0, window_samples = 0;
};
SpurWord measure_spur(Session& session, int n, int f);
std::string spur_line(const SpurWord& word);

// ----------------------------------------------------------------------------
// Runs started settled, as the loop bench's phase-model decks are
// ----------------------------------------------------------------------------

// Stand-in logic with a fixed band and pump code and no LMS. The filter starts
// at the word's lock voltage and the modulator from reset at the divider edge
// that the first reference edge follows by lead_s, with the pump off before
// it. The deck's axis has its ring phase at zero at its own start, so that
// edge is 13 periods and the divider's delay from the deck's start.
struct SettledStart {
    int n = 13;
    int f = 0;
    int band = 0;
    int icp = 11;
    bool dac = true;
    double lead_s = 0;
};

struct SettledRun {
    SettledRun(const Parameters& parameters, const SettledStart& start, const LoopOptions& options);

    // Time on the deck's axis, with the first reference edge at deck_first_ref
    double deck_time(double t) const { return t - offset; }
    double loop_time(double deck_t) const { return deck_t + offset; }
    void align(double deck_first_ref) { offset = first_ref - deck_first_ref; }

    SettledStart start;
    double hz;
    double lock_v;
    double first_ref;       // first reference edge with the pump on, loop time
    double lead_s;          // lead there, after the divider count is rounded
    double offset = 0;
    std::unique_ptr<Session> session;
};

// vctrl and the ring phase on an even grid from t0 to t1; the loop runs to t1
struct Traces {
    Trace vctrl;
    Trace phase;
};
Traces sample_loop(Loop& loop, double t0, double t1, double step_s);

// Settled decks with the DAC on and off: figures from deck time from to to,
// with vctrl and the phase sampled every sample_step between events
struct CompareFigures {
    PfdPhase phase;
    Ripple ripple;          // at the reference frequency
    double tie_rms_s;
    SwingByLead swing;
};
CompareFigures compare_figures(SettledRun& run, double from, double to, double sample_step = 1e-12);

// Settling deck: the word written so that the stand-in takes it at the first
// divider edge after deck_step, then the mean ring frequency over each
// reference period for length, each dated at its start on the deck's axis
struct TrackPoint {
    double deck_s;
    double hz;
};
std::vector<TrackPoint> step_track(SettledRun& run, int n, int f, double deck_step, double length);

}  // namespace ladfrac
