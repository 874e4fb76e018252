#include "check.hpp"
#include "model_run.hpp"
#include "synthetic.hpp"

#include <algorithm>
#include <fstream>
#include <map>

namespace {

constexpr double ps = 1e-12;
constexpr double ui = 666.667 * ps;

const char* const lane_columns[] = {"--pad_pos", "v(pad_p)", "--pad_neg", "v(pad_n)",
                                    "--ctle_pos", "v(xs.xfe.ctle_p)", "--ctle_neg", "v(xs.xfe.ctle_n)",
                                    "--lim_pos", "v(xs.lim_p)", "--lim_neg", "v(xs.lim_n)"};

double figure(const check::ModelRun& run, const std::string& name)
{
    auto found = run.figures.find(name);
    if (found == run.figures.end())
        check::fail(__FILE__, __LINE__, "no figure " + name + " (" + run.err + ")");
    return found->second;
}

void check_refused(const std::vector<std::string>& args, int status)
{
    check::ModelRun run = check::run_model(args);
    if (run.status != status || !run.figures.empty() || run.err.empty())
        check::fail(__FILE__, __LINE__, "exited " + std::to_string(run.status) + " with "
                                            + std::to_string(run.figures.size())
                                            + " figures, expected " + std::to_string(status)
                                            + " and a message");
}

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        check::fail(__FILE__, __LINE__, "cannot read " + path);
    return std::string(std::istreambuf_iterator<char>(input), {});
}

// "key = value" lines of the case's window file
std::map<std::string, std::string> read_window()
{
    std::map<std::string, std::string> values;
    std::istringstream lines(read_text(check::case_file("lane_ff_window.txt")));
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            check::fail(__FILE__, __LINE__, "unparsed window line \"" + line + "\"");
        values[line.substr(0, equals)] = line.substr(equals + 3);
    }
    for (const char* key : {"ui_ps", "from_ps", "to_ps", "eye_mv"})
        if (values.count(key) == 0)
            check::fail(__FILE__, __LINE__, std::string("the window file has no ") + key);
    return values;
}

std::vector<std::string> lane_case(const std::string& plant)
{
    std::map<std::string, std::string> window = read_window();
    std::vector<std::string> args{"agreement", "--plant", plant, "--wave",
                                  check::case_file("lane_ff_wave.txt")};
    args.insert(args.end(), std::begin(lane_columns), std::end(lane_columns));
    for (const char* key : {"ui_ps", "from_ps", "to_ps", "eye_mv"})
        args.insert(args.end(), {std::string("--") + key, window[key]});
    return args;
}

std::string plant_value(const std::string& key)
{
    std::istringstream lines(read_text(check::case_file("lane_ff_plant.txt")));
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(key + " = ", 0) == 0)
            return line.substr(key.size() + 3);
    check::fail(__FILE__, __LINE__, "the case's plant has no " + key);
}

// The case's plant with one value replaced
std::string plant_variant(const std::string& name, const std::string& key, const std::string& value)
{
    std::istringstream lines(read_text(check::case_file("lane_ff_plant.txt")));
    std::string text;
    std::string line;
    while (std::getline(lines, line))
        text += (line.rfind(key + " = ", 0) == 0 ? key + " = " + value : line) + "\n";
    std::string path = check::scratch_file(name);
    std::ofstream(path) << text;
    return path;
}

// Lane columns on a flat model (plant_linear.txt, gain 2, 30 ps to the
// limiter input and 20 ps more to the slicer): +-100 mV NRZ at the pad,
// the limiter input `ctle_gain` times the pad 30 ps later, and the limiter
// output twice the pad 50 ps plus `late` later.
std::string write_flat_lane(const std::string& name, double ctle_gain, double late)
{
    std::vector<double> levels = synthetic::prbs_levels(300, 0.1, 0.0);
    nitideye::Trace pad = synthetic::nrz(levels, ui, 20 * ps, 0.0);
    nitideye::Trace ctle = synthetic::nrz(levels, ui, 20 * ps, 30 * ps);
    nitideye::Trace lim = synthetic::nrz(levels, ui, 20 * ps, 50 * ps + late);
    std::vector<double> time = pad.time();
    time.insert(time.end(), ctle.time().begin(), ctle.time().end());
    time.insert(time.end(), lim.time().begin(), lim.time().end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());
    std::vector<std::vector<double>> columns(6);
    for (double t : time) {
        double pairs[3] = {pad.at(t), ctle_gain * ctle.at(t), 2.0 * lim.at(t)};
        for (int node = 0; node < 3; ++node) {
            columns[2 * node].push_back(0.9 + 0.5 * pairs[node]);
            columns[2 * node + 1].push_back(0.9 - 0.5 * pairs[node]);
        }
    }
    std::string path = check::scratch_file(name);
    check::write_wave(path, {"v(pad_p)", "v(pad_n)", "v(xs.xfe.ctle_p)", "v(xs.xfe.ctle_n)", "v(xs.lim_p)",
                             "v(xs.lim_n)"},
                      time, columns);
    return path;
}

