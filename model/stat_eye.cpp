#include "stat_eye.hpp"

#include "plant.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace nitideye {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double log_two_pi = 1.8378770664093454836;
constexpr double ln10 = 2.30258509299404568402;
constexpr double largest_ui = 0.75;          // phase reach of the bathtub on each side
constexpr int grid_points_a_ui = 512;
constexpr int level_bins = 1024;             // ISI bins across the larger of peak and ISI sum
constexpr double centre_search_ui = 0.5;     // best phase sought this far from the peak
constexpr double fewest_random_sigmas = 16.0; // grid reach beyond every phase read
constexpr int sinusoid_nodes = 256;
constexpr double negligible = 120.0;         // nats below the largest term of a sum
constexpr double root_two = 1.41421356237309504880;

// Pieces of the random jitter integral are cut so that the part of ln Q(t)
// taken as linear in t is off by at most interpolation_nats. That part is
// ln Q(t) + t^2/2 for t >= 0, whose second derivative is under
// min(largest_bend, 1 / t^2), and ln Q(t) below 0, whose second derivative is
// under 2 / pi and under 1e-7 below t = -6.
constexpr double interpolation_nats = 1e-3;
constexpr double largest_bend = 0.37;
constexpr double flat_below = -6.0;

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw InputError(message);
}

double log_sum(double a, double b)
{
    if (a < b)
        std::swap(a, b);
    if (b == -std::numeric_limits<double>::infinity())
        return a;
    return a + std::log1p(std::exp(b - a));
}

double log_sum(const std::vector<double>& terms)
{
    double largest = *std::max_element(terms.begin(), terms.end());
    double sum = 0.0;
    for (double term : terms)
        sum += std::exp(term - largest);
    return largest + std::log(sum);
}

double mills_series(double x)
{
    double r = 1.0 / (x * x);
    return 1.0 - r * (1.0 - 3.0 * r * (1.0 - 5.0 * r * (1.0 - 7.0 * r)));
}

// ln (Q(x) / phi(x)) for x >= 0, the Mills ratio, without the cancellation of
// ln Q(x) + x^2/2 far out.
double log_mills_ratio(double x)
{
    if (x < 30.0)
        return std::log(0.5 * std::erfc(x / root_two)) + 0.5 * x * x + 0.5 * log_two_pi;
    return std::log(mills_series(x) / x);
}

struct JitterPass {
    double sigma = 0.0;                  // grid steps, set for the random pass only
    std::vector<double> offsets;         // grid steps
    std::vector<double> log_weights;
    std::size_t margin = 0;              // grid steps lost at each end
};

// Random, then dual-Dirac, then sinusoidal averaging of the sampling phase.
std::vector<JitterPass> jitter_passes(const JitterBudget& jitter, double grid_step_ui, double random_sigmas)
{
    std::vector<JitterPass> passes;

    // RANDOM
    if (jitter.random_rms_ui > 0.0) {
        JitterPass pass;
        pass.sigma = jitter.random_rms_ui / grid_step_ui;
        pass.margin = static_cast<std::size_t>(std::ceil(random_sigmas * pass.sigma)) + 1;
        passes.push_back(std::move(pass));
    }

    // DETERMINISTIC
    if (jitter.deterministic_pp_ui > 0.0) {
        double half = 0.5 * jitter.deterministic_pp_ui / grid_step_ui;
        passes.push_back({0.0, {-half, half}, {std::log(0.5), std::log(0.5)}, 0});
    }

    // SINUSOIDAL
    if (jitter.sinusoidal_pp_ui > 0.0) {
        JitterPass pass;
        double amplitude = 0.5 * jitter.sinusoidal_pp_ui / grid_step_ui;
        for (int m = 0; m < sinusoid_nodes; ++m) {
            pass.offsets.push_back(amplitude * std::cos(pi * (m + 0.5) / sinusoid_nodes));
            pass.log_weights.push_back(-std::log(static_cast<double>(sinusoid_nodes)));
        }
        passes.push_back(std::move(pass));
    }

    for (JitterPass& pass : passes) {
        if (pass.sigma > 0.0)
            continue;
        double reach = 0.0;
        for (double offset : pass.offsets)
            reach = std::max(reach, std::fabs(offset));
        pass.margin = static_cast<std::size_t>(std::ceil(reach)) + 1;
    }
    return passes;
}

