#include "ami.hpp"

#include "stat_eye.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <dlfcn.h>
#include <exception>
#include <memory>
#include <set>
#include <sstream>

namespace nitideye {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

// DELAY AND CTLE

DelayLine::DelayLine(double delay, double step)
{
    if (!(delay >= 0.0) || !(step > 0.0) || !std::isfinite(delay / step))
        throw InputError("a delay line needs a delay of 0 or more and a positive step");
    double samples = delay / step;
    whole_ = static_cast<std::size_t>(samples);
    fraction_ = samples - static_cast<double>(whole_);
    history_.assign(whole_ + 2, 0.0);
}

void DelayLine::reset(double value)
{
    std::fill(history_.begin(), history_.end(), value);
}

// y[n] = (1 - f) x[n - m] + f x[n - m - 1] for a delay of (m + f) steps
double DelayLine::step(double input)
{
    std::size_t size = history_.size();
    head_ = (head_ + 1) % size;
    history_[head_] = input;
    double newer = history_[(head_ + size - whole_) % size];
    double older = history_[(head_ + size - whole_ - 1) % size];
    return (1.0 - fraction_) * newer + fraction_ * older;
}

CtleFilter::CtleFilter(const PlantParameters& parameters, double step)
    : gain_(parameters.ctle_gain),
      direct_(parameters.ctle_pole1 / parameters.ctle_zero),
      second_pole_(parameters.ctle_pole2, step),
      first_pole_(parameters.ctle_pole1, step),
      delay_(parameters.ctle_delay, step)
{
}

void CtleFilter::reset(double input)
{
    second_pole_.reset(input);
    first_pole_.reset(input);
    delay_.reset(gain_ * input);
}

double CtleFilter::step(double input)
{
    double low_passed = second_pole_.step(input);
    double lead_lag = direct_ * low_passed + (1.0 - direct_) * first_pole_.step(low_passed);
    return delay_.step(gain_ * lead_lag);
}

// CLOCK RECOVERY

BangBangCdr::BangBangCdr(double bit_time, double vote_late, double vote_early)
    : bit_time_(bit_time),
      vote_late_(vote_late),
      vote_early_(vote_early),
      integral_gain_(0.5 * (std::fabs(vote_late) + std::fabs(vote_early)) / 256.0),
      next_time_(0.5 * bit_time)
{
    if (!(bit_time > 0.0))
        throw InputError("the CDR needs a positive bit time");
}

void BangBangCdr::run(const double* values, std::size_t size, double start, double step,
                      std::vector<double>& clock_ticks)
{
    if (size == 0)
        return;
    double end = start + static_cast<double>(size - 1) * step;
    while (next_time_ <= end) {
        // A sample before this block lies between the last one and values[0].
        double position = (next_time_ - start) / step;
        double value;
        if (position < 0.0) {
            double fraction = has_last_ ? std::max(0.0, 1.0 + position) : 1.0;
            value = has_last_ ? last_value_ + fraction * (values[0] - last_value_) : values[0];
        } else {
            std::size_t i = std::min(static_cast<std::size_t>(position), size - 1);
            double fraction = position - static_cast<double>(i);
            value = i + 1 < size ? values[i] + fraction * (values[i + 1] - values[i]) : values[i];
        }
        int bit = value > 0.0 ? 1 : 0;

        if (next_is_data_) {
            clock_ticks.push_back(next_time_ - 0.5 * bit_time_);
            held_vote_ = pending_vote_;
            pending_vote_ = last_data_ < 0 ? none : alexander_vote(last_data_, last_edge_, bit);
            integral_ = std::clamp(integral_ + integral_gain_ * pending_vote_, -0.05, 0.05);
            last_data_ = bit;
        } else {
            last_edge_ = bit;
        }
        double step = vote_step(held_vote_, vote_late_, vote_early_);
        next_time_ += 0.5 * bit_time_ / ((1.0 + integral_) * (1.0 + step));
        next_is_data_ = !next_is_data_;
    }
    last_value_ = values[size - 1];
    has_last_ = true;
}

// PARAMETER STRING

namespace {

class Tokens {
public:
    explicit Tokens(const std::string& text) : text_(text) {}

