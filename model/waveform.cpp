#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace nitideye {

namespace {

std::string lower(const std::string& text)
{
    std::string result = text;
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool is_blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

// Fields are parsed in place, because a lane file can hold millions.
double parse_field(const char* begin, const char* end, const std::string& source,
                   std::size_t line_number)
{
    char* stop = nullptr;
    errno = 0;
    double number = std::strtod(begin, &stop);
    if (stop != end || (errno == ERANGE && std::fabs(number) > 1.0) || !std::isfinite(number))
        return parse_number(std::string(begin, end), source + ":" + std::to_string(line_number));
    return number;
}

std::string format_time(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12 << " ps";
    return text.str();
}

}  // namespace

double parse_number(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw InputError(what + ": empty number");
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        throw InputError(what + ": \"" + text + "\" is not a number");
    if (errno == ERANGE && std::fabs(number) > 1.0)
        throw InputError(what + ": \"" + text + "\" is out of range");
    if (!std::isfinite(number))
        throw InputError(what + ": \"" + text + "\" is not finite");
    return number;
}

// TRACE

Trace::Trace(std::vector<double> time, std::vector<double> value, std::string name)
    : name_(std::move(name)), time_(std::move(time)), value_(std::move(value))
{
    if (time_.size() != value_.size())
        throw InputError(name_ + ": time and value differ in length");
    if (time_.size() < 2)
        throw InputError(name_ + ": fewer than 2 samples");
    for (std::size_t i = 0; i < time_.size(); ++i) {
        if (!std::isfinite(time_[i]) || !std::isfinite(value_[i]))
            throw InputError(name_ + ": sample " + std::to_string(i) + " is not finite");
        if (i > 0 && !(time_[i] > time_[i - 1]))
            throw InputError(name_ + ": time does not increase at sample " + std::to_string(i));
    }
}

double Trace::at(double t) const
{
    if (!covers(t))
        throw InputError(name_ + ": " + format_time(t) + " lies outside the waveform ("
                         + format_time(start()) + " to " + format_time(stop()) + ")");
    auto upper = std::upper_bound(time_.begin(), time_.end(), t);
    if (upper == time_.end())
        return value_.back();
    std::size_t i = static_cast<std::size_t>(upper - time_.begin());
    double fraction = (t - time_[i - 1]) / (time_[i] - time_[i - 1]);
    return value_[i - 1] + fraction * (value_[i] - value_[i - 1]);
}

std::vector<double> Trace::rising_crossings(double threshold, double from, double to) const
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < time_.size(); ++i) {
        if (time_[i] < from)
            continue;
        if (!(value_[i - 1] < threshold && value_[i] >= threshold))
            continue;
        double fraction = (threshold - value_[i - 1]) / (value_[i] - value_[i - 1]);
        double t = time_[i - 1] + fraction * (time_[i] - time_[i - 1]);
        if (t > to)
            break;
        if (t >= from)
            crossings.push_back(t);
    }
    return crossings;
}

Trace difference(const Trace& positive, const Trace& negative)
{
    if (positive.time() != negative.time())
        throw InputError(positive.name() + " and " + negative.name() + " have different time points");
    std::vector<double> value(positive.value().size());
    for (std::size_t i = 0; i < value.size(); ++i)
        value[i] = positive.value()[i] - negative.value()[i];
    return Trace(positive.time(), std::move(value), positive.name() + "-" + negative.name());
}

// WAVEFORM FILE

Waveform Waveform::read(const std::string& path, const std::vector<std::string>& columns)
{
    std::ifstream input(path);
    if (!input)
        throw InputError(path + ": cannot open");
    return parse(input, path, columns);
}

Waveform Waveform::parse(std::istream& input, const std::string& source,
                         const std::vector<std::string>& columns)
{
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(input, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty())
        throw InputError(source + ": empty file");
    if (lower(header[0]) != "time")
        throw InputError(source + ": first column is \"" + header[0] + "\", not time");
    for (std::size_t i = 0; i < header.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(header[i]) == lower(header[j]))
                throw InputError(source + ": column " + header[i]
                                 + " appears twice (was wr_singlescale set?)");

    // COLUMN SELECTION
    std::vector<std::size_t> selected;
    for (const std::string& name : columns) {
        auto found = std::find_if(header.begin(), header.end(),
                                  [&](const std::string& h) { return lower(h) == lower(name); });
        if (found == header.end())
            throw InputError(source + ": no column " + name);
        selected.push_back(static_cast<std::size_t>(found - header.begin()));
    }

    // ROWS
    Waveform waveform;
    waveform.names_ = columns;
    waveform.columns_.resize(columns.size());
    std::vector<double> row(header.size());
    while (std::getline(input, line)) {
        ++line_number;
        std::size_t count = 0;
        const char* cursor = line.c_str();
        while (true) {
            while (is_blank(*cursor))
                ++cursor;
            if (*cursor == '\0')
                break;
            const char* begin = cursor;
            while (*cursor != '\0' && !is_blank(*cursor))
                ++cursor;
            if (count < row.size())
                row[count] = parse_field(begin, cursor, source, line_number);
            ++count;
        }
        if (count == 0)
            continue;
        std::string where = source + ":" + std::to_string(line_number);
        if (count != header.size())
            throw InputError(where + ": " + std::to_string(count) + " fields, header has "
                             + std::to_string(header.size()));
        if (!waveform.time_.empty() && !(row[0] > waveform.time_.back()))
            throw InputError(where + ": time does not increase");
        waveform.time_.push_back(row[0]);
        for (std::size_t c = 0; c < selected.size(); ++c)
            waveform.columns_[c].push_back(row[selected[c]]);
    }
    if (waveform.time_.size() < 2)
        throw InputError(source + ": fewer than 2 rows");
    return waveform;
}

Trace Waveform::trace(const std::string& column) const
{
    for (std::size_t c = 0; c < names_.size(); ++c)
        if (lower(names_[c]) == lower(column))
            return Trace(time_, columns_[c], column);
    throw InputError("column " + column + " was not read");
}

std::vector<std::string> split_column_list(const std::string& list)
{
    std::vector<std::string> names;
    std::string current;
    int depth = 0;
    for (char c : list) {
        if (c == '(')
            ++depth;
        else if (c == ')')
            --depth;
        if (c == ',' && depth == 0) {
            names.push_back(current);
            current.clear();
        } else {
            current += c;
        }
    }
    names.push_back(current);
    for (const std::string& name : names)
        if (name.empty())
            throw InputError("empty name in column list \"" + list + "\"");
    if (depth != 0)
        throw InputError("unbalanced parentheses in column list \"" + list + "\"");
    return names;
}

}  // namespace nitideye
