#pragma once

#include "plant.hpp"
#include "stat_eye.hpp"

#include <cstddef>
#include <vector>

namespace nitideye {

// The logic's integral path (cdr_integral), one clk_div4 rising edge a call.
class IntegralPath {
public:
    static constexpr int accumulator_bits = 14;
    static constexpr int shift = 6;

    explicit IntegralPath(int base_code);

    int fine() const { return fine_; }
    int accumulator() const { return accumulator_; }
    void clock(unsigned data_group, unsigned edge_group);

private:
    int base_;
    int fine_;
    int code_sum_;            // base plus offset, limited one edge later
    int half_sums_;           // the same sum as its two registered halves
    int accumulator_ = 0;
    int last_data_ = 0;
    int last_edge_ = 0;
    int pair_vote_ = 0;       // sum of the registered pairs
    int half_vote_ = 0;       // of the registered sums of four pairs
    int summed_vote_ = 0;     // registered sum
};

struct JitterToleranceSettings {
    StatisticalEyeSettings eye;          // noise, RJ, DJ, threshold bound and target; its sinusoid is not used
    int band = 0;
    int fine = fine_mid_code;
    std::size_t settle_bits = 8192;
    std::size_t counted_bits = 16384;
    double lowest_uipp = 0.02;
    double highest_uipp = 20.0;
    int search_steps = 9;                // bisections of log amplitude between the bounds
    unsigned seed = 0x7f;
};

struct JitterTolerance {
    double frequency = 0.0;
    double uipp = 0.0;                   // largest passing amplitude found, 0 when the lowest fails
    bool capped = false;                 // the highest amplitude passed
};

// Closed-loop run of the plant and the integral path with sinusoidal jitter
// of amplitude_ui peak: the tracking error in UI of every counted data
// sample against the eye centre of its bit.
std::vector<double> tracking_errors(const PlantParameters& parameters, const JitterToleranceSettings& settings,
                                    double amplitude_ui, double frequency);

// The least-squares fit a sin(angle + phase) + c + d (n - m) to values n = 0
// to N - 1 about their middle m, whose angles run from first_angle in steps
// of angle_step. The trend keeps a slow drift of the values out of the tone.
struct Tone {
    double amplitude = 0.0;              // a, peak, never negative
    double phase = 0.0;                  // rad, within [-pi, pi]
    double offset = 0.0;                 // c
    double slope = 0.0;                  // d, a value
};

Tone fit_tone(const std::vector<double>& values, double first_angle, double angle_step);

struct JitterTransferSettings {
    int band = 0;
    int fine = fine_mid_code;
    std::size_t settle_bits = 8192;
    std::size_t counted_bits = 32768;    // at least, rounded up to whole modulation periods
    double uipp = 0.01;
    unsigned seed = 0x7f;
};

struct JitterTransfer {
    double frequency = 0.0;
    double magnitude = 0.0;              // tracking error over the data's jitter, 1 without tracking
    double phase = 0.0;                  // rad
    std::size_t bits = 0;
    std::size_t periods = 0;
};

// The loop's error transfer at one frequency, from the tracking errors of a
// small sinusoid on the data.
JitterTransfer jitter_transfer(const PlantParameters& parameters, const JitterTransferSettings& settings,
                               double frequency);

// The statistical bathtub of the plant pulse (noise, RJ and DJ) and the
// jitter tolerance search on it.
class JitterToleranceBench {
public:
    JitterToleranceBench(PlantParameters parameters, JitterToleranceSettings settings);

    // Phase of the plant's lock point on the bathtub's axis, in UI.
    double lock_phase_ui() const { return lock_phase_ui_; }
    const StatisticalEyeModel& bathtub() const { return bathtub_; }

    // log10 of the mean bathtub BER over the tracking errors.
    double ber_log10(const std::vector<double>& errors) const;
    bool passes(double uipp, double frequency) const;
    JitterTolerance tolerance(double frequency) const;

private:
    PlantParameters parameters_;
    JitterToleranceSettings settings_;
    StatisticalEyeModel bathtub_;
    double lock_phase_ui_;
};

}  // namespace nitideye
