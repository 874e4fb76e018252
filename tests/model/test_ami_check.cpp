#include "check.hpp"
#include "model/ami.hpp"
#include "model/ami_check.hpp"
#include "model/waveform.hpp"

#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace {

constexpr double ps = 1e-12;
constexpr double ui = 666.667 * ps;           // bit time of plant_linear.txt
constexpr double step = ui / 128.0;

const nitideye::AmiEntryPoints library_model{AMI_Init, AMI_GetWave, AMI_Close};

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write(const std::string& path, const std::string& text)
{
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::ofstream file(path);
    file << text;
}

// plant_linear.txt with its CTLE made a wire and a limiter of gain 5
std::string identity_plant()
{
    std::map<std::string, std::string> changes = {{"ctle_gain", "1"}, {"ctle_pole2_hz", "1e16"},
                                                  {"ctle_delay_ps", "0"}, {"limiter_in_mv", "-400 400"}};
    std::istringstream lines(text_of(check::case_file("plant_linear.txt")));
    std::ostringstream text;
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        auto found = equals == std::string::npos ? changes.end() : changes.find(line.substr(0, equals));
        text << (found != changes.end() ? found->first + " = " + found->second : line) << "\n";
    }
    std::string path = check::scratch_file("ami_check_identity.txt");
    write(path, text.str());
    return path;
}

// Deltas of the given areas, one bit apart from sample 0
nitideye::AmiImpulse deltas(const std::vector<double>& areas)
{
    nitideye::AmiImpulse impulse;
    impulse.step = step;
    impulse.values.assign(128 * areas.size() + 256, 0.0);
    for (std::size_t k = 0; k < areas.size(); ++k)
        impulse.values[128 * k] = areas[k] / step;
    return impulse;
}

// FAKE MODEL
// Init reports a set eye, GetWave passes the wave through, and Close counts its calls.
double fake_eye_mv = 0.0;
long fake_init_status = 1;
long fake_getwave_status = 1;
const char* fake_out = nullptr;
int fake_closes = 0;
std::string fake_parameters;
char fake_message[] = "fake model";

long fake_init(double*, long, long, double, double, char*, char** parameters_out, void** memory, char** message)
{
    char text[128];
    std::snprintf(text, sizeof text, "(nitideye_rx (eye_height_mv %g) (eye_width_ui 1) (ber_log10 -50))",
                  fake_eye_mv);
    fake_parameters = fake_out != nullptr ? fake_out : text;
    *parameters_out = fake_parameters.data();
    *message = fake_message;
    *memory = fake_init_status == 1 ? &fake_closes : nullptr;
    return fake_init_status;
}

long fake_get_wave(double*, long, double* clock_times, char**, void*)
{
    clock_times[0] = -1.0;
    return fake_getwave_status;
}

long fake_close(void* memory)
{
    if (memory == &fake_closes)
        ++fake_closes;
    return 1;
}

const nitideye::AmiEntryPoints fake_model{fake_init, fake_get_wave, fake_close};

void reset_fake(double eye_mv)
{
    fake_eye_mv = eye_mv;
    fake_init_status = 1;
    fake_getwave_status = 1;
    fake_out = nullptr;
    fake_closes = 0;
}

}  // namespace

// KNOWN ANSWERS

TEST_CASE(ami_check_of_a_delta_through_a_wire)
{
    // Bits of +-0.15 V at the limiter input: both eyes are 300 mV.
    nitideye::AmiConsistency result =
        nitideye::check_ami_consistency(library_model, identity_plant(), deltas({0.3}), 200, 254);
    CHECK_NEAR(result.init_eye_mv, 300.0, 1e-3);
    CHECK_NEAR(result.getwave_eye_mv, 300.0, 1e-6);
    CHECK_NEAR(result.error_pct, 0.0, 1e-3);
    CHECK_EQUAL(result.bits_measured, static_cast<std::size_t>(254));
}