// needed[k] marks the grid points that pass k reads, worked back from the
// last pass. Everything is needed when nothing is asked for in particular.
// The random pass reads the whole grid for any point.
std::vector<std::vector<char>> needed_points(const std::vector<JitterPass>& passes, std::size_t size,
                                             const std::vector<char>* wanted)
{
    std::vector<std::vector<char>> needed(passes.size() + 1, std::vector<char>(size, 1));
    if (wanted == nullptr)
        return needed;
    needed.back() = *wanted;
    for (std::size_t k = passes.size(); k-- > 0;) {
        std::vector<char>& inputs = needed[k];
        if (passes[k].sigma > 0.0) {
            bool any = std::find(needed[k + 1].begin(), needed[k + 1].end(), 1) != needed[k + 1].end();
            std::fill(inputs.begin(), inputs.end(), any ? 1 : 0);
            continue;
        }
        std::fill(inputs.begin(), inputs.end(), 0);
        for (std::size_t i = 0; i < size; ++i) {
            if (!needed[k + 1][i])
                continue;
            for (double offset : passes[k].offsets) {
                double position = static_cast<double>(i) + offset;
                if (position < 0.0 || position > static_cast<double>(size - 1))
                    continue;
                std::size_t low = static_cast<std::size_t>(std::floor(position));
                inputs[low] = 1;
                if (low + 1 < size)
                    inputs[low + 1] = 1;
            }
        }
    }
    return needed;
}

// RANDOM JITTER INTEGRAL

// A stretch of the grid where t = Q^-1(BER) is linear in phase. When split,
// the -t^2/2 of ln Q(t) stays exact and only the rest is taken as linear,
// so that a steep tail costs few pieces.
struct Piece {
    double start = 0.0;                  // grid steps
    double width = 0.0;
    double tail = 0.0;                   // t at the start
    double slope = 0.0;                  // of t, per grid step
    bool split = false;
    double rest = 0.0;                   // at the start
    double rest_slope = 0.0;
    double reach_log = 0.0;              // bound on ln of the piece's share of any Gaussian average
};

double rest_of_tail(double t, bool split)
{
    return split ? log_mills_ratio(t) - 0.5 * log_two_pi : log_gaussian_tail(t);
}

double next_break(double t, double top)
{
    if (t < flat_below)
        return std::min(flat_below, top);
    if (t < 0.0)
        return std::min({t + std::sqrt(4.0 * pi * interpolation_nats), 0.0, top});
    double span = std::sqrt(8.0 * interpolation_nats) * std::max(1.0 / std::sqrt(largest_bend), t);
    return std::min(t + span, top);
}

std::vector<Piece> linear_pieces(const std::vector<double>& tail, std::size_t first, std::size_t last, double sigma)
{
    double log_density = -std::log(sigma) - 0.5 * log_two_pi;
    std::vector<Piece> pieces;
    for (std::size_t j = first; j < last; ++j) {
        double from = tail[j];
        double slope = tail[j + 1] - from;
        double low = std::min(from, tail[j + 1]);
        double high = std::max(from, tail[j + 1]);
        for (double t = low; ;) {
            double next = slope == 0.0 ? high : next_break(t, high);
            double begin = slope == 0.0 ? 0.0 : (t - from) / slope;
            double end = slope == 0.0 ? 1.0 : (next - from) / slope;
            Piece piece;
            piece.start = static_cast<double>(j) + std::min(begin, end);
            piece.width = std::fabs(end - begin);
            piece.tail = slope >= 0.0 ? t : next;
            piece.slope = slope;
            piece.split = t >= 0.0;
            if (piece.width > 0.0) {
                double rest_low = rest_of_tail(t, piece.split);
                double rest_high = rest_of_tail(next, piece.split);
                piece.rest = slope >= 0.0 ? rest_low : rest_high;
                piece.rest_slope = (slope >= 0.0 ? rest_high - rest_low : rest_low - rest_high) / piece.width;
                piece.reach_log = log_gaussian_tail(t) + std::min(std::log(piece.width) + log_density, 0.0);
                pieces.push_back(piece);
            }
            if (next >= high)
                break;
            t = next;
        }
    }
    return pieces;
}