    // "(" and ")" come back alone, a quoted string with its quotes, and ""
    // at the end of the text.
    std::string next()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        if (position_ >= text_.size())
            return "";
        char c = text_[position_];
        if (c == '(' || c == ')') {
            ++position_;
            return std::string(1, c);
        }
        std::size_t begin = position_;
        if (c == '"') {
            std::size_t close = text_.find('"', position_ + 1);
            if (close == std::string::npos)
                throw InputError("AMI parameters: unterminated string");
            position_ = close + 1;
            return text_.substr(begin, position_ - begin);
        }
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_]))
               && text_[position_] != '(' && text_[position_] != ')' && text_[position_] != '"')
            ++position_;
        return text_.substr(begin, position_ - begin);
    }

private:
    const std::string& text_;
    std::size_t position_ = 0;
};

bool is_name(const std::string& token)
{
    return !token.empty() && token != "(" && token != ")" && token[0] != '"';
}

bool is_quoted(const std::string& token)
{
    return token.size() >= 2 && token.front() == '"' && token.back() == '"';
}

// The number syntax of the .ami files, so that strtod never sees hex, nan or inf.
bool is_number(const std::string& token)
{
    std::size_t i = 0;
    std::size_t size = token.size();
    if (i < size && (token[i] == '+' || token[i] == '-'))
        ++i;
    std::size_t digits = 0;
    while (i < size && std::isdigit(static_cast<unsigned char>(token[i]))) {
        ++i;
        ++digits;
    }
    if (i < size && token[i] == '.') {
        ++i;
        while (i < size && std::isdigit(static_cast<unsigned char>(token[i]))) {
            ++i;
            ++digits;
        }
    }
    if (digits == 0)
        return false;
    if (i < size && (token[i] == 'e' || token[i] == 'E')) {
        ++i;
        if (i < size && (token[i] == '+' || token[i] == '-'))
            ++i;
        std::size_t exponent = 0;
        while (i < size && std::isdigit(static_cast<unsigned char>(token[i]))) {
            ++i;
            ++exponent;
        }
        if (exponent == 0)
            return false;
    }
    return i == size;
}

const char* const unbalanced = "AMI parameters: unbalanced parentheses, a \")\" is missing";

double* number_field(AmiParameters& parameters, const std::string& name)
{
    if (name == "noise_mv")
        return &parameters.noise_mv;
    if (name == "rj_ps")
        return &parameters.rj_ps;
    if (name == "dj_ps")
        return &parameters.dj_ps;
    if (name == "target_ber")
        return &parameters.target_ber;
    return nullptr;
}

void assign(AmiParameters& parameters, const std::string& name, const std::string& value)
{
    if (name == "corner") {
        if (!is_quoted(value))
            throw InputError("AMI parameters: corner must be a quoted string, \"tt\", \"ss\" or \"ff\"");
        std::string corner = value.substr(1, value.size() - 2);
        if (corner != "tt" && corner != "ss" && corner != "ff")
            throw InputError("AMI parameters: corner " + value + " is not one of tt, ss, ff");
        parameters.corner = corner;
        parameters.corner_given = true;
        return;
    }
    if (name == "plant_file") {
        if (!is_quoted(value) || value.size() < 3)
            throw InputError("AMI parameters: plant_file must be a quoted, non-empty path");
        parameters.plant_file = value.substr(1, value.size() - 2);
        return;
    }
    double* field = number_field(parameters, name);
    if (field == nullptr)
        throw InputError("AMI parameters: unknown parameter " + name);
    if (!is_number(value))
        throw InputError("AMI parameters: " + name + " must be a number, got " + value);
    double number = std::strtod(value.c_str(), nullptr);
    if (!std::isfinite(number))
        throw InputError("AMI parameters: " + name + " " + value + " is not a finite number");
    for (const AmiRange& range : ami_ranges()) {
        if (name == range.name && !(number >= range.minimum && number <= range.maximum)) {
            std::ostringstream text;
            text << "AMI parameters: " << name << " " << value << " lies outside its range "
                 << range.minimum << " to " << range.maximum;
            throw InputError(text.str());
        }
    }
    *field = number;
}

}  // namespace

