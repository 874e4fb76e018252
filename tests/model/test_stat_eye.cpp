#include "check.hpp"
#include "model_run.hpp"
#include "model/model_commands.hpp"
#include "model/plant.hpp"
#include "model/stat_eye.hpp"
#include "model/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <vector>

using nitideye::StatisticalEye;
using nitideye::StatisticalEyeSettings;

namespace {

constexpr double ps = 1e-12;
constexpr double bit_time = 80 * ps;
constexpr double step = 10 * ps;             // an eighth of the bit

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Cursors one bit apart, each a triangle that falls to 0 half a bit away,
// so the largest cursor is a symmetric peak on a sample.
std::vector<double> cursor_pulse(const std::vector<double>& cursors)
{
    std::vector<double> pulse(8 * cursors.size() + 1, 0.0);
    for (std::size_t m = 0; m < cursors.size(); ++m)
        for (int d = -3; d <= 3; ++d)
            pulse[8 * m + static_cast<std::size_t>(4 + d)] = cursors[m] * (1.0 - std::abs(d) / 4.0);
    return pulse;
}

StatisticalEyeSettings noise_only(double noise)
{
    StatisticalEyeSettings settings;
    settings.noise_rms = noise;
    return settings;
}

double log_q(double x) { return nitideye::log_gaussian_tail(x); }

double log_mean(double a, double b)
{
    double larger = std::max(a, b);
    return larger + std::log(0.5 * (std::exp(a - larger) + std::exp(b - larger)));
}

// ln BER of a main cursor alone at threshold v, with the threshold at v + bound
// and v - bound half the time each.
double single_cursor_log_ber(double main, double noise, double threshold, double bound)
{
    auto at = [&](double v) { return log_mean(log_q((main - v) / noise), log_q((main + v) / noise)); };
    return log_mean(at(threshold + bound), at(threshold - bound));
}

}  // namespace

TEST_CASE(tail_and_inverse_agree_far_into_the_tail)
{
    CHECK_NEAR(std::exp(nitideye::log_gaussian_tail(1.0)), q(1.0), 1e-15);
    CHECK_NEAR(nitideye::log_gaussian_tail(7.034484) / std::log(10.0), -12.0, 1e-5);
    CHECK_NEAR(nitideye::log_gaussian_tail(30.0 - 1e-9), nitideye::log_gaussian_tail(30.0 + 1e-9), 1e-7);
    CHECK_NEAR(nitideye::log_gaussian_tail(40.0), -804.608442013754, 1e-9);
    CHECK_NEAR(nitideye::log_gaussian_tail(100.0), -5005.5242086942, 1e-8);
    for (double x : {-3.0, -0.2, 0.0, 0.5, 3.0, 7.0, 13.3, 29.0, 31.0, 80.0, 1e4})
        CHECK_NEAR(nitideye::inverse_gaussian_tail(nitideye::log_gaussian_tail(x)), x, 1e-9 * std::max(1.0, x));
    double forty = nitideye::inverse_gaussian_tail(-40.0 * std::log(10.0));
    CHECK_NEAR(forty, 13.310921, 1e-6);
    CHECK(std::isfinite(nitideye::log_gaussian_tail(1e6)));
}

TEST_CASE(main_cursor_alone_gives_q_of_its_ratio)
{
    std::vector<double> pulse = cursor_pulse({0.4});
    StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, noise_only(0.05));
    CHECK_NEAR(eye.ber_log10, std::log10(q(8.0)), 1e-9);
    CHECK_NEAR(eye.centre_ui, 0.5, 1e-12);
    CHECK_EQUAL(eye.phase_ui.size(), static_cast<std::size_t>(65));
    CHECK_NEAR(eye.phase_ui.front(), -0.5, 1e-12);
    CHECK_NEAR(eye.phase_ui[32], 0.0, 1e-12);
    CHECK_NEAR(eye.bathtub_log10[32], eye.ber_log10, 1e-12);
}

