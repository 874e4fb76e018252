#include "check.hpp"
#include "model_run.hpp"
#include "model/jitter_tolerance.hpp"
#include "model/model_commands.hpp"
#include "model/plant.hpp"
#include "model/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <random>
#include <sstream>

using nitideye::IntegralPath;
using nitideye::JitterTolerance;
using nitideye::JitterToleranceBench;
using nitideye::JitterToleranceSettings;
using nitideye::JitterTransfer;
using nitideye::JitterTransferSettings;
using nitideye::PlantParameters;
using nitideye::Tone;

namespace {

constexpr double ps = 1e-12;
constexpr double mhz = 1e6;
constexpr double pi = 3.14159265358979323846;

// The ideal plant locks at band 15, fine 128 with no ISI, so its runs are short.
PlantParameters ideal()
{
    return nitideye::read_plant_parameters(check::case_file("plant_ideal.txt"));
}

JitterToleranceSettings ideal_settings(double noise_mv)
{
    PlantParameters plant = ideal();
    JitterToleranceSettings settings;
    settings.band = 15;
    settings.fine = 128;
    settings.eye.noise_rms = noise_mv * 1e-3;
    settings.eye.jitter.random_rms_ui = 10 * ps / plant.bit_time;
    settings.eye.jitter.deterministic_pp_ui = 50 * ps / plant.bit_time;
    return settings;
}

// One step of the log-amplitude search.
double search_resolution(const JitterToleranceSettings& settings)
{
    return std::pow(settings.highest_uipp / settings.lowest_uipp, std::ldexp(1.0, -settings.search_steps));
}

// Largest sinusoidal jitter the statistical eye takes at the lock point,
// which is the tolerance of a clock that cannot follow the jitter at all.
double open_loop_tolerance(const JitterToleranceBench& bench, const JitterToleranceSettings& settings)
{
    PlantParameters plant = ideal();
    double lock_time = bench.bathtub().centre_ui() + bench.lock_phase_ui();
    double low = 0.0;
    double high = 1.0;
    for (int iteration = 0; iteration < 16; ++iteration) {
        double middle = 0.5 * (low + high);
        nitideye::StatisticalEyeSettings eye = settings.eye;
        eye.jitter.sinusoidal_pp_ui = middle;
        nitideye::StatisticalEyeModel model(plant.pulse, plant.pulse_step, plant.bit_time, eye);
        if (model.bathtub_log10(lock_time - model.centre_ui()) <= std::log10(eye.target_ber))
            low = middle;
        else
            high = middle;
    }
    return low;
}

unsigned word_of(const std::vector<int>& bits)
{
    unsigned word = 0;
    for (std::size_t i = 0; i < bits.size(); ++i)
        word |= static_cast<unsigned>(bits[i]) << i;
    return word;
}

}  // namespace

// INTEGRAL PATH

TEST_CASE(integral_path_counts_votes_as_the_logic)
{
    IntegralPath integral(100);
    CHECK_EQUAL(integral.fine(), 100);

    // Alternating data with each edge equal to the next data bit: 8 late votes a group.
    unsigned data = word_of({1, 0, 1, 0, 1, 0, 1, 0});
    unsigned edge = word_of({0, 1, 0, 1, 0, 1, 0, 1});
    for (int n = 0; n < 3; ++n)
        integral.clock(data, edge);
    CHECK_EQUAL(integral.accumulator(), 0);      // the pairs and their sums are registered first
    integral.clock(data, edge);
    CHECK_EQUAL(integral.accumulator(), 6);      // the first pair uses the reset bits 0, 0 and votes early
    for (int n = 0; n < 7; ++n)
        integral.clock(data, edge);
    CHECK_EQUAL(integral.accumulator(), 62);
    CHECK_EQUAL(integral.fine(), 100);
    integral.clock(data, edge);
    CHECK_EQUAL(integral.accumulator(), 70);
    CHECK_EQUAL(integral.fine(), 100);           // the code follows three edges after the accumulator
    integral.clock(data, edge);
    integral.clock(data, edge);
    CHECK_EQUAL(integral.fine(), 100);
    integral.clock(data, edge);
    CHECK_EQUAL(integral.fine(), 101);

    // Early votes: edges equal to the bit before.
    IntegralPath early(100);
    unsigned late_edge = word_of({1, 0, 1, 0, 1, 0, 1, 0});
    for (int n = 0; n < 4; ++n)
        early.clock(data, late_edge);
    CHECK_EQUAL(early.accumulator(), -8);
    for (int n = 0; n < 3; ++n)
        early.clock(data, late_edge);
    CHECK_EQUAL(early.fine(), 99);               // -7 >>> 6 is -1

    // No transitions, no votes.
    IntegralPath quiet(100);
    quiet.clock(0u, 0xffu);
    quiet.clock(0u, 0u);
    CHECK_EQUAL(quiet.accumulator(), 0);
}

