// ==============================================================================
// waveform.cpp    ngspice wrdata reader
// ==============================================================================

#include "waveform.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>

namespace ladmeas {

namespace {

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::vector<std::string_view> split_fields(std::string_view line)
{
    std::vector<std::string_view> fields;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && is_blank(line[i]))
            ++i;
        std::size_t begin = i;
        while (i < line.size() && !is_blank(line[i]))
            ++i;
        if (i > begin)
            fields.push_back(line.substr(begin, i - begin));
    }
    return fields;
}

// The buffer behind every field is null-terminated, so strtod stops at the
// blank or the end that closes the field.
bool parse_number(std::string_view field, double& value)
{
    char* end = nullptr;
    value = std::strtod(field.data(), &end);
    return end == field.data() + field.size() && std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

Waveform Waveform::read(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw Error("cannot open " + path);
    std::ostringstream contents;
    contents << file.rdbuf();
    const std::string text = contents.str();

    Waveform wave;
    wave.path_ = path;
    std::size_t line_number = 0;
    std::size_t position = 0;
    double value = 0.0;

    while (position < text.size()) {
        std::size_t newline = text.find('\n', position);
        if (newline == std::string::npos)
            newline = text.size();
        std::string_view line(text.data() + position, newline - position);
        position = newline + 1;
        ++line_number;

        const auto fields = split_fields(line);
        if (fields.empty())
            continue;

        // header
        if (wave.names_.empty()) {
            if (parse_number(fields.front(), value))
                throw Error(where(path, line_number) +
                            "first line holds numbers, not vector names (set wr_vecnames)");
            if (fields.front() != "time")
                throw Error(where(path, line_number) + "first vector is '" +
                            std::string(fields.front()) + "', not time");
            for (const auto& field : fields) {
                std::string name(field);
                for (const auto& seen : wave.names_) {
                    if (seen != name)
                        continue;
                    if (name == "time")
                        throw Error(where(path, line_number) +
                                    "time appears more than once (set wr_singlescale)");
                    throw Error(where(path, line_number) + "vector " + name +
                                " appears more than once");
                }
                wave.names_.push_back(name);
            }
            wave.columns_.resize(wave.names_.size());
            continue;
        }

        // data row
        if (fields.size() != wave.names_.size())
            throw Error(where(path, line_number) + "expected " +
                        std::to_string(wave.names_.size()) + " fields, found " +
                        std::to_string(fields.size()));
        for (std::size_t column = 0; column < fields.size(); ++column) {
            if (!parse_number(fields[column], value))
                throw Error(where(path, line_number) + "field " +
                            std::to_string(column + 1) + " '" +
                            std::string(fields[column]) + "' is not a number");
            wave.columns_[column].push_back(value);
        }
        const auto& time = wave.columns_.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where(path, line_number) + "time " + std::string(fields.front()) +
                        " does not increase");
    }

    if (wave.names_.empty())
        throw Error(path + ": file is empty");
    if (wave.columns_.front().size() < 2)
        throw Error(path + ": fewer than two data rows");
    return wave;
}

// ------------------------------------------------------------------------------
// Access
// ------------------------------------------------------------------------------

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return columns_[i];
    throw Error(path_ + ": no vector named " + name);
}

void Waveform::check_window(double t0, double t1) const
{
    std::ostringstream span;
    span.precision(9);
    span << "window " << t0 << " to " << t1;
    if (!(t0 < t1))
        throw Error(span.str() + " s is empty or reversed");
    if (t0 < start() || t1 > stop()) {
        span << " s lies outside the file's span " << start() << " to " << stop() << " s";
        throw Error(path_ + ": " + span.str());
    }
}

}  // namespace ladmeas
