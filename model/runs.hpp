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

// Worst fractional spur of output phase samples at the reference rate: the
// tones at the fractional part of k alpha, k = 1 to 16, folded, from
// lowest / m cycles a sample up
double fractional_spur_dbc(const std::vector<double>& theta, size_t m, double alpha, double lowest,
                           double* at = nullptr);

// Worst band of 10log(PSD/S) over 10 bands a decade between low and high
double psd_error_db(const std::vector<double>& noise, double fref, int order, double low, double high, size_t m);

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