TEST_CASE(ami_check_of_one_post_cursor)
{
    // PRBS7 holds every pair of bits, so GetWave's inner eye is A - |B|, as
    // Init's eye of ISI alone is.
    for (double post : {0.05, -0.05}) {
        nitideye::AmiConsistency result =
            nitideye::check_ami_consistency(library_model, identity_plant(), deltas({0.3, post}), 130, 127);
        CHECK_NEAR(result.init_eye_mv, 250.0, 1e-3);
        CHECK_NEAR(result.getwave_eye_mv, 250.0, 1e-6);
        CHECK_NEAR(result.error_pct, 0.0, 1e-3);
    }
}

TEST_CASE(ami_check_error_is_taken_against_getwave_in_both_directions)
{
    // The fake passes the stimulus through, so GetWave's eye is the 300 mV of
    // the bits themselves.
    for (double init : {330.0, 270.0}) {
        reset_fake(init);
        nitideye::AmiConsistency result =
            nitideye::check_ami_consistency(fake_model, identity_plant(), deltas({0.3}), 200, 127);
        CHECK_NEAR(result.init_eye_mv, init, 1e-9);
        CHECK_NEAR(result.getwave_eye_mv, 300.0, 1e-6);
        CHECK_NEAR(result.error_pct, 10.0, 1e-6);
        CHECK_EQUAL(fake_closes, 1);
    }
}

TEST_CASE(ami_check_measures_whole_prbs7_periods)
{
    reset_fake(300.0);
    CHECK_EQUAL(nitideye::check_ami_consistency(fake_model, identity_plant(), deltas({0.3}), 0, 300).bits_measured,
                static_cast<std::size_t>(254));
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(fake_model, identity_plant(), deltas({0.3}), 200, 126));
}

// FAILED ENTRY POINTS AND BAD INPUTS

TEST_CASE(ami_check_fails_on_a_failed_entry_point)
{
    std::string plant = identity_plant();
    reset_fake(300.0);
    fake_init_status = 0;
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(fake_model, plant, deltas({0.3}), 200, 127));
    CHECK_EQUAL(fake_closes, 0);

    reset_fake(300.0);
    fake_getwave_status = 0;
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(fake_model, plant, deltas({0.3}), 200, 127));
    CHECK_EQUAL(fake_closes, 1);

    reset_fake(300.0);
    fake_out = "(nitideye_rx (eye_width_ui 1))";
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(fake_model, plant, deltas({0.3}), 200, 127));
    CHECK_EQUAL(fake_closes, 1);
    fake_out = "(nitideye_rx (eye_height_mv 3x0))";
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(fake_model, plant, deltas({0.3}), 200, 127));

    nitideye::AmiEntryPoints missing = fake_model;
    missing.get_wave = nullptr;
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(missing, plant, deltas({0.3}), 200, 127));
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(library_model, check::case_file("plant_absent.txt"),
                                                      deltas({0.3}), 200, 127));
    CHECK_INPUT_ERROR(nitideye::check_ami_consistency(library_model, "a\"b.txt", deltas({0.3}), 200, 127));
}

