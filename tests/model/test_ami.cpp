#include "check.hpp"
#include "model/ami.hpp"
#include "model/phase.hpp"
#include "model/stat_eye.hpp"
#include "synthetic.hpp"

#include <algorithm>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace {

constexpr double ps = 1e-12;
constexpr double pi = 3.14159265358979323846;
constexpr double ui = 666.667 * ps;

std::string parameter_string(const std::string& case_name)
{
    return "(nitideye_rx (plant_file \"" + check::case_file(case_name) + "\"))";
}

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// plant_linear.txt with some keys set otherwise, written to the scratch folder
std::string plant_variant(const std::string& name, const std::map<std::string, std::string>& changes)
{
    std::istringstream lines(text_of(check::case_file("plant_linear.txt")));
    std::string path = check::scratch_file(name);
    std::ofstream file(path);
    std::size_t changed = 0;
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        auto found = equals == std::string::npos ? changes.end() : changes.find(line.substr(0, equals));
        if (found != changes.end()) {
            line = found->first + " = " + found->second;
            ++changed;
        }
        file << line << "\n";
    }
    if (changed != changes.size())
        check::fail(__FILE__, __LINE__, "plant_linear.txt lacks a key of " + name);
    return path;
}

// A CTLE that passes its input unchanged, behind a limiter of gain 5
std::string identity_plant()
{
    return plant_variant("plant_identity.txt", {{"ctle_gain", "1"}, {"ctle_pole2_hz", "1e16"},
                                                {"ctle_delay_ps", "0"}, {"limiter_in_mv", "-400 400"}});
}

std::string plant_string(const std::string& path, const std::string& rest = "")
{
    return "(nitideye_rx (plant_file \"" + path + "\")" + rest + ")";
}

double eye_height_mv(const char* parameters_out)
{
    double height = -1.0;
    CHECK(parameters_out != nullptr);
    CHECK(std::sscanf(parameters_out, "(nitideye_rx (eye_height_mv %lf)", &height) == 1);
    return height;
}

struct Session {
    void* memory = nullptr;
    char* parameters_out = nullptr;
    char* message = nullptr;
    long status = 0;

    Session(const std::string& parameters, std::vector<double>& impulse, long aggressors, double step)
    {
        std::string text = parameters;
        long rows = static_cast<long>(impulse.size()) / (aggressors + 1);
        status = AMI_Init(impulse.data(), rows, aggressors, step, ui, text.data(), &parameters_out,
                          &memory, &message);
    }
    ~Session() { AMI_Close(memory); }
};

// Step response of A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), and its derivative.
struct CtleAnswer {
    double a = 0.8;
    double wz = 2 * pi * 100e6;
    double wp1 = 2 * pi * 1e9;
    double wp2 = 2 * pi * 20e9;

    double step(double t) const
    {
        if (t <= 0)
            return 0.0;
        double c1 = wp2 * (wp1 - wz) / (wz * (wp2 - wp1));
        double c2 = wp1 * (wz - wp2) / (wz * (wp2 - wp1));
        return a * (1 + c1 * std::exp(-wp1 * t) + c2 * std::exp(-wp2 * t));
    }

    double impulse(double t) const
    {
        if (t <= 0)
            return 0.0;
        double c1 = wp2 * (wp1 - wz) / (wz * (wp2 - wp1));
        double c2 = wp1 * (wz - wp2) / (wz * (wp2 - wp1));
        return -a * (c1 * wp1 * std::exp(-wp1 * t) + c2 * wp2 * std::exp(-wp2 * t));
    }
};

// A 10 mV pad step at 100 ps through GetWave, in blocks of `block` samples.
std::vector<double> ctle_step_response(std::size_t block)
{
    std::vector<double> impulse(64, 0.0);
    Session session(parameter_string("plant_ctle.txt"), impulse, 0, 1 * ps);
    CHECK_EQUAL(session.status, 1L);
    std::vector<double> wave(50000);
    for (std::size_t n = 0; n < wave.size(); ++n)
        wave[n] = n >= 100 ? 10e-3 : 0.0;
    std::vector<double> clock_times(block);
    for (std::size_t begin = 0; begin < wave.size(); begin += block) {
        long size = static_cast<long>(std::min(block, wave.size() - begin));
        CHECK_EQUAL(AMI_GetWave(wave.data() + begin, size, clock_times.data(),
                                &session.parameters_out, session.memory), 1L);
    }
    return wave;
}