TEST_CASE(one_post_cursor_averages_the_two_openings)
{
    std::vector<double> pulse = cursor_pulse({0.4, 0.1});
    double noise = 0.03;
    StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, noise_only(noise));
    double expected = 0.5 * (q((0.4 + 0.1) / noise) + q((0.4 - 0.1) / noise));
    CHECK_NEAR(eye.ber_log10, std::log10(expected), 1e-9);

    // A negative post-cursor gives the same figure.
    StatisticalEye negative = nitideye::statistical_eye(cursor_pulse({0.4, -0.1}), step, bit_time,
                                                        noise_only(noise));
    CHECK_NEAR(negative.ber_log10, eye.ber_log10, 1e-9);
}

TEST_CASE(two_cursors_average_four_openings)
{
    double noise = 0.025;
    StatisticalEye eye = nitideye::statistical_eye(cursor_pulse({0.05, 0.4, 0.12}), step, bit_time,
                                                   noise_only(noise));
    double expected = 0.25 * (q((0.4 + 0.17) / noise) + q((0.4 + 0.07) / noise)
                              + q((0.4 - 0.07) / noise) + q((0.4 - 0.17) / noise));
    CHECK_NEAR(eye.ber_log10, std::log10(expected), 1e-9);
}

TEST_CASE(cursor_order_does_not_matter_and_a_larger_cursor_closes_the_eye)
{
    double noise = 0.02;
    StatisticalEye before = nitideye::statistical_eye(cursor_pulse({0.05, 0.4, 0.12}), step, bit_time,
                                                      noise_only(noise));
    StatisticalEye after = nitideye::statistical_eye(cursor_pulse({0.12, 0.4, 0.05}), step, bit_time,
                                                     noise_only(noise));
    CHECK_NEAR(after.ber_log10, before.ber_log10, 1e-9);
    CHECK_NEAR(after.height, before.height, 1e-9);

    StatisticalEye larger = nitideye::statistical_eye(cursor_pulse({0.05, 0.4, 0.2}), step, bit_time,
                                                      noise_only(noise));
    CHECK(larger.height < before.height - 0.07);
    CHECK(larger.ber_log10 > before.ber_log10);
}

TEST_CASE(noise_only_height_follows_from_the_inverse_tail)
{
    double noise = 0.02;
    double target = 1e-12;
    StatisticalEye eye = nitideye::statistical_eye(cursor_pulse({0.4}), step, bit_time, noise_only(noise));
    double inverse = nitideye::inverse_gaussian_tail(std::log(2.0 * target));
    CHECK_NEAR(inverse, 6.937181, 1e-6);
    CHECK_NEAR(eye.height, 2.0 * (0.4 - noise * inverse), 1e-7);

    // With one post-cursor the inner level p0 - p1 sets the height.
    StatisticalEye post = nitideye::statistical_eye(cursor_pulse({0.4, 0.1}), step, bit_time,
                                                    noise_only(noise));
    double inner = nitideye::inverse_gaussian_tail(std::log(4.0 * target));
    CHECK_NEAR(post.height, 2.0 * (0.3 - noise * inner), 1e-6);
}

TEST_CASE(random_jitter_width_follows_from_the_inverse_tail)
{
    // A triangle one bit wide: without noise the bit is read right over
    // (-0.5, 0.5) UI and as a coin toss outside.
    std::vector<double> pulse = {0.0, 0.1, 0.2, 0.3, 0.4, 0.3, 0.2, 0.1, 0.0};
    StatisticalEyeSettings settings = noise_only(1e-5);
    settings.jitter.random_rms_ui = 0.035;
    StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, settings);
    double inverse = nitideye::inverse_gaussian_tail(std::log(2.0 * settings.target_ber));
    CHECK_NEAR(eye.width_ui, 1.0 - 2.0 * 0.035 * inverse, 2e-3);
    CHECK_NEAR(eye.ber_log10, nitideye::log_gaussian_tail(0.5 / 0.035) / std::log(10.0), 0.1);

    // Dual-Dirac jitter narrows it by its peak-to-peak value, and only one
    // of its two impulses reaches each edge.
    settings.jitter.deterministic_pp_ui = 0.1;
    StatisticalEye both = nitideye::statistical_eye(pulse, step, bit_time, settings);
    double half = nitideye::inverse_gaussian_tail(std::log(4.0 * settings.target_ber));
    CHECK_NEAR(both.width_ui, 1.0 - 0.1 - 2.0 * 0.035 * half, 2e-3);

    // A sinusoid of the same peak-to-peak value spends less time at its
    // extremes, so it narrows the eye by a little less.
    settings.jitter.deterministic_pp_ui = 0.0;
    settings.jitter.sinusoidal_pp_ui = 0.1;
    StatisticalEye sinusoid = nitideye::statistical_eye(pulse, step, bit_time, settings);
    CHECK(sinusoid.width_ui < eye.width_ui - 0.07);
    CHECK(sinusoid.width_ui > both.width_ui);
}

