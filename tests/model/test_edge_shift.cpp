#include "check.hpp"
#include "model/edge_shift.hpp"
#include "model/waveform.hpp"
#include "model_run.hpp"

#include <fstream>
#include <map>

namespace {

constexpr double ps = 1e-12;
constexpr double mv = 1e-3;

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        check::fail(__FILE__, __LINE__, "cannot read " + path);
    return std::string(std::istreambuf_iterator<char>(input), {});
}

// plant_linear.txt with some keys given new values
std::string write_plant(const std::string& name, const std::map<std::string, std::string>& values)
{
    std::istringstream lines(read_text(check::case_file("plant_linear.txt")));
    std::string text;
    std::string line;
    std::size_t replaced = 0;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos && line[0] != '#') {
            auto found = values.find(line.substr(0, equals));
            if (found != values.end()) {
                line = found->first + " = " + found->second;
                ++replaced;
            }
        }
        text += line + "\n";
    }
    if (replaced != values.size())
        check::fail(__FILE__, __LINE__, "plant_linear.txt lacks a key to replace");
    std::string path = check::scratch_file(name);
    std::ofstream(path) << text;
    return path;
}

// A 640 ps bit of 100 mV with linear 320 ps ramps centred on its edges, so
// the limiter input is NRZ whose crossings rise and fall at 0.2 V / 320 ps,
// through a limiter of gain 2 that never clips.
std::string write_ramp_plant(const std::string& name)
{
    std::string pulse;
    for (int j = 0; j <= 96; ++j) {
        double t = -160.0 + 10.0 * j;
        double level = t < 160.0 ? (t + 160.0) / 320.0 : t <= 480.0 ? 1.0 : (800.0 - t) / 320.0;
        pulse += (j > 0 ? " " : "") + std::to_string(100.0 * level);
    }
    return write_plant(name, {{"bit_time_ps", "640"},
                              {"pulse_step_ps", "10"},
                              {"pulse_start_ps", "-160"},
                              {"pulse_mv", pulse},
                              {"limiter_in_mv", "-2000 2000"},
                              {"limiter_out_mv", "-4000 4000"},
                              {"limiter_pole_hz", "1e14"}});
}

nitideye::PlantParameters plant(const std::string& path)
{
    return nitideye::read_plant_parameters(path);
}

std::vector<double> inverted(std::vector<double> levels)
{
    for (double& level : levels)
        level = -level;
    return levels;
}

// For the ramp plant: PRBS7 holds 64 ones and 63 zeros, so the limiter
// input's mean is 100 mV / 127 and the loop corrects c = m / 2 - 100 mV / 127
// for a target mean m at the slicer. A rising crossing moves by
// -c * 1600 ps/V and a falling one by +c * 1600 ps/V.
const double imbalance = 100 * mv / 127.0;
const double seconds_a_volt = 320 * ps / (200 * mv);

}  // namespace

// KNOWN SHIFTS

TEST_CASE(edge_shift_of_a_linear_limiter_is_known)
{
    nitideye::PlantParameters ramp = plant(write_ramp_plant("plant_ramp.txt"));
    std::vector<double> prbs = nitideye::prbs7_levels();
    CHECK_EQUAL(prbs.size(), std::size_t{127});

    for (double target : {3 * mv, -3 * mv}) {
        nitideye::OffsetEdges edges = nitideye::offset_edges(ramp, prbs, target);
        double correction = target / 2.0 - imbalance;
        CHECK_NEAR(edges.correction, correction, 1e-9 * mv);
        CHECK_NEAR(edges.rising, -correction * seconds_a_volt, 1e-6 * ps);
        CHECK_NEAR(edges.falling, correction * seconds_a_volt, 1e-6 * ps);
    }

    // The larger correction is at -3 mV here and at +3 mV with the pattern
    // inverted, and both give the same worst shift.
    double worst = 1.5 * mv + imbalance;
    for (const std::vector<double>& levels : {prbs, inverted(prbs)}) {
        nitideye::EdgeShift shift = nitideye::edge_shift(ramp, levels, 3 * mv);
        CHECK_NEAR(shift.correction, worst, 1e-9 * mv);
        CHECK_NEAR(shift.shift_ui, worst * seconds_a_volt / (640 * ps), 1e-8);
    }
    nitideye::OffsetEdges positive = nitideye::offset_edges(ramp, inverted(prbs), 3 * mv);
    CHECK_NEAR(positive.correction, worst, 1e-9 * mv);
    CHECK_NEAR(positive.rising, -worst * seconds_a_volt, 1e-6 * ps);
}