const std::vector<AmiRange>& ami_ranges()
{
    static const std::vector<AmiRange> ranges = {
        {"noise_mv", 0.0, 50.0},
        {"rj_ps", 0.0, 50.0},
        {"dj_ps", 0.0, 333.0},
        {"target_ber", 1e-20, 1e-3},
    };
    return ranges;
}

AmiParameters parse_ami_parameters(const std::string& text)
{
    Tokens tokens(text);
    std::string token = tokens.next();
    if (token.empty())
        throw InputError("AMI parameters: the string is empty");
    if (token != "(")
        throw InputError("AMI parameters: expected \"(\" at the start, got \"" + token + "\"");
    std::string root = tokens.next();
    if (root != "nitideye_rx")
        throw InputError("AMI parameters: the root is \"" + root + "\", not nitideye_rx");

    AmiParameters parameters;
    std::set<std::string> seen;
    while (true) {
        token = tokens.next();
        if (token == ")")
            break;
        if (token.empty())
            throw InputError(unbalanced);
        if (token != "(")
            throw InputError("AMI parameters: expected a parameter or \")\", got \"" + token + "\"");
        std::string name = tokens.next();
        if (name.empty())
            throw InputError(unbalanced);
        if (!is_name(name))
            throw InputError("AMI parameters: a parameter has no name");
        std::vector<std::string> values;
        while ((token = tokens.next()) != ")") {
            if (token.empty())
                throw InputError(unbalanced);
            if (token == "(")
                throw InputError("AMI parameters: " + name + " holds a branch, not a value");
            values.push_back(token);
        }
        if (values.size() != 1)
            throw InputError("AMI parameters: " + name + " must have exactly one value");
        if (!seen.insert(name).second)
            throw InputError("AMI parameters: " + name + " is given twice");
        assign(parameters, name, values.front());
    }
    std::string rest = tokens.next();
    if (rest == ")")
        throw InputError("AMI parameters: unbalanced parentheses, a \")\" follows the closing one");
    if (!rest.empty())
        throw InputError("AMI parameters: \"" + rest + "\" follows the closing \")\"");
    return parameters;
}

double limiter_small_signal_gain(const PlantParameters& parameters)
{
    const std::vector<double>& input = parameters.limiter_in;
    const std::vector<double>& output = parameters.limiter_out;
    if (input.size() < 2 || input.size() != output.size() || !(input.front() < 0.0)
        || !(input.back() > 0.0))
        throw InputError("the limiter curve must span 0 V to give a small-signal gain");
    auto slope = [&](std::size_t upper) {
        return (output[upper] - output[upper - 1]) / (input[upper] - input[upper - 1]);
    };
    std::size_t above = static_cast<std::size_t>(
        std::upper_bound(input.begin(), input.end(), 0.0) - input.begin());
    std::size_t below = static_cast<std::size_t>(
        std::lower_bound(input.begin(), input.end(), 0.0) - input.begin());
    return 0.5 * (slope(below) + slope(above));
}

// RECEIVER

AmiReceiver::AmiReceiver(PlantParameters parameters, double sample_interval, double bit_time)
    : parameters_(std::move(parameters)),
      sample_interval_(sample_interval),
      ctle_(parameters_, sample_interval),
      curve_(parameters_.limiter_in, parameters_.limiter_out),
      limiter_gain_(limiter_small_signal_gain(parameters_)),
      pole_(parameters_.limiter_pole, sample_interval),
      limiter_delay_(parameters_.limiter_delay, sample_interval),
      clock_shift_(parameters_.limiter_delay + 1.0 / (2.0 * pi * parameters_.limiter_pole)),
      cdr_(bit_time, parameters_.vote_late, parameters_.vote_early)
{
    if (!(bit_time >= 2.0 * sample_interval))
        throw InputError("the bit time must hold at least two samples");
}

void AmiReceiver::equalise_impulse(double* impulse, std::size_t size) const
{
    CtleFilter ctle(parameters_, sample_interval_);
    ctle.reset(0.0);
    for (std::size_t n = 0; n < size; ++n)
        impulse[n] = ctle.step(impulse[n]);
}

