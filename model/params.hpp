// =============================================================================
// params.hpp    loop model parameter file
// =============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace ladfrac {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A file of "key = value" lines, where a value is one or more numbers
// separated by blanks. Lines starting with # are comments.
class ParameterFile {
public:
    explicit ParameterFile(const std::string& path);

    double number(const std::string& key) const;
    std::vector<double> list(const std::string& key, size_t count) const;
    std::vector<double> list_of_at_least(const std::string& key, size_t count) const;
    bool has(const std::string& key) const { return values_.count(key) > 0; }
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, std::vector<double>> values_;
};

// ----------------------------------------------------------------------------
// Parameters of the blocks at one corner
// ----------------------------------------------------------------------------

constexpr int bands = 16;
constexpr int dac_codes = 67;

struct Parameters {
    double fref_hz;
    double ref_duty;

    double r_ohm;
    double c1_f;
    double c2_f;
    double vpre_search_v;
    double vpre_low_v;
    double vpre_high_v;
    // The filter moves towards a new preset level as exp(-t/tau), with the
    // slowest time constant that the schematic shows in that direction
    double preset_tau_rise_s, preset_tau_fall_s;

    double pfd_reset_s;

    // pump current at code 16, in proportion to the code
    double up16_a;
    double dn16_a;
    // Each pump current follows its PFD output, on and off, this much later
    // (UP after the reference edge, DN after the divider edge). The switches
    // add a charge at code 16, in proportion to the code, as DN starts.
    double up_delay_s, dn_delay_s;
    double pump_edge16_c;

    // DAC unit at pump code 16 and trim 32, gain at trims 0, 32 and 63
    double dac_unit16_a;
    double dac_gain0, dac_gain32, dac_gain63;
    std::vector<double> dac_inl_lsb;   // codes 1 to 67
    double gate_on_s, gate_off_s;      // from the clock edges at the divider edge and one after
    // DAC current after the gate's rise and fall, and the charge into vctrl
    // of the out switches as they close and open, at code 34 and in
    // proportion to the code, each at the levels of vctrl in dac_pulse_v
    std::vector<double> dac_pulse_v;
    std::vector<double> dac_on_s, dac_off_s;
    std::vector<double> dac_close34_c, dac_open34_c;
    // The DAC's current approaches its final value with these time constants
    // after en rises and after the pump code changes. Each is the settling
    // error's integral over its initial size, so the model's exponential
    // carries the measured waveform's error charge.
    double dac_enable_tau_s;
    double dac_code_tau_s;

    double sense_threshold16_v;
    double sense_step_v;

    double div_rise_s, div_fall_s;     // from the clock edges that start and end the high time
    int div_high_periods;
    // dacgate's lock window: rises this long after the divider edge, and falls
    // on the VCO edge win_high_periods after it, with its own delay
    double win_rise_s;
    int win_high_periods;
    double win_fall_s;
    // The top samples win on the reference edge delayed this long, and the
    // logic takes that sample on the next reference edge.
    double win_sample_s;

    // ring frequency f = a0 + a1 v + a2 v^2 per band, fitted to the table
    std::vector<double> vco_v;
    std::vector<std::vector<double>> vco_hz;
    double vco_fit[bands][3];
    double vco_fit_error;     // worst relative residual of the fits

    double pump_up_a(int code) const;
    double pump_dn_a(int code) const;
    double dac_gain(int trim) const;
    double dac_pulse_at(const std::vector<double>& figure, double v) const;   // held beyond the levels
    double vco_hz_at(int band, double v) const;
    double vco_gain(int band, double v) const;   // Hz per volt
    double vco_volts_for(int band, double hz) const;
};

Parameters load_parameters(const std::string& path);

}  // namespace ladfrac