std::vector<std::string> flat_case(const std::string& wave)
{
    std::vector<std::string> args{"agreement", "--plant", check::case_file("plant_linear.txt"), "--wave", wave};
    args.insert(args.end(), std::begin(lane_columns), std::end(lane_columns));
    args.insert(args.end(), {"--ui_ps", "666.667", "--from_ps", "20000", "--to_ps", "190000", "--eye_mv", "500"});
    return args;
}

void set_option(std::vector<std::string>& args, const std::string& name, const std::string& value)
{
    auto found = std::find(args.begin(), args.end(), name);
    if (found == args.end() || found + 1 == args.end())
        check::fail(__FILE__, __LINE__, "no option " + name);
    *(found + 1) = value;
}

}  // namespace

// RECORDED LANE CASE

// The first three figures are those that the AMI path printed on this case
// before the model ran its own chain.
TEST_CASE(agreement_of_the_lane_case_with_its_own_plant)
{
    check::ModelRun run = check::run_model(lane_case(check::case_file("lane_ff_plant.txt")));
    CHECK_EQUAL(run.status, 0);
    CHECK_NEAR(figure(run, "model_eye_height_mv"), 956.608, 1e-3);
    CHECK_NEAR(figure(run, "model_eye_width_ui"), 0.984375, 1e-9);
    CHECK_NEAR(figure(run, "eye_model_error_pct"), 0.380168, 1e-6);

    CHECK_NEAR(figure(run, "lane_ctle_eye_height_mv"), 423.394, 1e-3);
    CHECK(figure(run, "ctle_eye_model_error_pct") < 5.0);
    CHECK(figure(run, "crossing_model_error_ps") < 3.0);
    CHECK(std::fabs(figure(run, "crossing_mean_ps")) < 3.0);
    CHECK_EQUAL(figure(run, "crossings_compared"), 32.0);
    CHECK_EQUAL(figure(run, "crossings_unmatched"), 0.0);
}

// With the zero on the first pole the CTLE has no peaking.
TEST_CASE(agreement_of_the_lane_case_without_peaking)
{
    std::string plant = plant_variant("plant_flat_ctle.txt", "ctle_zero_hz", plant_value("ctle_pole1_hz"));
    check::ModelRun run = check::run_model(lane_case(plant));
    CHECK_EQUAL(run.status, 0);
    CHECK(figure(run, "ctle_eye_model_error_pct") > 20.0);
    CHECK(figure(run, "crossing_model_error_ps") > 10.0);
}

// The limiter input's eye is open over about 0.8 UI at ff, so the lane's
// centre stays inside the late model's eye and its height hardly moves.
// The crossings are what catch a pure delay.
TEST_CASE(agreement_of_the_lane_case_100_ps_late)
{
    std::string delay = std::to_string(std::stod(plant_value("ctle_delay_ps")) + 100.0);
    std::string plant = plant_variant("plant_late_ctle.txt", "ctle_delay_ps", delay);
    check::ModelRun run = check::run_model(lane_case(plant));
    CHECK_EQUAL(run.status, 0);
    CHECK(figure(run, "crossing_model_error_ps") > 10.0);
    CHECK_NEAR(figure(run, "crossing_mean_ps"), 100.0, 3.0);
    CHECK_EQUAL(figure(run, "crossings_unmatched"), 0.0);
}

// KNOWN ANSWERS

