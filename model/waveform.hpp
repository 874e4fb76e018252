#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace nitideye {

// Thrown for any missing, empty, garbled or inconsistent input.
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One signal against time, in seconds, sampled at strictly increasing
// times and linearly interpolated between samples.
class Trace {
public:
    Trace(std::vector<double> time, std::vector<double> value, std::string name = "trace");

    const std::string& name() const { return name_; }
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& value() const { return value_; }
    double start() const { return time_.front(); }
    double stop() const { return time_.back(); }
    bool covers(double t) const { return t >= start() && t <= stop(); }

    double at(double t) const;

    // Times where the signal passes from below the threshold to at or
    // above it, interpolated, restricted to [from, to].
    std::vector<double> rising_crossings(double threshold, double from, double to) const;

private:
    std::string name_;
    std::vector<double> time_;
    std::vector<double> value_;
};

Trace difference(const Trace& positive, const Trace& negative);

// An ngspice wrdata file written with wr_singlescale and wr_vecnames: one
// line of column names, the first of them "time", then rows of numbers.
// Only the requested columns are kept, but every field of every row is
// checked.
class Waveform {
public:
    static Waveform read(const std::string& path, const std::vector<std::string>& columns);
    static Waveform parse(std::istream& input, const std::string& source,
                          const std::vector<std::string>& columns);

    const std::vector<double>& time() const { return time_; }
    Trace trace(const std::string& column) const;

private:
    std::vector<double> time_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// Splits "a,b,v(c,d)" at the commas that are outside parentheses.
std::vector<std::string> split_column_list(const std::string& list);

double parse_number(const std::string& text, const std::string& what);

}  // namespace nitideye