// ln of the integral over the piece of the Gaussian density about `centre`
// times Q(t). The exponent is quadratic in phase, so the integral is a
// Gaussian mass taken from the point of the piece where the exponent peaks.
double log_piece(const Piece& piece, double centre, double sigma)
{
    double offset = piece.start - centre;
    double split = piece.split ? 1.0 : 0.0;
    double inverse_variance = 1.0 / (sigma * sigma);
    auto exponent = [&](double y) {
        double u = offset + y;
        double t = piece.tail + piece.slope * y;
        return -0.5 * u * u * inverse_variance - 0.5 * split * t * t + piece.rest + piece.rest_slope * y
               - std::log(sigma) - 0.5 * log_two_pi;
    };
    double curvature = 0.5 * inverse_variance + 0.5 * split * piece.slope * piece.slope;
    double rise = -offset * inverse_variance - split * piece.tail * piece.slope + piece.rest_slope;
    double peak = 0.5 * rise / curvature;
    double width = piece.width;
    double scale = std::sqrt(2.0 * curvature);

    // PEAK WITHIN THE PIECE
    if (peak > 0.0 && peak < width) {
        double mass = 0.5 * (std::erf(peak * scale / root_two) + std::erf((width - peak) * scale / root_two));
        return exponent(peak) + 0.5 * std::log(pi / curvature) + std::log(mass);
    }

    // FALLING AWAY FROM ONE END
    // A piece too narrow for the tail difference to hold any digits is flat.
    double end = peak <= 0.0 ? 0.0 : width;
    double distance = peak <= 0.0 ? -peak : peak - width;
    double near = distance * scale;
    double far = (distance + width) * scale;
    double ratio = log_mills_ratio(far) - log_mills_ratio(near) - curvature * width * (width + 2.0 * distance);
    if (ratio > -1e-9)
        return exponent(0.5 * width) + std::log(width);
    return exponent(end) - 0.5 * std::log(2.0 * curvature) + log_mills_ratio(near) + std::log(-std::expm1(ratio));
}

// ln of the mean of Q(t) over a Gaussian phase about `centre`. Pieces whose
// bound lies `negligible` under the term of the best bound are skipped.
double log_gaussian_average(const std::vector<Piece>& pieces, double centre, double sigma,
                            std::vector<double>& bounds)
{
    double inverse_variance = 1.0 / (sigma * sigma);
    bounds.resize(pieces.size());
    std::size_t best = 0;
    for (std::size_t k = 0; k < pieces.size(); ++k) {
        const Piece& piece = pieces[k];
        double gap = std::max({piece.start - centre, centre - piece.start - piece.width, 0.0});
        bounds[k] = piece.reach_log - 0.5 * gap * gap * inverse_variance;
        if (bounds[k] > bounds[best])
            best = k;
    }
    double lowest = log_piece(pieces[best], centre, sigma) - negligible;
    double largest = -std::numeric_limits<double>::infinity();
    double sum = 0.0;
    for (std::size_t k = 0; k < pieces.size(); ++k) {
        if (bounds[k] < lowest)
            continue;
        double term = log_piece(pieces[k], centre, sigma);
        if (term > largest) {
            sum = sum * std::exp(largest - term) + 1.0;
            largest = term;
        } else {
            sum += std::exp(term - largest);
        }
    }
    return largest + std::log(sum);
}

}  // namespace

// GAUSSIAN TAIL

double log_gaussian_tail(double x)
{
    if (x < 30.0)
        return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));

    // Asymptotic series of the Mills ratio, good to 1e-12 from x = 30.
    double r = 1.0 / (x * x);
    double series = 1.0 - r * (1.0 - 3.0 * r * (1.0 - 5.0 * r * (1.0 - 7.0 * r)));
    return -0.5 * x * x - std::log(x) - 0.5 * log_two_pi + std::log(series);
}

double inverse_gaussian_tail(double log_probability)
{
    if (std::isnan(log_probability))
        return log_probability;
    if (log_probability >= 0.0)
        return -40.0;
    if (log_probability > -std::log(2.0)) {
        double complement = -std::expm1(log_probability);
        return complement <= 0.0 ? -40.0 : -inverse_gaussian_tail(std::log(complement));
    }

    double x = std::sqrt(std::max(-2.0 * log_probability - log_two_pi, 0.0));
    x = std::sqrt(std::max(-2.0 * log_probability - log_two_pi - 2.0 * std::log(std::max(x, 1.0)), 0.0));
    for (int iteration = 0; iteration < 60; ++iteration) {
        double tail = log_gaussian_tail(x);
        double slope = 0.0;
        if (x < 30.0) {
            slope = -std::exp(-0.5 * x * x - 0.5 * log_two_pi - tail);
        } else {
            double r = 1.0 / (x * x);
            slope = -x / (1.0 - r * (1.0 - 3.0 * r * (1.0 - 5.0 * r * (1.0 - 7.0 * r))));
        }
        double next = x - (tail - log_probability) / slope;
        next = std::max(next, 0.0);
        if (std::fabs(next - x) <= 1e-13 * std::max(1.0, std::fabs(x))) {
            x = next;
            break;
        }
        x = next;
    }
    return x;
}

