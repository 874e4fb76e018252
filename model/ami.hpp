#pragma once

#include "plant.hpp"

#include <string>
#include <vector>

namespace nitideye {

// Pure delay on a uniform grid, linear between samples.
class DelayLine {
public:
    DelayLine(double delay, double step);

    void reset(double value);
    double step(double input);

private:
    std::vector<double> history_;
    std::size_t head_ = 0;
    std::size_t whole_;
    double fraction_;
};

// H(s) = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) and its delay, run as a
// low-pass at wp2 followed by the lead-lag k + (1 - k) / (1 + s/wp1) with
// k = wp1 / wz, so that equal poles need no special case.
class CtleFilter {
public:
    CtleFilter(const PlantParameters& parameters, double step);

    void reset(double input);
    double step(double input);

private:
    double gain_;
    double direct_;
    FirstOrderLowPass second_pole_;
    FirstOrderLowPass first_pole_;
    DelayLine delay_;
};

// Alexander bang-bang loop on a sampled slicer input. The proportional
// steps act like the plant's (decided at a data sample, held one bit, one
// bit later), and a small integral path trims the free-running frequency.
class BangBangCdr {
public:
    BangBangCdr(double bit_time, double vote_late, double vote_early);

    // Samples values[n] at start + n * step and appends, for each data
    // sample, its time less half a bit (the IBIS-AMI clock tick).
    void run(const double* values, std::size_t size, double start, double step,
             std::vector<double>& clock_ticks);

private:
    double bit_time_;
    double vote_late_;
    double vote_early_;
    double integral_gain_;
    double integral_ = 0.0;
    double next_time_;
    bool next_is_data_ = true;
    bool has_last_ = false;
    double last_value_ = 0.0;
    int last_data_ = -1;
    int last_edge_ = 0;
    Vote pending_vote_ = none;
    Vote held_vote_ = none;
};

// The AMI parameter string, (nitideye_rx (corner "ss") (noise_mv 1.2) ...). Every
// name is optional, and the defaults are those of the .ami file.
struct AmiParameters {
    std::string corner = "tt";
    bool corner_given = false;
    std::string plant_file;          // plant_<corner>.txt beside the library when empty
    double noise_mv = 0.7263;        // rms at the limiter input, the budget of the worst corner (ss)
    double rj_ps = 2.83;             // rms, ring and TX
    double dj_ps = 30.0;             // dual-Dirac, peak to peak, TX
    double target_ber = 1e-12;
};

// Range of a numeric In parameter, as the .ami file states it.
struct AmiRange {
    const char* name;
    double minimum;
    double maximum;
};

const std::vector<AmiRange>& ami_ranges();
AmiParameters parse_ami_parameters(const std::string& text);

// Slope of the limiter curve at 0 V, the mean of its slopes just below and
// just above 0 when a curve point lies there.
double limiter_small_signal_gain(const PlantParameters& parameters);

// Front end of the plant on the EDA tool's grid. The model hands out the
// limiter input (the CTLE output, the last linear node), while its CDR
// decides on the slicer input behind the limiter curve, output pole and delay.
class AmiReceiver {
public:
    AmiReceiver(PlantParameters parameters, double sample_interval, double bit_time);

    void equalise_impulse(double* impulse, std::size_t size) const;   // CTLE alone
    double limiter_gain() const { return limiter_gain_; }

    // Limiter delay plus the output pole's low-frequency group delay, by
    // which every clock tick is moved back onto the limiter input.
    double clock_shift() const { return clock_shift_; }

    // Replaces the pad waveform by the limiter input and appends its clock
    // ticks. A tick that would fall before the first sample is dropped.
    void get_wave(double* wave, std::size_t size, std::vector<double>& clock_ticks);

private:
    PlantParameters parameters_;
    double sample_interval_;
    CtleFilter ctle_;
    LimiterCurve curve_;
    double limiter_gain_;
    FirstOrderLowPass pole_;
    DelayLine limiter_delay_;
    double clock_shift_;
    BangBangCdr cdr_;
    std::vector<double> slicer_input_;
    bool started_ = false;
    long long samples_done_ = 0;
};

}  // namespace nitideye

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
              void** AMI_memory_handle, char** msg);

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory);

long AMI_Close(void* AMI_memory);
}