TEST_CASE(integral_path_saturates_like_the_logic)
{
    unsigned data = word_of({1, 0, 1, 0, 1, 0, 1, 0});
    unsigned edge = word_of({0, 1, 0, 1, 0, 1, 0, 1});
    IntegralPath high(250);
    for (int n = 0; n < 1200; ++n)
        high.clock(data, edge);
    CHECK_EQUAL(high.accumulator(), 8191);
    CHECK_EQUAL(high.fine(), 255);

    IntegralPath low(5);
    for (int n = 0; n < 1200; ++n)
        low.clock(data, data);
    CHECK_EQUAL(low.accumulator(), -8192);
    CHECK_EQUAL(low.fine(), 0);
    CHECK_INPUT_ERROR(IntegralPath(256));
    CHECK_INPUT_ERROR(IntegralPath(-1));
}

// SINUSOIDAL JITTER OF THE PLANT

TEST_CASE(bit_clock_solves_the_jittered_start_times)
{
    double bit_time = 666.667 * ps;
    nitideye::BitClock clock(bit_time, bit_time);
    CHECK_NEAR(clock.start(7), 7 * bit_time, 1e-18);
    clock.set_sinusoid(0.4, 200 * mhz, 0.3);
    for (long long k : {0LL, 1LL, 5LL, 1000LL, 12345LL}) {
        double t = clock.start(k);
        CHECK_NEAR(t, k * bit_time + 0.4 * bit_time * std::sin(2 * pi * 200 * mhz * t + 0.3), 1e-18);
    }
    for (long long k = 1; k < 200; ++k)
        CHECK(clock.start(k) > clock.start(k - 1));
    CHECK_INPUT_ERROR(clock.set_sinusoid(1.0, 1.0 / (2 * pi * bit_time), 0.0));
    CHECK_INPUT_ERROR(clock.set_sinusoid(-0.1, 1 * mhz, 0.0));
    CHECK_INPUT_ERROR(clock.set_sinusoid(0.1, 0.0, 0.0));
    CHECK_INPUT_ERROR(clock.set_sinusoid(std::numeric_limits<double>::quiet_NaN(), 1 * mhz, 0.0));
}

TEST_CASE(plant_takes_sinusoidal_jitter_only_before_the_first_word)
{
    nitideye::Plant plant(ideal(), 0.0, 0);
    plant.set_sinusoidal_jitter(0.1, 1 * mhz, 0.0);
    nitideye::PlantWord word;
    CHECK(plant.next_word(15, 128, true, word));
    CHECK_INPUT_ERROR(plant.set_sinusoidal_jitter(0.1, 1 * mhz, 0.0));

    // A zero amplitude leaves every word as it was.
    nitideye::Plant plain(ideal(), 0.0, 0);
    nitideye::Plant zero(ideal(), 0.0, 0);
    zero.set_sinusoidal_jitter(0.0, 1 * mhz, 0.0);
    for (int n = 0; n < 50; ++n) {
        nitideye::PlantWord a;
        nitideye::PlantWord b;
        plain.next_word(15, 130, true, a);
        zero.next_word(15, 130, true, b);
        CHECK_EQUAL(a.dout, b.dout);
        CHECK_EQUAL(a.eout, b.eout);
        CHECK_EQUAL(a.period, b.period);
    }
}

// TRACKING AND TOLERANCE

