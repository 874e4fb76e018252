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
#include <sstream>

using nitideye::IntegralPath;
using nitideye::JitterTolerance;
using nitideye::JitterToleranceBench;
using nitideye::JitterToleranceSettings;
using nitideye::PlantParameters;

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