// PULSE OF A BIT

std::vector<double> pulse_from_impulse(const double* impulse, std::size_t size, double step, double bit_time)
{
    require(impulse != nullptr && size > 0, "the impulse response is empty");
    require(std::isfinite(step) && step > 0.0, "the impulse step must be positive");
    require(std::isfinite(bit_time) && bit_time >= 2.0 * step,
            "the bit time must be at least two impulse steps");

    double span = bit_time / step;
    std::size_t whole = static_cast<std::size_t>(std::floor(span));
    double fraction = span - static_cast<double>(whole);
    std::vector<double> weights(whole, 1.0);
    if (fraction > 1e-9)
        weights.push_back(fraction);

    std::vector<double> pulse(size + weights.size() - 1, 0.0);
    for (std::size_t n = 0; n < size; ++n) {
        require(std::isfinite(impulse[n]), "the impulse response holds a value that is not finite");
        for (std::size_t j = 0; j < weights.size(); ++j)
            pulse[n + j] += step * weights[j] * impulse[n];
    }
    return pulse;
}

// MODEL

StatisticalEyeModel::StatisticalEyeModel(const std::vector<double>& pulse, double step, double bit_time,
                                         const StatisticalEyeSettings& settings)
    : pulse_(pulse), step_(step), bit_time_(bit_time), settings_(settings)
{
    // INPUTS
    require(!pulse_.empty(), "the pulse response is empty");
    require(std::isfinite(step_) && step_ > 0.0, "the pulse step must be positive");
    require(std::isfinite(bit_time_) && bit_time_ > 0.0, "the bit time must be positive");
    require(bit_time_ >= 2.0 * step_, "the bit time must be at least two pulse steps");
    for (double sample : pulse_)
        require(std::isfinite(sample), "the pulse response holds a value that is not finite");
    const JitterBudget& jitter = settings_.jitter;
    require(std::isfinite(settings_.noise_rms) && settings_.noise_rms >= 0.0,
            "the noise must be finite and not negative");
    require(std::isfinite(jitter.random_rms_ui) && jitter.random_rms_ui >= 0.0,
            "the random jitter must be finite and not negative");
    require(std::isfinite(jitter.deterministic_pp_ui) && jitter.deterministic_pp_ui >= 0.0,
            "the deterministic jitter must be finite and not negative");
    require(std::isfinite(jitter.sinusoidal_pp_ui) && jitter.sinusoidal_pp_ui >= 0.0,
            "the sinusoidal jitter must be finite and not negative");
    require(settings_.target_ber > 0.0 && settings_.target_ber < 0.5,
            "the target BER must lie between 0 and 0.5");
    require(settings_.phase_points >= 2 && settings_.phase_points <= 4096,
            "the phase points must lie between 2 and 4096");
    require(std::isfinite(settings_.threshold_bound) && settings_.threshold_bound >= 0.0,
            "the threshold bound must be finite and not negative");

    // GRID ABOUT THE PEAK
    double peak = 0.0;
    for (double sample : pulse_)
        peak = std::max(peak, std::fabs(sample));
    noise_ = std::max(settings_.noise_rms, 1e-9 * peak + 1e-15);
    peak_time_ = pulse_.size() < 2 ? 0.0 : peak_time(pulse_, 0.0, step_);

    int points = std::max(grid_points_a_ui, static_cast<int>(std::ceil(bit_time_ / step_)));
    grid_step_ui_ = 1.0 / std::min(points, 8 * grid_points_a_ui);

    // The grid reaches far enough beyond every phase read that the random
    // jitter beyond it is negligible against the target BER.
    random_sigmas_ = std::max(fewest_random_sigmas,
                              inverse_gaussian_tail(std::log(settings_.target_ber) - negligible));
    long long random_reach = 0;
    if (jitter.random_rms_ui > 0.0)
        random_reach = static_cast<long long>(
                           std::ceil(random_sigmas_ * jitter.random_rms_ui / grid_step_ui_)) + 1;
    long long deterministic_reach = static_cast<long long>(
                                        std::ceil(0.5 * jitter.deterministic_pp_ui / grid_step_ui_)) + 1;
    long long sinusoid_reach = static_cast<long long>(
                                   std::ceil(0.5 * jitter.sinusoidal_pp_ui / grid_step_ui_)) + 1;
    jitter_reach_ = random_reach + deterministic_reach + sinusoid_reach;
    long long search = static_cast<long long>(std::floor(centre_search_ui / grid_step_ui_));
    grid_half_ = static_cast<long long>(std::ceil(largest_ui / grid_step_ui_)) + search + jitter_reach_ + 1;

    // BATHTUB
    std::size_t size = static_cast<std::size_t>(2 * grid_half_ + 1);
    std::vector<double> tail(size);
    for (std::size_t i = 0; i < size; ++i)
        tail[i] = inverse_gaussian_tail(bounded_log_ber(histogram(grid_time(static_cast<long long>(i))), 0.0));
    std::size_t first = 0;
    std::size_t last = size - 1;
    bathtub_tail_ = jitter_average(std::move(tail), first, last);

    // CENTRE
    // The middle of the phases under the target BER, or the best phase when
    // the eye is closed at the target.
    long long best = grid_half_;
    for (long long i = grid_half_ - search; i <= grid_half_ + search; ++i)
        if (bathtub_tail_[static_cast<std::size_t>(i)] > bathtub_tail_[static_cast<std::size_t>(best)])
            best = i;
    double target_tail = inverse_gaussian_tail(std::log(settings_.target_ber));
    double middle = static_cast<double>(best);
    if (bathtub_tail_[static_cast<std::size_t>(best)] >= target_tail) {
        auto wall = [&](long long direction) {
            long long i = best;
            while (i + direction >= static_cast<long long>(first) && i + direction <= static_cast<long long>(last)) {
                double inside = bathtub_tail_[static_cast<std::size_t>(i)];
                double outside = bathtub_tail_[static_cast<std::size_t>(i + direction)];
                if (outside < target_tail)
                    return static_cast<double>(i) + direction * (inside - target_tail) / (inside - outside);
                i += direction;
            }
            return static_cast<double>(i);
        };
        middle = 0.5 * (wall(-1) + wall(1));
    }
    centre_index_ = std::clamp(std::llround(middle), grid_half_ - search, grid_half_ + search);
    centre_time_ = grid_time(centre_index_);
    for (long long offset = -(jitter_reach_ + 1); offset <= jitter_reach_ + 1; ++offset)
        centre_histograms_.push_back(histogram(grid_time(centre_index_ + offset)));
}