TEST_CASE(bathtub_is_symmetric_for_a_symmetric_pulse)
{
    std::vector<double> pulse = {0.0, 0.1, 0.2, 0.3, 0.4, 0.3, 0.2, 0.1, 0.0};
    StatisticalEyeSettings settings = noise_only(0.01);
    settings.jitter.random_rms_ui = 0.01;
    StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, settings);
    std::size_t count = eye.bathtub_log10.size();
    for (std::size_t i = 0; i < count; ++i)
        CHECK_NEAR(eye.bathtub_log10[i], eye.bathtub_log10[count - 1 - i], 1e-6);
    CHECK(eye.bathtub_log10.front() > -1.0);
    CHECK(eye.ber_log10 < -30.0);
}

// THRESHOLD BOUND

TEST_CASE(threshold_bound_averages_the_two_shifted_thresholds)
{
    double main = 0.4;
    double noise = 0.05;
    double bound = 0.01;
    StatisticalEyeSettings settings = noise_only(noise);
    settings.threshold_bound = bound;
    nitideye::StatisticalEyeModel model(cursor_pulse({main}), step, bit_time, settings);
    StatisticalEye eye = model.eye();

    // At the centre the two tails differ by a factor of about 25.
    double expected = log_mean(log_q((main - bound) / noise), log_q((main + bound) / noise));
    CHECK_NEAR(eye.ber_log10 * std::log(10.0), expected, 1e-9);
    CHECK(log_q((main - bound) / noise) > log_q((main + bound) / noise) + 3.0);
    CHECK(eye.ber_log10 > nitideye::statistical_eye(cursor_pulse({main}), step, bit_time, noise_only(noise))
                              .ber_log10 + 0.3);

    // Away from 0 the two thresholds give unequal terms, the larger one
    // first for a positive level and second for a negative one.
    std::vector<double> levels = {-0.25, -0.05, 0.005, 0.05, 0.25};
    std::vector<std::vector<double>> map = model.map_log10({0.0}, levels);
    for (std::size_t row = 0; row < levels.size(); ++row)
        CHECK_NEAR(map[row][0] * std::log(10.0), single_cursor_log_ber(main, noise, levels[row], bound), 1e-8);
    CHECK_NEAR(map[0][0], map[4][0], 1e-12);
}

