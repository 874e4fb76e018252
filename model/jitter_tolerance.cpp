#include "jitter_tolerance.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace nitideye {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int bits_a_word = 8;

StatisticalEyeSettings without_sinusoid(StatisticalEyeSettings settings)
{
    settings.jitter.sinusoidal_pp_ui = 0.0;
    return settings;
}

void check_settings(const JitterToleranceSettings& settings)
{
    if (settings.band < 0 || settings.band >= ring_bands)
        throw InputError("band code " + std::to_string(settings.band) + " lies outside 0 to 31");
    if (settings.fine < 0 || settings.fine >= fine_codes)
        throw InputError("fine code " + std::to_string(settings.fine) + " lies outside 0 to 255");
    if (settings.settle_bits < bits_a_word || settings.counted_bits < bits_a_word)
        throw InputError("the settling and counted bits must be at least one word each");
    if (!(settings.lowest_uipp > 0.0) || !(settings.highest_uipp > settings.lowest_uipp)
        || !std::isfinite(settings.highest_uipp))
        throw InputError("the amplitude bounds must satisfy 0 < lowest < highest");
    if (settings.search_steps < 1 || settings.search_steps > 60)
        throw InputError("the search steps must lie between 1 and 60");
}

}  // namespace

// INTEGRAL PATH

IntegralPath::IntegralPath(int base_code) : base_(base_code), fine_(base_code), code_sum_(base_code), half_sums_(base_code)
{
    if (base_code < 0 || base_code >= fine_codes)
        throw InputError("base code " + std::to_string(base_code) + " lies outside 0 to 255");
}

// Pair i is (data[i-1], edge[i-1], data[i]), with the previous group's last
// bits standing in for i = 0. Every register takes its new value from the
// old values, as on one clock edge.
void IntegralPath::clock(unsigned data_group, unsigned edge_group)
{
    int net_vote = 0;
    for (int i = 0; i < bits_a_word; ++i) {
        int a = i == 0 ? last_data_ : static_cast<int>((data_group >> (i - 1)) & 1u);
        int e = i == 0 ? last_edge_ : static_cast<int>((edge_group >> (i - 1)) & 1u);
        int b = static_cast<int>((data_group >> i) & 1u);
        if (a != b)
            net_vote += e == b ? 1 : -1;
    }

    constexpr int largest = (1 << (accumulator_bits - 1)) - 1;
    constexpr int smallest = -(1 << (accumulator_bits - 1));
    constexpr int step = 1 << shift;
    int offset = accumulator_ >= 0 ? accumulator_ / step : -((-accumulator_ + step - 1) / step);
    fine_ = std::clamp(code_sum_, 0, fine_codes - 1);
    code_sum_ = half_sums_;
    half_sums_ = base_ + offset;
    accumulator_ = std::clamp(accumulator_ + summed_vote_, smallest, largest);

    // The logic registers the pairs, the sums of four pairs and the group's
    // sum, so a vote reaches the accumulator three edges after its group.
    summed_vote_ = half_vote_;
    half_vote_ = pair_vote_;
    pair_vote_ = net_vote;
    last_data_ = static_cast<int>((data_group >> 7) & 1u);
    last_edge_ = static_cast<int>((edge_group >> 7) & 1u);
}

// TRACKING

