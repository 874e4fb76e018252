#include "check.hpp"
#include "model/phase.hpp"
#include "model/plant.hpp"
#include "model/plant_c.h"

#include <algorithm>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string>

using nitideye::FirstOrderLowPass;
using nitideye::LimiterCurve;
using nitideye::Plant;
using nitideye::PlantParameters;
using nitideye::PlantWord;
using nitideye::PulseResponse;
using nitideye::RingOscillator;
using nitideye::Transmitter;

namespace {

constexpr double ps = 1e-12;
constexpr double mv = 1e-3;
constexpr double mhz = 1e6;
constexpr double pi = 3.14159265358979323846;
constexpr double ui = 666.667 * ps;
constexpr double pulse_step = 83.333375 * ps;   // an eighth of the UI

PlantParameters ideal()
{
    return nitideye::read_plant_parameters(check::case_file("plant_ideal.txt"));
}

PulseResponse ideal_pulse()
{
    PlantParameters p = ideal();
    return PulseResponse(p.pulse, p.pulse_start, p.pulse_step);
}

// Runs words at band 15, fine 128 (750 MHz) and returns the last phase.
double run_words(Plant& plant, int words, bool cdr_enable)
{
    PlantWord word;
    for (int n = 0; n < words; ++n)
        CHECK(plant.next_word(15, 128, cdr_enable, word));
    return plant.phase_ui();
}

std::string parameter_error(const std::string& name)
{
    try {
        nitideye::read_plant_parameters(check::case_file(name));
    } catch (const nitideye::InputError& error) {
        return error.what();
    }
    check::fail(__FILE__, __LINE__, "no InputError from " + name);
}

void check_refused(const std::string& name, const std::string& key)
{
    std::string message = parameter_error(name);
    if (message.find(name) == std::string::npos || message.find(key) == std::string::npos)
        check::fail(__FILE__, __LINE__, "message \"" + message + "\" lacks " + name + " or " + key);
}

// plant_ideal.txt with the line of one key replaced, or left out when the
// replacement is empty
std::string ideal_text_with(const std::string& key, const std::string& replacement)
{
    std::ifstream file(check::case_file("plant_ideal.txt"));
    std::ostringstream text;
    std::string line;
    bool found = false;
    while (std::getline(file, line)) {
        if (line.rfind(key + " = ", 0) == 0) {
            found = true;
            line = replacement;
        }
        text << line << "\n";
    }
    if (!found)
        check::fail(__FILE__, __LINE__, "plant_ideal.txt has no " + key);
    return text.str();
}

PlantParameters ideal_with(const std::string& key, const std::string& replacement)
{
    std::istringstream text(ideal_text_with(key, replacement));
    return nitideye::parse_plant_parameters(text, "variant");
}

void check_variant_refused(const std::string& key, const std::string& replacement, const std::string& named)
{
    std::istringstream text(ideal_text_with(key, replacement));
    try {
        nitideye::parse_plant_parameters(text, "variant");
    } catch (const nitideye::InputError& error) {
        std::string message = error.what();
        if (message.find(named) == std::string::npos)
            check::fail(__FILE__, __LINE__, "message \"" + message + "\" lacks " + named);
        return;
    }
    check::fail(__FILE__, __LINE__, "no InputError for " + replacement);
}

}  // namespace

// PARAMETER FILE

