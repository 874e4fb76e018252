#include "check.hpp"
#include "model/commands.hpp"
#include "model/prbs.hpp"
#include "synthetic.hpp"

#include <map>

namespace {

constexpr double ps = 1e-12;

struct Result {
    int status;
    std::map<std::string, std::string> figures;
    std::string out;
    std::string err;
};

Result run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Result result;
    result.status = nitideye::run_measure(args, out, err);
    result.out = out.str();
    result.err = err.str();
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            check::fail(__FILE__, __LINE__, "unparsed output line \"" + line + "\"");
        result.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

double figure(const Result& result, const std::string& name)
{
    auto found = result.figures.find(name);
    if (found == result.figures.end())
        check::fail(__FILE__, __LINE__, "no figure " + name + " in \"" + result.out + "\"");
    return std::stod(found->second);
}

void check_refused(const std::vector<std::string>& args, int status)
{
    Result result = run(args);
    if (result.status != status || !result.out.empty() || result.err.empty())
        check::fail(__FILE__, __LINE__,
                    args[0] + " exited " + std::to_string(result.status) + " with stdout \""
                        + result.out + "\", expected " + std::to_string(status) + " and a message");
}

// Differential PRBS7 eye around 0.9 V, 0.2 V main cursor, 0.05 V post-cursor.
std::string write_eye_file()
{
    nitideye::Trace v = synthetic::nrz(synthetic::prbs_levels(381, 0.2, 0.05), 640 * ps, 320 * ps, 5 * ps);
    std::vector<double> positive;
    std::vector<double> negative;
    for (double level : v.value()) {
        positive.push_back(0.9 + 0.5 * level);
        negative.push_back(0.9 - 0.5 * level);
    }
    std::string path = check::scratch_file("eye.txt");
    check::write_wave(path, {"v(xs.lim_p)", "v(xs.lim_n)"}, v.time(), {positive, negative});
    return path;
}

}  // namespace

// FIGURES

TEST_CASE(command_prbs7)
{
    Result result = run({"prbs7", "--seed", "0x7f", "--bits", "21"});
    CHECK_EQUAL(result.status, 0);
    CHECK_EQUAL(result.out, std::string("bits = 111111100000010000011\n"));
    CHECK_EQUAL(run({"prbs7", "--seed", "1", "--bits", "7"}).figures["bits"], std::string("0000001"));
}

TEST_CASE(command_words)
{
    std::vector<double> time;
    std::vector<double> clock;
    std::vector<double> d0;
    std::vector<double> d1;
    // Rising clock at 100, 300 and 500 ps, data steady from 50 ps after each.
    const double levels[3][2] = {{1.8, 0.0}, {0.0, 0.0}, {1.8, 1.8}};
    time.push_back(0.0);
    clock.push_back(0.0);
    d0.push_back(0.0);
    d1.push_back(0.0);
    for (int k = 0; k < 3; ++k) {
        for (double offset : {90.0, 110.0, 190.0, 210.0}) {
            time.push_back((100.0 + 200.0 * k + offset - 100.0) * ps);
            clock.push_back(offset == 110.0 || offset == 190.0 ? 1.8 : 0.0);
            d0.push_back(levels[k][0]);
            d1.push_back(levels[k][1]);
        }
    }
    time.push_back(700 * ps);
    clock.push_back(0.0);
    d0.push_back(0.0);
    d1.push_back(0.0);
    std::string path = check::scratch_file("words.txt");
    check::write_wave(path, {"v(ck)", "v(dout[0])", "v(dout[1])"}, time, {clock, d0, d1});

    Result result = run({"words", "--wave", path, "--clock", "v(ck)", "--bits", "v(dout[0]),v(dout[1])",
                         "--threshold", "0.9", "--delay_ps", "50"});
    CHECK_EQUAL(result.status, 0);
    CHECK_EQUAL(result.figures["bits"], std::string("100011"));
    CHECK_EQUAL(result.figures["undecided_bits"], std::string("0"));

    result = run({"words", "--wave", path, "--clock", "v(ck)", "--bits", "v(dout[1]),v(dout[0])",
                  "--threshold", "0.9", "--delay_ps", "50", "--from_ps", "200"});
    CHECK_EQUAL(result.figures["bits"], std::string("0011"));

    check_refused({"words", "--wave", path, "--clock", "v(ck)", "--bits", "v(dout[0])", "--threshold",
                   "0.9", "--delay_ps", "250"},
                  1);
    check_refused({"words", "--wave", path, "--clock", "v(ck)", "--bits", "v(dout[2])", "--threshold",
                   "0.9", "--delay_ps", "50"},
                  1);
}