void AmiReceiver::get_wave(double* wave, std::size_t size, std::vector<double>& clock_ticks)
{
    if (size == 0)
        return;

    // The chain starts settled at the first sample, so a waveform that does
    // not start at 0 V gives no start-up step.
    if (!started_) {
        ctle_.reset(wave[0]);
        double limited = curve_(parameters_.ctle_gain * wave[0]);
        pole_.reset(limited);
        limiter_delay_.reset(limited);
        started_ = true;
    }
    slicer_input_.resize(size);
    for (std::size_t n = 0; n < size; ++n) {
        wave[n] = ctle_.step(wave[n]);
        slicer_input_[n] = limiter_delay_.step(pole_.step(curve_(wave[n])));
    }

    // TICKS AT THE LIMITER INPUT
    std::size_t first = clock_ticks.size();
    double start = static_cast<double>(samples_done_) * sample_interval_;
    cdr_.run(slicer_input_.data(), size, start, sample_interval_, clock_ticks);
    for (std::size_t i = first; i < clock_ticks.size(); ++i)
        clock_ticks[i] -= clock_shift_;
    clock_ticks.erase(std::remove_if(clock_ticks.begin() + static_cast<long>(first), clock_ticks.end(),
                                     [](double tick) { return tick < 0.0; }),
                      clock_ticks.end());
    samples_done_ += static_cast<long long>(size);
}

}  // namespace nitideye

// IBIS-AMI ENTRY POINTS