TEST_CASE(without_jitter_the_loop_holds_the_lock_point)
{
    JitterToleranceSettings settings = ideal_settings(40.0);
    std::vector<double> errors = nitideye::tracking_errors(ideal(), settings, 0.0, 1 * mhz);
    CHECK_EQUAL(errors.size(), settings.counted_bits);
    double mean = 0.0;
    double largest = 0.0;
    for (double error : errors) {
        mean += error / static_cast<double>(errors.size());
        largest = std::max(largest, std::fabs(error));
    }
    CHECK(std::fabs(mean) < 0.01);
    CHECK(largest < 0.03);

    JitterToleranceBench bench(ideal(), settings);
    CHECK_NEAR(bench.lock_phase_ui(), 0.0, 1e-3);
    double centre = bench.bathtub().bathtub_log10(bench.lock_phase_ui());
    CHECK(centre > -20.0 && centre < -10.0);
    CHECK_NEAR(bench.ber_log10(errors), centre, 0.1);

    // The bench's bathtub carries the threshold bound of its settings.
    settings.eye.threshold_bound = 0.03;
    JitterToleranceBench bounded(ideal(), settings);
    PlantParameters plant = ideal();
    nitideye::StatisticalEyeSettings eye = settings.eye;
    nitideye::StatisticalEyeModel model(plant.pulse, plant.pulse_step, plant.bit_time, eye);
    CHECK_NEAR(bounded.bathtub().bathtub_log10(0.1), model.bathtub_log10(0.1), 1e-12);
    CHECK(bounded.ber_log10(errors) > bench.ber_log10(errors) + 1.0);
}

TEST_CASE(tolerance_across_frequency)
{
    JitterToleranceSettings settings = ideal_settings(30.0);
    JitterToleranceBench bench(ideal(), settings);
    double resolution = search_resolution(settings);

    // Slow jitter is tracked beyond the largest amplitude tried.
    JitterTolerance slow = bench.tolerance(0.1 * mhz);
    CHECK(slow.capped);
    CHECK_EQUAL(slow.uipp, settings.highest_uipp);

    // Far above the loop bandwidth the clock holds still, so the tolerance
    // is that of the statistical eye at the lock point, less the wander the
    // loop picks up from the jittered votes.
    double open = open_loop_tolerance(bench, settings);
    CHECK(open > 0.3 && open < 0.6);
    JitterTolerance fast = bench.tolerance(100 * mhz);
    CHECK(!fast.capped);
    CHECK(fast.uipp > 0.8 * open);
    CHECK(fast.uipp < open * resolution);

    // In between it falls with frequency, and not below the fast figure.
    JitterTolerance one = bench.tolerance(1 * mhz);
    JitterTolerance three = bench.tolerance(3 * mhz);
    JitterTolerance ten = bench.tolerance(10 * mhz);
    CHECK(one.uipp < slow.uipp && three.uipp < one.uipp && ten.uipp < three.uipp);
    CHECK(ten.uipp > 0.8 * open);
    CHECK(fast.uipp <= ten.uipp * resolution);
}

TEST_CASE(closed_eye_has_no_tolerance)
{
    JitterToleranceSettings settings = ideal_settings(150.0);
    JitterToleranceBench bench(ideal(), settings);
    JitterTolerance result = bench.tolerance(10 * mhz);
    CHECK_EQUAL(result.uipp, 0.0);
    CHECK(!result.capped);
}

TEST_CASE(tolerance_refuses_bad_settings)
{
    JitterToleranceSettings settings = ideal_settings(30.0);
    JitterToleranceBench bench(ideal(), settings);
    CHECK_INPUT_ERROR(bench.tolerance(0.0));
    CHECK_INPUT_ERROR(bench.tolerance(-1 * mhz));
    CHECK_INPUT_ERROR(bench.tolerance(std::numeric_limits<double>::quiet_NaN()));

    JitterToleranceSettings bad = settings;
    bad.band = 32;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
    bad = settings;
    bad.fine = 256;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
    bad = settings;
    bad.lowest_uipp = bad.highest_uipp;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
    bad = settings;
    bad.counted_bits = 4;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
    bad = settings;
    bad.search_steps = 0;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
    bad = settings;
    bad.eye.target_ber = 0.6;
    CHECK_INPUT_ERROR(JitterToleranceBench(ideal(), bad));
}

// FRONT END

namespace {

using Run = check::ModelRun;
using check::run_model;

std::vector<std::string> jtol_args(const std::string& mhz_list)
{
    return {"jtol", "--plant", check::case_file("plant_ideal.txt"), "--noise_mv", "30", "--rj_ps", "10",
            "--dj_ps", "50", "--band", "15", "--fine", "128", "--mhz", mhz_list};
}

}  // namespace