TEST_CASE(plant_parameters_in_si_units)
{
    PlantParameters p = ideal();
    CHECK_EQUAL(p.corner, std::string("tt"));
    CHECK_NEAR(p.bit_time, ui, 1e-18);
    CHECK_EQUAL(p.pulse.size(), std::size_t(17));
    CHECK_NEAR(p.pulse[8], 300 * mv, 1e-12);
    CHECK_NEAR(p.pulse_step, pulse_step, 1e-20);
    CHECK_NEAR(p.ctle_zero, 250e6, 1e-3);
    CHECK_NEAR(p.ctle_delay, 30 * ps, 1e-18);
    CHECK_NEAR(p.limiter_out[0], -650 * mv, 1e-12);
    CHECK_NEAR(p.ring_band[15], 750 * mhz, 1e-3);
    CHECK_EQUAL(p.ring_fine_codes[4], 255);
    CHECK_NEAR(p.vote_late, 0.005, 1e-15);
    CHECK_NEAR(p.vote_early, -0.005, 1e-15);
    CHECK_NEAR(p.integrator, -12.5 * mv, 1e-15);
    CHECK_NEAR(p.sd_assert, 100 * mv, 1e-15);
    CHECK_NEAR(p.sd_release, 60 * mv, 1e-15);
    CHECK_NEAR(p.sd_assert_time, 5e-9, 1e-21);
    CHECK_NEAR(p.sd_release_time, 40e-9, 1e-21);
    CHECK_NEAR(p.offset_drift, 5e3, 1e-9);
    CHECK_NEAR(p.offset_range, 40 * mv, 1e-15);
    CHECK_NEAR(p.offset_corner, 20e3, 1e-9);
    CHECK_NEAR(p.offset_average, 300e3, 1e-6);
}

TEST_CASE(plant_refuses_a_missing_or_bad_detector_or_drift_key)
{
    const char* keys[] = {"sd_assert_mvppd", "sd_release_mvppd", "sd_assert_ns", "sd_release_ns",
                          "offset_drift_mv_per_us", "offset_range_mv", "offset_corner_hz",
                          "offset_average_hz"};
    for (const char* key : keys) {
        std::string name = key;
        check_variant_refused(name, "", name);
        check_variant_refused(name, name + " = 1x", name);
        check_variant_refused(name, name + " = nan", name);
        check_variant_refused(name, name + " = inf", name);
        check_variant_refused(name, name + " = 0", name);
        check_variant_refused(name, name + " = -5", name);
        check_variant_refused(name, name + " = 1 2", name);
        check_variant_refused(name, name + " = 1e13", name);
    }
    check_variant_refused("sd_release_mvppd", "sd_release_mvppd = 101", "sd_release_mvppd");
    CHECK_NEAR(ideal_with("sd_release_mvppd", "sd_release_mvppd = 100").sd_release, 100 * mv, 1e-15);
}

TEST_CASE(plant_reads_each_vote_step_as_given)
{
    PlantParameters p = nitideye::read_plant_parameters(check::case_file("plant_unequal_steps.txt"));
    CHECK_NEAR(p.vote_late, 0.0062, 1e-15);
    CHECK_NEAR(p.vote_early, -0.0031, 1e-15);

    // Swapped outputs are a measured result, so the file is still read.
    PlantParameters swapped = nitideye::read_plant_parameters(check::case_file("plant_swapped_step.txt"));
    CHECK_NEAR(swapped.vote_late, -0.005, 1e-15);
    CHECK_NEAR(swapped.vote_early, 0.005, 1e-15);
    CHECK_NEAR(ideal_with("ring_vote_early_pct", "ring_vote_early_pct = 0.5").vote_early, 0.005, 1e-15);
    CHECK_NEAR(ideal_with("ring_vote_late_pct", "ring_vote_late_pct = -99.9").vote_late, -0.999, 1e-15);
}

TEST_CASE(plant_parameter_errors_name_file_and_key)
{
    check_refused("plant_missing_key.txt", "ring_vote_early_pct");
    check_refused("plant_duplicate_key.txt", "ctle_gain");
    check_refused("plant_unknown_key.txt", "ctle_gian");
    check_refused("plant_not_finite.txt", "limiter_pole_hz");
    check_refused("plant_nan_in_list.txt", "pulse_mv");
    check_refused("plant_garbled_number.txt", "ctle_delay_ps");
    check_refused("plant_short_band_list.txt", "ring_band_mhz");
    check_refused("plant_ratio_length.txt", "ring_fine_ratio");
    check_refused("plant_limiter_length.txt", "limiter_out_mv");
    check_refused("plant_no_mid_code.txt", "ring_fine_codes");
    check_refused("plant_limiter_not_increasing.txt", "limiter_in_mv");
    check_refused("plant_limiter_falls.txt", "limiter_out_mv");
    check_refused("plant_band_not_positive.txt", "ring_band_mhz");
    check_refused("plant_no_equals.txt", "word_launch_ps");
    check_refused("plant_bad_corner.txt", "corner");
    check_refused("plant_garbled_step.txt", "ring_vote_late_pct");
    CHECK_INPUT_ERROR(nitideye::read_plant_parameters(check::case_file("plant_absent.txt")));
    CHECK_INPUT_ERROR(nitideye::read_plant_parameters(check::case_file("empty.txt")));
}

