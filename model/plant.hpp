#pragma once

#include "prbs.hpp"

#include <array>
#include <iosfwd>
#include <string>
#include <vector>

namespace nitideye {

constexpr int ring_bands = 32;
constexpr int fine_codes = 256;
constexpr int fine_mid_code = 128;

// The characterised slice at one corner, in SI units (s, V, Hz). The file
// holds ps, mV and MHz and is converted on reading.
struct PlantParameters {
    std::string corner;
    double bit_time = 0.0;
    double pulse_step = 0.0;
    double pulse_start = 0.0;        // of pulse[0], after the start edge of the TX bit
    std::vector<double> pulse;       // response to one isolated +400 mV TX bit
    double ctle_gain = 0.0;
    double ctle_zero = 0.0;
    double ctle_pole1 = 0.0;
    double ctle_pole2 = 0.0;
    double ctle_delay = 0.0;
    std::vector<double> limiter_in;
    std::vector<double> limiter_out;
    double limiter_pole = 0.0;
    double limiter_delay = 0.0;
    double tap_to_decision = 0.0;
    double bump_to_slicer = 0.0;
    std::array<double, ring_bands> ring_band{};   // Hz at fine 128, no vote
    std::vector<int> ring_fine_codes;
    std::vector<double> ring_fine_ratio;
    double vote_late = 0.0;          // relative change with held late votes, +0.005 for +0.5 %
    double vote_early = 0.0;         // the same with held early votes, negative in a working loop
    double word_launch = 0.0;
    double integrator = 0.0;
    double sd_assert = 0.0;          // V peak to peak at the limiter input
    double sd_release = 0.0;         // the same, at or below sd_assert
    double sd_assert_time = 0.0;
    double sd_release_time = 0.0;
    double offset_drift = 0.0;       // V/s at the limiter input on a static input, against it
    double offset_range = 0.0;       // V, largest injected offset
    double offset_corner = 0.0;      // Hz, closed-loop corner of the offset loop at small signal
    double offset_average = 0.0;     // Hz, pole of the integrator's averaging network
};

PlantParameters read_plant_parameters(const std::string& path);
PlantParameters parse_plant_parameters(std::istream& input, const std::string& source);

// Relative ring step that a vote (+1 late, -1 early, 0 none) asks for
inline double vote_step(int vote, double late, double early)
{
    return vote > 0 ? late : vote < 0 ? early : 0.0;
}

// FRONT END

// Samples of a response at start + j * step, linear between samples and 0
// outside them.
class PulseResponse {
public:
    PulseResponse(std::vector<double> samples, double start, double step);

    double at(double t) const;
    double start() const { return start_; }
    double stop() const { return start_ + step_ * static_cast<double>(samples_.size() - 1); }

private:
    std::vector<double> samples_;
    double start_;
    double step_;
    double rate_;     // 1 / step
};

// Bit levels in time order, +1 or -1. The payload is PRBS7 or PRBS31 unless
// a fixed pattern is given, after which the TX idles at level 0. Holding
// static data sends -1 (a constant 0 bit) and an idle TX sends 0, from the
// next bit generated on. Both sequences advance on every bit, so a payload
// change or a release picks a sequence up where it would be had it run all
// along.
class Transmitter {
public:
    explicit Transmitter(unsigned seed);
    static Transmitter pattern(std::vector<double> levels);

    void hold_static(bool hold) { static_ = hold; }
    void set_payload(int order);      // 7 or 31
    void set_idle(bool idle) { idle_ = idle; }
    double level(long long bit) { return bit < 0 ? 0.0 : levels_through(bit)[bit]; }

    // Levels of bits 0 to last, sent on demand.
    const double* levels_through(long long last);

private:
    Prbs7 prbs_;
    Prbs31 prbs31_;
    int payload_ = 7;
    bool pattern_ = false;
    bool static_ = false;
    bool idle_ = false;
    std::vector<double> levels_;
};

// signal(t) = sum_k b_k p(t - k * bit_time), bit 0 starting at t = 0 and
// no bit before it.
double front_end_signal(const PulseResponse& pulse, double bit_time, double t,
                        Transmitter& transmitter);

// Static transfer curve, linear between points and clamped beyond the ends.
class LimiterCurve {
public:
    LimiterCurve(std::vector<double> input, std::vector<double> output);