TEST_CASE(jtol_command_prints_one_or_several_frequencies)
{
    Run one = run_model(jtol_args("100"));
    CHECK_EQUAL(one.status, 0);
    CHECK_EQUAL(one.figures.size(), static_cast<std::size_t>(2));
    CHECK(one.figures["jtol_uipp"] > 0.3 && one.figures["jtol_uipp"] < 0.5);
    CHECK_EQUAL(one.figures["jtol_capped"], 0.0);

    std::vector<std::string> args = jtol_args("0.1,100");
    std::string table = check::scratch_file("jtol_table.csv");
    args.insert(args.end(), {"--table", table, "--bits", "16384", "--ber", "1e-12"});
    Run two = run_model(args);
    CHECK_EQUAL(two.status, 0);
    CHECK_EQUAL(two.figures.size(), static_cast<std::size_t>(4));
    CHECK_EQUAL(two.figures["jtol_0_mhz"], 0.1);
    CHECK_EQUAL(two.figures["jtol_0_uipp"], 20.0);
    CHECK_EQUAL(two.figures["jtol_1_mhz"], 100.0);
    CHECK_NEAR(two.figures["jtol_1_uipp"], one.figures["jtol_uipp"], 1e-5);

    std::ifstream file(table);
    std::vector<std::string> rows;
    std::string line;
    while (std::getline(file, line))
        rows.push_back(line);
    CHECK_EQUAL(rows.size(), static_cast<std::size_t>(3));
    CHECK_EQUAL(rows[0], std::string("mhz,uipp,capped"));
    CHECK_EQUAL(rows[1], std::string("0.1,20,1"));
    CHECK_EQUAL(rows[2].substr(0, 4), std::string("100,"));
    CHECK_EQUAL(rows[2].substr(rows[2].size() - 2), std::string(",0"));

    // The threshold bound reaches the tracking errors' BER, so it costs tolerance.
    args = jtol_args("100");
    args.insert(args.end(), {"--threshold_mv", "20"});
    Run bounded = run_model(args);
    CHECK_EQUAL(bounded.status, 0);
    CHECK(bounded.figures["jtol_uipp"] < one.figures["jtol_uipp"] / search_resolution(JitterToleranceSettings()));
}

TEST_CASE(jtol_command_refuses_bad_options)
{
    auto with = [](const std::string& name, const std::string& value) {
        std::vector<std::string> args = jtol_args("10");
        auto found = std::find(args.begin(), args.end(), "--" + name);
        if (found != args.end()) {
            *(found + 1) = value;
        } else {
            args.push_back("--" + name);
            args.push_back(value);
        }
        return run_model(args).status;
    };
    CHECK_EQUAL(with("mhz", "0"), 1);
    CHECK_EQUAL(with("mhz", "10,-1"), 1);
    CHECK_EQUAL(with("mhz", "10,"), 1);
    CHECK_EQUAL(with("mhz", "ten"), 1);
    CHECK_EQUAL(with("band", "32"), 1);
    CHECK_EQUAL(with("fine", "-1"), 1);
    CHECK_EQUAL(with("fine", "12.5"), 1);
    CHECK_EQUAL(with("bits", "4"), 1);
    CHECK_EQUAL(with("noise_mv", "-1"), 1);
    CHECK_EQUAL(with("ber", "1"), 1);
    CHECK_EQUAL(with("threshold_mv", "-2"), 1);
    CHECK_EQUAL(with("threshold_mv", "2 mV"), 1);
    CHECK_EQUAL(with("plant", check::case_file("plant_missing_key.txt")), 1);
    CHECK_EQUAL(with("sj_ui", "0.1"), 2);
    std::vector<std::string> no_band = jtol_args("10");
    no_band.erase(std::find(no_band.begin(), no_band.end(), "--band"), std::find(no_band.begin(), no_band.end(), "--fine"));
    CHECK_EQUAL(run_model(no_band).status, 2);
}

// ERROR TRANSFER