TEST_CASE(threshold_bound_narrows_the_height_by_twice_the_bound)
{
    double main = 0.4;
    double noise = 1e-4;
    double bound = 0.02;
    StatisticalEye plain = nitideye::statistical_eye(cursor_pulse({main}), step, bit_time, noise_only(noise));
    StatisticalEyeSettings settings = noise_only(noise);
    settings.threshold_bound = bound;
    StatisticalEye bounded = nitideye::statistical_eye(cursor_pulse({main}), step, bit_time, settings);

    // Only the nearer of the two thresholds counts at the height, and with
    // half the weight, so the narrowing falls short of 2 b by
    // 2 sigma (Q^-1(2 BER) - Q^-1(4 BER)), 0.23 sigma at 1e-12.
    double low = 0.0;
    double high = main;
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = 0.5 * (low + high);
        if (single_cursor_log_ber(main, noise, middle, bound) <= std::log(settings.target_ber))
            low = middle;
        else
            high = middle;
    }
    CHECK_NEAR(bounded.height, 2.0 * low, 1e-9);
    double shortfall = 2.0 * noise * (nitideye::inverse_gaussian_tail(std::log(2.0 * settings.target_ber))
                                      - nitideye::inverse_gaussian_tail(std::log(4.0 * settings.target_ber)));
    CHECK_NEAR(plain.height - bounded.height, 2.0 * bound - shortfall, 1e-9);
    CHECK_NEAR(plain.height - bounded.height, 2.0 * bound, 0.25 * noise);

    // The centre BER is the nearer tail at half weight, far below any floor.
    double nearer = std::log(0.5) + log_q((main - bound) / noise);
    CHECK_NEAR(bounded.ber_log10 * std::log(10.0), nearer, 1e-9 * std::fabs(nearer));
    CHECK(bounded.ber_log10 < -1e5);
}

// DEEP TAILS

TEST_CASE(deep_random_jitter_tails_follow_the_closed_form)
{
    // The triangle one bit wide with almost no noise is read right inside
    // (-0.5, 0.5) UI and as a coin toss outside, so BER = Q(0.5 / sigma_J).
    std::vector<double> pulse = {0.0, 0.1, 0.2, 0.3, 0.4, 0.3, 0.2, 0.1, 0.0};
    for (double ratio : {12.0, 40.0, 200.0}) {
        StatisticalEyeSettings settings = noise_only(1e-8);
        settings.jitter.random_rms_ui = 0.5 / ratio;
        StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, settings);
        CHECK_NEAR(eye.ber_log10, log_q(ratio) / std::log(10.0), 0.05);
    }

    // A sharper edge from less noise can only lower the BER.
    StatisticalEyeSettings settings = noise_only(1e-4);
    settings.jitter.random_rms_ui = 0.5 / 200.0;
    double soft = nitideye::statistical_eye(pulse, step, bit_time, settings).ber_log10;
    settings.noise_rms = 1e-6;
    double sharp = nitideye::statistical_eye(pulse, step, bit_time, settings).ber_log10;
    CHECK(sharp < soft - 10.0);
}

TEST_CASE(mirrored_pulse_gives_the_mirrored_eye)
{
    // A fast rise and a slow fall leave the bathtub lopsided, so the deep
    // tail at the centre comes mostly from one wall, then from the other.
    std::vector<double> pulse = {0.0, 0.2, 0.4, 0.35, 0.3, 0.25, 0.2, 0.1, 0.0};
    std::vector<double> mirror(pulse.rbegin(), pulse.rend());
    StatisticalEyeSettings settings = noise_only(0.01);
    settings.jitter.random_rms_ui = 0.01;
    settings.jitter.deterministic_pp_ui = 0.05;
    settings.threshold_bound = 0.01;
    nitideye::StatisticalEyeModel model(pulse, step, bit_time, settings);
    nitideye::StatisticalEyeModel mirrored(mirror, step, bit_time, settings);
    StatisticalEye eye = model.eye();
    StatisticalEye other = mirrored.eye();
    CHECK(eye.ber_log10 < -100.0);
    CHECK_NEAR(other.ber_log10, eye.ber_log10, 1e-6);
    CHECK_NEAR(other.height, eye.height, 1e-9);
    CHECK_NEAR(other.width_ui, eye.width_ui, 1e-9);
    CHECK_NEAR(1.0 - other.centre_ui, eye.centre_ui, 1e-9);
    CHECK(model.bathtub_log10(0.1) > model.bathtub_log10(-0.1) + 50.0);
    for (double phase : {-0.3, -0.1, 0.1, 0.3})
        CHECK_NEAR(mirrored.bathtub_log10(-phase), model.bathtub_log10(phase), 1e-6);
}

