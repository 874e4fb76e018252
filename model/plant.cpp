#include "plant.hpp"

#include "phase.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <fstream>
#include <map>
#include <sstream>

namespace nitideye {

namespace {

constexpr double picosecond = 1e-12;
constexpr double nanosecond = 1e-9;
constexpr double microsecond = 1e-6;
constexpr double millivolt = 1e-3;
constexpr double megahertz = 1e6;
constexpr double pi = 3.14159265358979323846;
constexpr int slots_a_word = 16;       // D0 E0 D1 E1 ... D7 E7
constexpr int grid_points_a_bit = 32;
constexpr int detector_block_points = 8 * grid_points_a_bit;

// PARAMETER FILE

std::string format_number(double value);

struct Entry {
    std::vector<std::string> values;
    std::size_t line = 0;
};

class ParameterReader {
public:
    ParameterReader(std::map<std::string, Entry> entries, std::string source)
        : entries_(std::move(entries)), source_(std::move(source))
    {
    }

    const Entry& entry(const std::string& key) const { return entries_.at(key); }

    [[noreturn]] void fail(const std::string& key, const std::string& message) const
    {
        throw InputError(source_ + ":" + std::to_string(entry(key).line) + ": " + key + ": "
                         + message);
    }

    std::vector<double> list(const std::string& key, std::size_t minimum) const
    {
        const Entry& found = entry(key);
        if (found.values.size() < minimum)
            fail(key, std::to_string(found.values.size()) + " values, at least "
                          + std::to_string(minimum) + " expected");
        std::vector<double> numbers;
        for (const std::string& value : found.values)
            numbers.push_back(parse_number(value, source_ + ":" + std::to_string(found.line)
                                                      + ": " + key));
        return numbers;
    }

    std::vector<double> list_of(const std::string& key, std::size_t length) const
    {
        std::vector<double> numbers = list(key, 1);
        if (numbers.size() != length)
            fail(key, std::to_string(numbers.size()) + " values, " + std::to_string(length)
                          + " expected");
        return numbers;
    }

    double number(const std::string& key) const { return list_of(key, 1).front(); }

    double positive(const std::string& key) const
    {
        double value = number(key);
        if (!(value > 0.0))
            fail(key, "must be positive");
        return value;
    }

    double within(const std::string& key, double most) const
    {
        double value = positive(key);
        if (!(value < most))
            fail(key, "must lie below " + format_number(most));
        return value;
    }