namespace {

// Gaussian values of unit variance by Box-Muller on mt19937, whose output the
// standard fixes, unlike that of its normal distribution.
std::vector<double> gaussian(std::size_t count, unsigned seed)
{
    std::mt19937 generator(seed);
    auto uniform = [&]() { return (static_cast<double>(generator()) + 0.5) / 4294967296.0; };
    std::vector<double> values;
    while (values.size() < count) {
        double radius = std::sqrt(-2.0 * std::log(uniform()));
        double angle = 2.0 * pi * uniform();
        values.push_back(radius * std::cos(angle));
        values.push_back(radius * std::sin(angle));
    }
    values.resize(count);
    return values;
}

// 0.4 + a sin(angle + phase) with a slow drift and noise of 0.02 rms, over
// a count that holds no whole number of periods.
std::vector<double> noisy_tone(double amplitude, double phase, double first, double step, std::size_t count)
{
    std::vector<double> noise = gaussian(count, 3);
    std::vector<double> values(count);
    for (std::size_t n = 0; n < count; ++n)
        values[n] = 0.4 + 1e-6 * static_cast<double>(n) + amplitude * std::sin(first + step * n + phase)
                    + 0.02 * noise[n];
    return values;
}

JitterTransferSettings transfer_settings(int band, int fine, std::size_t bits)
{
    JitterTransferSettings settings;
    settings.band = band;
    settings.fine = fine;
    settings.counted_bits = bits;
    return settings;
}

constexpr double degree = pi / 180.0;

}  // namespace

TEST_CASE(tone_fit_returns_amplitude_phase_and_trend)
{
    // With 20000 values the amplitude's standard error is 0.02 sqrt(2 / 20000) = 2e-4.
    double step = 2.0 * pi * 0.01371;
    Tone tone = nitideye::fit_tone(noisy_tone(0.03, 0.6, 1.1, step, 20000), 1.1, step);
    CHECK_NEAR(tone.amplitude, 0.03, 1e-3);
    CHECK_NEAR(tone.phase, 0.6, 0.03);
    CHECK_NEAR(tone.offset, 0.4 + 1e-6 * 9999.5, 1e-3);
    CHECK_NEAR(tone.slope, 1e-6, 2e-7);

    // A negative sine is half a turn away, and a cosine a quarter turn ahead.
    Tone negative = nitideye::fit_tone(noisy_tone(-0.03, 0.0, 0.0, step, 20000), 0.0, step);
    CHECK_NEAR(negative.amplitude, 0.03, 1e-3);
    CHECK(std::fabs(std::fabs(negative.phase) - pi) < 0.03);
    Tone cosine = nitideye::fit_tone(noisy_tone(0.03, 0.5 * pi, 0.0, step, 20000), 0.0, step);
    CHECK_NEAR(cosine.phase, 0.5 * pi, 0.03);

    // The first angle is the angle of the first value.
    Tone late = nitideye::fit_tone(noisy_tone(0.03, 0.6, 1.1, step, 20000), 1.1 + 0.25 * pi, step);
    CHECK_NEAR(late.phase, 0.6 - 0.25 * pi, 0.03);

    // Without noise the fit is exact.
    std::vector<double> clean(500);
    for (std::size_t n = 0; n < clean.size(); ++n)
        clean[n] = -0.1 + 0.002 * static_cast<double>(n) + 0.25 * std::sin(0.3 * n - 1.0);
    Tone exact = nitideye::fit_tone(clean, 0.0, 0.3);
    CHECK_NEAR(exact.amplitude, 0.25, 1e-12);
    CHECK_NEAR(exact.phase, -1.0, 1e-12);
    CHECK_NEAR(exact.slope, 0.002, 1e-14);

    CHECK_INPUT_ERROR(nitideye::fit_tone(std::vector<double>(4, 1.0), 0.0, 0.3));
    CHECK_INPUT_ERROR(nitideye::fit_tone(std::vector<double>(100, 1.0), 0.0, 0.0));
    CHECK_INPUT_ERROR(nitideye::fit_tone(std::vector<double>(100, 1.0), 0.0, 2.0 * pi));
    CHECK_INPUT_ERROR(nitideye::fit_tone(std::vector<double>(100, 1.0), std::numeric_limits<double>::quiet_NaN(), 0.3));
}