TEST_CASE(plant_vote_step_errors_name_the_key)
{
    check_variant_refused("ring_vote_late_pct", "", "missing ring_vote_late_pct");
    check_variant_refused("ring_vote_early_pct", "", "missing ring_vote_early_pct");

    // A file of the single symmetric step is refused, not read with one step.
    check_variant_refused("ring_vote_late_pct", "ring_vote_step_pct = 0.5", "unknown key \"ring_vote_step_pct\"");
    check_variant_refused("ring_vote_early_pct", "ring_vote_early = -0.5", "unknown key \"ring_vote_early\"");

    check_variant_refused("ring_vote_early_pct", "ring_vote_early_pct = -0.5%", "ring_vote_early_pct");
    check_variant_refused("ring_vote_early_pct", "ring_vote_early_pct = -0.5 0.5", "ring_vote_early_pct");
    check_variant_refused("ring_vote_late_pct", "ring_vote_late_pct = nan", "ring_vote_late_pct");
    check_variant_refused("ring_vote_late_pct", "ring_vote_late_pct = inf", "ring_vote_late_pct");
    check_variant_refused("ring_vote_late_pct", "ring_vote_late_pct = 100", "ring_vote_late_pct: must lie");
    check_variant_refused("ring_vote_early_pct", "ring_vote_early_pct = -100", "ring_vote_early_pct: must lie");
    check_variant_refused("ring_vote_early_pct",
                          "ring_vote_early_pct = -0.5\nring_vote_early_pct = -0.4", "given twice");
}

// FRONT END

TEST_CASE(isolated_bit_returns_the_pulse)
{
    PulseResponse pulse = ideal_pulse();
    Transmitter isolated = Transmitter::pattern({0, 0, 0, 1});
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 3 * ui + 8 * pulse_step, isolated), 300 * mv, 1e-9);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 3 * ui + 4.5 * pulse_step, isolated),
               178.7015 * mv, 1e-9);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 3 * ui + 13 * pulse_step, isolated), 92.597 * mv, 1e-9);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 3 * ui - 1 * ps, isolated), 0.0, 1e-15);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 3 * ui + 17 * pulse_step, isolated), 0.0, 1e-15);

    Transmitter negative = Transmitter::pattern({-1});
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, 6 * pulse_step, negative), -256.066 * mv, 1e-9);
}

TEST_CASE(bits_superpose)
{
    PulseResponse pulse = ideal_pulse();
    Transmitter same = Transmitter::pattern({1, 1});
    Transmitter opposite = Transmitter::pattern({1, -1});
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, ui + 4 * pulse_step, same), 300 * mv, 1e-9);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, ui + 4 * pulse_step, opposite), 0.0, 1e-9);
    CHECK_NEAR(nitideye::front_end_signal(pulse, ui, ui + 2 * pulse_step, opposite),
               (256.066 - 43.934) * mv, 1e-9);
}

TEST_CASE(transmitter_sends_prbs7_in_time_order)
{
    Transmitter prbs(0x7f);
    for (int k = 0; k < 7; ++k)
        CHECK_EQUAL(prbs.level(k), 1.0);
    CHECK_EQUAL(prbs.level(7), -1.0);
    CHECK_EQUAL(prbs.level(13), 1.0);
    CHECK_EQUAL(prbs.level(-1), 0.0);
    prbs.hold_static(true);
    CHECK_EQUAL(prbs.level(20), -1.0);
    CHECK_EQUAL(prbs.level(13), 1.0);
}