    double operator()(double x) const;

private:
    std::vector<double> input_;
    std::vector<double> output_;
};

// First-order low-pass y' = (u - y) / tau on a uniform grid, discretised
// exactly for an input that is linear between grid points.
class FirstOrderLowPass {
public:
    FirstOrderLowPass(double pole_hz, double step);

    void reset(double value);
    double step(double input);
    double value() const { return output_; }

private:
    double decay_;
    double ramp_;      // (1 - decay) * tau / step
    double input_ = 0.0;
    double output_ = 0.0;
};

// Time at which a response first reaches its largest value, refined by a
// parabola through the three samples around the largest sample.
double peak_time(const std::vector<double>& samples, double start, double step);

// Eye centre of NRZ data through a pulse response: half a bit after the
// zero crossing of a lone rising transition, sum over k >= 0 of p(t - kT)
// less the sum over k >= 1 of p(t + kT), taken as the last rising crossing
// before the pulse's peak. This is where a bang-bang detector holds its
// data samples, so the plant's phase reads 0 in lock.
double transition_centre(const PulseResponse& pulse, double bit_time, double step);

// CLOCK RECOVERY

// f(band, fine, vote) = F[band] * R(fine) * (1 + step) * scale, with step
// the late or early step of the vote (0 without one) and R interpolated
// linearly in the fine table and extended beyond its ends along the end
// segments.
class RingOscillator {
public:
    explicit RingOscillator(const PlantParameters& parameters);

    double frequency(int band, int fine, int vote) const;
    double fine_ratio(int fine) const;
    void set_scale(double scale) { scale_ = scale; }
    double scale() const { return scale_; }

private:
    std::array<double, ring_bands> band_;
    std::vector<int> codes_;
    std::vector<double> ratio_;
    double vote_late_;
    double vote_early_;
    double scale_ = 1.0;
};

enum Vote : int { early = -1, none = 0, late = 1 };

// The four slicers in sampling order, so slot s of a word uses slicer s % 4.
enum class Slicer : int { d0, e0, d1, e1 };

// Alexander vote on data a, edge e, data b (each 0 or 1). With a != b an
// edge equal to b means the clock samples late.
Vote alexander_vote(int a, int e, int b);

// PLANT

// Start times of the TX bits, t_k = k T_d + A T sin(2 pi f t_k + theta), with
// A in UI of the nominal bit time T. Without a sinusoid t_k = k T_d.
class BitClock {
public:
    BitClock(double data_bit_time, double bit_time);

    // The slope 2 pi f A T must stay under 1, or the start times would not increase.
    void set_sinusoid(double amplitude_ui, double frequency, double phase);
    bool jittered() const { return amplitude_ > 0.0; }
    double amplitude() const { return amplitude_; }      // s, peak
    double start(long long bit);

private:
    double solve(long long bit) const;

    double data_bit_time_;
    double bit_time_;
    double amplitude_ = 0.0;
    double angular_ = 0.0;
    double phase_ = 0.0;
    std::vector<double> starts_;
};

struct PlantWord {
    unsigned dout = 0;     // bit i is the i-th data sample in time
    unsigned eout = 0;     // bit i lies between dout bits i and i + 1
    double period = 0.0;   // s, one clk_div4 period
};

// Transmitter, channel and front end, slicers, detector, ring and
// deserialiser. Time 0 is the first sample of the first word.
class Plant {
public:
    Plant(PlantParameters parameters, double data_ppm, unsigned seed);

    void set_ring_scale(double scale);
    void set_static_data(bool hold) { transmitter_.hold_static(hold); }
    void set_payload(int order) { transmitter_.set_payload(order); }
    void set_zero_input(bool idle) { transmitter_.set_idle(idle); }
    void set_start_phase(double phase_ui);