TEST_CASE(command_compare)
{
    nitideye::Bits sent = nitideye::prbs7(0x7f, 184);
    nitideye::Bits received(4, 0);
    received.insert(received.end(), sent.begin(), sent.begin() + 170);
    received[4 + 32 + 126] ^= 1;
    Result result = run({"compare", "--sent", nitideye::format_bits(sent), "--received",
                         nitideye::format_bits(received), "--preamble", "32", "--align", "16",
                         "--compare", "127"});
    CHECK_EQUAL(result.status, 0);
    CHECK_EQUAL(result.out, std::string("bit_errors = 1\nbits_compared = 127\nalign_offset = 20\n"));

    check_refused({"compare", "--sent", nitideye::format_bits(sent), "--received",
                   std::string(184, '1'), "--preamble", "32", "--align", "16", "--compare", "127"},
                  1);
    check_refused({"compare", "--sent", nitideye::format_bits(sent), "--received", "0102",
                   "--preamble", "32", "--align", "16", "--compare", "127"},
                  1);
}

TEST_CASE(command_eye)
{
    std::string path = write_eye_file();
    Result result = run({"eye", "--wave", path, "--pos", "v(xs.lim_p)", "--neg", "v(xs.lim_n)",
                         "--ui_ps", "640", "--from_ps", "5003", "--to_ps", "167563"});
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "eye_height_mv"), 300.0, 1e-3);
    CHECK_NEAR(figure(result, "eye_width_ui"), 0.9375, 1e-9);
    CHECK_NEAR(figure(result, "eye_centre_ps"), 345.0, 1e-3);

    result = run({"eye", "--wave", path, "--pos", "v(xs.lim_p)", "--neg", "v(xs.lim_n)", "--ui_ps",
                  "640", "--from_ps", "5003", "--to_ps", "167563", "--phases", "32"});
    CHECK_NEAR(figure(result, "eye_centre_ps"), 350.0, 1e-3);

    check_refused({"eye", "--wave", path, "--pos", "v(xs.lim_p)", "--neg", "v(xs.lim_n)", "--ui_ps",
                   "640", "--from_ps", "5003", "--to_ps", "9e9"},
                  1);
}

TEST_CASE(command_energy)
{
    // 7750 mA ps over 500 ps is 15.5 mA, where a plain mean of the rows is 14 mA.
    Result result = run({"energy", "--wave", check::case_file("ngspice_layout.txt"), "--current",
                         "i(vdd)", "--vdd", "1.8", "--from_ps", "0", "--to_ps", "500", "--bit_rate",
                         "1.5e9"});
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "power_mw"), 27.9, 1e-4);
    CHECK_NEAR(figure(result, "energy_pj_per_bit"), 18.6, 1e-4);
}

TEST_CASE(command_phase)
{
    Result result = run({"phase", "--wave", check::case_file("clock_edges.txt"), "--clock", "v(xs.ck0)",
                         "--threshold", "0.9", "--from_ps", "1000", "--eye_centre_ps", "200", "--ui_ps",
                         "640", "--offset_ps", "100"});
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "start_phase_ui"), -0.125, 1e-6);
}

// REFUSALS

TEST_CASE(command_refuses_bad_usage)
{
    check_refused({"prbs7", "--seed", "0", "--bits", "8"}, 1);
    check_refused({"prbs7", "--seed", "200", "--bits", "8"}, 1);
    check_refused({"prbs7", "--seed", "1", "--bits", "0"}, 1);
    check_refused({"prbs7", "--seed", "1", "--bits", "8x"}, 1);
    check_refused({"prbs7", "--seed", "1"}, 2);
    check_refused({"prbs7", "--seed", "1", "--bits"}, 2);
    check_refused({"prbs7", "--seed", "1", "--bits", "8", "--seed", "2"}, 2);
    check_refused({"prbs7", "--seed", "1", "--bits", "8", "--colour", "red"}, 2);
    check_refused({"prbs9", "--seed", "1", "--bits", "8"}, 2);
}

TEST_CASE(command_refuses_bad_files)
{
    const std::vector<std::string> options{"--pos", "v(xs.lim_p)", "--neg", "v(xs.lim_n)", "--ui_ps",
                                           "100", "--from_ps", "0", "--to_ps", "200"};
    for (const char* name : {"bad_number.txt", "short_row.txt", "one_row.txt", "empty.txt",
                             "time_backwards.txt", "no_such_file.txt"}) {
        std::vector<std::string> args{"eye", "--wave", check::case_file(name)};
        args.insert(args.end(), options.begin(), options.end());
        check_refused(args, 1);
    }
    check_refused({"energy", "--wave", check::case_file("ngspice_layout.txt"), "--current", "i(vss)",
                   "--vdd", "1.8", "--from_ps", "0", "--to_ps", "500", "--bit_rate", "1.5e9"},
                  1);
    check_refused({"energy", "--wave", check::case_file("ngspice_layout.txt"), "--current", "i(vdd)",
                   "--vdd", "1.8", "--from_ps", "0", "--to_ps", "500", "--bit_rate", "fast"},
                  1);
}