TEST_CASE(pole_step_reaches_one_minus_one_over_e_at_tau)
{
    double tau = 100 * ps;
    FirstOrderLowPass pole(1.0 / (2 * pi * tau), 1 * ps);
    pole.reset(0.0);
    for (int n = 0; n < 100; ++n)
        pole.step(1.0);
    // The sampled step rises over its first picosecond, so it lags by half of one.
    CHECK_NEAR(pole.value(), 1.0 - std::exp(-1.0), 2e-3);
    for (int n = 0; n < 100; ++n)
        pole.step(1.0);
    CHECK_NEAR(pole.value(), 1.0 - std::exp(-2.0), 2e-3);
}

TEST_CASE(pole_is_exact_for_a_ramp)
{
    // u = t / tau gives y = t / tau - (1 - exp(-t / tau)).
    double tau = 100 * ps;
    double step = 5 * ps;
    FirstOrderLowPass pole(1.0 / (2 * pi * tau), step);
    pole.reset(0.0);
    for (int n = 1; n <= 20; ++n)
        pole.step(n * step / tau);
    CHECK_NEAR(pole.value(), std::exp(-1.0), 1e-12);
}

TEST_CASE(curve_interpolates_and_clamps_at_both_ends)
{
    LimiterCurve curve({-0.2, -0.05, 0.05, 0.2}, {-0.7, -0.6, 0.6, 0.65});
    CHECK_NEAR(curve(-1.0), -0.7, 1e-15);
    CHECK_NEAR(curve(-0.2), -0.7, 1e-15);
    CHECK_NEAR(curve(1.0), 0.65, 1e-15);
    CHECK_NEAR(curve(0.0), 0.0, 1e-15);
    CHECK_NEAR(curve(0.025), 0.3, 1e-12);
    CHECK_NEAR(curve(0.1), 0.6 + 0.05 / 3.0, 1e-12);
    CHECK_NEAR(curve(-0.125), -0.65, 1e-12);
}

TEST_CASE(peak_time_is_refined_between_samples)
{
    // Samples of -(t - 2.3)^2 at t = 0..4.
    std::vector<double> samples;
    for (int j = 0; j < 5; ++j)
        samples.push_back(-(j - 2.3) * (j - 2.3));
    CHECK_NEAR(nitideye::peak_time(samples, 10.0, 1.0), 12.3, 1e-12);
}

// CLOCK RECOVERY

TEST_CASE(ring_frequency_at_known_codes)
{
    RingOscillator ring(ideal());
    CHECK_NEAR(ring.frequency(15, 128, 0), 750 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 64, 0), 731.25 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 32, 0), 721.875 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 224, 0), 750 * (1.03 + 0.03 * 32.0 / 63.0) * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(0, 255, 0), 636 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(31, 0, 0), 864.5 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 128, 1), 753.75 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 128, -1), 746.25 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 64, 1), 731.25 * 1.005 * mhz, 1e-3);
    ring.set_scale(0.5);
    CHECK_NEAR(ring.frequency(15, 128, 0), 375 * mhz, 1e-3);
    CHECK_INPUT_ERROR(ring.frequency(32, 128, 0));
    CHECK_INPUT_ERROR(ring.frequency(-1, 128, 0));
    CHECK_INPUT_ERROR(ring.frequency(15, 256, 0));
    CHECK_INPUT_ERROR(ring.frequency(15, -1, 0));
}

// 750 MHz at band 15 moves by +0.62 % with a late vote and -0.31 % with an
// early one. Swapped steps or a symmetric step of either size miss by 2 MHz
// or more.
TEST_CASE(ring_takes_the_late_and_early_steps_as_measured)
{
    RingOscillator ring(nitideye::read_plant_parameters(check::case_file("plant_unequal_steps.txt")));
    CHECK_NEAR(ring.frequency(15, 128, 0), 750 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 128, 1), 754.65 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 128, -1), 747.675 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 64, 1), 731.25 * 1.0062 * mhz, 1e-3);
    CHECK_NEAR(ring.frequency(15, 64, -1), 731.25 * 0.9969 * mhz, 1e-3);
}