TEST_CASE(a_ring_that_cannot_move_passes_the_whole_jitter)
{
    PlantParameters fixed = nitideye::read_plant_parameters(check::case_file("plant_fixed_ring.txt"));
    JitterTransferSettings settings = transfer_settings(15, 128, 8192);
    for (double frequency : {0.3 * mhz, 30 * mhz, 300 * mhz}) {
        JitterTransfer transfer = nitideye::jitter_transfer(fixed, settings, frequency);
        CHECK_NEAR(transfer.magnitude, 1.0, 0.01);
        CHECK_NEAR(transfer.phase, 0.0, 1 * degree);

        // A whole number of periods, within one bit
        CHECK(transfer.bits >= settings.counted_bits);
        CHECK_NEAR(transfer.bits * fixed.bit_time * frequency, static_cast<double>(transfer.periods), frequency * fixed.bit_time);
    }
    settings.uipp = 0.2;
    CHECK_NEAR(nitideye::jitter_transfer(fixed, settings, 10 * mhz).magnitude, 1.0, 0.01);
}

TEST_CASE(tt_loop_tracks_slow_jitter_and_passes_fast_jitter)
{
    // The band nearest 750 MHz, and the fine code that puts it there on the segment above code 128
    PlantParameters tt = nitideye::read_plant_parameters(check::case_file("plant_tt.txt"));
    int band = 0;
    for (int code = 1; code < nitideye::ring_bands; ++code)
        if (std::fabs(tt.ring_band[code] - 750 * mhz) < std::fabs(tt.ring_band[band] - 750 * mhz))
            band = code;
    CHECK_EQUAL(tt.ring_fine_codes[0], nitideye::fine_mid_code);
    double slope = (tt.ring_fine_ratio[1] - tt.ring_fine_ratio[0]) / (tt.ring_fine_codes[1] - tt.ring_fine_codes[0]);
    int fine = nitideye::fine_mid_code + static_cast<int>(std::lround((750 * mhz / tt.ring_band[band] - 1.0) / slope));
    JitterTransferSettings settings = transfer_settings(band, fine, 16384);
    std::vector<JitterTransfer> transfers;
    for (double frequency : {1 * mhz, 10 * mhz, 45 * mhz, 200 * mhz})
        transfers.push_back(nitideye::jitter_transfer(tt, settings, frequency));
    for (std::size_t i = 1; i < transfers.size(); ++i)
        CHECK(transfers[i].magnitude > transfers[i - 1].magnitude);
    CHECK(transfers[0].magnitude < 0.1);
    CHECK(transfers[2].magnitude > 0.6 && transfers[2].magnitude < 1.0);
    CHECK(transfers[2].phase > 30 * degree && transfers[2].phase < 90 * degree);
    CHECK(transfers[3].magnitude > 1.1 && transfers[3].magnitude < 1.6);
    CHECK(std::fabs(transfers[3].phase) < 10 * degree);
}

TEST_CASE(jitter_transfer_refuses_bad_settings)
{
    PlantParameters plant = ideal();
    JitterTransferSettings settings = transfer_settings(15, 128, 8192);
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, settings, 0.0));
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, settings, -1 * mhz));
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, settings, std::numeric_limits<double>::infinity()));
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, settings, 0.5 / plant.bit_time));
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, settings, 1e-3));    // a period is over 1e7 bits

    JitterTransferSettings bad = settings;
    bad.uipp = 0.0;
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
    bad.uipp = 1.5;
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
    bad.uipp = std::numeric_limits<double>::quiet_NaN();
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
    bad = settings;
    bad.band = 32;
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
    bad = settings;
    bad.fine = -1;
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
    bad = settings;
    bad.settle_bits = 4;
    CHECK_INPUT_ERROR(nitideye::jitter_transfer(plant, bad, 10 * mhz));
}

namespace {

std::vector<std::string> transfer_args(const std::string& mhz_list)
{
    return {"jitter_transfer", "--plant", check::case_file("plant_fixed_ring.txt"), "--band", "15", "--fine", "128",
            "--bits", "8192", "--mhz", mhz_list};
}

}  // namespace

