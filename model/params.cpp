// =============================================================================
// params.cpp    parameter file reader and block curves
// =============================================================================

#include "params.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace ladfrac {

// ----------------------------------------------------------------------------
// File
// ----------------------------------------------------------------------------

static std::string trim_blanks(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

ParameterFile::ParameterFile(const std::string& path) : path_(path)
{
    std::ifstream in(path);
    if (!in)
        throw ParameterError("cannot open parameter file " + path);

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        const std::string where = path + ":" + std::to_string(number);
        const std::string text = trim_blanks(line);
        if (text.empty() || text[0] == '#')
            continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw ParameterError(where + ": expected 'key = value', got '" + text + "'");
        const std::string key = trim_blanks(text.substr(0, equals));
        const std::string value = trim_blanks(text.substr(equals + 1));
        if (key.empty() || key.find_first_of(" \t") != std::string::npos)
            throw ParameterError(where + ": bad key '" + key + "'");
        if (values_.count(key))
            throw ParameterError(where + ": " + key + " given twice");

        std::vector<double> numbers;
        std::istringstream words(value);
        std::string word;
        while (words >> word) {
            size_t used = 0;
            double x = 0;
            try {
                x = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(x))
                throw ParameterError(where + ": " + key + " has a value that is not a number: '" + word + "'");
            numbers.push_back(x);
        }
        if (numbers.empty())
            throw ParameterError(where + ": " + key + " has no value");
        values_[key] = numbers;
    }
}

double ParameterFile::number(const std::string& key) const
{
    return list(key, 1)[0];
}

std::vector<double> ParameterFile::list(const std::string& key, size_t count) const
{
    const auto found = values_.find(key);
    if (found == values_.end())
        throw ParameterError(path_ + ": missing parameter " + key);
    if (found->second.size() != count)
        throw ParameterError(path_ + ": " + key + " needs " + std::to_string(count) + " values, has " +
                             std::to_string(found->second.size()));
    return found->second;
}

std::vector<double> ParameterFile::list_of_at_least(const std::string& key, size_t count) const
{
    const auto found = values_.find(key);
    if (found == values_.end())
        throw ParameterError(path_ + ": missing parameter " + key);
    if (found->second.size() < count)
        throw ParameterError(path_ + ": " + key + " needs at least " + std::to_string(count) + " values");
    return found->second;
}

// ----------------------------------------------------------------------------
// Block curves
// ----------------------------------------------------------------------------

double Parameters::pump_up_a(int code) const
{
    return up16_a * code / 16.0;
}

double Parameters::pump_dn_a(int code) const
{
    return dn16_a * code / 16.0;
}

double Parameters::dac_gain(int trim) const
{
    if (trim <= 32)
        return dac_gain0 + (dac_gain32 - dac_gain0) * trim / 32.0;
    return dac_gain32 + (dac_gain63 - dac_gain32) * (trim - 32) / 31.0;
}

double Parameters::dac_pulse_at(const std::vector<double>& figure, double v) const
{
    const std::vector<double>& level = dac_pulse_v;
    if (v <= level.front())
        return figure.front();
    if (v >= level.back())
        return figure.back();
    size_t k = 1;
    while (level[k] < v)
        k++;
    const double w = (v - level[k - 1]) / (level[k] - level[k - 1]);
    return figure[k - 1] + w * (figure[k] - figure[k - 1]);
}

double Parameters::vco_hz_at(int band, double v) const
{
    const double* a = vco_fit[band];
    return a[0] + v * (a[1] + v * a[2]);
}

double Parameters::vco_gain(int band, double v) const
{
    const double* a = vco_fit[band];
    return a[1] + 2 * a[2] * v;
}

double Parameters::vco_volts_for(int band, double hz) const
{
    double v = 0.85;
    for (int i = 0; i < 50; i++) {
        const double step = (vco_hz_at(band, v) - hz) / vco_gain(band, v);
        v -= step;
        if (std::fabs(step) < 1e-9)
            break;
    }
    return v;
}