double StatisticalEyeModel::grid_time(long long index) const
{
    return peak_time_ + static_cast<double>(index - grid_half_) * grid_step_ui_ * bit_time_;
}

double StatisticalEyeModel::cursor(double t) const
{
    double position = t / step_;
    double end = static_cast<double>(pulse_.size() - 1);
    if (position < 0.0 || position > end)
        return 0.0;
    if (position == end)
        return pulse_.back();
    std::size_t i = static_cast<std::size_t>(position);
    double fraction = position - static_cast<double>(i);
    return pulse_[i] + fraction * (pulse_[i + 1] - pulse_[i]);
}

// The ISI levels are binned on a grid. Each bin keeps the mean and the
// variance of the levels that fall in it, so sparse distributions stay exact
// and the variance joins the noise of that bin.
StatisticalEyeModel::Histogram StatisticalEyeModel::histogram(double main_time) const
{
    Histogram result;
    result.main = cursor(main_time);

    // ISI CURSORS
    double stop = step_ * static_cast<double>(pulse_.size() - 1);
    long long first = static_cast<long long>(std::ceil(-main_time / bit_time_));
    long long last = static_cast<long long>(std::floor((stop - main_time) / bit_time_));
    std::vector<double> cursors;
    double sum = 0.0;
    for (long long k = first; k <= last; ++k) {
        if (k == 0)
            continue;
        double value = cursor(main_time + static_cast<double>(k) * bit_time_);
        if (value == 0.0)
            continue;
        cursors.push_back(value);
        sum += std::fabs(value);
    }
    if (cursors.empty()) {
        result.level.push_back(0.0);
        result.weight.push_back(1.0);
        result.spread.push_back(0.0);
        return result;
    }

    // CONVOLUTION OF THE TWO-POINT DISTRIBUTIONS
    double peak = std::fabs(result.main);
    for (double sample : pulse_)
        peak = std::max(peak, std::fabs(sample));
    double bin = std::max(peak, sum) / level_bins;
    long long centre = static_cast<long long>(std::ceil(sum / bin)) + 1;
    std::size_t bins = static_cast<std::size_t>(2 * centre + 1);
    std::vector<double> weight(bins, 0.0);
    std::vector<double> moment(bins, 0.0);       // sum of weight * level
    std::vector<double> square(bins, 0.0);       // sum of weight * level^2
    std::vector<double> next_weight(bins, 0.0);
    std::vector<double> next_moment(bins, 0.0);
    std::vector<double> next_square(bins, 0.0);
    weight[static_cast<std::size_t>(centre)] = 1.0;
    std::size_t low = static_cast<std::size_t>(centre);
    std::size_t high = low;
    for (double value : cursors) {
        std::size_t next_low = bins;
        std::size_t next_high = 0;
        for (std::size_t j = low; j <= high; ++j) {
            if (weight[j] == 0.0)
                continue;
            double mean = moment[j] / weight[j];
            for (double sign : {-1.0, 1.0}) {
                double shift = sign * value;
                double level = mean + shift;
                long long index = std::llround(level / bin) + centre;
                std::size_t target = static_cast<std::size_t>(
                    std::clamp<long long>(index, 0, static_cast<long long>(bins) - 1));
                next_weight[target] += 0.5 * weight[j];
                next_moment[target] += 0.5 * (moment[j] + weight[j] * shift);
                next_square[target] += 0.5 * (square[j] + 2.0 * shift * moment[j] + weight[j] * shift * shift);
                next_low = std::min(next_low, target);
                next_high = std::max(next_high, target);
            }
            weight[j] = 0.0;
            moment[j] = 0.0;
            square[j] = 0.0;
        }
        std::swap(weight, next_weight);
        std::swap(moment, next_moment);
        std::swap(square, next_square);
        low = next_low;
        high = next_high;
    }
    for (std::size_t j = low; j <= high; ++j) {
        if (weight[j] > 0.0) {
            double mean = moment[j] / weight[j];
            result.level.push_back(mean);
            result.weight.push_back(weight[j]);
            result.spread.push_back(std::max(square[j] / weight[j] - mean * mean, 0.0));
            result.largest_spread = std::max(result.largest_spread, result.spread.back());
        }
    }
    return result;
}