TEST_CASE(jitter_transfer_command_prints_and_writes_its_table)
{
    std::vector<std::string> args = transfer_args("2,200");
    std::string table = check::scratch_file("transfer_table.csv");
    args.insert(args.end(), {"--table", table, "--uipp", "0.02"});
    Run run = run_model(args);
    CHECK_EQUAL(run.status, 0);
    CHECK_EQUAL(run.figures.size(), static_cast<std::size_t>(8));
    CHECK_EQUAL(run.figures["transfer_0_mhz"], 2.0);
    CHECK_EQUAL(run.figures["transfer_1_mhz"], 200.0);
    CHECK_NEAR(run.figures["transfer_0_magnitude"], 1.0, 0.01);
    CHECK_NEAR(run.figures["transfer_1_magnitude"], 1.0, 0.01);
    CHECK_NEAR(run.figures["transfer_1_phase_deg"], 0.0, 1.0);
    CHECK_EQUAL(run.figures["transfer_points"], 2.0);

    std::ifstream file(table);
    std::vector<std::string> rows;
    std::string line;
    while (std::getline(file, line))
        rows.push_back(line);
    CHECK_EQUAL(rows.size(), static_cast<std::size_t>(3));
    CHECK_EQUAL(rows[0], std::string("mhz,magnitude,phase_deg,bits"));
    CHECK_EQUAL(rows[1].substr(0, 2), std::string("2,"));
    CHECK_EQUAL(rows[1].substr(rows[1].size() - 5), std::string(",8250"));
    CHECK_EQUAL(rows[2].substr(0, 4), std::string("200,"));

    // The total counts every frequency's settling and counted bits.
    double counted = std::stod(rows[1].substr(rows[1].rfind(',') + 1)) + std::stod(rows[2].substr(rows[2].rfind(',') + 1));
    CHECK(counted >= 2 * 8192.0);
    CHECK_EQUAL(run.figures["transfer_bits"], counted + 2 * 8192.0);

    // The default frequencies reach 200 MHz.
    std::vector<std::string> defaults = transfer_args("1");
    defaults.erase(defaults.end() - 2, defaults.end());
    Run all = run_model(defaults);
    CHECK_EQUAL(all.status, 0);
    std::size_t points = static_cast<std::size_t>(all.figures["transfer_points"]);
    CHECK(points >= 9);
    CHECK_EQUAL(all.figures["transfer_0_mhz"], 0.3);
    CHECK_EQUAL(all.figures["transfer_" + std::to_string(points - 1) + "_mhz"], 200.0);
}

TEST_CASE(jitter_transfer_command_refuses_bad_options)
{
    auto with = [](const std::string& name, const std::string& value) {
        std::vector<std::string> args = transfer_args("10");
        auto found = std::find(args.begin(), args.end(), "--" + name);
        if (found != args.end()) {
            *(found + 1) = value;
        } else {
            args.push_back("--" + name);
            args.push_back(value);
        }
        return run_model(args).status;
    };
    CHECK_EQUAL(with("mhz", "0"), 1);
    CHECK_EQUAL(with("mhz", "10,-1"), 1);
    CHECK_EQUAL(with("mhz", "10,5"), 1);
    CHECK_EQUAL(with("mhz", "10,10"), 1);
    CHECK_EQUAL(with("mhz", "10,"), 1);
    CHECK_EQUAL(with("mhz", "ten"), 1);
    CHECK_EQUAL(with("mhz", "750"), 1);
    CHECK_EQUAL(with("uipp", "0"), 1);
    CHECK_EQUAL(with("uipp", "-0.01"), 1);
    CHECK_EQUAL(with("uipp", "2"), 1);
    CHECK_EQUAL(with("uipp", "nan"), 1);
    CHECK_EQUAL(with("uipp", "0.01 UI"), 1);
    CHECK_EQUAL(with("bits", "4"), 1);
    CHECK_EQUAL(with("bits", "8192.5"), 1);
    CHECK_EQUAL(with("bits", "20000000"), 1);
    CHECK_EQUAL(with("band", "32"), 1);
    CHECK_EQUAL(with("fine", "256"), 1);
    CHECK_EQUAL(with("plant", check::case_file("plant_missing_key.txt")), 1);
    CHECK_EQUAL(with("plant", check::case_file("plant_garbled_number.txt")), 1);
    CHECK_EQUAL(with("plant", check::case_file("no_such_plant.txt")), 1);
    CHECK_EQUAL(with("table", check::scratch_file("no_folder/transfer.csv")), 1);
    CHECK_EQUAL(with("noise_mv", "1"), 2);
    std::vector<std::string> no_fine = transfer_args("10");
    no_fine.erase(std::find(no_fine.begin(), no_fine.end(), "--fine"), std::find(no_fine.begin(), no_fine.end(), "--bits"));
    CHECK_EQUAL(run_model(no_fine).status, 2);
    std::vector<std::string> no_plant = transfer_args("10");
    no_plant.erase(no_plant.begin() + 1, no_plant.begin() + 3);
    CHECK_EQUAL(run_model(no_plant).status, 2);
}