// A pattern whose inverse is itself four bits later, through an odd curve,
// moves its rising edges at +offset as its falling edges at -offset.
TEST_CASE(edge_shift_swaps_edges_with_the_offset_sign)
{
    nitideye::PlantParameters tt = plant(check::case_file("plant_tt.txt"));
    std::vector<double> pattern{1, -1, 1, 1, -1, 1, -1, -1};
    nitideye::OffsetEdges positive = nitideye::offset_edges(tt, pattern, 3 * mv);
    nitideye::OffsetEdges negative = nitideye::offset_edges(tt, pattern, -3 * mv);
    CHECK(std::fabs(positive.rising) > 0.1 * ps);
    CHECK(positive.rising * positive.falling < 0.0);
    CHECK_NEAR(positive.correction, -negative.correction, 1e-3 * std::fabs(positive.correction));
    CHECK_NEAR(positive.rising, negative.falling, 1e-3 * std::fabs(positive.rising));
    CHECK_NEAR(positive.falling, negative.rising, 1e-3 * std::fabs(positive.falling));
}

// COMMAND

TEST_CASE(edge_shift_command_prints_its_figures)
{
    check::ModelRun run = check::run_model(
        {"edge_shift", "--plant", write_ramp_plant("plant_ramp_command.txt"), "--offset_mv", "3"});
    CHECK_EQUAL(run.status, 0);
    CHECK_EQUAL(run.figures.size(), std::size_t{2});
    double worst = 1.5 * mv + imbalance;
    CHECK_NEAR(run.figures["edge_shift_ui"], worst * seconds_a_volt / (640 * ps), 1e-8);
    CHECK_NEAR(run.figures["edge_correction_mv"], worst / mv, 1e-5);

    check::ModelRun tt = check::run_model(
        {"edge_shift", "--plant", check::case_file("plant_tt.txt"), "--offset_mv", "3"});
    CHECK_EQUAL(tt.status, 0);
    CHECK(tt.figures["edge_shift_ui"] > 0.0 && tt.figures["edge_shift_ui"] < 0.5);
}

// REFUSALS

TEST_CASE(edge_shift_refuses_a_bad_plant)
{
    auto refused = [](const std::vector<std::string>& args, int status) {
        check::ModelRun run = check::run_model(args);
        if (run.status != status || !run.figures.empty() || run.err.empty())
            check::fail(__FILE__, __LINE__, args[2] + " " + args.back() + " exited "
                                                + std::to_string(run.status));
    };
    std::string tt = check::case_file("plant_tt.txt");
    refused({"edge_shift", "--plant", check::case_file("plant_absent.txt"), "--offset_mv", "3"}, 1);
    refused({"edge_shift", "--plant", check::case_file("plant_garbled_number.txt"), "--offset_mv", "3"}, 1);
    refused({"edge_shift", "--plant", tt, "--offset_mv", "700"}, 1);
    refused({"edge_shift", "--plant", tt, "--offset_mv", "-3"}, 1);
    refused({"edge_shift", "--plant", tt, "--offset_mv", "3mV"}, 1);
    refused({"edge_shift", "--plant", tt}, 2);
    refused({"edge_shift", "--plant", tt, "--offset_mv", "3", "--bits", "127"}, 2);

    // No pulse at all leaves the slicer input without a crossing, and a
    // limiter pole of 1 Hz never settles.
    std::string silent = write_plant("plant_silent.txt", {{"pulse_mv", "0 0 0 0"}});
    refused({"edge_shift", "--plant", silent, "--offset_mv", "3"}, 1);
    std::string slow = write_plant("plant_slow_pole.txt", {{"limiter_pole_hz", "1"}});
    refused({"edge_shift", "--plant", slow, "--offset_mv", "3"}, 1);

    nitideye::PlantParameters linear = plant(check::case_file("plant_linear.txt"));
    std::vector<double> empty;
    std::vector<double> idle{1, 0, -1};
    CHECK_INPUT_ERROR(nitideye::offset_edges(linear, empty, 3 * mv));
    CHECK_INPUT_ERROR(nitideye::offset_edges(linear, idle, 3 * mv));
}