TEST_CASE(pulse_of_a_known_impulse)
{
    double impulse_step = 1 * ps;
    std::vector<double> delta(4, 0.0);
    delta[0] = 1.0 / impulse_step;
    std::vector<double> rectangle = nitideye::pulse_from_impulse(delta.data(), delta.size(), impulse_step,
                                                                 3 * ps);
    std::vector<double> expected = {1, 1, 1, 0, 0, 0};
    CHECK_EQUAL(rectangle.size(), expected.size());
    for (std::size_t n = 0; n < expected.size(); ++n)
        CHECK_NEAR(rectangle[n], expected[n], 1e-12);

    // Two taps and a bit of two and a half steps.
    std::vector<double> taps = {1.0 / impulse_step, 0.5 / impulse_step};
    std::vector<double> pulse = nitideye::pulse_from_impulse(taps.data(), taps.size(), impulse_step,
                                                             2.5 * ps);
    expected = {1.0, 1.5, 1.0, 0.25};
    CHECK_EQUAL(pulse.size(), expected.size());
    for (std::size_t n = 0; n < expected.size(); ++n)
        CHECK_NEAR(pulse[n], expected[n], 1e-12);
}

TEST_CASE(statistical_eye_refuses_bad_inputs)
{
    std::vector<double> pulse = cursor_pulse({0.4});
    StatisticalEyeSettings good = noise_only(0.01);
    CHECK_INPUT_ERROR(nitideye::statistical_eye({}, step, bit_time, good));
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, 0.0, bit_time, good));
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, -step, bit_time, good));
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, 0.0, good));
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, 1.5 * step, good));

    StatisticalEyeSettings bad = good;
    bad.noise_rms = std::numeric_limits<double>::quiet_NaN();
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    bad = good;
    bad.noise_rms = -1e-3;
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    bad = good;
    bad.jitter.random_rms_ui = std::numeric_limits<double>::infinity();
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    bad = good;
    bad.jitter.deterministic_pp_ui = -0.1;
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    bad = good;
    bad.jitter.sinusoidal_pp_ui = std::numeric_limits<double>::quiet_NaN();
    CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    for (double bound : {-1e-3, std::numeric_limits<double>::infinity(), std::numeric_limits<double>::quiet_NaN()}) {
        bad = good;
        bad.threshold_bound = bound;
        CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    }
    for (double target : {0.0, 0.5, 0.7, -1e-12, std::numeric_limits<double>::quiet_NaN()}) {
        bad = good;
        bad.target_ber = target;
        CHECK_INPUT_ERROR(nitideye::statistical_eye(pulse, step, bit_time, bad));
    }
    std::vector<double> not_finite = pulse;
    not_finite[3] = std::numeric_limits<double>::quiet_NaN();
    CHECK_INPUT_ERROR(nitideye::statistical_eye(not_finite, step, bit_time, good));

    CHECK_INPUT_ERROR(nitideye::pulse_from_impulse(nullptr, 0, step, bit_time));
    CHECK_INPUT_ERROR(nitideye::pulse_from_impulse(pulse.data(), pulse.size(), 0.0, bit_time));
    CHECK_INPUT_ERROR(nitideye::pulse_from_impulse(pulse.data(), pulse.size(), step, step));
}

// FRONT END

namespace {

using Run = check::ModelRun;
using check::run_model;

double figure(const Run& run, const std::string& name)
{
    auto found = run.figures.find(name);
    if (found == run.figures.end())
        check::fail(__FILE__, __LINE__, "no figure " + name);
    return found->second;
}

std::vector<std::string> csv_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        check::fail(__FILE__, __LINE__, path + " was not written");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line))
        lines.push_back(line);
    return lines;
}

double lowest_in_last_column(const std::string& path)
{
    std::vector<std::string> rows = csv_lines(path);
    double lowest = std::numeric_limits<double>::infinity();
    for (std::size_t i = 1; i < rows.size(); ++i)
        lowest = std::min(lowest, std::stod(rows[i].substr(rows[i].rfind(',') + 1)));
    return lowest;
}

