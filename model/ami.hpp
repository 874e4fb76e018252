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
// step acts like the plant's (decided at a data sample, held one bit, one
// bit later), and a small integral path trims the free-running frequency.
class BangBangCdr {
public:
    BangBangCdr(double bit_time, double vote_step);

    // Samples values[n] at start + n * step and appends, for each data
    // sample, its time less half a bit (the IBIS-AMI clock tick).
    void run(const double* values, std::size_t size, double start, double step,
             std::vector<double>& clock_ticks);

private:
    double bit_time_;
    double vote_step_;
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

// The AMI parameter string (nitideye_rx (plant_file "PATH")).
struct AmiParameters {
    std::string plant_file;
};

AmiParameters parse_ami_parameters(const std::string& text);

// Front end of the plant on the EDA tool's grid: CTLE, limiter curve,
// output pole and delay, then the CDR.
class AmiReceiver {
public:
    AmiReceiver(PlantParameters parameters, double sample_interval, double bit_time);

    void equalise_impulse(double* impulse, std::size_t size) const;
    void get_wave(double* wave, std::size_t size, std::vector<double>& clock_ticks);

private:
    PlantParameters parameters_;
    double sample_interval_;
    CtleFilter ctle_;
    LimiterCurve curve_;
    FirstOrderLowPass pole_;
    DelayLine limiter_delay_;
    BangBangCdr cdr_;
    bool started_ = false;
    long long samples_done_ = 0;
};

}  // namespace nitideye

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char* AMI_parameters_in, void** AMI_memory_handle,
              char** AMI_parameters_out, char** msg);

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory);

long AMI_Close(void* AMI_memory);
}