// Gain 2 on a flat-topped +-100 mV NRZ gives a 400 mV eye at both nodes.
// The lane's limiter input is 2.5 times the pad, 500 mV.
TEST_CASE(agreement_of_a_flat_model_is_known)
{
    for (double late : {6.0 * ps, -4.0 * ps}) {
        std::vector<std::string> args = flat_case(write_flat_lane("flat_lane.txt", 2.5, late));
        check::ModelRun run = check::run_model(args);
        CHECK_EQUAL(run.status, 0);
        CHECK_NEAR(figure(run, "model_eye_height_mv"), 400.0, 1e-6);
        CHECK_NEAR(figure(run, "eye_model_error_pct"), 20.0, 1e-6);
        CHECK(figure(run, "model_eye_width_ui") >= 63.0 / 64.0);
        CHECK_NEAR(figure(run, "lane_ctle_eye_height_mv"), 500.0, 1e-6);
        CHECK_NEAR(figure(run, "model_ctle_eye_height_mv"), 400.0, 1e-6);
        CHECK_NEAR(figure(run, "ctle_eye_model_error_pct"), 20.0, 1e-6);

        // The two poles of the flat model add 0.018 ps.
        CHECK_NEAR(figure(run, "crossing_model_error_ps"), std::fabs(late / ps), 0.05);
        CHECK_NEAR(figure(run, "crossing_mean_ps"), -late / ps, 0.05);
        CHECK(figure(run, "crossings_compared") > 100.0);
        CHECK_EQUAL(figure(run, "crossings_unmatched"), 0.0);

        set_option(args, "--eye_mv", "320");
        CHECK_NEAR(figure(check::run_model(args), "eye_model_error_pct"), 25.0, 1e-6);
    }
}

// REFUSALS

TEST_CASE(agreement_refuses_bad_input)
{
    std::vector<std::string> args = flat_case(write_flat_lane("flat_lane_bad.txt", 2.0, 0.0));
    CHECK_EQUAL(check::run_model(args).status, 0);
    auto refused = [&](const std::string& name, const std::string& value) {
        std::vector<std::string> changed = args;
        set_option(changed, name, value);
        check_refused(changed, 1);
    };
    refused("--plant", check::case_file("plant_absent.txt"));
    refused("--plant", check::case_file("plant_garbled_number.txt"));
    refused("--wave", check::case_file("absent.txt"));
    refused("--wave", check::case_file("bad_number.txt"));
    refused("--wave", check::case_file("short_row.txt"));
    refused("--wave", check::case_file("empty.txt"));
    refused("--pad_pos", "v(pad_x)");
    refused("--ctle_neg", "v(xs.xfe.ctle_x)");
    refused("--lim_pos", "v(xs.lim_x)");
    refused("--eye_mv", "0");
    refused("--ui_ps", "666.667ps");
    refused("--to_ps", "900000");
    refused("--to_ps", "20000");
    refused("--to_ps", "10000");

    // Limiter output columns that never cross 0 leave nothing to compare.
    std::vector<std::string> silent = args;
    set_option(silent, "--lim_neg", "v(xs.lim_p)");
    check_refused(silent, 1);
}

TEST_CASE(agreement_refuses_a_garbled_lane_file)
{
    std::istringstream lines(read_text(check::case_file("lane_ff_wave.txt")));
    std::string text;
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        if (number == 3000)
            line = line.substr(0, line.rfind(' '));
        text += line + "\n";
    }
    std::string path = check::scratch_file("lane_garbled.txt");
    std::ofstream(path) << text;
    std::vector<std::string> args = lane_case(check::case_file("lane_ff_plant.txt"));
    set_option(args, "--wave", path);
    check_refused(args, 1);
}

TEST_CASE(agreement_refuses_bad_usage)
{
    std::vector<std::string> args = flat_case(check::case_file("absent.txt"));
    std::vector<std::string> missing(args.begin(), args.end() - 2);
    check_refused(missing, 2);
    std::vector<std::string> old_style = args;
    old_style.insert(old_style.end(), {"--pos", "v(pad_p)"});
    check_refused(old_style, 2);
    std::vector<std::string> no_limiter;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--lim_neg") {
            ++i;
            continue;
        }
        no_limiter.push_back(args[i]);
    }
    check_refused(no_limiter, 2);
    check_refused({"agreements"}, 2);
    check_refused({}, 2);
}