// Runs the loop and hands each counted tracking error and its bit to
// `visit`, which returns false to end the run early.
template <typename Visit>
void run_loop(const PlantParameters& parameters, const JitterToleranceSettings& settings, double amplitude_ui,
              double frequency, Visit visit)
{
    check_settings(settings);
    Plant plant(parameters, 0.0, settings.seed);
    plant.set_start_phase(0.0);
    if (amplitude_ui > 0.0)
        plant.set_sinusoidal_jitter(amplitude_ui, frequency, 0.0);
    IntegralPath integral(settings.fine);

    // The gearbox takes dout on the falling edge of clk_div4 and hands it to
    // the integral path on the next rising edge. A word launched after the
    // falling edge is taken one period later, as in the logic bench.
    unsigned wire_data = 0;
    unsigned wire_edge = 0;
    unsigned capture_data = 0;
    unsigned capture_edge = 0;
    unsigned group_data = 0;
    unsigned group_edge = 0;

    std::size_t settle_words = (settings.settle_bits + bits_a_word - 1) / bits_a_word;
    std::size_t counted_words = (settings.counted_bits + bits_a_word - 1) / bits_a_word;
    double centre = plant.eye_centre_offset();
    double bit_time = plant.data_bit_time();
    long long bit = 0;
    std::size_t counted = 0;
    for (std::size_t n = 0; n < settle_words + counted_words; ++n) {
        PlantWord word;
        plant.next_word(settings.band, integral.fine(), true, word);

        // RISING EDGE
        integral.clock(group_data, group_edge);
        group_data = capture_data;
        group_edge = capture_edge;

        // FALLING EDGE
        double launch = std::fmod(plant.word_launch(), word.period);
        if (launch < 0.5 * word.period) {
            wire_data = word.dout;
            wire_edge = word.eout;
        }
        capture_data = wire_data;
        capture_edge = wire_edge;
        wire_data = word.dout;
        wire_edge = word.eout;

        if (n < settle_words)
            continue;

        // The first counted sample belongs to the bit whose centre lies
        // nearest, and every later sample to the bit after.
        const std::array<double, 8>& times = plant.data_times();
        if (n == settle_words) {
            bit = static_cast<long long>(std::llround((times[0] - centre) / bit_time));
            while (times[0] - plant.bit_start(bit) - centre > 0.5 * bit_time)
                ++bit;
            while (times[0] - plant.bit_start(bit) - centre < -0.5 * bit_time)
                --bit;
        }
        for (double t : times) {
            if (counted == settings.counted_bits || !visit((t - plant.bit_start(bit) - centre) / bit_time, bit))
                return;
            ++counted;
            ++bit;
        }
    }
}

std::vector<double> tracking_errors(const PlantParameters& parameters, const JitterToleranceSettings& settings,
                                    double amplitude_ui, double frequency)
{
    std::vector<double> errors;
    run_loop(parameters, settings, amplitude_ui, frequency, [&](double error, long long) {
        errors.push_back(error);
        return true;
    });
    return errors;
}

// ERROR TRANSFER

Tone fit_tone(const std::vector<double>& values, double first_angle, double angle_step)
{
    constexpr int terms = 4;
    if (values.size() < terms + 1)
        throw InputError("a tone fit needs at least five values");
    if (!std::isfinite(first_angle) || !std::isfinite(angle_step))
        throw InputError("the tone's angles must be finite");

    // NORMAL EQUATIONS
    // Columns sin, cos, 1 and the index from the middle, in units of the count.
    double count = static_cast<double>(values.size());
    double middle = 0.5 * (count - 1.0);
    double gram[terms][terms] = {};
    double right[terms] = {};
    for (std::size_t n = 0; n < values.size(); ++n) {
        double angle = first_angle + static_cast<double>(n) * angle_step;
        double column[terms] = {std::sin(angle), std::cos(angle), 1.0, (static_cast<double>(n) - middle) / count};
        for (int i = 0; i < terms; ++i) {
            right[i] += column[i] * values[n];
            for (int j = 0; j < terms; ++j)
                gram[i][j] += column[i] * column[j];
        }
    }

    // ELIMINATION
    // The Gram matrix is symmetric and positive definite unless the angles
    // repeat over the values, so no pivoting is needed, and a pivot that
    // vanishes means a tone that the values cannot tell from the trend.
    for (int k = 0; k < terms; ++k) {
        if (!(gram[k][k] > 1e-9 * count))
            throw InputError("the tone's angles do not determine its amplitude");
        for (int i = k + 1; i < terms; ++i) {
            double factor = gram[i][k] / gram[k][k];
            for (int j = k; j < terms; ++j)
                gram[i][j] -= factor * gram[k][j];
            right[i] -= factor * right[k];
        }
    }
    double solution[terms];
    for (int i = terms - 1; i >= 0; --i) {
        double sum = right[i];
        for (int j = i + 1; j < terms; ++j)
            sum -= gram[i][j] * solution[j];
        solution[i] = sum / gram[i][i];
    }

    Tone tone;
    tone.amplitude = std::hypot(solution[0], solution[1]);
    tone.phase = std::atan2(solution[1], solution[0]);
    tone.offset = solution[2];
    tone.slope = solution[3] / count;
    return tone;
}