    double non_negative(const std::string& key) const
    {
        double value = number(key);
        if (value < 0.0)
            fail(key, "must not be negative");
        return value;
    }

private:
    std::map<std::string, Entry> entries_;
    std::string source_;
};

const std::vector<std::string>& parameter_keys()
{
    static const std::vector<std::string> keys = {
        "corner", "bit_time_ps", "pulse_step_ps", "pulse_start_ps", "pulse_mv",
        "ctle_gain", "ctle_zero_hz", "ctle_pole1_hz", "ctle_pole2_hz", "ctle_delay_ps",
        "limiter_in_mv", "limiter_out_mv", "limiter_pole_hz", "limiter_delay_ps",
        "tap_to_decision_ps", "bump_to_slicer_ps", "ring_band_mhz", "ring_fine_codes",
        "ring_fine_ratio", "ring_vote_late_pct", "ring_vote_early_pct", "word_launch_ps",
        "integrator_mv", "sd_assert_mvppd", "sd_release_mvppd", "sd_assert_ns", "sd_release_ns",
        "offset_drift_mv_per_us", "offset_range_mv", "offset_corner_hz", "offset_average_hz",
    };
    return keys;
}

std::string format_number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<double> scaled(std::vector<double> values, double unit)
{
    for (double& value : values)
        value *= unit;
    return values;
}

}  // namespace

PlantParameters read_plant_parameters(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw InputError(path + ": cannot open");
    return parse_plant_parameters(input, path);
}

PlantParameters parse_plant_parameters(std::istream& input, const std::string& source)
{
    // LINES
    std::map<std::string, Entry> entries;
    std::string line;
    std::size_t line_number = 0;
    const std::vector<std::string>& keys = parameter_keys();
    while (std::getline(input, line)) {
        ++line_number;
        std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        std::string where = source + ":" + std::to_string(line_number);
        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw InputError(where + ": expected key = value, got \"" + text + "\"");
        std::string key = trim(text.substr(0, equals));
        if (std::find(keys.begin(), keys.end(), key) == keys.end())
            throw InputError(where + ": unknown key \"" + key + "\"");
        if (entries.count(key) != 0)
            throw InputError(where + ": " + key + ": given twice (first on line "
                             + std::to_string(entries[key].line) + ")");
        Entry entry;
        entry.line = line_number;
        std::istringstream fields(text.substr(equals + 1));
        std::string field;
        while (fields >> field)
            entry.values.push_back(field);
        if (entry.values.empty())
            throw InputError(where + ": " + key + ": no value");
        entries.emplace(key, std::move(entry));
    }
    std::string missing;
    for (const std::string& key : keys)
        if (entries.count(key) == 0)
            missing += (missing.empty() ? "" : ", ") + key;
    if (!missing.empty())
        throw InputError(source + ": missing " + missing);

    ParameterReader reader(std::move(entries), source);
    PlantParameters p;

    // CORNER AND FRONT END
    const Entry& corner = reader.entry("corner");
    if (corner.values.size() != 1
        || (corner.values[0] != "tt" && corner.values[0] != "ss" && corner.values[0] != "ff"))
        reader.fail("corner", "must be one of tt, ss, ff");
    p.corner = corner.values[0];

    p.bit_time = reader.positive("bit_time_ps") * picosecond;
    p.pulse_step = reader.positive("pulse_step_ps") * picosecond;
    p.pulse_start = reader.number("pulse_start_ps") * picosecond;
    p.pulse = scaled(reader.list("pulse_mv", 2), millivolt);
    p.ctle_gain = reader.positive("ctle_gain");
    p.ctle_zero = reader.positive("ctle_zero_hz");
    p.ctle_pole1 = reader.positive("ctle_pole1_hz");
    p.ctle_pole2 = reader.positive("ctle_pole2_hz");
    p.ctle_delay = reader.non_negative("ctle_delay_ps") * picosecond;

    // LIMITER
    p.limiter_in = scaled(reader.list("limiter_in_mv", 2), millivolt);
    p.limiter_out = scaled(reader.list_of("limiter_out_mv", p.limiter_in.size()), millivolt);
    for (std::size_t i = 1; i < p.limiter_in.size(); ++i)
        if (!(p.limiter_in[i] > p.limiter_in[i - 1]))
            reader.fail("limiter_in_mv", "does not increase at value " + std::to_string(i + 1));
    for (std::size_t i = 1; i < p.limiter_out.size(); ++i)
        if (p.limiter_out[i] < p.limiter_out[i - 1])
            reader.fail("limiter_out_mv", "falls at value " + std::to_string(i + 1));
    if (!(p.limiter_out.back() > p.limiter_out.front()))
        reader.fail("limiter_out_mv", "does not increase");
    p.limiter_pole = reader.positive("limiter_pole_hz");
    p.limiter_delay = reader.non_negative("limiter_delay_ps") * picosecond;
    p.tap_to_decision = reader.number("tap_to_decision_ps") * picosecond;
    p.bump_to_slicer = reader.number("bump_to_slicer_ps") * picosecond;

    // RING
    std::vector<double> bands = reader.list_of("ring_band_mhz", ring_bands);
    for (int band = 0; band < ring_bands; ++band) {
        if (!(bands[band] > 0.0))
            reader.fail("ring_band_mhz", "band " + std::to_string(band) + " is not positive");
        p.ring_band[band] = bands[band] * megahertz;
    }
    std::vector<double> codes = reader.list("ring_fine_codes", 2);
    for (std::size_t i = 0; i < codes.size(); ++i) {
        double code = codes[i];
        if (code != std::floor(code) || code < 0 || code >= fine_codes)
            reader.fail("ring_fine_codes", "value " + std::to_string(i + 1)
                                               + " is not a code from 0 to 255");
        if (i > 0 && !(code > codes[i - 1]))
            reader.fail("ring_fine_codes", "does not increase at value " + std::to_string(i + 1));
        p.ring_fine_codes.push_back(static_cast<int>(code));
    }
    auto mid = std::find(p.ring_fine_codes.begin(), p.ring_fine_codes.end(), fine_mid_code);
    if (mid == p.ring_fine_codes.end())
        reader.fail("ring_fine_codes", "does not contain 128");
    p.ring_fine_ratio = reader.list_of("ring_fine_ratio", codes.size());
    for (double ratio : p.ring_fine_ratio)
        if (!(ratio > 0.0))
            reader.fail("ring_fine_ratio", "must be positive");
    if (std::fabs(p.ring_fine_ratio[mid - p.ring_fine_codes.begin()] - 1.0) > 1e-6)
        reader.fail("ring_fine_ratio", "must be 1 at code 128");
    RingOscillator extended(p);
    if (!(extended.fine_ratio(0) > 0.0) || !(extended.fine_ratio(fine_codes - 1) > 0.0))
        reader.fail("ring_fine_ratio", "extends to a frequency that is not positive at code 0 or 255");

    // A late step at or below the early one is read, because a detector with
    // swapped outputs measures it and the loop must then fail to lock.
    auto read_step = [&](const std::string& key) {
        double step = reader.number(key);
        if (!(std::fabs(step) < 100.0))
            reader.fail(key, "must lie between -100 and 100");
        return step / 100.0;
    };
    p.vote_late = read_step("ring_vote_late_pct");
    p.vote_early = read_step("ring_vote_early_pct");
    p.word_launch = reader.number("word_launch_ps") * picosecond;
    p.integrator = reader.number("integrator_mv") * millivolt;

    // SIGNAL DETECT AND OFFSET LOOP
    p.sd_assert = reader.within("sd_assert_mvppd", 2000.0) * millivolt;
    p.sd_release = reader.within("sd_release_mvppd", 2000.0) * millivolt;
    if (p.sd_release > p.sd_assert)
        reader.fail("sd_release_mvppd", "must not lie above sd_assert_mvppd");
    p.sd_assert_time = reader.within("sd_assert_ns", 1e6) * nanosecond;
    p.sd_release_time = reader.within("sd_release_ns", 1e6) * nanosecond;
    p.offset_drift = reader.within("offset_drift_mv_per_us", 1000.0) * millivolt / microsecond;
    p.offset_range = reader.within("offset_range_mv", 1000.0) * millivolt;
    p.offset_corner = reader.within("offset_corner_hz", 1e9);
    p.offset_average = reader.within("offset_average_hz", 1e12);
    return p;
}

// FRONT END

PulseResponse::PulseResponse(std::vector<double> samples, double start, double step)
    : samples_(std::move(samples)), start_(start), step_(step), rate_(1.0 / step)
{
    if (samples_.size() < 2 || !(step_ > 0.0))
        throw InputError("a pulse response needs 2 samples and a positive step");
}

double PulseResponse::at(double t) const
{
    double position = (t - start_) * rate_;
    if (position < 0.0)
        return 0.0;
    double last = static_cast<double>(samples_.size() - 1);
    if (position > last)
        return 0.0;
    if (position == last)
        return samples_.back();
    std::size_t i = static_cast<std::size_t>(position);
    double fraction = position - static_cast<double>(i);
    return samples_[i] + fraction * (samples_[i + 1] - samples_[i]);
}

Transmitter::Transmitter(unsigned seed) : prbs_(seed)
{
}

Transmitter Transmitter::pattern(std::vector<double> levels)
{
    Transmitter transmitter(0x7f);
    transmitter.pattern_ = true;
    transmitter.levels_ = std::move(levels);
    return transmitter;
}

void Transmitter::set_payload(int order)
{
    if (order != 7 && order != 31)
        throw InputError("payload must be 7 or 31 (PRBS7 or PRBS31), got " + std::to_string(order));
    payload_ = order;
}

const double* Transmitter::levels_through(long long last)
{
    std::size_t size = static_cast<std::size_t>(std::max<long long>(last, 0)) + 1;
    while (levels_.size() < size) {
        if (pattern_) {
            levels_.push_back(0.0);
            continue;
        }
        std::uint8_t bit = prbs_.next();
        std::uint8_t long_bit = prbs31_.next();
        if (payload_ == 31)
            bit = long_bit;
        if (idle_)
            levels_.push_back(0.0);
        else
            levels_.push_back(bit == 1 && !static_ ? 1.0 : -1.0);
    }
    return levels_.data();
}

double front_end_signal(const PulseResponse& pulse, double bit_time, double t,
                        Transmitter& transmitter)
{
    long long first = std::max<long long>(
        0, static_cast<long long>(std::ceil((t - pulse.stop()) / bit_time)));
    long long last = static_cast<long long>(std::floor((t - pulse.start()) / bit_time));
    if (last < first)
        return 0.0;
    const double* level = transmitter.levels_through(last);
    double sum = 0.0;
    for (long long k = first; k <= last; ++k)
        sum += level[k] * pulse.at(t - static_cast<double>(k) * bit_time);
    return sum;
}

LimiterCurve::LimiterCurve(std::vector<double> input, std::vector<double> output)
    : input_(std::move(input)), output_(std::move(output))
{
    if (input_.size() < 2 || input_.size() != output_.size())
        throw InputError("a limiter curve needs 2 points and equal lengths");
}

double LimiterCurve::operator()(double x) const
{
    if (x <= input_.front())
        return output_.front();
    if (x >= input_.back())
        return output_.back();
    std::size_t i = static_cast<std::size_t>(
        std::upper_bound(input_.begin(), input_.end(), x) - input_.begin());
    double fraction = (x - input_[i - 1]) / (input_[i] - input_[i - 1]);
    return output_[i - 1] + fraction * (output_[i] - output_[i - 1]);
}

FirstOrderLowPass::FirstOrderLowPass(double pole_hz, double step)
{
    if (!(pole_hz > 0.0) || !(step > 0.0))
        throw InputError("a low-pass needs a positive pole and step");
    double tau = 1.0 / (2.0 * pi * pole_hz);
    decay_ = std::exp(-step / tau);
    ramp_ = (1.0 - decay_) * tau / step;
}

void FirstOrderLowPass::reset(double value)
{
    input_ = value;
    output_ = value;
}

double FirstOrderLowPass::step(double input)
{
    output_ = decay_ * output_ + input - decay_ * input_ - ramp_ * (input - input_);
    input_ = input;
    return output_;
}

double peak_time(const std::vector<double>& samples, double start, double step)
{
    std::size_t i = static_cast<std::size_t>(
        std::max_element(samples.begin(), samples.end()) - samples.begin());
    double offset = 0.0;
    if (i > 0 && i + 1 < samples.size()) {
        double curvature = samples[i - 1] - 2.0 * samples[i] + samples[i + 1];
        if (curvature < 0.0)
            offset = 0.5 * (samples[i - 1] - samples[i + 1]) / curvature;
    }
    return start + (static_cast<double>(i) + offset) * step;
}

double transition_centre(const PulseResponse& pulse, double bit_time, double step)
{
    if (!(bit_time > 0.0) || !(step > 0.0))
        throw InputError("transition centre needs a positive bit time and step");
    auto transition = [&](double t) {
        double sum = 0.0;
        for (double shifted = t; shifted >= pulse.start(); shifted -= bit_time)
            sum += pulse.at(shifted);
        for (double shifted = t + bit_time; shifted <= pulse.stop(); shifted += bit_time)
            sum -= pulse.at(shifted);
        return sum;
    };

    std::vector<double> samples;
    for (double t = pulse.start(); t <= pulse.stop(); t += step)
        samples.push_back(pulse.at(t));
    double peak = peak_time(samples, pulse.start(), step);

    double crossing = std::numeric_limits<double>::quiet_NaN();
    double previous = transition(pulse.start() - bit_time);
    for (double t = pulse.start() - bit_time + step; t <= peak; t += step) {
        double value = transition(t);
        if (previous < 0.0 && value >= 0.0)
            crossing = t - step * value / (value - previous);
        previous = value;
    }
    if (std::isnan(crossing))
        throw InputError("the pulse response gives no rising transition before its peak");
    return crossing + 0.5 * bit_time;
}

// CLOCK RECOVERY

RingOscillator::RingOscillator(const PlantParameters& parameters)
    : band_(parameters.ring_band),
      codes_(parameters.ring_fine_codes),
      ratio_(parameters.ring_fine_ratio),
      vote_late_(parameters.vote_late),
      vote_early_(parameters.vote_early)
{
    if (codes_.size() < 2 || codes_.size() != ratio_.size())
        throw InputError("the fine table needs 2 codes and a ratio for each");
}

double RingOscillator::fine_ratio(int fine) const
{
    std::size_t upper = static_cast<std::size_t>(
        std::upper_bound(codes_.begin(), codes_.end(), fine) - codes_.begin());
    upper = std::clamp<std::size_t>(upper, 1, codes_.size() - 1);
    double fraction = static_cast<double>(fine - codes_[upper - 1])
                      / static_cast<double>(codes_[upper] - codes_[upper - 1]);
    return ratio_[upper - 1] + fraction * (ratio_[upper] - ratio_[upper - 1]);
}

double RingOscillator::frequency(int band, int fine, int vote) const
{
    if (band < 0 || band >= ring_bands)
        throw InputError("band code " + std::to_string(band) + " lies outside 0 to 31");
    if (fine < 0 || fine >= fine_codes)
        throw InputError("fine code " + std::to_string(fine) + " lies outside 0 to 255");
    return band_[band] * fine_ratio(fine) * (1.0 + vote_step(vote, vote_late_, vote_early_)) * scale_;
}

Vote alexander_vote(int a, int e, int b)
{
    if (a == b)
        return none;
    return e == b ? late : early;
}

// BIT CLOCK

BitClock::BitClock(double data_bit_time, double bit_time)
    : data_bit_time_(data_bit_time), bit_time_(bit_time)
{
}

void BitClock::set_sinusoid(double amplitude_ui, double frequency, double phase)
{
    if (!std::isfinite(amplitude_ui) || amplitude_ui < 0.0)
        throw InputError("sinusoidal jitter amplitude must be finite and not negative");
    if (!std::isfinite(frequency) || !(frequency > 0.0))
        throw InputError("sinusoidal jitter frequency must be positive");
    if (!std::isfinite(phase))
        throw InputError("sinusoidal jitter phase must be finite");
    if (!(2.0 * pi * frequency * amplitude_ui * bit_time_ < 1.0))
        throw InputError("sinusoidal jitter slope 2 pi f A T must stay under 1");
    amplitude_ = amplitude_ui * bit_time_;
    angular_ = 2.0 * pi * frequency;
    phase_ = phase;
    starts_.clear();
}

double BitClock::start(long long bit)
{
    if (!jittered())
        return static_cast<double>(bit) * data_bit_time_;
    if (bit < 0)
        return solve(bit);
    while (starts_.size() <= static_cast<std::size_t>(bit))
        starts_.push_back(solve(static_cast<long long>(starts_.size())));
    return starts_[static_cast<std::size_t>(bit)];
}

// Newton steps on t - k T_d - A T sin(w t + theta), which rises because its
// slope stays under 1.
double BitClock::solve(long long bit) const
{
    double target = static_cast<double>(bit) * data_bit_time_;
    double t = target + amplitude_ * std::sin(angular_ * target + phase_);
    for (int iteration = 0; iteration < 50; ++iteration) {
        double angle = angular_ * t + phase_;
        double error = t - target - amplitude_ * std::sin(angle);
        double next = t - error / (1.0 - amplitude_ * angular_ * std::cos(angle));
        bool settled = std::fabs(next - t) <= 1e-7 * picosecond;
        t = next;
        if (settled)
            break;
    }
    return t;
}

// PLANT

Plant::Plant(PlantParameters parameters, double data_ppm, unsigned seed)
    : parameters_(std::move(parameters)),
      pulse_(parameters_.pulse, parameters_.pulse_start, parameters_.pulse_step),
      curve_(parameters_.limiter_in, parameters_.limiter_out),
      ring_(parameters_),
      pole_(parameters_.limiter_pole, parameters_.bit_time / grid_points_a_bit),
      transmitter_(seed == 0 ? 0x7fu : seed),
      clock_(parameters_.bit_time, parameters_.bit_time)
{
    if (!std::isfinite(data_ppm) || !(std::fabs(data_ppm) < 1e5))
        throw InputError("data offset must be a finite number of ppm under 100000");
    data_bit_time_ = parameters_.bit_time / (1.0 + data_ppm * 1e-6);
    clock_ = BitClock(data_bit_time_, parameters_.bit_time);
    grid_step_ = parameters_.bit_time / grid_points_a_bit;

    // The eye centre is taken from the pulse as the slicer sees it, so the
    // pulse goes through the output pole and delay. The static curve is left
    // out because it is odd and keeps the crossings where they are.
    FirstOrderLowPass pulse_pole(parameters_.limiter_pole, parameters_.pulse_step);
    pulse_pole.reset(0.0);
    double tau = 1.0 / (2.0 * pi * parameters_.limiter_pole);
    std::size_t tail = static_cast<std::size_t>(std::ceil(10.0 * tau / parameters_.pulse_step));
    std::vector<double> filtered;
    for (std::size_t j = 0; j < parameters_.pulse.size() + tail; ++j)
        filtered.push_back(pulse_pole.step(j < parameters_.pulse.size() ? parameters_.pulse[j] : 0.0));
    PulseResponse slicer_pulse(filtered, parameters_.pulse_start, parameters_.pulse_step);
    eye_centre_ = transition_centre(slicer_pulse, parameters_.bit_time, parameters_.pulse_step)
                  + parameters_.limiter_delay;

    // Enough bits go out before the first sample that the pulse history is
    // whole and the pole has settled from its starting value.
    double settled = pulse_.stop() + parameters_.limiter_delay + 10.0 * tau + grid_step_;
    preroll_bits_ = std::max<long long>(
        2, static_cast<long long>(std::ceil((settled - eye_centre_) / data_bit_time_)) + 1);
    place_first_sample(0.25);

    // The loop's corner is that of an integrator behind the limiter's small-signal gain at 0.
    double gain = (curve_(1e-6) - curve_(-1e-6)) / 2e-6;
    if (!(gain > 0.0))
        throw InputError("the limiter curve has no gain at 0, so the offset loop has no corner");
    integrator_gain_ = 2.0 * pi * parameters_.offset_corner / gain;
    average_decay_ = std::exp(-2.0 * pi * parameters_.offset_average * grid_step_);
}

void Plant::place_first_sample(double phase_ui)
{
    first_sample_ = eye_centre_ + (static_cast<double>(preroll_bits_) + fold_ui(phase_ui))
                                      * data_bit_time_;
    next_sample_ = first_sample_;
}

void Plant::set_ring_scale(double scale)
{
    if (!std::isfinite(scale) || scale < 0.0)
        throw InputError("ring_scale must be finite and not negative");
    ring_.set_scale(scale);
}

void Plant::set_start_phase(double phase_ui)
{
    if (clocked_)
        throw InputError("start_phase_ui can only be set before the first word");
    if (!std::isfinite(phase_ui))
        throw InputError("start_phase_ui must be finite");
    place_first_sample(phase_ui);
}

void Plant::set_sinusoidal_jitter(double amplitude_ui, double frequency, double phase)
{
    if (clocked_)
        throw InputError("sinusoidal jitter can only be set before the first word");
    clock_.set_sinusoid(amplitude_ui, frequency, phase);
}

void Plant::inject_errors(long long count)
{
    if (count < 0)
        throw InputError("inject_errors must not be negative");
    errors_left_ = count;
}

void Plant::inject_error_burst(long long count)
{
    if (count < 0)
        throw InputError("error_burst must not be negative");
    burst_left_ = count;
    burst_position_ = 0;
}

void Plant::stop_ring(double duration)
{
    if (!std::isfinite(duration) || !(duration > 0.0))
        throw InputError("ring_stop_us must be finite and positive");

    // Round up, with a little slack so that an exact number of words given
    // in microseconds does not gain a word from rounding.
    double words = std::max(1.0, std::ceil(duration / stopped_wait() - 1e-9));
    constexpr double most = static_cast<double>(std::numeric_limits<long long>::max() / 2);
    stopped_words_ = static_cast<long long>(std::min(words, most));
}

void Plant::set_slicer_offset(Slicer slicer, double offset)
{
    if (!std::isfinite(offset))
        throw InputError("slicer offset must be finite");
    slicer_offsets_[static_cast<std::size_t>(slicer)] = offset;
}

double Plant::jittered_signal(double t)
{
    double reach = clock_.amplitude();
    long long first = std::max<long long>(
        0, static_cast<long long>(std::ceil((t - pulse_.stop() - reach) / data_bit_time_)));
    long long last = static_cast<long long>(std::floor((t - pulse_.start() + reach) / data_bit_time_));
    if (last < first)
        return 0.0;
    const double* level = transmitter_.levels_through(last);
    double sum = 0.0;
    for (long long k = first; k <= last; ++k)
        sum += level[k] * pulse_.at(t - clock_.start(k));
    return sum;
}

void Plant::advance_grid(double target)
{
    auto signal_at = [this](long long index) {
        double time = static_cast<double>(index) * grid_step_;
        double signal = clock_.jittered() ? jittered_signal(time)
                                          : front_end_signal(pulse_, data_bit_time_, time, transmitter_);
        detect(index, signal);
        return signal + offset_;
    };
    if (!started_) {
        started_ = true;
        grid_index_ = static_cast<long long>(std::ceil(pulse_.stop() / grid_step_));
        grid_current_ = curve_(signal_at(grid_index_));
        grid_previous_ = grid_current_;
        pole_.reset(grid_current_);
    }
    while (static_cast<double>(grid_index_) * grid_step_ < target) {
        ++grid_index_;
        grid_previous_ = grid_current_;
        grid_current_ = pole_.step(curve_(signal_at(grid_index_)));
        integrate(grid_current_);
    }
}

// The detector is AC coupled, so it reads the swing of the limiter input over a block of 8 bit
// times, and a static or zero input has none. A level holds from the start of the block that
// first shows it.
void Plant::detect(long long index, double signal)
{
    block_high_ = std::max(block_high_, signal);
    block_low_ = std::min(block_low_, signal);
    if ((index + 1) % detector_block_points != 0)
        return;
    double end = static_cast<double>(index) * grid_step_;
    double start = end - static_cast<double>(detector_block_points - 1) * grid_step_;
    double level = block_high_ - block_low_;
    block_high_ = signal;
    block_low_ = signal;

    bool switching = signal_detect_ ? level < parameters_.sd_release : level >= parameters_.sd_assert;
    if (!switching) {
        sd_since_ = -1.0;
        return;
    }
    if (sd_since_ < 0.0)
        sd_since_ = start;
    double needed = signal_detect_ ? parameters_.sd_release_time : parameters_.sd_assert_time;
    if (end - sd_since_ >= needed) {
        signal_detect_ = !signal_detect_;
        sd_since_ = -1.0;
    }
}

// The integrator slews at the measured drift on a static input and is linear about its null, so
// its rate is the small-signal rate clamped at the drift.
void Plant::integrate(double limited)
{
    offset_average_ = average_decay_ * offset_average_ + (1.0 - average_decay_) * limited;
    double rate = std::clamp(-integrator_gain_ * offset_average_, -parameters_.offset_drift,
                             parameters_.offset_drift);
    offset_ = std::clamp(offset_ + rate * grid_step_, -parameters_.offset_range, parameters_.offset_range);
}

double Plant::slicer_input(double t)
{
    double target = t - parameters_.limiter_delay;
    advance_grid(target);
    double fraction = 1.0 - (static_cast<double>(grid_index_) * grid_step_ - target) / grid_step_;
    fraction = std::clamp(fraction, 0.0, 1.0);
    return grid_previous_ + fraction * (grid_current_ - grid_previous_);
}

bool Plant::next_word(int band, int fine, bool cdr_enable, PlantWord& word)
{
    ring_.frequency(band, fine, none);
    clocked_ = true;

    // STOPPED RING
    // The front end is stepped through the stop so that a setting made
    // during it acts on the bits of its own time.
    if (stopped_words_ > 0 || ring_.scale() == 0.0) {
        if (stopped_words_ > 0)
            --stopped_words_;
        next_sample_ += stopped_wait();
        advance_grid(next_sample_ - parameters_.limiter_delay);
        word.period = stopped_wait();
        return false;
    }

    // SAMPLES
    PlantWord result;
    double begin = next_sample_;
    for (int slot = 0; slot < slots_a_word; ++slot) {
        int bit = slicer_input(next_sample_) > slicer_offsets_[static_cast<std::size_t>(slot % 4)] ? 1 : 0;
        if (slot % 2 == 0) {
            data_times_[static_cast<std::size_t>(slot / 2)] = next_sample_;
            result.dout |= static_cast<unsigned>(bit) << (slot / 2);
            held_vote_ = pending_vote_;
            pending_vote_ = last_data_ < 0 ? none : alexander_vote(last_data_, last_edge_, bit);
            last_data_ = bit;
        } else {
            result.eout |= static_cast<unsigned>(bit) << (slot / 2);
            last_edge_ = bit;
        }
        Vote vote = cdr_enable ? held_vote_ : none;
        next_sample_ += 0.25 / ring_.frequency(band, fine, vote);
    }
    result.period = next_sample_ - begin;

    // ERROR INJECTION
    if (error_spacing_ > 0) {
        --error_spacing_;
    } else if (errors_left_ > 0) {
        result.dout ^= 1u << 3;
        --errors_left_;
        error_spacing_ = 7;
    }
    if (burst_left_ > 0) {
        if (burst_position_ < 5) {
            result.dout ^= 0xffu;
            result.eout ^= 0xffu;
        }
        burst_position_ = (burst_position_ + 1) % 8;
        --burst_left_;
    }

    word = result;
    return true;
}

double Plant::phase_ui() const
{
    return fold_ui((next_sample_ - eye_centre_) / data_bit_time_);
}

double Plant::word_launch() const
{
    double period = 8.0 * parameters_.bit_time;
    double launch = std::fmod(parameters_.word_launch, period);
    return launch < 0.0 ? launch + period : launch;
}

}  // namespace nitideye