std::vector<std::string> eye_args(const std::string& plant, const std::string& noise, const std::string& rj,
                                  const std::string& dj)
{
    return {"stat_eye", "--plant", check::case_file(plant), "--noise_mv", noise, "--rj_ps", rj, "--dj_ps", dj};
}

}  // namespace

TEST_CASE(stat_eye_command_prints_the_eye_of_the_plant_pulse)
{
    std::string plant_file = check::case_file("plant_tt.txt");
    std::string bathtub = check::scratch_file("stat_bathtub.csv");
    std::string contour = check::scratch_file("stat_contour.csv");
    Run run = run_model({"stat_eye", "--plant", plant_file, "--noise_mv", "1", "--rj_ps", "3", "--dj_ps", "20",
                         "--bathtub", bathtub, "--contour", contour});
    CHECK_EQUAL(run.status, 0);
    CHECK_EQUAL(run.figures.size(), static_cast<std::size_t>(4));

    nitideye::PlantParameters plant = nitideye::read_plant_parameters(plant_file);
    StatisticalEyeSettings settings = noise_only(1e-3);
    settings.jitter.random_rms_ui = 3 * ps / plant.bit_time;
    settings.jitter.deterministic_pp_ui = 20 * ps / plant.bit_time;
    StatisticalEye eye = nitideye::statistical_eye(plant.pulse, plant.pulse_step, plant.bit_time, settings);
    CHECK_NEAR(figure(run, "stat_eye_height_mv"), eye.height * 1e3, 1e-3);
    CHECK_NEAR(figure(run, "stat_eye_width_ui"), eye.width_ui, 1e-5);
    CHECK_NEAR(figure(run, "ber_log10"), eye.ber_log10, 1e-5 * std::fabs(eye.ber_log10));
    CHECK_NEAR(figure(run, "centre_ps"), (plant.pulse_start + eye.centre_ui * plant.bit_time) / ps, 1e-3);
    CHECK(eye.height > 0.3 && eye.width_ui > 0.8);

    std::vector<std::string> rows = csv_lines(bathtub);
    CHECK_EQUAL(rows.size(), eye.phase_ui.size() + 1);
    CHECK_EQUAL(rows.front(), std::string("phase_ui,ber_log10"));
    CHECK_EQUAL(rows[1].substr(0, 5), std::string("-0.5,"));
    rows = csv_lines(contour);
    CHECK_EQUAL(rows.size(), 81 * eye.phase_ui.size() + 1);
    CHECK_EQUAL(rows.front(), std::string("phase_ui,level_mv,ber_log10"));

    // The printed BER lies far below the files' display floor of -50.
    CHECK(eye.ber_log10 < -1000.0);
    CHECK(lowest_in_last_column(bathtub) == -50.0);
    CHECK(lowest_in_last_column(contour) == -50.0);

    // More noise closes the eye a little.
    Run noisy = run_model({"stat_eye", "--plant", plant_file, "--noise_mv", "10", "--rj_ps", "3", "--dj_ps", "20",
                           "--ber", "1e-15"});
    CHECK_EQUAL(noisy.status, 0);
    CHECK(figure(noisy, "stat_eye_height_mv") < figure(run, "stat_eye_height_mv") - 100.0);
}