JitterTransfer jitter_transfer(const PlantParameters& parameters, const JitterTransferSettings& settings,
                               double frequency)
{
    double bit_time = parameters.bit_time;
    if (!std::isfinite(frequency) || !(frequency > 0.0))
        throw InputError("the jitter frequency must be positive");
    if (!(frequency * bit_time < 0.5))
        throw InputError("the jitter frequency must lie under half the bit rate");
    if (!std::isfinite(settings.uipp) || !(settings.uipp > 0.0) || !(settings.uipp <= 1.0))
        throw InputError("the jitter amplitude must lie above 0 and at most 1 UIpp");

    // WHOLE PERIODS
    double cycles = frequency * bit_time;
    double periods = std::ceil(static_cast<double>(settings.counted_bits) * cycles - 1e-9);
    double bits = std::round(periods / cycles);
    if (!(bits <= 1e7))
        throw InputError("a whole number of modulation periods needs more than 1e7 bits");

    JitterToleranceSettings loop;
    loop.band = settings.band;
    loop.fine = settings.fine;
    loop.settle_bits = settings.settle_bits;
    loop.counted_bits = static_cast<std::size_t>(bits);
    loop.seed = settings.seed;

    // The tracking error is the clock less the data, so the data's jitter
    // less the clock's is its negative.
    double amplitude = 0.5 * settings.uipp;
    std::vector<double> errors;
    errors.reserve(loop.counted_bits);
    long long first_bit = 0;
    run_loop(parameters, loop, amplitude, frequency, [&](double error, long long bit) {
        if (errors.empty())
            first_bit = bit;
        errors.push_back(-error);
        return true;
    });

    double step = 2.0 * pi * cycles;
    Tone tone = fit_tone(errors, std::fmod(static_cast<double>(first_bit) * step, 2.0 * pi), step);
    JitterTransfer result;
    result.frequency = frequency;
    result.magnitude = tone.amplitude / amplitude;
    result.phase = tone.phase;
    result.bits = loop.counted_bits;
    result.periods = static_cast<std::size_t>(periods);
    return result;
}

// BENCH

JitterToleranceBench::JitterToleranceBench(PlantParameters parameters, JitterToleranceSettings settings)
    : parameters_(std::move(parameters)),
      settings_(settings),
      bathtub_(parameters_.pulse, parameters_.pulse_step, parameters_.bit_time, without_sinusoid(settings.eye))
{
    check_settings(settings_);

    // The plant locks at the transition centre of its slicer pulse. The same
    // centre of the limiter input pulse places that lock point on the
    // bathtub, which is built on the limiter input.
    PulseResponse pulse(parameters_.pulse, parameters_.pulse_start, parameters_.pulse_step);
    double lock = transition_centre(pulse, parameters_.bit_time, parameters_.pulse_step);
    double centre = parameters_.pulse_start + bathtub_.centre_ui() * parameters_.bit_time;
    lock_phase_ui_ = (lock - centre) / parameters_.bit_time;
}

double JitterToleranceBench::ber_log10(const std::vector<double>& errors) const
{
    if (errors.empty())
        throw InputError("no tracking errors to average");
    double largest = -std::numeric_limits<double>::infinity();
    std::vector<double> values;
    values.reserve(errors.size());
    for (double error : errors) {
        values.push_back(bathtub_.bathtub_log10(lock_phase_ui_ + error));
        largest = std::max(largest, values.back());
    }
    double sum = 0.0;
    for (double value : values)
        sum += std::pow(10.0, value - largest);
    return largest + std::log10(sum / static_cast<double>(values.size()));
}

// An amplitude whose slope 2 pi f A T reaches 1 would reorder the bits, so it
// fails without a run. A run also ends as soon as the errors so far exceed
// what the whole count may hold.
bool JitterToleranceBench::passes(double uipp, double frequency) const
{
    double amplitude = 0.5 * uipp;
    if (!(2.0 * pi * frequency * amplitude * parameters_.bit_time < 1.0))
        return false;
    double allowed = settings_.eye.target_ber * static_cast<double>(settings_.counted_bits);
    double sum = 0.0;
    bool failed = false;
    run_loop(parameters_, settings_, amplitude, frequency, [&](double error, long long) {
        sum += std::pow(10.0, bathtub_.bathtub_log10(lock_phase_ui_ + error));
        failed = sum > allowed;
        return !failed;
    });
    return !failed;
}

JitterTolerance JitterToleranceBench::tolerance(double frequency) const
{
    if (!std::isfinite(frequency) || !(frequency > 0.0))
        throw InputError("the jitter frequency must be positive");
    JitterTolerance result;
    result.frequency = frequency;
    if (passes(settings_.highest_uipp, frequency)) {
        result.uipp = settings_.highest_uipp;
        result.capped = true;
        return result;
    }
    if (!passes(settings_.lowest_uipp, frequency))
        return result;

    double low = std::log(settings_.lowest_uipp);
    double high = std::log(settings_.highest_uipp);
    for (int step = 0; step < settings_.search_steps; ++step) {
        double middle = 0.5 * (low + high);
        if (passes(std::exp(middle), frequency))
            low = middle;
        else
            high = middle;
    }
    result.uipp = std::exp(low);
    return result;
}

}  // namespace nitideye