// ln BER = ln 0.5 sum_i w_i [Q((p0 + I_i - v) / s_i) + Q((p0 - I_i + v) / s_i)]
double StatisticalEyeModel::log_ber(const Histogram& found, double threshold) const
{
    std::size_t count = found.level.size();
    double widest = std::sqrt(noise_ * noise_ + found.largest_spread);

    // Terms run from the inner levels outwards. Once even the widest noise
    // of any bin leaves a term negligible, every later one is too.
    auto side = [&](bool rising) {
        double largest = -std::numeric_limits<double>::infinity();
        double sum = 0.0;
        for (std::size_t n = 0; n < count; ++n) {
            std::size_t i = rising ? n : count - 1 - n;
            double distance = rising ? found.main + found.level[i] - threshold
                                     : found.main - found.level[i] + threshold;
            if (distance > 0.0 && log_gaussian_tail(distance / widest) < largest - negligible)
                break;
            double noise = found.spread[i] > 0.0 ? std::sqrt(noise_ * noise_ + found.spread[i]) : noise_;
            double tail = std::log(found.weight[i]) + log_gaussian_tail(distance / noise);
            if (tail > largest) {
                sum = sum * std::exp(largest - tail) + 1.0;
                largest = tail;
            } else {
                sum += std::exp(tail - largest);
            }
        }
        return largest + std::log(sum);
    };
    return std::log(0.5) + log_sum(side(true), side(false));
}