void check_refused(const std::string& parameters, const char* expected)
{
    std::vector<double> impulse(64, 0.0);
    Session session(parameters, impulse, 0, 1 * ps);
    CHECK_EQUAL(session.status, 0L);
    CHECK(session.memory == nullptr);
    CHECK(session.message != nullptr);
    if (std::strstr(session.message, expected) == nullptr)
        check::fail(__FILE__, __LINE__, std::string("message \"") + session.message + "\" lacks " + expected);
}

}  // namespace

// PARAMETER STRING

TEST_CASE(ami_parameter_string_is_parsed)
{
    CHECK_EQUAL(nitideye::parse_ami_parameters("(nitideye_rx (plant_file \"a/b c.txt\"))").plant_file,
                std::string("a/b c.txt"));
    CHECK_EQUAL(nitideye::parse_ami_parameters(" (nitideye_rx\n  (plant_file \"p\")\n) ").plant_file,
                std::string("p"));
}

TEST_CASE(ami_init_refuses_a_garbled_string)
{
    std::string path = check::case_file("plant_linear.txt");
    check_refused("(nitideye_rx (plant_file \"" + path + "\")", "unbalanced");
    check_refused("(other_rx (plant_file \"" + path + "\"))", "other_rx");
    check_refused("(nitideye_rx (plant_file " + path + "))", "quoted");
    check_refused("(nitideye_rx (plant_file \"" + path + "))", "unterminated");
    check_refused("(nitideye_rx (corner \"ss\"))", "plant_ss.txt");
    check_refused("(nitideye_rx (plant_file \"" + path + "\") (gain 3))", "unknown parameter gain");
    check_refused("(nitideye_rx (plant_file \"" + path + "\") (plant_file \"" + path + "\"))", "twice");
    check_refused("(nitideye_rx (plant_file \"" + path + "\" \"x\"))", "exactly one value");
    check_refused("(nitideye_rx (plant_file \"" + path + "\")) x", "follows");
    check_refused("", "empty");
    check_refused("nitideye_rx", "expected \"(\"");
    check_refused("(nitideye_rx (plant_file \"" + path + "\")))", "unbalanced");
}

TEST_CASE(ami_parameter_values_are_typed_and_ranged)
{
    nitideye::AmiParameters parameters = nitideye::parse_ami_parameters(
        "(nitideye_rx(corner \"ff\")(noise_mv 2.5)(rj_ps 1e1)(dj_ps +40.)(target_ber 1E-15))");
    CHECK_EQUAL(parameters.corner, std::string("ff"));
    CHECK(parameters.corner_given);
    CHECK(parameters.plant_file.empty());
    CHECK_EQUAL(parameters.noise_mv, 2.5);
    CHECK_EQUAL(parameters.rj_ps, 10.0);
    CHECK_EQUAL(parameters.dj_ps, 40.0);
    CHECK_EQUAL(parameters.target_ber, 1e-15);
    CHECK(!nitideye::parse_ami_parameters("(nitideye_rx)").corner_given);

    for (const char* text : {"(nitideye_rx (noise_mv 51))", "(nitideye_rx (noise_mv -0.1))",
                             "(nitideye_rx (dj_ps 334))", "(nitideye_rx (target_ber 0.01))",
                             "(nitideye_rx (target_ber 0))"})
        CHECK_INPUT_ERROR(nitideye::parse_ami_parameters(text));
    for (const char* text : {"(nitideye_rx (noise_mv \"1\"))", "(nitideye_rx (noise_mv 0x1p1))",
                             "(nitideye_rx (rj_ps nan))", "(nitideye_rx (rj_ps inf))",
                             "(nitideye_rx (rj_ps 1e))", "(nitideye_rx (rj_ps .))",
                             "(nitideye_rx (noise_mv 1e999))", "(nitideye_rx (corner ss))",
                             "(nitideye_rx (corner \"sf\"))", "(nitideye_rx (noise_mv (x 1)))",
                             "(nitideye_rx (noise_mv))", "(nitideye_rx (corner \"tt\") (corner \"tt\"))"})
        CHECK_INPUT_ERROR(nitideye::parse_ami_parameters(text));
}

TEST_CASE(ami_init_refuses_a_plant_of_another_corner)
{
    check_refused("(nitideye_rx (corner \"ss\") (plant_file \"" + check::case_file("plant_linear.txt")
                      + "\"))",
                  "at corner tt, not ss");
}