    // Sinusoidal jitter of the TX bits, off until set, and only before the first word.
    void set_sinusoidal_jitter(double amplitude_ui, double frequency, double phase);

    // Bit 3 of dout is flipped after its vote in the next count words that
    // are at least 8 words after the last flip. A new count replaces the old.
    void inject_errors(long long count);

    // Over the next count words, dout and eout are inverted after their votes in the first five
    // of every eight, so the checker sees dense errors with no four bad 16-bit words in a row,
    // and the votes change only across the boundaries of an inverted word.
    void inject_error_burst(long long count);

    // Stops the ring from the next word for the duration rounded up to whole
    // nominal words (8 bit times).
    void stop_ring(double duration);

    void set_slicer_offset(Slicer slicer, double offset);

    // Holds sd asserted whatever the input, as a detector latched on.
    void set_signal_detect_latched(bool latched) { sd_latched_ = latched; }

    // Returns false while the ring is stopped, with dout and eout unchanged
    // and the period set to the wait of one nominal word, by which the plant's
    // time advances.
    bool next_word(int band, int fine, bool cdr_enable, PlantWord& word);

    // At the last grid point stepped, which the front end reaches while the ring is stopped too.
    bool signal_detect() const { return sd_latched_ || signal_detect_; }
    double injected_offset() const { return offset_; }      // V at the limiter input
    double stopped_wait() const { return 8.0 * parameters_.bit_time; }

    double phase_ui() const;
    double time() const { return next_sample_ - first_sample_; }
    double frequency(int band, int fine) const { return ring_.frequency(band, fine, none); }
    double word_launch() const;
    double data_bit_time() const { return data_bit_time_; }
    double eye_centre_offset() const { return eye_centre_; }

    // Start of TX bit k, and the data sample times of the last word, on the
    // time axis on which bit 0 starts at 0 without jitter.
    double bit_start(long long bit) { return clock_.start(bit); }
    const std::array<double, 8>& data_times() const { return data_times_; }

private:
    void advance_grid(double target);
    void detect(long long index, double signal);
    void integrate(double limited);
    double slicer_input(double t);
    double jittered_signal(double t);
    void place_first_sample(double phase_ui);

    PlantParameters parameters_;
    PulseResponse pulse_;
    LimiterCurve curve_;
    RingOscillator ring_;
    FirstOrderLowPass pole_;
    Transmitter transmitter_;
    BitClock clock_;

    double data_bit_time_;
    double eye_centre_;          // of bit k, after its start edge k * data_bit_time_
    double grid_step_;
    long long preroll_bits_;     // bits sent before the first sample

    bool clocked_ = false;       // next_word has been called
    bool started_ = false;
    long long grid_index_ = 0;
    double grid_previous_ = 0.0;
    double grid_current_ = 0.0;

    double first_sample_ = 0.0;
    double next_sample_ = 0.0;
    int last_data_ = -1;         // D sample before the next word, -1 before the first
    int last_edge_ = 0;
    Vote pending_vote_ = none;   // decided at the last D sample
    Vote held_vote_ = none;      // acts from the last D sample to the next
    std::array<double, 8> data_times_{};

    std::array<double, 4> slicer_offsets_{};   // V, indexed by Slicer

    // SIGNAL DETECT
    double block_high_ = -1e30;                // limiter input over the detector's block so far
    double block_low_ = 1e30;
    double sd_since_ = -1.0;                   // start of the level that would switch sd, or -1
    bool signal_detect_ = false;
    bool sd_latched_ = false;

    // OFFSET LOOP
    double offset_ = 0.0;                      // V added at the limiter input
    double offset_average_ = 0.0;              // averaged limiter output
    double average_decay_ = 0.0;
    double integrator_gain_ = 0.0;             // 1/s, offset rate per volt of averaged output

    long long errors_left_ = 0;
    int error_spacing_ = 0;                    // words to go before the next flip may fall
    long long burst_left_ = 0;
    int burst_position_ = 0;                   // word within the burst's group of eight
    long long stopped_words_ = 0;
};

}  // namespace nitideye