// The threshold sits at +bound or -bound with equal weight.
double StatisticalEyeModel::bounded_log_ber(const Histogram& found, double threshold) const
{
    double bound = settings_.threshold_bound;
    if (bound == 0.0)
        return log_ber(found, threshold);
    return std::log(0.5) + log_sum(log_ber(found, threshold + bound), log_ber(found, threshold - bound));
}

// The tail array holds Q^-1 of the BER on the grid, which is close to linear
// in phase, so it is what gets interpolated. Each pass averages over one
// jitter component and narrows the valid range [first, last]. With `wanted`
// given, only the points that lead to the wanted outputs are worked out.
std::vector<double> StatisticalEyeModel::jitter_average(std::vector<double> tail, std::size_t& first,
                                                        std::size_t& last,
                                                        const std::vector<char>* wanted) const
{
    std::vector<JitterPass> passes = jitter_passes(settings_.jitter, grid_step_ui_, random_sigmas_);
    std::size_t size = tail.size();
    std::vector<std::vector<char>> needed = needed_points(passes, size, wanted);
    std::vector<double> terms;
    for (std::size_t k = 0; k < passes.size(); ++k) {
        const JitterPass& pass = passes[k];
        std::vector<double> result(size, std::numeric_limits<double>::quiet_NaN());
        if (pass.sigma > 0.0) {
            std::vector<Piece> pieces = linear_pieces(tail, first, last, pass.sigma);
            std::vector<double> bounds;
            for (std::size_t i = first + pass.margin; i + pass.margin <= last; ++i)
                if (needed[k + 1][i])
                    result[i] = inverse_gaussian_tail(std::min(
                        log_gaussian_average(pieces, static_cast<double>(i), pass.sigma, bounds), 0.0));
            first += pass.margin;
            last -= pass.margin;
            tail = std::move(result);
            continue;
        }
        terms.resize(pass.offsets.size());
        for (std::size_t i = first + pass.margin; i + pass.margin <= last; ++i) {
            if (!needed[k + 1][i])
                continue;
            for (std::size_t m = 0; m < pass.offsets.size(); ++m) {
                double position = static_cast<double>(i) + pass.offsets[m];
                double floor_position = std::floor(position);
                std::size_t low = static_cast<std::size_t>(floor_position);
                double fraction = position - floor_position;
                double value = fraction == 0.0 ? tail[low] : tail[low] + fraction * (tail[low + 1] - tail[low]);
                terms[m] = pass.log_weights[m] + log_gaussian_tail(value);
            }
            result[i] = inverse_gaussian_tail(std::min(log_sum(terms), 0.0));
        }
        first += pass.margin;
        last -= pass.margin;
        tail = std::move(result);
    }
    return tail;
}

double StatisticalEyeModel::tail_at(const std::vector<double>& tail, double phase_ui) const
{
    double limit = std::floor(largest_ui / grid_step_ui_) * grid_step_ui_;
    double position = std::clamp(phase_ui, -limit, limit) / grid_step_ui_ + static_cast<double>(centre_index_);
    double floor_position = std::floor(position);
    std::size_t i = static_cast<std::size_t>(floor_position);
    double fraction = position - floor_position;
    if (fraction == 0.0 || i + 1 >= tail.size())
        return tail[i];
    return tail[i] + fraction * (tail[i + 1] - tail[i]);
}

double StatisticalEyeModel::bathtub_log10(double phase_ui) const
{
    return log_gaussian_tail(tail_at(bathtub_tail_, phase_ui)) / ln10;
}

double StatisticalEyeModel::centre_log_ber(double threshold) const
{
    std::vector<double> tail;
    for (const Histogram& found : centre_histograms_)
        tail.push_back(inverse_gaussian_tail(bounded_log_ber(found, threshold)));
    std::size_t first = 0;
    std::size_t last = tail.size() - 1;
    std::vector<char> wanted(tail.size(), 0);
    wanted[tail.size() / 2] = 1;
    std::vector<double> averaged = jitter_average(std::move(tail), first, last, &wanted);
    return log_gaussian_tail(averaged[averaged.size() / 2]);
}