TEST_CASE(limiter_gain_at_zero_is_the_mean_slope)
{
    nitideye::PlantParameters parameters;
    parameters.limiter_in = {-1.0, 0.0, 2.0};
    parameters.limiter_out = {-3.0, 0.0, 2.0};
    CHECK_NEAR(nitideye::limiter_small_signal_gain(parameters), 2.0, 1e-12);
    parameters.limiter_in = {-2.0, -1.0, 3.0};
    parameters.limiter_out = {-5.0, -4.0, 0.0};
    CHECK_NEAR(nitideye::limiter_small_signal_gain(parameters), 1.0, 1e-12);
    parameters.limiter_in = {-2.0, 1.0, 3.0};
    parameters.limiter_out = {-1.0, 2.0, 12.0};
    CHECK_NEAR(nitideye::limiter_small_signal_gain(parameters), 1.0, 1e-12);
    parameters.limiter_in = {0.0, 1.0};
    parameters.limiter_out = {0.0, 1.0};
    CHECK_INPUT_ERROR(nitideye::limiter_small_signal_gain(parameters));
}

TEST_CASE(ami_init_refuses_a_missing_or_bad_plant_file)
{
    check_refused(parameter_string("plant_absent.txt"), "plant_absent.txt");
    check_refused(parameter_string("plant_short_band_list.txt"), "ring_band_mhz");
}

TEST_CASE(ami_init_refuses_bad_arguments)
{
    std::vector<double> impulse(64, 0.0);
    std::string text = parameter_string("plant_linear.txt");
    void* memory = &impulse;
    char* out = nullptr;
    char* message = nullptr;
    CHECK_EQUAL(AMI_Init(nullptr, 64, 0, 1 * ps, ui, text.data(), &out, &memory, &message), 0L);
    CHECK(memory == nullptr);
    CHECK_EQUAL(AMI_Init(impulse.data(), 64, 0, 400 * ps, ui, text.data(), &out, &memory, &message), 0L);
    CHECK(std::strstr(message, "two samples") != nullptr);
    CHECK_EQUAL(AMI_Init(impulse.data(), 64, 0, 1 * ps, ui, nullptr, &out, &memory, &message), 0L);
    CHECK_EQUAL(AMI_Init(impulse.data(), 64, 0, 1 * ps, ui, text.data(), &out, nullptr, &message), 0L);
    CHECK_EQUAL(AMI_GetWave(impulse.data(), 64, nullptr, &out, nullptr), 0L);
}

// CTLE

TEST_CASE(ami_init_applies_the_ctle_to_every_impulse_column)
{
    // A unit-area impulse at 20 ps: the area becomes the DC gain and the
    // shape the derivative of the step response, 30 ps later (the CTLE's
    // delay, while the limiter's 20 ps stay out of the impulse).
    double step = 1 * ps;
    std::size_t rows = 20000;
    std::vector<double> impulse(2 * rows, 0.0);
    impulse[20] = 1.0 / step;
    impulse[rows + 20] = 1.0 / step;
    Session session(parameter_string("plant_ctle.txt"), impulse, 1, step);
    CHECK_EQUAL(session.status, 1L);
    CHECK(std::strstr(session.message, "corner tt") != nullptr);

    double area = 0.0;
    for (std::size_t n = 0; n < rows; ++n)
        area += impulse[n] * step;
    CtleAnswer answer;
    CHECK_NEAR(area, answer.a, 1e-3);
    CHECK_EQUAL(impulse[45], 0.0);
    CHECK(impulse[52] > 0.5 * answer.impulse(2.0 * ps));
    for (double t : {60.0, 100.0, 300.0, 1000.0}) {
        double expected = answer.impulse((t - 50.0) * ps);
        CHECK_NEAR(impulse[static_cast<std::size_t>(t)], expected, 0.01 * std::fabs(expected));
    }
    CHECK_EQUAL(impulse[rows + 300], impulse[300]);
}

TEST_CASE(ami_getwave_ctle_dc_and_high_frequency_gain)
{
    // The step rises over the sample before 100 ps, so it is centred on
    // 99.5 ps, and the CTLE adds 30 ps. The limiter's delay is not in the
    // returned wave.
    std::vector<double> wave = ctle_step_response(700);
    CtleAnswer answer;
    double peak = *std::max_element(wave.begin(), wave.end());
    CHECK(peak > 0.4 * 10 * answer.a * 10e-3);
    for (double t : {150.0, 180.0, 280.0, 480.0, 980.0, 2980.0, 9980.0}) {
        double expected = 10e-3 * answer.step((t - 129.5) * ps);
        CHECK_NEAR(wave[static_cast<std::size_t>(t)], expected, 2e-3 * peak);
    }
    CHECK_NEAR(wave.back(), answer.a * 10e-3, 1e-6);
    CHECK_EQUAL(wave[129], 0.0);
    CHECK(wave[131] > 0.0);
}