// Least-squares quadratic through the points of one band
static void fit_quadratic(const std::vector<double>& v, const std::vector<double>& f, double a[3])
{
    double m[3][4] = {};
    for (size_t k = 0; k < v.size(); k++) {
        const double basis[3] = {1, v[k], v[k] * v[k]};
        for (int i = 0; i < 3; i++) {
            for (int j = 0; j < 3; j++)
                m[i][j] += basis[i] * basis[j];
            m[i][3] += basis[i] * f[k];
        }
    }
    for (int i = 0; i < 3; i++) {
        int pivot = i;
        for (int r = i + 1; r < 3; r++)
            if (std::fabs(m[r][i]) > std::fabs(m[pivot][i]))
                pivot = r;
        for (int c = 0; c < 4; c++)
            std::swap(m[i][c], m[pivot][c]);
        for (int r = 0; r < 3; r++) {
            if (r == i)
                continue;
            const double scale = m[r][i] / m[i][i];
            for (int c = 0; c < 4; c++)
                m[r][c] -= scale * m[i][c];
        }
    }
    for (int i = 0; i < 3; i++)
        a[i] = m[i][3] / m[i][i];
}

// ----------------------------------------------------------------------------
// Loading
// ----------------------------------------------------------------------------

Parameters load_parameters(const std::string& path)
{
    const ParameterFile file(path);
    Parameters p{};

    p.fref_hz = file.number("fref_hz");
    p.ref_duty = file.number("ref_duty");

    p.r_ohm = file.number("filter_r_ohm");
    p.c1_f = file.number("filter_c1_f");
    p.c2_f = file.number("filter_c2_f");
    p.vpre_search_v = file.number("vpre_search_v");
    p.vpre_low_v = file.number("vpre_low_v");
    p.vpre_high_v = file.number("vpre_high_v");
    p.preset_tau_rise_s = file.number("preset_tau_rise_s");
    p.preset_tau_fall_s = file.number("preset_tau_fall_s");

    p.pfd_reset_s = file.number("pfd_reset_delay_s");

    p.up16_a = file.number("pump_up_code16_a");
    p.dn16_a = file.number("pump_dn_code16_a");
    p.up_delay_s = file.number("pump_up_delay_s");
    p.dn_delay_s = file.number("pump_dn_delay_s");
    p.pump_edge16_c = file.number("pump_edge_charge_code16_c");

    p.dac_unit16_a = file.number("dac_unit_code16_a");
    p.dac_gain0 = file.number("dac_gain_trim0");
    p.dac_gain32 = file.number("dac_gain_trim32");
    p.dac_gain63 = file.number("dac_gain_trim63");
    p.dac_inl_lsb = file.list("dac_inl_lsb", dac_codes);
    p.gate_on_s = file.number("dac_gate_on_delay_s");
    p.gate_off_s = file.number("dac_gate_off_delay_s");
    p.dac_pulse_v = file.list_of_at_least("dac_pulse_v", 2);
    const size_t levels = p.dac_pulse_v.size();
    p.dac_on_s = file.list("dac_current_on_delay_s", levels);
    p.dac_off_s = file.list("dac_current_off_delay_s", levels);
    p.dac_close34_c = file.list("dac_close_charge_code34_c", levels);
    p.dac_open34_c = file.list("dac_open_charge_code34_c", levels);
    p.dac_enable_tau_s = file.number("dac_enable_tau_s");
    p.dac_code_tau_s = file.number("dac_code_tau_s");

    p.sense_threshold16_v = file.number("sense_threshold_code16_v");
    p.sense_step_v = file.number("sense_trim_step_v");

    p.div_rise_s = file.number("div_rise_delay_s");
    p.div_fall_s = file.number("div_fall_delay_s");
    const double high = file.number("div_high_periods");
    p.div_high_periods = int(std::lround(high));
    if (p.div_high_periods != high || p.div_high_periods < 1 || p.div_high_periods > 3)
        throw ParameterError(path + ": div_high_periods must be a whole number from 1 to 3");
    p.win_rise_s = file.number("win_rise_delay_s");
    p.win_fall_s = file.number("win_fall_delay_s");
    const double win = file.number("win_high_periods");
    p.win_high_periods = int(std::lround(win));
    if (p.win_high_periods != win || p.win_high_periods < 1 || p.win_high_periods > 4)
        throw ParameterError(path + ": win_high_periods must be a whole number from 1 to 4");
    p.win_sample_s = file.number("win_sample_delay_s");
    if (!(p.win_sample_s >= 0 && p.win_sample_s < 0.5 / p.fref_hz))
        throw ParameterError(path + ": win_sample_delay_s must lie within the first half of the reference period");

    const std::vector<double> volts = file.list_of_at_least("vco_v", 3);
    p.vco_v = volts;
    p.vco_fit_error = 0;
    for (int band = 0; band < bands; band++) {
        const auto hz = file.list("vco_band" + std::to_string(band) + "_hz", volts.size());
        p.vco_hz.push_back(hz);
        fit_quadratic(volts, hz, p.vco_fit[band]);
        for (size_t k = 0; k < volts.size(); k++)
            p.vco_fit_error = std::max(p.vco_fit_error, std::fabs(p.vco_hz_at(band, volts[k]) / hz[k] - 1));
    }

    // sanity
    auto positive = [&](double x, const char* key) {
        if (!(x > 0))
            throw ParameterError(path + ": " + key + " must be positive");
    };
    positive(p.fref_hz, "fref_hz");
    positive(p.r_ohm, "filter_r_ohm");
    positive(p.c1_f, "filter_c1_f");
    positive(p.c2_f, "filter_c2_f");
    positive(p.up16_a, "pump_up_code16_a");
    positive(p.dn16_a, "pump_dn_code16_a");
    positive(p.dac_unit16_a, "dac_unit_code16_a");
    if (!(p.ref_duty > 0.3 && p.ref_duty < 0.7))
        throw ParameterError(path + ": ref_duty must lie between 0.3 and 0.7");

    // zero snaps the filter to the level
    auto preset = [&](double x, const char* key) {
        if (!(x >= 0 && x < 10e-6))
            throw ParameterError(path + ": " + key + " must lie between 0 and 10 us");
    };
    preset(p.preset_tau_rise_s, "preset_tau_rise_s");
    preset(p.preset_tau_fall_s, "preset_tau_fall_s");

    auto delay = [&](double x, const char* key) {
        if (!(x >= 0 && x < 2e-9))
            throw ParameterError(path + ": " + key + " must lie between 0 and 2 ns");
    };
    delay(p.up_delay_s, "pump_up_delay_s");
    delay(p.dn_delay_s, "pump_dn_delay_s");

    // The DAC pulse must end after it starts, also on the gate of about
    // 1.3 ns at 700 MHz.
    for (size_t k = 0; k < levels; k++) {
        if (k > 0 && !(p.dac_pulse_v[k] > p.dac_pulse_v[k - 1]))
            throw ParameterError(path + ": dac_pulse_v must rise");
        delay(p.dac_on_s[k], "dac_current_on_delay_s");
        delay(p.dac_off_s[k], "dac_current_off_delay_s");
        if (!(p.dac_on_s[k] - p.dac_off_s[k] < 1e-9))
            throw ParameterError(path + ": the DAC current's delays shorten its pulse by 1 ns or more");
    }

    auto settling = [&](double x, const char* key) {
        if (!(x >= 0 && x < 20e-6))
            throw ParameterError(path + ": " + key + " must lie between 0 and 20 us");
    };
    settling(p.dac_enable_tau_s, "dac_enable_tau_s");
    settling(p.dac_code_tau_s, "dac_code_tau_s");

    for (int band = 0; band < bands; band++)
        for (double v : p.vco_v)
            if (!(p.vco_hz_at(band, v) > 0 && p.vco_gain(band, v) > 0))
                throw ParameterError(path + ": ring band " + std::to_string(band) +
                                     " does not rise with the control voltage");
    return p;
}

}  // namespace ladfrac