std::vector<std::vector<double>> StatisticalEyeModel::map_log10(const std::vector<double>& phases_ui,
                                                                const std::vector<double>& levels) const
{
    std::size_t size = static_cast<std::size_t>(2 * grid_half_ + 1);
    std::vector<char> wanted(size, 0);
    double limit = std::floor(largest_ui / grid_step_ui_) * grid_step_ui_;
    for (double phase : phases_ui) {
        double position = std::clamp(phase, -limit, limit) / grid_step_ui_ + static_cast<double>(centre_index_);
        std::size_t low = static_cast<std::size_t>(std::floor(position));
        wanted[low] = 1;
        if (low + 1 < size)
            wanted[low + 1] = 1;
    }

    // The BER is even in the threshold, so each magnitude is worked out once.
    std::vector<double> magnitudes;
    for (double level : levels)
        magnitudes.push_back(std::fabs(level));
    std::sort(magnitudes.begin(), magnitudes.end());
    magnitudes.erase(std::unique(magnitudes.begin(), magnitudes.end()), magnitudes.end());
    std::vector<char> inputs =
        needed_points(jitter_passes(settings_.jitter, grid_step_ui_, random_sigmas_), size, &wanted).front();
    std::vector<std::vector<double>> tails(magnitudes.size(), std::vector<double>(size, 0.0));
    for (std::size_t i = 0; i < size; ++i) {
        if (!inputs[i])
            continue;
        Histogram found = histogram(grid_time(static_cast<long long>(i)));
        for (std::size_t row = 0; row < magnitudes.size(); ++row)
            tails[row][i] = inverse_gaussian_tail(bounded_log_ber(found, magnitudes[row]));
    }
    std::vector<std::vector<double>> averaged;
    for (std::vector<double>& tail : tails) {
        std::size_t first = 0;
        std::size_t last = size - 1;
        averaged.push_back(jitter_average(std::move(tail), first, last, &wanted));
    }

    std::vector<std::vector<double>> map;
    for (double level : levels) {
        std::size_t row = static_cast<std::size_t>(
            std::lower_bound(magnitudes.begin(), magnitudes.end(), std::fabs(level)) - magnitudes.begin());
        std::vector<double> values;
        for (double phase : phases_ui)
            values.push_back(log_gaussian_tail(tail_at(averaged[row], phase)) / ln10);
        map.push_back(std::move(values));
    }
    return map;
}

StatisticalEye StatisticalEyeModel::eye() const
{
    StatisticalEye eye;
    eye.bit_time = bit_time_;
    eye.centre_ui = centre_ui();
    for (int i = 0; i <= settings_.phase_points; ++i) {
        double phase = -0.5 + static_cast<double>(i) / settings_.phase_points;
        eye.phase_ui.push_back(phase);
        eye.bathtub_log10.push_back(bathtub_log10(phase));
    }
    eye.ber_log10 = bathtub_log10(0.0);

    // WIDTH
    double log_target = std::log(settings_.target_ber);
    double target_tail = inverse_gaussian_tail(log_target);
    std::size_t centre = static_cast<std::size_t>(centre_index_);
    long long half_ui = static_cast<long long>(std::floor(0.5 / grid_step_ui_));
    auto edge = [&](int direction) {
        double previous = bathtub_tail_[centre];
        for (long long n = 1; n <= half_ui; ++n) {
            double value = bathtub_tail_[static_cast<std::size_t>(static_cast<long long>(centre) + direction * n)];
            if (value < target_tail)
                return (static_cast<double>(n - 1) + (previous - target_tail) / (previous - value))
                       * grid_step_ui_;
            previous = value;
        }
        return 0.5;
    };
    if (bathtub_tail_[centre] >= target_tail)
        eye.width_ui = std::min(edge(1) + edge(-1), 1.0);

    // HEIGHT
    if (centre_log_ber(0.0) <= log_target) {
        const Histogram& found = centre_histograms_[centre_histograms_.size() / 2];
        double spread = 0.0;
        for (double level : found.level)
            spread = std::max(spread, std::fabs(level));
        double low = 0.0;
        double high = std::fabs(found.main) + spread + 40.0 * noise_ + settings_.threshold_bound;
        for (int iteration = 0; iteration < 48; ++iteration) {
            double middle = 0.5 * (low + high);
            if (centre_log_ber(middle) <= log_target)
                low = middle;
            else
                high = middle;
        }
        eye.height = 2.0 * low;
    }
    return eye;
}

StatisticalEye statistical_eye(const std::vector<double>& pulse, double step, double bit_time,
                               const StatisticalEyeSettings& settings)
{
    return StatisticalEyeModel(pulse, step, bit_time, settings).eye();
}

}  // namespace nitideye