TEST_CASE(fine_table_extends_along_its_end_segments)
{
    PlantParameters p = ideal();
    p.ring_fine_codes = {64, 128, 192};
    p.ring_fine_ratio = {0.97, 1.0, 1.03};
    RingOscillator ring(p);
    CHECK_NEAR(ring.fine_ratio(0), 0.94, 1e-12);
    CHECK_NEAR(ring.fine_ratio(255), 1.03 + 0.03 * 63.0 / 64.0, 1e-12);
    CHECK_NEAR(ring.fine_ratio(160), 1.015, 1e-12);
}

TEST_CASE(alexander_votes)
{
    CHECK_EQUAL(nitideye::alexander_vote(0, 1, 1), nitideye::late);
    CHECK_EQUAL(nitideye::alexander_vote(1, 0, 0), nitideye::late);
    CHECK_EQUAL(nitideye::alexander_vote(0, 0, 1), nitideye::early);
    CHECK_EQUAL(nitideye::alexander_vote(1, 1, 0), nitideye::early);
    CHECK_EQUAL(nitideye::alexander_vote(1, 0, 1), nitideye::none);
    CHECK_EQUAL(nitideye::alexander_vote(0, 1, 0), nitideye::none);
}

// PLANT

TEST_CASE(plant_starts_at_the_given_phase)
{
    Plant plant(ideal(), 0.0, 0);
    CHECK_NEAR(plant.phase_ui(), 0.25, 1e-12);
    plant.set_start_phase(0.15);
    CHECK_NEAR(plant.phase_ui(), 0.15, 1e-12);
    plant.set_start_phase(-0.4);
    CHECK_NEAR(plant.phase_ui(), -0.4, 1e-12);
    CHECK_NEAR(plant.time(), 0.0, 1e-18);
    run_words(plant, 1, false);
    CHECK_INPUT_ERROR(plant.set_start_phase(0.1));
}

// A symmetric triangle of base 2T peaks at 10T. A lone transition crosses 0
// half a bit before the peak, so the centre is the peak.
TEST_CASE(transition_centre_of_a_symmetric_pulse_is_its_peak)
{
    const double bit = 100.0;
    std::vector<double> samples;
    for (int j = 0; j <= 200; ++j) {
        double t = j * 1.0;
        samples.push_back(std::max(0.0, 1.0 - std::fabs(t - 100.0) / bit));
    }
    PulseResponse pulse(samples, 900.0, 1.0);
    CHECK_NEAR(nitideye::transition_centre(pulse, bit, 1.0), 1000.0, 0.5);
}

// A rectangle of one bit from 0 to T with a pre-cursor of 0.5 over the bit
// before it, both with ramps of T/10. Across the ramp at 0 the transition
// sum runs from -0.5 to +1.5, so it crosses 0 a quarter of the way up, at
// -T/40, and the centre is T/2 - T/40.
TEST_CASE(transition_centre_of_a_pulse_with_a_pre_cursor)
{
    const double bit = 100.0;
    auto ramp = [](double x) { return std::clamp(x, 0.0, 1.0); };
    std::vector<double> samples;
    for (int j = 0; j <= 600; ++j) {
        double t = -150.0 + j * 0.5;
        double pre = 0.5 * (ramp((t + 105.0) / 10.0) - ramp((t + 5.0) / 10.0));
        double main = ramp((t + 5.0) / 10.0) - ramp((t - 95.0) / 10.0);
        samples.push_back(pre + main);
    }
    PulseResponse pulse(samples, -150.0, 0.5);
    CHECK_NEAR(nitideye::transition_centre(pulse, bit, 0.5), -2.5 + 50.0, 0.6);
}