TEST_CASE(ami_getwave_keeps_its_state_across_calls)
{
    std::vector<double> whole = ctle_step_response(50000);
    std::vector<double> pieces = ctle_step_response(333);
    for (std::size_t n = 0; n < whole.size(); n += 97)
        CHECK_NEAR(pieces[n], whole[n], 1e-15);
}

// CLOCK RECOVERY

// Ticks of GetWave on PRBS7 of +-100 mV at the pad with transitions at k UI,
// in blocks of 1000 samples, and the tick count of each block
std::vector<double> recovered_ticks(const std::string& plant, double rise, std::vector<std::size_t>& counts)
{
    double step = 5 * ps;
    nitideye::Trace nrz = synthetic::nrz(synthetic::prbs_levels(1200, 0.1, 0.0), ui, rise, 0.0);
    std::size_t count = static_cast<std::size_t>(nrz.stop() / step);
    std::vector<double> wave(count);
    for (std::size_t n = 0; n < count; ++n)
        wave[n] = nrz.at(static_cast<double>(n) * step);

    std::vector<double> impulse(64, 0.0);
    Session session(plant_string(plant), impulse, 0, step);
    CHECK_EQUAL(session.status, 1L);
    std::vector<double> ticks;
    std::vector<double> block(1000);
    for (std::size_t begin = 0; begin + 1000 <= count; begin += 1000) {
        CHECK_EQUAL(AMI_GetWave(wave.data() + begin, 1000, block.data(), &session.parameters_out,
                                session.memory), 1L);
        std::size_t n = 0;
        for (; block[n] != -1.0; ++n)
            ticks.push_back(block[n]);
        counts.push_back(n);
    }
    return ticks;
}

// Alternating bits whose transitions lie a quarter bit after the edge
// samples make every vote late, and a quarter bit before them every vote
// early. Each tick interval is then T / ((1 + I)(1 + s)), with s the step
// of the vote held and I the integral of k votes at the mean step over 256.
TEST_CASE(ami_cdr_takes_the_late_and_early_steps_as_given)
{
    const double late_step = 0.0062;
    const double early_step = -0.0031;
    const double gain = 0.5 * (late_step - early_step) / 256.0;
    const double step = 1 * ps;
    for (int sign : {1, -1}) {
        double transition = sign > 0 ? 0.75 * ui : 0.25 * ui;
        std::vector<double> wave(static_cast<std::size_t>(12 * ui / step));
        for (std::size_t n = 0; n < wave.size(); ++n) {
            double bit = std::floor((static_cast<double>(n) * step - transition) / ui);
            wave[n] = std::fmod(std::fabs(bit), 2.0) == 0.0 ? 1.0 : -1.0;
        }
        nitideye::BangBangCdr cdr(ui, late_step, early_step);
        std::vector<double> ticks;
        cdr.run(wave.data(), wave.size(), 0.0, step, ticks);
        CHECK(ticks.size() >= 10);
        CHECK_NEAR(ticks[0], 0.0, 1e-21);
        CHECK_NEAR(ticks[1] - ticks[0], ui, 1e-18);
        double held_step = sign > 0 ? late_step : early_step;
        for (std::size_t k = 1; k + 1 < 10; ++k) {
            double integral = sign * gain * static_cast<double>(k);
            double vote_factor = k >= 2 ? 1.0 + held_step : 1.0;
            CHECK_NEAR(ticks[k + 1] - ticks[k], ui / ((1.0 + integral) * vote_factor), 1e-18);
        }
    }
}

TEST_CASE(ami_clock_ticks_lock_to_the_crossings)
{
    // The limiter input crosses 30 ps after the pad (the CTLE's delay), and
    // the IBIS-AMI tick lies half a bit before the data sample, so on that
    // crossing. The first tick would fall before the first sample, so the
    // first block holds one fewer.
    std::vector<std::size_t> counts;
    std::vector<double> ticks = recovered_ticks(check::case_file("plant_linear.txt"), 20 * ps, counts);
    CHECK(counts.front() >= 6 && counts.front() <= 7);
    for (std::size_t i = 1; i < counts.size(); ++i)
        CHECK(counts[i] >= 7 && counts[i] <= 8);
    CHECK(ticks.size() > 1000);
    CHECK(ticks.front() >= 0.0);
    double distance = 0.0;
    for (std::size_t i = ticks.size() - 400; i < ticks.size(); ++i) {
        CHECK(ticks[i] > ticks[i - 1]);
        distance += std::fabs(nitideye::fold_ui((ticks[i] - 30 * ps) / ui));
    }
    CHECK(distance / 400.0 < 0.03);
}

