#pragma once

#include <cstddef>
#include <vector>

namespace nitideye {

struct JitterBudget {
    double random_rms_ui = 0.0;          // Gaussian, TX and ring together, at the sampling clock
    double deterministic_pp_ui = 0.0;    // dual-Dirac, peak to peak
    double sinusoidal_pp_ui = 0.0;       // untracked sinusoid, arcsine density
};

struct StatisticalEyeSettings {
    double noise_rms = 0.0;              // V, Gaussian, referred to the node of the pulse response
    JitterBudget jitter;
    double target_ber = 1e-12;
    int phase_points = 64;               // across one UI
    double threshold_bound = 0.0;        // V, static threshold offset of either sign up to this, dual-Dirac
};

struct StatisticalEye {
    double bit_time = 0.0;
    std::vector<double> phase_ui;        // sampling phase against the eye centre, -0.5 .. 0.5
    std::vector<double> bathtub_log10;   // log10 BER at threshold 0 for each phase
    double centre_ui = 0.0;              // middle of the open bathtub used as the centre (from pulse start)
    double height = 0.0;                 // V, vertical opening at target_ber at the centre
    double width_ui = 0.0;               // horizontal opening at target_ber at threshold 0
    double ber_log10 = 0.0;              // log10 BER at the centre, threshold 0
};

// pulse: the single-bit response (one bit of +1 against the idle level, as the plant's pulse_mv in V)
// on a uniform grid of `step` seconds, first sample at t = 0.
StatisticalEye statistical_eye(const std::vector<double>& pulse, double step, double bit_time,
                               const StatisticalEyeSettings& settings);

// The pulse of a bit from an impulse response on the same grid (running sum over one bit time).
std::vector<double> pulse_from_impulse(const double* impulse, std::size_t size, double step, double bit_time);

// Natural log of the Gaussian tail Q(x), finite far beyond the underflow of erfc.
double log_gaussian_tail(double x);

// The x at which log Q(x) equals log_probability (at most 0).
double inverse_gaussian_tail(double log_probability);

// The AMI model floors the log10 BER that it reports here. The statistical
// eye itself hands out every figure unfloored.
constexpr double lowest_ber_log10 = -50.0;

// The statistical eye kept for evaluation at any phase and threshold. Phases
// are in UI against the centre, thresholds in V.
class StatisticalEyeModel {
public:
    StatisticalEyeModel(const std::vector<double>& pulse, double step, double bit_time,
                        const StatisticalEyeSettings& settings);

    double bit_time() const { return bit_time_; }
    double centre_ui() const { return centre_time_ / bit_time_; }
    double main_cursor(double phase_ui) const { return cursor(centre_time_ + phase_ui * bit_time_); }

    // Threshold 0 with its bound, jitter included. Phases beyond +-0.75 UI read as the end values.
    double bathtub_log10(double phase_ui) const;

    // log10 BER at each level (rows) and phase (columns), jitter included.
    std::vector<std::vector<double>> map_log10(const std::vector<double>& phases_ui,
                                               const std::vector<double>& levels) const;

    StatisticalEye eye() const;

private:
    struct Histogram {
        double main = 0.0;
        std::vector<double> level;       // mean ISI level of each occupied bin, increasing
        std::vector<double> weight;
        std::vector<double> spread;      // variance of the levels within the bin
        double largest_spread = 0.0;
    };

    double cursor(double t) const;
    double grid_time(long long index) const;
    Histogram histogram(double main_time) const;
    double log_ber(const Histogram& histogram, double threshold) const;
    double bounded_log_ber(const Histogram& histogram, double threshold) const;
    std::vector<double> jitter_average(std::vector<double> tail, std::size_t& first, std::size_t& last,
                                       const std::vector<char>* wanted = nullptr) const;
    double tail_at(const std::vector<double>& tail, double phase_ui) const;
    double centre_log_ber(double threshold) const;

    std::vector<double> pulse_;
    double step_;
    double bit_time_;
    StatisticalEyeSettings settings_;
    double noise_;                       // floored above 0 so that every tail stays finite
    double peak_time_;                   // main cursor peak, the origin of the grid
    double centre_time_;
    double grid_step_ui_;
    double random_sigmas_;               // reach of the grid beyond every phase read, in random jitter sigmas
    long long grid_half_;                // grid index runs from -grid_half_ to grid_half_ about the peak
    long long centre_index_;             // grid index of the centre, counted from the first point
    long long jitter_reach_;             // grid steps the jitter averaging needs on each side
    std::vector<double> bathtub_tail_;   // Q^-1 of the jittered BER at threshold 0 on the grid
    std::vector<Histogram> centre_histograms_;
};

}  // namespace nitideye