TEST_CASE(stat_eye_command_refuses_bad_options)
{
    std::string plant_file = check::case_file("plant_tt.txt");
    std::vector<std::string> good = {"stat_eye", "--plant", plant_file, "--noise_mv", "1", "--rj_ps", "3",
                                     "--dj_ps", "20"};
    auto with = [&](const std::string& name, const std::string& value) {
        std::vector<std::string> args = good;
        for (std::size_t i = 1; i + 1 < args.size(); i += 2)
            if (args[i] == "--" + name)
                args[i + 1] = value;
        if (std::find(args.begin(), args.end(), "--" + name) == args.end()) {
            args.push_back("--" + name);
            args.push_back(value);
        }
        return run_model(args);
    };
    CHECK_EQUAL(with("noise_mv", "-1").status, 1);
    CHECK_EQUAL(with("noise_mv", "nan").status, 1);
    CHECK_EQUAL(with("rj_ps", "-3").status, 1);
    CHECK_EQUAL(with("ber", "0.5").status, 1);
    CHECK_EQUAL(with("ber", "0").status, 1);
    CHECK_EQUAL(with("plant", check::case_file("no_such_plant.txt")).status, 1);
    CHECK_EQUAL(with("bathtub", check::scratch_file("no_such_folder/bathtub.csv")).status, 1);
    CHECK(with("ber", "2").figures.empty());
    CHECK_EQUAL(run_model({"stat_eye", "--plant", plant_file, "--noise_mv", "1", "--rj_ps", "3"}).status, 2);
    CHECK_EQUAL(with("sj_ps", "3").status, 2);

    // The threshold bound
    for (const char* value : {"-1", "-1e-9", "7mv", "seven", "nan", "inf", ""}) {
        Run run = with("threshold_mv", value);
        CHECK_EQUAL(run.status, 1);
        CHECK(run.figures.empty());
        CHECK(run.err.find("--threshold_mv") != std::string::npos);
    }
    std::vector<std::string> missing = good;
    missing.push_back("--threshold_mv");
    Run run = run_model(missing);
    CHECK_EQUAL(run.status, 2);
    CHECK(run.err.find("--threshold_mv has no value") != std::string::npos);
    CHECK_EQUAL(with("threshold_mv", "0").status, 0);
}

TEST_CASE(stat_eye_command_prints_deep_noise_tails)
{
    // The ideal pulse has no ISI at its 300 mV peak, so the centre BER with
    // noise alone is Q(300 mV / noise).
    for (double ratio : {12.0, 40.0, 200.0}) {
        Run run = run_model(eye_args("plant_ideal.txt", std::to_string(300.0 / ratio), "0", "0"));
        CHECK_EQUAL(run.status, 0);
        CHECK_NEAR(figure(run, "ber_log10"), log_q(ratio) / std::log(10.0), 0.05);
    }
}

TEST_CASE(stat_eye_command_moves_deep_ber_with_noise_and_jitter)
{
    // Figures of the tt plant with the lane's budget, and with each term
    // scaled up and down.
    auto ber = [](const std::string& noise, const std::string& rj, const std::string& dj) {
        Run run = run_model(eye_args("plant_tt.txt", noise, rj, dj));
        CHECK_EQUAL(run.status, 0);
        return figure(run, "ber_log10");
    };
    double budget = ber("0.645", "2.83", "30");
    CHECK(budget < -1000.0);
    CHECK(ber("0.645", "3.54", "30") > budget + 100.0);
    CHECK(ber("0.645", "2.26", "30") < budget - 100.0);
    CHECK(ber("0.645", "2.83", "60") > budget + 100.0);
    CHECK(ber("1.29", "2.83", "30") > budget + 1.0);
    CHECK(ber("0.32", "2.83", "30") < budget - 1.0);

    // Noise alone
    double quiet = ber("0.645", "0", "0");
    CHECK(quiet < -10000.0);
    CHECK_NEAR(ber("1.29", "0", "0") / quiet, 0.25, 0.01);

    // A bound of 7 mV takes about 14 mV off the height and raises the BER.
    std::vector<std::string> args = eye_args("plant_tt.txt", "0.645", "2.83", "30");
    Run plain = run_model(args);
    args.insert(args.end(), {"--threshold_mv", "7"});
    Run bounded = run_model(args);
    CHECK_EQUAL(bounded.status, 0);
    CHECK_NEAR(figure(plain, "stat_eye_height_mv") - figure(bounded, "stat_eye_height_mv"), 14.0, 0.3);
    CHECK(figure(bounded, "stat_eye_width_ui") < figure(plain, "stat_eye_width_ui"));
    CHECK(figure(bounded, "ber_log10") > figure(plain, "ber_log10") + 1.0);
    CHECK(figure(bounded, "ber_log10") < -1000.0);
}