namespace {

constexpr double picosecond = 1e-12;
constexpr double millivolt = 1e-3;
constexpr double bit_amplitude = 0.5;     // of a bit, against its pulse of a unit-step impulse

struct AmiMemory {
    nitideye::AmiReceiver receiver;
    std::string parameters_out;
    std::string message;
    std::vector<double> ticks;
    std::deque<double> unsent_ticks;   // ticks that did not fit a short block
};

char empty_parameters[] = "(nitideye_rx)";
thread_local std::string init_failure;

void report_failure(const std::string& text, void** handle, char** parameters_out, char** msg)
{
    try {
        init_failure = "nitideye_rx: " + text;
    } catch (...) {
        init_failure.clear();
    }
    if (handle != nullptr)
        *handle = nullptr;
    if (parameters_out != nullptr)
        *parameters_out = empty_parameters;
    if (msg != nullptr)
        *msg = init_failure.data();
}

// The shipped package keeps plant_<corner>.txt beside the library.
std::string library_folder()
{
    static const char marker = 0;
    Dl_info info;
    if (dladdr(&marker, &info) == 0 || info.dli_fname == nullptr)
        throw nitideye::InputError("cannot find the folder of the model library");
    std::string path = info.dli_fname;
    std::size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string describe(const nitideye::PlantParameters& p, const std::string& path,
                     const nitideye::AmiParameters& parameters, double limiter_gain)
{
    std::ostringstream text;
    text << "nitideye_rx: plant " << path << " at corner " << p.corner << ", CTLE gain "
         << p.ctle_gain << ", zero " << p.ctle_zero << " Hz, poles " << p.ctle_pole1 << " and "
         << p.ctle_pole2 << " Hz, limiter gain " << limiter_gain << " at 0 V, proportional steps "
         << p.vote_late * 100.0 << " % late and " << p.vote_early * 100.0 << " % early, noise "
         << parameters.noise_mv
         << " mV rms at the limiter input, RJ " << parameters.rj_ps << " ps rms, DJ "
         << parameters.dj_ps << " ps pp, target BER " << parameters.target_ber;
    return text.str();
}

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
              void** AMI_memory_handle, char** msg)
{
    try {
        if (AMI_memory_handle == nullptr)
            throw nitideye::InputError("no memory handle");
        if (AMI_parameters_in == nullptr)
            throw nitideye::InputError("no parameter string");
        if (row_size < 1 || aggressors < 0 || impulse_matrix == nullptr)
            throw nitideye::InputError("no impulse matrix");
        if (!std::isfinite(sample_interval) || !(sample_interval > 0.0) || !std::isfinite(bit_time))
            throw nitideye::InputError("sample interval and bit time must be positive");

        nitideye::AmiParameters parameters = nitideye::parse_ami_parameters(AMI_parameters_in);
        std::string path = parameters.plant_file.empty()
                               ? library_folder() + "/plant_" + parameters.corner + ".txt"
                               : parameters.plant_file;
        nitideye::PlantParameters plant = nitideye::read_plant_parameters(path);
        if (parameters.corner_given && plant.corner != parameters.corner)
            throw nitideye::InputError("plant " + path + " is at corner " + plant.corner + ", not "
                                       + parameters.corner);
        auto memory = std::make_unique<AmiMemory>(
            AmiMemory{nitideye::AmiReceiver(plant, sample_interval, bit_time), "", "", {}, {}, });
        double gain = memory->receiver.limiter_gain();
        memory->message = describe(plant, path, parameters, gain);

        // Every column, crosstalk included, passes the same CTLE.
        std::size_t rows = static_cast<std::size_t>(row_size);
        for (long column = 0; column <= aggressors; ++column)
            memory->receiver.equalise_impulse(impulse_matrix + column * row_size, rows);

        // The tool's impulse answers a unit step, so a bit of +-0.5 moves
        // the limiter input by half the pulse of the equalised impulse.
        nitideye::StatisticalEyeSettings settings;
        settings.noise_rms = parameters.noise_mv * millivolt;
        settings.jitter.random_rms_ui = parameters.rj_ps * picosecond / bit_time;
        settings.jitter.deterministic_pp_ui = parameters.dj_ps * picosecond / bit_time;
        settings.target_ber = parameters.target_ber;
        std::vector<double> pulse =
            nitideye::pulse_from_impulse(impulse_matrix, rows, sample_interval, bit_time);
        for (double& sample : pulse)
            sample *= bit_amplitude;
        nitideye::StatisticalEye eye =
            nitideye::statistical_eye(pulse, sample_interval, bit_time, settings);
        double ber_log10 = std::max(eye.ber_log10, nitideye::lowest_ber_log10);
        memory->parameters_out = "(nitideye_rx (eye_height_mv " + format_number(eye.height / millivolt)
                                 + ") (eye_width_ui " + format_number(eye.width_ui) + ") (ber_log10 "
                                 + format_number(ber_log10) + "))";
        memory->message += ", statistical eye " + format_number(eye.height / millivolt) + " mV by "
                           + format_number(eye.width_ui) + " UI at the limiter input";

        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = memory->parameters_out.data();
        if (msg != nullptr)
            *msg = memory->message.data();
        *AMI_memory_handle = memory.release();
        return 1;
    } catch (const std::exception& error) {
        report_failure(error.what(), AMI_memory_handle, AMI_parameters_out, msg);
    } catch (...) {
        report_failure("unknown error", AMI_memory_handle, AMI_parameters_out, msg);
    }
    return 0;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory)
{
    try {
        auto* memory = static_cast<AmiMemory*>(AMI_memory);
        if (memory == nullptr || wave == nullptr || wave_size < 1)
            return 0;
        memory->ticks.clear();
        memory->receiver.get_wave(wave, static_cast<std::size_t>(wave_size), memory->ticks);
        memory->unsent_ticks.insert(memory->unsent_ticks.end(), memory->ticks.begin(),
                                    memory->ticks.end());

        // The tool's clock_times array holds wave_size entries, the -1 included.
        if (clock_times == nullptr) {
            memory->unsent_ticks.clear();
        } else {
            long written = 0;
            while (written + 1 < wave_size && !memory->unsent_ticks.empty()) {
                clock_times[written++] = memory->unsent_ticks.front();
                memory->unsent_ticks.pop_front();
            }
            clock_times[written] = -1.0;
        }
        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = memory->parameters_out.data();
        return 1;
    } catch (...) {
        return 0;
    }
}

long AMI_Close(void* AMI_memory)
{
    delete static_cast<AmiMemory*>(AMI_memory);
    return 1;
}

}  // extern "C"
