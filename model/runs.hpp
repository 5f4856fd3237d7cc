// =============================================================================
// runs.hpp    standard model runs and their measurements
// =============================================================================

#pragma once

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

}  // namespace ladfrac
