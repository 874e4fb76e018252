#include "edge_shift.hpp"

#include "crossings.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace nitideye {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int grid_points_a_bit = 32;
constexpr int bisections = 60;
constexpr int most_settling_periods = 1000;

std::vector<Crossing> period_crossings(const std::vector<double>& wave, double step, double delay)
{
    std::vector<double> time;
    std::vector<double> value = wave;
    value.push_back(wave.front());
    for (std::size_t n = 0; n < value.size(); ++n)
        time.push_back(static_cast<double>(n) * step + delay);
    Trace trace(time, value, "slicer input");
    return zero_crossings(trace, trace.start(), trace.stop());
}

// Largest signed shift of each direction, a crossing that finds no partner
// within half a bit, or that two crossings would share, counting half a bit.
void time_shifts(const std::vector<Crossing>& reference, const std::vector<Crossing>& moved,
                 double period, double bit_time, OffsetEdges& edges)
{
    std::vector<bool> taken(moved.size(), false);
    auto keep = [&](bool rising, double shift) {
        double& worst = rising ? edges.rising : edges.falling;
        if (std::fabs(shift) > std::fabs(worst))
            worst = shift;
    };
    for (const Crossing& crossing : reference) {
        double nearest = std::numeric_limits<double>::infinity();
        std::size_t found = moved.size();
        for (std::size_t m = 0; m < moved.size(); ++m) {
            if (moved[m].rising != crossing.rising)
                continue;
            double shift = moved[m].time - crossing.time;
            shift -= period * std::round(shift / period);
            if (std::fabs(shift) < std::fabs(nearest)) {
                nearest = shift;
                found = m;
            }
        }
        if (found == moved.size() || std::fabs(nearest) > 0.5 * bit_time || taken[found]) {
            keep(crossing.rising, 0.5 * bit_time);
            continue;
        }
        taken[found] = true;
        keep(crossing.rising, nearest);
    }
    for (std::size_t m = 0; m < moved.size(); ++m)
        if (!taken[m])
            keep(moved[m].rising, 0.5 * bit_time);
}

}  // namespace

std::vector<double> prbs7_levels()
{
    Bits bits = prbs7(0x7f, 127);
    std::vector<double> levels;
    for (std::uint8_t bit : bits)
        levels.push_back(bit == 1 ? 1.0 : -1.0);
    return levels;
}

// PERIODIC FRONT END

PeriodicFrontEnd::PeriodicFrontEnd(const PlantParameters& parameters, const std::vector<double>& levels)
    : parameters_(parameters),
      curve_(parameters.limiter_in, parameters.limiter_out),
      step_(parameters.bit_time / grid_points_a_bit)
{
    if (levels.empty())
        throw InputError("the bit pattern is empty");
    for (double level : levels)
        if (level != 1.0 && level != -1.0)
            throw InputError("every bit level must be +1 or -1");
    if (!(parameters.bit_time > 0.0) || !(parameters.limiter_pole > 0.0))
        throw InputError("the plant needs a positive bit time and limiter pole");

    double tau = 1.0 / (2.0 * pi * parameters.limiter_pole);
    double pattern = parameters.bit_time * static_cast<double>(levels.size());
    double periods = std::ceil(40.0 * tau / pattern);
    if (!(periods <= most_settling_periods))
        throw InputError("the limiter pole is too slow to settle within 1000 pattern periods");
    settling_periods_ = std::max(1, static_cast<int>(periods));

    // The pattern repeats without end, so bits before the period wrap around.
    PulseResponse pulse(parameters.pulse, parameters.pulse_start, parameters.pulse_step);
    long long size = static_cast<long long>(levels.size());
    std::size_t points = levels.size() * grid_points_a_bit;
    limiter_input_.resize(points);
    for (std::size_t n = 0; n < points; ++n) {
        double t = static_cast<double>(n) * step_;
        long long first = static_cast<long long>(std::ceil((t - pulse.stop()) / parameters.bit_time));
        long long last = static_cast<long long>(std::floor((t - pulse.start()) / parameters.bit_time));
        double sum = 0.0;
        for (long long k = first; k <= last; ++k)
            sum += levels[static_cast<std::size_t>(((k % size) + size) % size)]
                   * pulse.at(t - static_cast<double>(k) * parameters.bit_time);
        limiter_input_[n] = sum;
        largest_ = std::max(largest_, std::fabs(sum));
    }
}

std::vector<double> PeriodicFrontEnd::slicer_input(double correction) const
{
    std::size_t points = limiter_input_.size();
    FirstOrderLowPass pole(parameters_.limiter_pole, step_);
    pole.reset(curve_(limiter_input_[0] + correction));
    for (int period = 0; period < settling_periods_; ++period)
        for (std::size_t n = 1; n <= points; ++n)
            pole.step(curve_(limiter_input_[n % points] + correction));

    std::vector<double> wave(points);
    wave[0] = pole.value();
    for (std::size_t n = 1; n < points; ++n)
        wave[n] = pole.step(curve_(limiter_input_[n] + correction));
    return wave;
}

double PeriodicFrontEnd::mean(double correction) const
{
    std::vector<double> wave = slicer_input(correction);
    double sum = 0.0;
    for (double value : wave)
        sum += value;
    return sum / static_cast<double>(wave.size());
}

// EDGE SHIFT

OffsetEdges offset_edges(const PlantParameters& parameters, const std::vector<double>& levels,
                         double slicer_mean)
{
    if (!std::isfinite(slicer_mean))
        throw InputError("the target mean of the slicer input must be finite");
    const std::vector<double>& output = parameters.limiter_out;
    if (!(slicer_mean > output.front() && slicer_mean < output.back()))
        throw InputError("the target mean of the slicer input lies outside the limiter's output range");
    PeriodicFrontEnd front_end(parameters, levels);

    // BISECTION
    // At either end of the bracket every sample is clamped by the curve, so
    // the mean sits at the curve's end and the target lies strictly inside.
    double low = parameters.limiter_in.front() - front_end.largest_input();
    double high = parameters.limiter_in.back() + front_end.largest_input();
    for (int iteration = 0; iteration < bisections; ++iteration) {
        double middle = 0.5 * (low + high);
        if (front_end.mean(middle) < slicer_mean)
            low = middle;
        else
            high = middle;
    }
    OffsetEdges edges;
    edges.correction = 0.5 * (low + high);

    // CROSSINGS AGAINST NO CORRECTION
    std::vector<Crossing> reference =
        period_crossings(front_end.slicer_input(0.0), front_end.step(), parameters.limiter_delay);
    std::vector<Crossing> moved = period_crossings(front_end.slicer_input(edges.correction),
                                                   front_end.step(), parameters.limiter_delay);
    if (reference.empty())
        throw InputError("the slicer input never crosses 0 with the pattern");
    time_shifts(reference, moved, front_end.period(), parameters.bit_time, edges);
    return edges;
}

EdgeShift edge_shift(const PlantParameters& parameters, const std::vector<double>& levels, double offset)
{
    if (!std::isfinite(offset) || offset < 0.0)
        throw InputError("the integrator offset must be finite and not negative");
    EdgeShift result;
    for (double target : {offset, -offset}) {
        OffsetEdges edges = offset_edges(parameters, levels, target);
        double worst = std::max(std::fabs(edges.rising), std::fabs(edges.falling));
        result.shift_ui = std::max(result.shift_ui, worst / parameters.bit_time);
        result.correction = std::max(result.correction, std::fabs(edges.correction));
    }
    return result;
}

}  // namespace nitideye
