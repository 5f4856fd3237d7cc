// ==============================================================================
// waveform.hpp    ngspice wrdata tables and their reader
// ==============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ladmeas {

// Every input or usage fault ends the tool with status 2.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Table of vectors written by wrdata with wr_singlescale and wr_vecnames set.
// Column 0 is time, strictly increasing.
class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;

    double start() const { return time().front(); }
    double stop() const { return time().back(); }

    // Throws unless start() <= t0 < t1 <= stop().
    void check_window(double t0, double t1) const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace ladmeas