TEST_CASE(ami_clock_ticks_are_moved_back_by_the_limiter_path)
{
    // The CDR decides behind a 5 GHz pole and a delay of 20 or 120 ps, so
    // its own ticks lie 52 or 152 ps after the limiter input's crossings.
    // Slow ramps make the pole delay them by its whole time constant.
    for (const char* delay : {"20", "120"}) {
        std::string plant = plant_variant(std::string("plant_limiter_") + delay + ".txt",
                                          {{"limiter_pole_hz", "5e9"}, {"limiter_delay_ps", delay}});
        std::vector<std::size_t> counts;
        std::vector<double> ticks = recovered_ticks(plant, 300 * ps, counts);
        CHECK(ticks.size() > 1000);
        double offset = 0.0;
        for (std::size_t i = ticks.size() - 400; i < ticks.size(); ++i)
            offset += nitideye::fold_ui((ticks[i] - 30 * ps) / ui);
        CHECK_NEAR(offset / 400.0, 0.0, 0.01);
    }
}

// LIMITER INPUT AND UNIT STEP

TEST_CASE(ami_getwave_returns_the_limiter_input)
{
    // A 100 mV step through a CTLE of gain 2 gives 200 mV at the limiter
    // input, where the limiter of plant_ideal.txt would give over 600 mV.
    std::vector<double> impulse(64, 0.0);
    Session session(parameter_string("plant_ideal.txt"), impulse, 0, 1 * ps);
    CHECK_EQUAL(session.status, 1L);
    std::vector<double> wave(40000);
    for (std::size_t n = 0; n < wave.size(); ++n)
        wave[n] = n >= 100 ? 0.1 : 0.0;
    std::vector<double> clock_times(wave.size());
    CHECK_EQUAL(AMI_GetWave(wave.data(), static_cast<long>(wave.size()), clock_times.data(),
                            &session.parameters_out, session.memory), 1L);
    CHECK_NEAR(wave.back(), 0.2, 1e-6);
    CHECK_EQUAL(wave[50], 0.0);
}

TEST_CASE(ami_init_takes_the_impulse_as_a_unit_step_response)
{
    // A delta of area A through a CTLE that passes it gives bits of +-A/2,
    // so the eye without noise, jitter or ISI is A, whatever the limiter.
    double step = 5 * ps;
    std::vector<double> impulse(512, 0.0);
    impulse[10] = 0.3 / step;
    std::vector<double> sent = impulse;
    std::string plant = identity_plant();
    Session session(plant_string(plant, " (noise_mv 0) (rj_ps 0) (dj_ps 0)"), impulse, 0, step);
    CHECK_EQUAL(session.status, 1L);
    for (std::size_t n = 0; n < impulse.size(); ++n)
        CHECK_NEAR(impulse[n], sent[n], 1e-4 * sent[10]);
    CHECK_NEAR(eye_height_mv(session.parameters_out), 300.0, 1e-3);
    CHECK(std::strstr(session.message, "at the limiter input") != nullptr);
}

TEST_CASE(ami_init_eye_of_isi_alone)
{
    // A second delta of area B one bit later is the only ISI, so with noise
    // and jitter at zero the eye is A - |B|, in both signs of B.
    double step = 5 * ps;
    std::string plant = identity_plant();
    for (double post : {0.05, -0.05}) {
        std::vector<double> impulse(1024, 0.0);
        impulse[10] = 0.3 / step;
        impulse[10 + static_cast<std::size_t>(std::lround(ui / step))] = post / step;
        Session session(plant_string(plant, " (noise_mv 0) (rj_ps 0) (dj_ps 0)"), impulse, 0, step);
        CHECK_EQUAL(session.status, 1L);
        CHECK_NEAR(eye_height_mv(session.parameters_out), 250.0, 1e-3);
    }
}

TEST_CASE(ami_init_noise_enters_at_the_limiter_input_unscaled)
{
    // A lone main cursor of A/2 and noise s give 2 (A/2 - s Q^-1(2e-12)),
    // with no trace of the limiter's gain of 5.
    double step = 5 * ps;
    std::vector<double> impulse(512, 0.0);
    impulse[10] = 0.3 / step;
    Session session(plant_string(identity_plant(), " (noise_mv 10) (rj_ps 0) (dj_ps 0)"), impulse, 0, step);
    CHECK_EQUAL(session.status, 1L);
    double inverse = nitideye::inverse_gaussian_tail(std::log(2e-12));
    CHECK_NEAR(eye_height_mv(session.parameters_out), 2.0 * (150.0 - 10.0 * inverse), 1e-3);
}