TEST_CASE(transition_centre_needs_a_rising_transition)
{
    std::vector<double> samples(50, 0.0);
    PulseResponse pulse(samples, 0.0, 1.0);
    CHECK_INPUT_ERROR(nitideye::transition_centre(pulse, 10.0, 1.0));
    CHECK_INPUT_ERROR(nitideye::transition_centre(pulse, 0.0, 1.0));
}

TEST_CASE(eye_centre_is_the_main_cursor_at_the_slicer)
{
    PlantParameters p = ideal();
    p.limiter_pole = 1e14;
    CHECK_NEAR(Plant(p, 0.0, 0).eye_centre_offset(), (666.667 + 20) * ps, 0.5 * ps);
    // The 5 GHz pole delays a smooth peak by about its time constant (32 ps).
    double shift = Plant(ideal(), 0.0, 0).eye_centre_offset() - (666.667 + 20) * ps;
    CHECK(shift > 15 * ps && shift < 40 * ps);
}

TEST_CASE(late_start_pulls_in_with_a_positive_step)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.15);
    double early_phase = run_words(plant, 4, true);
    CHECK(early_phase < 0.13 && early_phase > 0.0);
    CHECK(std::fabs(run_words(plant, 56, true)) < 0.03);
}

TEST_CASE(late_start_pushes_away_with_a_negative_step)
{
    Plant plant(nitideye::read_plant_parameters(check::case_file("plant_swapped_step.txt")), 0.0, 0);
    plant.set_start_phase(0.15);
    double early_phase = run_words(plant, 4, true);
    CHECK(early_phase > 0.16);
    CHECK(std::fabs(run_words(plant, 56, true)) > 0.4);
}

TEST_CASE(proportional_path_acts_only_while_enabled)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.15);
    CHECK_NEAR(run_words(plant, 60, false), 0.15, 1e-3);
}

// Runs three words from a start phase and checks each word period against the
// bits: the vote on bits m - 2 and m - 1, decided at bit m - 1, sets the
// interval from bit m to m + 1 with the given step. Returns the votes counted.
int check_vote_periods(const PlantParameters& p, double phase, double step)
{
    Plant plant(p, 0.0, 0);
    plant.set_start_phase(phase);
    std::vector<int> data;
    std::vector<double> periods;
    PlantWord word;
    for (int n = 0; n < 3; ++n) {
        CHECK(plant.next_word(15, 128, true, word));
        for (int i = 0; i < 8; ++i)
            data.push_back(static_cast<int>((word.dout >> i) & 1u));
        periods.push_back(word.period);
    }
    int votes = 0;
    for (int n = 0; n < 3; ++n) {
        double expected = 0.0;
        for (int m = 8 * n; m < 8 * n + 8; ++m) {
            bool voted = m >= 2 && data[m - 2] != data[m - 1];
            votes += voted;
            expected += (0.5 / (750 * mhz)) / (voted ? 1.0 + step : 1.0);
        }
        CHECK_NEAR(periods[n], expected, 1e-18);
    }
    return votes;
}

TEST_CASE(vote_acts_one_bit_after_its_decision_for_one_bit)
{
    // Sampling late, every transition is a late vote.
    CHECK(check_vote_periods(ideal(), 0.25, 0.005) >= 6);
}

TEST_CASE(word_periods_take_the_step_of_each_vote)
{
    // Sampling a quarter bit late makes every transition a late vote, and a
    // quarter bit early an early one, so each interval after a voted bit is
    // shortened by the late step or lengthened by the early one alone.
    PlantParameters p = nitideye::read_plant_parameters(check::case_file("plant_unequal_steps.txt"));
    CHECK(check_vote_periods(p, 0.25, 0.0062) >= 6);
    CHECK(check_vote_periods(p, -0.25, -0.0031) >= 6);
}

TEST_CASE(data_offset_moves_the_phase_with_its_sign)
{
    // Each bit the ring keeps 2 slots of 1 / (4 * 750 MHz) against a data bit of UI / 1.0003.
    for (double ppm : {300.0, -300.0}) {
        Plant plant(ideal(), ppm, 0);
        plant.set_start_phase(0.15);
        double slip = (0.5 / (750 * mhz)) / (ui / (1.0 + ppm * 1e-6)) - 1.0;
        CHECK_NEAR(run_words(plant, 100, false), nitideye::fold_ui(0.15 + 800 * slip), 1e-9);
        CHECK_NEAR(plant.data_bit_time(), ui / (1.0 + ppm * 1e-6), 1e-20);
    }
}

