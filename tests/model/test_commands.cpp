#include "check.hpp"
#include "model/commands.hpp"
#include "model/prbs.hpp"
#include "synthetic.hpp"

#include <fstream>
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

// clk_div4 with 1500 ps high and 2500 ps low, falling through 0.9 V at 2500,
// 6500 and 10500 ps. dout0 rises at 3100 ps and falls at 9300 ps, and dout1
// rises at 5200 ps. Each transition is a 40 ps ramp.
std::string write_word_file(const std::string& name)
{
    const std::vector<double> breaks{0,    990,  1010, 2490, 2510, 3080, 3120, 4990, 5010, 5180, 5220,
                                     6490, 6510, 8990, 9010, 9280, 9320, 10490, 10510, 12000};
    std::vector<double> time;
    std::vector<double> clock;
    std::vector<double> dout0;
    std::vector<double> dout1;
    auto ramp = [](double t, double start, double stop) {
        return t <= start ? 0.0 : t >= stop ? 1.8 : 1.8 * (t - start) / (stop - start);
    };
    for (double t : breaks) {
        time.push_back(t * ps);
        double up = 0.0;
        for (double rise : {1000.0, 5000.0, 9000.0})
            up += ramp(t, rise - 10, rise + 10) - ramp(t, rise + 1490, rise + 1510);
        clock.push_back(up);
        dout0.push_back(ramp(t, 3080, 3120) - ramp(t, 9280, 9320));
        dout1.push_back(ramp(t, 5180, 5220));
    }
    std::string path = check::scratch_file(name);
    check::write_wave(path, {"v(clk_div4)", "v(dout0)", "v(dout1)"}, time, {clock, dout0, dout1});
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

// Falling capture: setups 3400, 1200 and 1300 ps, holds 600, 2800 and
// 2700 ps. The file has no rising edge after 9000 ps, so the fall at 9300 ps
// can only be timed against the falling edges. Up to 9000 ps the rising
// capture gives setups of 1900 and 3800 ps and holds of 2100 and 200 ps.
TEST_CASE(command_words_timing)
{
    std::string path = write_word_file("word_timing.txt");
    std::vector<std::string> args{"words_timing", "--wave", path, "--clock", "v(clk_div4)", "--bits",
                                  "v(dout0),v(dout1)", "--threshold", "0.9", "--edge", "falling",
                                  "--from_ps", "0", "--to_ps", "12000"};
    Result result = run(args);
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "word_setup_ns"), 1.2, 1e-6);
    CHECK_NEAR(figure(result, "word_hold_ns"), 0.6, 1e-6);
    CHECK_NEAR(figure(result, "word_transitions"), 3.0, 0.0);

    args[10] = "rising";
    check_refused(args, 1);
    args[14] = "9000";
    result = run(args);
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "word_setup_ns"), 1.9, 1e-6);
    CHECK_NEAR(figure(result, "word_hold_ns"), 0.2, 1e-6);

    args[10] = "both";
    check_refused(args, 2);
}

TEST_CASE(command_words_timing_refusals)
{
    std::string path = write_word_file("word_timing.txt");
    auto call = [&](const std::string& wave, const std::string& bits, const std::string& from,
                    const std::string& to) {
        return std::vector<std::string>{"words_timing", "--wave", wave, "--clock", "v(clk_div4)",
                                        "--bits", bits, "--threshold", "0.9", "--edge", "falling",
                                        "--from_ps", from, "--to_ps", to};
    };
    check_refused(call(path, "v(dout0),v(dout2)", "0", "12000"), 1);
    check_refused(call(path, "v(dout0)", "9500", "12000"), 1);
    check_refused(call(path, "v(dout0)", "12000", "0"), 1);
    check_refused(call(path, "v(dout0)", "2600", "6400"), 1);
    check_refused(call(path, "v(dout0)", "0", "later"), 1);

    // A row cut short halfway through the file.
    std::string text;
    {
        std::ifstream input(path);
        std::string line;
        int number = 0;
        while (std::getline(input, line)) {
            if (++number == 10)
                line = line.substr(0, line.rfind(' ', line.find_last_not_of(' ')));
            text += line + "\n";
        }
    }
    std::string garbled = check::scratch_file("word_timing_garbled.txt");
    std::ofstream(garbled) << text;
    check_refused(call(garbled, "v(dout0)", "0", "12000"), 1);
    for (const char* name : {"bad_number.txt", "nan_field.txt", "empty.txt", "no_such_file.txt"})
        check_refused({"words_timing", "--wave", check::case_file(name), "--clock", "v(xs.lim_p)",
                       "--bits", "v(xs.lim_n)", "--threshold", "1.3", "--edge", "rising",
                       "--from_ps", "0", "--to_ps", "500"},
                      1);
}

// clock_edges.txt rises through 0.9 V at 1300 and 1900 ps and falls at 1100
// and 1625 ps. At 1700 ps the nearest rising crossing is 1900 ps.
TEST_CASE(command_phase_at)
{
    std::vector<std::string> args{"phase_at", "--wave", check::case_file("clock_edges.txt"), "--clock",
                                  "v(xs.ck0)", "--threshold", "0.9", "--at_ps", "1700",
                                  "--eye_centre_ps", "1804", "--ui_ps", "640"};
    Result result = run(args);
    CHECK_EQUAL(result.status, 0);
    CHECK_NEAR(figure(result, "phase_ui"), 0.15, 1e-6);

    args[10] = "1996";
    CHECK_NEAR(figure(run(args), "phase_ui"), -0.15, 1e-6);

    args.insert(args.end(), {"--offset_ps", "96"});
    CHECK_NEAR(figure(run(args), "phase_ui"), 0.0, 1e-6);

    check_refused({"phase_at", "--wave", check::case_file("clock_edges.txt"), "--clock", "v(xs.ck90)",
                   "--threshold", "0.9", "--at_ps", "1700", "--eye_centre_ps", "1804", "--ui_ps", "640"},
                  1);
    check_refused({"phase_at", "--wave", check::case_file("clock_edges.txt"), "--clock", "v(xs.ck0)",
                   "--threshold", "0.9", "--at_ps", "99999", "--eye_centre_ps", "1804", "--ui_ps", "640"},
                  1);
    check_refused({"phase_at", "--wave", check::case_file("bad_number.txt"), "--clock", "v(xs.lim_p)",
                   "--threshold", "1.3", "--at_ps", "50", "--eye_centre_ps", "0", "--ui_ps", "640"},
                  1);
    check_refused({"phase_at", "--wave", check::case_file("clock_edges.txt"), "--clock", "v(xs.ck0)",
                   "--threshold", "0.9", "--eye_centre_ps", "1804", "--ui_ps", "640"},
                  2);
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