TEST_CASE(ami_check_reads_the_impulse_file)
{
    std::string path = check::scratch_file("ami_check_impulse.csv");
    write(path, "time_s,impulse_v_per_s\n0,1e9\n5e-12,-2e8\n1e-11,0\n");
    nitideye::AmiImpulse impulse = nitideye::read_ami_impulse(path);
    CHECK_EQUAL(impulse.values.size(), static_cast<std::size_t>(3));
    CHECK_NEAR(impulse.step, 5e-12, 1e-24);
    CHECK_NEAR(impulse.values[1], -2e8, 1e-6);

    std::map<std::string, std::string> bad = {
        {"header", "time,impulse\n0,1\n1e-12,2\n"},
        {"garbled", "time_s,impulse_v_per_s\n0,1\n1e-12,2x\n"},
        {"fields", "time_s,impulse_v_per_s\n0,1\n1e-12,2,3\n"},
        {"one_field", "time_s,impulse_v_per_s\n0,1\n1e-12\n"},
        {"uneven", "time_s,impulse_v_per_s\n0,1\n1e-12,2\n3e-12,2\n"},
        {"backwards", "time_s,impulse_v_per_s\n1e-12,1\n0,2\n"},
        {"one_row", "time_s,impulse_v_per_s\n0,1\n"},
        {"empty", ""},
    };
    for (const auto& [name, text] : bad) {
        std::string bad_path = check::scratch_file("ami_check_impulse_" + name + ".csv");
        write(bad_path, text);
        CHECK_INPUT_ERROR(nitideye::read_ami_impulse(bad_path));
    }
    CHECK_INPUT_ERROR(nitideye::read_ami_impulse(check::scratch_file("ami_check_absent.csv")));
}

TEST_CASE(ami_check_takes_ignore_bits_beside_the_library)
{
    std::string folder = check::scratch_file("ami_check_package");
    std::string library = folder + "/nitideye_rx.so";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    CHECK_EQUAL(nitideye::ignore_bits_beside(library), 200L);

    write(folder + "/nitideye_rx.ami",
          "(nitideye_rx (Reserved_Parameters (Ignore_Bits (Usage Info) (Type Integer) (Value 150)\n"
          "    (Description \"Bits (to lock).\")) (Max_Init_Aggressors (Usage Info) (Value 8))))\n");
    CHECK_EQUAL(nitideye::ignore_bits_beside(library), 150L);

    for (const char* text : {"(x (Ignore_Bits (Usage Info) (Type Integer) (Value 15x)))",
                             "(x (Ignore_Bits (Usage Info) (Type Integer) (Value 0)))",
                             "(x (Ignore_Bits (Usage Info) (Type Integer)) (Max_Init_Aggressors (Value 8)))",
                             "(x (Ignore_Bits (Usage Info) (Value 200)",
                             "(x (Max_Init_Aggressors (Usage Info) (Value 8)))"}) {
        write(folder + "/nitideye_rx.ami", text);
        CHECK_INPUT_ERROR(nitideye::ignore_bits_beside(library));
    }
}

TEST_CASE(ami_check_prints_its_four_figures)
{
    std::string folder = check::scratch_file("ami_check_run");
    std::filesystem::remove_all(folder);
    write(folder + "/nitideye_rx.ami", "(nitideye_rx (Reserved_Parameters (Ignore_Bits (Usage Info) (Value 130))))");
    std::string impulse = folder + "/impulse.csv";
    std::ostringstream text;
    text << "time_s,impulse_v_per_s\n";
    text.precision(17);
    for (std::size_t n = 0; n < 300; ++n)
        text << static_cast<double>(n) * step << "," << (n == 0 ? 0.3 / step : 0.0) << "\n";
    write(impulse, text.str());

    std::ostringstream out;
    nitideye::run_ami_check(library_model, folder + "/nitideye_rx.so", identity_plant(), impulse, 127, out);
    double init = 0.0;
    double getwave = 0.0;
    double error = 0.0;
    unsigned long bits = 0;
    int used = 0;
    std::string printed = out.str();
    CHECK(std::sscanf(printed.c_str(),
                      "ami_init_eye_mv = %lf\nami_getwave_eye_mv = %lf\nami_eye_error_pct = %lf\n"
                      "ami_bits_measured = %lu\n%n",
                      &init, &getwave, &error, &bits, &used) == 4);
    CHECK_EQUAL(used, static_cast<int>(printed.size()));
    CHECK_NEAR(init, 300.0, 1e-2);
    CHECK_NEAR(getwave, 300.0, 1e-2);
    CHECK(error < 1e-2);
    CHECK_EQUAL(bits, 127UL);
}