TEST_CASE(word_period_follows_the_codes)
{
    Plant plant(ideal(), 0.0, 0);
    PlantWord word;
    CHECK(plant.next_word(15, 128, false, word));
    CHECK_NEAR(word.period, 4.0 / (750 * mhz), 1e-18);
    CHECK(plant.next_word(15, 64, false, word));
    CHECK_NEAR(word.period, 4.0 / (731.25 * mhz), 1e-18);
    CHECK_NEAR(plant.time(), 4.0 / (750 * mhz) + 4.0 / (731.25 * mhz), 1e-18);
}

TEST_CASE(word_bits_come_out_in_time_order)
{
    // Sampling a quarter bit late puts every edge sample on the next data
    // bit, and a quarter bit early on the previous one.
    for (double phase : {0.25, -0.25}) {
        Plant plant(ideal(), 0.0, 0);
        plant.set_start_phase(phase);
        nitideye::Bits data;
        std::vector<int> edges;
        PlantWord word;
        for (int n = 0; n < 60; ++n) {
            CHECK(plant.next_word(15, 128, false, word));
            for (int i = 0; i < 8; ++i) {
                data.push_back(static_cast<std::uint8_t>((word.dout >> i) & 1u));
                edges.push_back(static_cast<int>((word.eout >> i) & 1u));
            }
        }
        int changes = 0;
        for (std::size_t i = 0; i + 1 < data.size(); ++i) {
            CHECK_EQUAL(edges[i], static_cast<int>(phase > 0 ? data[i + 1] : data[i]));
            changes += data[i] != data[i + 1];
        }
        CHECK(changes > 150);

        // The stream must be PRBS7 at some offset, which a reversed word never is.
        nitideye::Bits reference = nitideye::prbs7(0x7f, 127 + data.size());
        bool found = false;
        for (std::size_t offset = 0; offset < 127 && !found; ++offset)
            found = std::equal(data.begin(), data.end(), reference.begin() + offset);
        CHECK(found);
    }
}

TEST_CASE(static_data_gives_zero_words_and_no_votes)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.15);
    plant.set_static_data(true);
    PlantWord word;
    for (int n = 0; n < 20; ++n) {
        CHECK(plant.next_word(15, 128, true, word));
        CHECK_EQUAL(word.dout, 0u);
        CHECK_EQUAL(word.eout, 0u);
    }
    CHECK_NEAR(plant.phase_ui(), 0.15, 1e-3);
}

TEST_CASE(stopped_ring_gives_no_word)
{
    Plant plant(ideal(), 0.0, 0);
    run_words(plant, 2, false);
    double time = plant.time();
    plant.set_ring_scale(0.0);
    PlantWord word;
    word.dout = 0xa5;
    CHECK(!plant.next_word(15, 128, false, word));
    CHECK_EQUAL(word.dout, 0xa5u);
    CHECK_NEAR(word.period, 8 * ui, 1e-20);
    CHECK_NEAR(plant.time(), time + 8 * ui, 1e-20);
    CHECK_EQUAL(plant.frequency(15, 128), 0.0);
    plant.set_ring_scale(1.0);
    CHECK(plant.next_word(15, 128, false, word));
    CHECK_INPUT_ERROR(plant.set_ring_scale(-1.0));
}

TEST_CASE(word_launch_folds_into_one_period)
{
    CHECK_NEAR(Plant(ideal(), 0.0, 0).word_launch(), (5500 - 8 * 666.667) * ps, 1e-18);
    PlantParameters p = ideal();
    p.word_launch = -100 * ps;
    CHECK_NEAR(Plant(p, 0.0, 0).word_launch(), (8 * 666.667 - 100) * ps, 1e-18);
}

// C INTERFACE

TEST_CASE(c_interface_runs_a_plant)
{
    std::string path = check::case_file("plant_ideal.txt");
    nitideye_plant* plant = nitideye_plant_open(path.c_str(), 0.0, 0);
    CHECK(plant != nullptr);
    CHECK_EQUAL(nitideye_plant_set(plant, "start_phase_ui", 0.15), 0);
    CHECK_NEAR(nitideye_plant_phase_ui(plant), 0.15, 1e-12);
    CHECK_NEAR(nitideye_plant_frequency_hz(plant, 15, 64), 731.25e6, 1e-3);
    CHECK_NEAR(nitideye_plant_word_launch_ps(plant), 5500 - 8 * 666.667, 1e-6);

    unsigned dout = 0;
    unsigned eout = 0;
    double period = 0.0;
    for (int n = 0; n < 60; ++n)
        CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 0);
    CHECK(std::fabs(nitideye_plant_phase_ui(plant)) < 0.03);
    CHECK(period > 5300 && period < 5370);
    CHECK(dout <= 0xffu && eout <= 0xffu);
    CHECK(nitideye_plant_time_ps(plant) > 60 * 5300.0);

    CHECK_EQUAL(nitideye_plant_set(plant, "ring_scale", 0.0), 0);
    dout = 7;
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 1);
    CHECK_NEAR(period, 8 * 666.667, 1e-9);
    CHECK_EQUAL(dout, 7u);
    nitideye_plant_close(plant);
}

TEST_CASE(c_interface_refuses_bad_calls)
{
    std::string path = check::case_file("plant_ideal.txt");
    CHECK(nitideye_plant_open(check::case_file("plant_absent.txt").c_str(), 0.0, 0) == nullptr);
    CHECK(std::strstr(nitideye_plant_error(), "plant_absent.txt") != nullptr);
    CHECK(nitideye_plant_open(check::case_file("plant_short_band_list.txt").c_str(), 0.0, 0) == nullptr);
    CHECK(std::strstr(nitideye_plant_error(), "ring_band_mhz") != nullptr);
    CHECK(nitideye_plant_open(nullptr, 0.0, 0) == nullptr);
    CHECK(nitideye_plant_open(path.c_str(), 0.0, 0x80) == nullptr);
    CHECK(nitideye_plant_open(path.c_str(), std::nan(""), 0) == nullptr);

    nitideye_plant* plant = nitideye_plant_open(path.c_str(), 0.0, 5);
    CHECK(plant != nullptr);
    unsigned dout = 0;
    unsigned eout = 0;
    double period = 0.0;
    CHECK_EQUAL(nitideye_plant_word(plant, 32, 128, 1, &dout, &eout, &period), -1);
    CHECK(std::strstr(nitideye_plant_error(), "band") != nullptr);
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 256, 1, &dout, &eout, &period), -1);
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, nullptr, &eout, &period), -1);
    CHECK_EQUAL(nitideye_plant_word(nullptr, 15, 128, 1, &dout, &eout, &period), -1);
    CHECK_EQUAL(nitideye_plant_set(plant, "ring_speed", 1.0), -1);
    CHECK(std::strstr(nitideye_plant_error(), "ring_speed") != nullptr);
    CHECK_EQUAL(nitideye_plant_set(plant, nullptr, 1.0), -1);
    CHECK_EQUAL(nitideye_plant_set(plant, "static_data", 0.5), -1);
    CHECK_EQUAL(nitideye_plant_set(plant, "ring_scale", -0.5), -1);
    CHECK_EQUAL(nitideye_plant_set(plant, "start_phase_ui", std::nan("")), -1);
    CHECK_EQUAL(nitideye_plant_frequency_hz(plant, 15, 300), -1.0);
    CHECK(std::isnan(nitideye_plant_phase_ui(nullptr)));
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 0);
    CHECK_EQUAL(nitideye_plant_set(plant, "start_phase_ui", 0.1), -1);
    nitideye_plant_close(plant);
    nitideye_plant_close(nullptr);
}
