#include "model/ami.hpp"
#include "model/ami_check.hpp"
#include "model/plant.hpp"
#include "model/prbs.hpp"
#include "model/stat_eye.hpp"
#include "model/waveform.hpp"


#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <iterator>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Options {
    std::string library;
    std::string impulse;
    std::string cases;
    std::string corner;
    std::size_t bits = 2000;
};

constexpr double picosecond = 1e-12;
constexpr double millivolt = 1e-3;
constexpr double pi = 3.14159265358979323846;
constexpr std::size_t block_sizes[] = {1024, 1, 2, 3, 517, 4};   // samples a GetWave call, in turn
constexpr std::size_t largest_block = 1024;
constexpr std::size_t guard_size = 16;        // entries past wave_size that must stay untouched
constexpr double sentinel = -7.0;

// The host's own settings, away from the .ami defaults so that parsing shows.
constexpr double noise_mv = 1.5;
constexpr double rj_ps = 4.0;
constexpr double dj_ps = 20.0;
constexpr double target_ber = 1e-12;

int passed = 0;
int failed = 0;

void expect(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

[[noreturn]] void cannot_run(const std::string& message)
{
    throw std::runtime_error(message);
}

std::string text_of(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        cannot_run("cannot open " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

bool near(double actual, double expected, double relative)
{
    return std::fabs(actual - expected) <= relative * std::fabs(expected) + 1e-12;
}

// INPUTS

Options parse_options(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string name = argv[i];
        if (i + 1 >= argc)
            cannot_run("option " + name + " has no value");
        std::string value = argv[++i];
        if (name == "--library")
            options.library = value;
        else if (name == "--impulse")
            options.impulse = value;
        else if (name == "--cases")
            options.cases = value;
        else if (name == "--corner")
            options.corner = value;
        else if (name == "--bits")
            options.bits = static_cast<std::size_t>(std::stoul(value));
        else
            cannot_run("unknown option " + name);
    }
    if (options.library.empty() || options.impulse.empty() || options.cases.empty()
        || options.corner.empty())
        cannot_run("usage: ami_host --library SO --impulse CSV --cases DIR --corner tt|ss|ff [--bits N]");
    return options;
}

// EXPECTED RESPONSES

std::vector<double> expected_column(const nitideye::PlantParameters& plant, const double* channel,
                                    std::size_t rows, double step)
{
    nitideye::CtleFilter ctle(plant, step);
    ctle.reset(0.0);
    std::vector<double> column(rows);
    for (std::size_t n = 0; n < rows; ++n)
        column[n] = ctle.step(channel[n]);
    return column;
}

double largest_difference(const double* actual, const std::vector<double>& expected)
{
    double scale = 0.0;
    double difference = 0.0;
    for (std::size_t n = 0; n < expected.size(); ++n) {
        scale = std::max(scale, std::fabs(expected[n]));
        difference = std::max(difference, std::fabs(actual[n] - expected[n]));
    }
    return scale > 0.0 ? difference / scale : difference;
}

double area(const double* values, std::size_t size, double step)
{
    double sum = 0.0;
    for (std::size_t n = 0; n < size; ++n)
        sum += values[n] * step;
    return sum;
}

// PRBS7 at the pad, sum of (b_k - 0.5) p(t - k T) with the pulse of the
// channel's unit-step impulse.
std::vector<double> prbs_wave(const std::vector<double>& pulse, double step, double bit_time,
                              const nitideye::Bits& bits)
{
    nitideye::PulseResponse response(pulse, 0.0, step);
    std::size_t count = static_cast<std::size_t>(static_cast<double>(bits.size()) * bit_time / step);
    std::vector<double> wave(count, 0.0);
    for (std::size_t n = 0; n < count; ++n) {
        double t = static_cast<double>(n) * step;
        long last = std::min(static_cast<long>(bits.size()) - 1, static_cast<long>(std::floor(t / bit_time)));
        long first = std::max(0L, static_cast<long>(std::ceil((t - response.stop()) / bit_time)));
        for (long k = first; k <= last; ++k)
            wave[n] += (bits[static_cast<std::size_t>(k)] ? 0.5 : -0.5)
                       * response.at(t - static_cast<double>(k) * bit_time);
    }
    return wave;
}

double sample(const std::vector<double>& wave, double step, double t)
{
    double position = t / step;
    if (position < 0.0 || position >= static_cast<double>(wave.size() - 1))
        return std::nan("");
    std::size_t i = static_cast<std::size_t>(position);
    double fraction = position - static_cast<double>(i);
    return wave[i] + fraction * (wave[i + 1] - wave[i]);
}

// CHECKS

void check_model(const nitideye::AmiEntryPoints& model, const Options& options, const nitideye::AmiImpulse& impulse)
{
    std::string folder = std::filesystem::path(options.library).parent_path().string();
    nitideye::PlantParameters plant =
        nitideye::read_plant_parameters(folder + "/plant_" + options.corner + ".txt");
    long ignored = nitideye::read_ignore_bits(folder + "/nitideye_rx.ami");
    double step = impulse.step;
    double bit_time = plant.bit_time;
    std::size_t rows = impulse.values.size();

    // INIT
    // Column 1 stands in for a crosstalk response, smaller and later than the through channel.
    std::vector<double> matrix(2 * rows, 0.0);
    std::copy(impulse.values.begin(), impulse.values.end(), matrix.begin());
    for (std::size_t n = 50; n < rows; ++n)
        matrix[rows + n] = -0.1 * impulse.values[n - 50];
    std::vector<double> channel = matrix;
    std::ostringstream text;
    text << "(nitideye_rx (corner \"" << options.corner << "\") (noise_mv " << noise_mv << ") (rj_ps "
         << rj_ps << ") (dj_ps " << dj_ps << ") (target_ber " << target_ber << "))";
    std::string parameters = text.str();
    std::vector<char> buffer(parameters.begin(), parameters.end());
    buffer.push_back('\0');
    char* out = nullptr;
    void* memory = nullptr;
    char* message = nullptr;
    long status = model.init(matrix.data(), static_cast<long>(rows), 1, step, bit_time, buffer.data(),
                             &out, &memory, &message);
    std::string said = message != nullptr ? message : "(no message)";
    expect(status == 1 && memory != nullptr, "AMI_Init on " + parameters + ": " + said);
    if (status != 1 || memory == nullptr)
        return;
    std::cout << "message = " << said << "\n";
    expect(std::string(buffer.data()) == parameters, "AMI_Init left AMI_parameters_in unchanged");

    // RETURNED IMPULSE
    std::vector<double> through = expected_column(plant, channel.data(), rows, step);
    std::vector<double> crosstalk = expected_column(plant, channel.data() + rows, rows, step);
    double through_error = largest_difference(matrix.data(), through);
    double crosstalk_error = largest_difference(matrix.data() + rows, crosstalk);
    expect(through_error <= 1e-9, "through impulse differs from the library chain by " + std::to_string(through_error));
    expect(crosstalk_error <= 1e-9, "crosstalk impulse differs from the library chain by "
                                        + std::to_string(crosstalk_error));
    double dc_in = area(channel.data(), rows, step);
    double dc_out = area(matrix.data(), rows, step);
    expect(near(dc_out, dc_in * plant.ctle_gain, 0.01), "DC gain of the returned impulse is "
                                                           + std::to_string(dc_out / dc_in) + ", the CTLE's "
                                                           + std::to_string(plant.ctle_gain));

    // REPORTED EYE
    // A bit is +-0.5 of the pulse, and the noise is stated at the limiter input, the node of the pulse.
    nitideye::StatisticalEyeSettings settings;
    settings.noise_rms = noise_mv * millivolt;
    settings.jitter.random_rms_ui = rj_ps * picosecond / bit_time;
    settings.jitter.deterministic_pp_ui = dj_ps * picosecond / bit_time;
    settings.target_ber = target_ber;
    std::vector<double> pulse = nitideye::pulse_from_impulse(through.data(), rows, step, bit_time);
    for (double& sample : pulse)
        sample *= 0.5;
    nitideye::StatisticalEye eye = nitideye::statistical_eye(pulse, step, bit_time, settings);
    double height = 0.0;
    double width = 0.0;
    double ber_log10 = 0.0;
    int used = 0;
    std::string reported = out != nullptr ? out : "";
    bool parsed = std::sscanf(reported.c_str(), "(nitideye_rx (eye_height_mv %lf) (eye_width_ui %lf) (ber_log10 %lf))%n",
                              &height, &width, &ber_log10, &used) == 3
                  && used == static_cast<int>(reported.size());
    expect(parsed, "AMI_parameters_out reads \"" + reported + "\"");
    expect(near(height, eye.height / millivolt, 1e-5), "eye height " + std::to_string(height) + " mV, statistical_eye "
                                                           + std::to_string(eye.height / millivolt));
    expect(near(width, eye.width_ui, 1e-5), "eye width " + std::to_string(width) + " UI, statistical_eye "
                                                + std::to_string(eye.width_ui));
    expect(near(ber_log10, std::max(eye.ber_log10, nitideye::lowest_ber_log10), 1e-5),
           "ber_log10 " + std::to_string(ber_log10));
    expect(height > 0.0 && width > 0.0, "the statistical eye is open");
    std::printf("eye_height_mv = %.6g\neye_width_ui = %.6g\nber_log10 = %.6g\n", height, width, ber_log10);

    // GETWAVE
    nitideye::Bits bits = nitideye::prbs7(0x7f, options.bits);
    std::vector<double> channel_pulse = nitideye::pulse_from_impulse(channel.data(), rows, step, bit_time);
    std::vector<double> wave = prbs_wave(channel_pulse, step, bit_time, bits);
    std::vector<double> ticks;
    // The short blocks hold fewer entries than there are ticks waiting, so
    // they show whether the model keeps within wave_size.
    std::vector<double> clock_times(largest_block + guard_size);
    bool wave_ok = true;
    bool terminated = true;
    bool guarded = true;
    std::size_t call = 0;
    for (std::size_t begin = 0; begin < wave.size(); ++call) {
        std::size_t size = std::min(block_sizes[call % std::size(block_sizes)], wave.size() - begin);
        std::fill(clock_times.begin(), clock_times.end(), sentinel);
        char* wave_out = nullptr;
        if (model.get_wave(wave.data() + begin, static_cast<long>(size), clock_times.data(), &wave_out, memory) != 1
            || wave_out == nullptr)
            wave_ok = false;
        auto end = std::find(clock_times.begin(), clock_times.begin() + static_cast<long>(size), -1.0);
        if (end == clock_times.begin() + static_cast<long>(size))
            terminated = false;
        ticks.insert(ticks.end(), clock_times.begin(), end);
        for (std::size_t i = size; i < clock_times.size(); ++i)
            if (clock_times[i] != sentinel)
                guarded = false;
        begin += size;
    }
    expect(wave_ok, "every AMI_GetWave call returns 1 with its parameters");
    expect(terminated, "every clock_times block holds a -1 within wave_size entries");
    expect(guarded, "no clock time is written at or past wave_size");
    std::size_t rising = 0;
    for (std::size_t i = 1; i < ticks.size(); ++i)
        rising += ticks[i] > ticks[i - 1] ? 1 : 0;
    expect(ticks.size() >= 2 && rising == ticks.size() - 1, "clock times increase");
    double span = static_cast<double>(wave.size()) * step / bit_time;
    expect(std::fabs(static_cast<double>(ticks.size()) - span) <= 2.0,
           std::to_string(ticks.size()) + " clock times for " + std::to_string(span) + " bits");

    // One tick a bit after lock, and every bit decided right at tick + T/2.
    std::size_t spacing_misses = 0;
    std::size_t compared = 0;
    std::size_t errors = 0;
    long last_error = -1;
    for (std::size_t i = 0; i < ticks.size(); ++i) {
        double centre = ticks[i] + 0.5 * bit_time;
        long k = std::lround(centre / bit_time - eye.centre_ui);
        double value = sample(wave, step, centre);
        if (k < 0 || k >= static_cast<long>(bits.size()) || std::isnan(value))
            continue;
        bool wrong = (value > 0.0) != (bits[static_cast<std::size_t>(k)] != 0);
        if (wrong)
            last_error = static_cast<long>(i);
        if (static_cast<long>(i) < ignored)
            continue;
        if (i > 0 && std::fabs(ticks[i] - ticks[i - 1] - bit_time) > 0.05 * bit_time)
            ++spacing_misses;
        ++compared;
        errors += wrong ? 1 : 0;
    }
    expect(spacing_misses == 0, std::to_string(spacing_misses) + " clock intervals off one bit by over 5 %");
    expect(compared + 10 >= options.bits - static_cast<std::size_t>(ignored),
           "bits compared after Ignore_Bits: " + std::to_string(compared));
    expect(errors == 0, std::to_string(errors) + " bit errors after Ignore_Bits");
    std::printf("ignore_bits = %ld\nbits_compared = %zu\nbit_errors = %zu\nlast_error_tick = %ld\n", ignored,
                compared, errors, last_error);

    // The ticks sit on the zero crossings of the returned node, not on those
    // of the slicer input behind the limiter's delay and pole.
    std::vector<double> crossings;
    for (std::size_t n = 1; n < wave.size(); ++n)
        if ((wave[n - 1] < 0.0) != (wave[n] < 0.0))
            crossings.push_back(step * (static_cast<double>(n - 1) + wave[n - 1] / (wave[n - 1] - wave[n])));
    double offset_sum = 0.0;
    std::size_t offsets = 0;
    for (std::size_t i = static_cast<std::size_t>(ignored); i < ticks.size(); ++i) {
        auto after = std::lower_bound(crossings.begin(), crossings.end(), ticks[i]);
        double nearest = std::numeric_limits<double>::infinity();
        if (after != crossings.end())
            nearest = *after - ticks[i];
        if (after != crossings.begin() && ticks[i] - *(after - 1) < std::fabs(nearest))
            nearest = *(after - 1) - ticks[i];
        if (std::fabs(nearest) < 0.25 * bit_time) {
            offset_sum -= nearest;
            ++offsets;
        }
    }
    double tick_offset_ui = offsets > 0 ? offset_sum / static_cast<double>(offsets) / bit_time : 1.0;
    double shift_ui = (plant.limiter_delay + 1.0 / (2.0 * pi * plant.limiter_pole)) / bit_time;
    std::printf("tick_offset_ui = %.6g\nlimiter_shift_ui = %.6g\n", tick_offset_ui, shift_ui);
    expect(offsets > compared / 4 && std::fabs(tick_offset_ui) < 0.3 * shift_ui,
           "clock ticks lie " + std::to_string(tick_offset_ui) + " UI from the crossings of the returned wave, "
               "the limiter path delays by " + std::to_string(shift_ui) + " UI");

    expect(model.close(memory) == 1, "AMI_Close returns 1");
}

// The corner's plant with the CTLE made a wire (gain 1, its zero on its first
// pole, its second pole far out, no delay), written beside the impulse file.
std::string identity_plant(const Options& options)
{
    std::string folder = std::filesystem::path(options.library).parent_path().string();
    std::string source = folder + "/plant_" + options.corner + ".txt";
    std::istringstream lines(text_of(source));
    std::string zero;
    std::vector<std::string> kept;
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("ctle_pole1_hz = ", 0) == 0)
            zero = line.substr(16);
        if (line.rfind("ctle_", 0) != 0)
            kept.push_back(line);
    }
    if (zero.empty())
        cannot_run(source + ": no ctle_pole1_hz");
    std::string path = std::filesystem::path(options.impulse).parent_path().string() + "/plant_identity_"
                       + options.corner + ".txt";
    std::ofstream file(path);
    for (const std::string& kept_line : kept)
        file << kept_line << "\n";
    file << "ctle_gain = 1\nctle_zero_hz = " << zero << "\nctle_pole1_hz = " << zero
         << "\nctle_pole2_hz = 1e16\nctle_delay_ps = 0\n";
    if (!file)
        cannot_run("cannot write " + path);
    return path;
}

// A unit step answered by a step of area A, through a CTLE that passes it
// unchanged, gives bits of +-A/2 and so an ISI-free eye of exactly A.
void check_unit_step(const nitideye::AmiEntryPoints& model, const Options& options, double step, double bit_time)
{
    std::string plant = identity_plant(options);
    constexpr double area = 0.3;
    constexpr std::size_t rows = 2048;
    constexpr std::size_t delta_at = 10;
    std::vector<double> impulse(rows, 0.0);
    impulse[delta_at] = area / step;
    std::vector<double> sent = impulse;
    std::string parameters = "(nitideye_rx (plant_file \"" + plant + "\") (noise_mv 0) (rj_ps 0) (dj_ps 0))";
    std::vector<char> buffer(parameters.begin(), parameters.end());
    buffer.push_back('\0');
    char* out = nullptr;
    void* memory = nullptr;
    char* message = nullptr;
    long status = model.init(impulse.data(), static_cast<long>(rows), 0, step, bit_time, buffer.data(), &out,
                             &memory, &message);
    expect(status == 1 && memory != nullptr,
           "AMI_Init on the identity CTLE: " + std::string(message != nullptr ? message : "(no message)"));
    if (status != 1 || memory == nullptr)
        return;
    double difference = largest_difference(impulse.data(), sent);
    expect(difference < 1e-4, "the identity CTLE returns the impulse within " + std::to_string(difference));
    double height = 0.0;
    std::string reported = out != nullptr ? out : "";
    bool parsed = std::sscanf(reported.c_str(), "(nitideye_rx (eye_height_mv %lf)", &height) == 1;
    expect(parsed && near(height, area / millivolt, 1e-3),
           "a unit-step impulse of area " + std::to_string(area) + " gives an eye of " + std::to_string(height)
               + " mV, not " + std::to_string(area / millivolt));
    std::printf("identity_eye_height_mv = %.6g\n", height);
    expect(model.close(memory) == 1, "AMI_Close returns 1");
    std::filesystem::remove(plant);
}

void check_refusals(const nitideye::AmiEntryPoints& model, const Options& options, double step, double bit_time)
{
    std::string listing = options.cases + "/expected_messages.txt";
    std::istringstream lines(text_of(listing));
    std::string line;
    std::vector<std::string> listed;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::size_t tab = line.find('\t');
        if (tab == std::string::npos)
            cannot_run(listing + ": expected FILE<TAB>FRAGMENT, got \"" + line + "\"");
        std::string name = line.substr(0, tab);
        std::string fragment = line.substr(tab + 1);
        listed.push_back(name);

        // The string sits in a buffer of its own size, so a read past its end shows under valgrind.
        std::string parameters = text_of(options.cases + "/" + name);
        if (!parameters.empty() && parameters.back() == '\n')
            parameters.pop_back();
        std::vector<char> buffer(parameters.begin(), parameters.end());
        buffer.push_back('\0');
        std::vector<double> impulse(256, 0.0);
        impulse[0] = 1.0 / step;
        char* out = nullptr;
        void* memory = &impulse;
        char* message = nullptr;
        std::cout << name << ": " << std::flush;
        long status = model.init(impulse.data(), 256, 0, step, bit_time, buffer.data(), &out, &memory, &message);
        std::string said = message != nullptr ? message : "";
        std::cout << said << "\n";
        expect(status == 0 && memory == nullptr, name + " is refused with a null handle");
        expect(said.find(fragment) != std::string::npos, name + ": the message lacks \"" + fragment + "\"");
        if (status == 1)
            model.close(memory);
    }
    std::size_t cases = 0;
    for (const auto& entry : std::filesystem::directory_iterator(options.cases)) {
        std::string name = entry.path().filename().string();
        if (name == "expected_messages.txt")
            continue;
        ++cases;
        expect(std::find(listed.begin(), listed.end(), name) != listed.end(), name + " is listed");
    }
    expect(cases > 0 && cases == listed.size(), "every case is listed once");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options = parse_options(argc, argv);
        nitideye::AmiImpulse impulse = nitideye::read_ami_impulse(options.impulse);
        nitideye::AmiEntryPoints model = nitideye::load_ami_library(options.library);
        std::cout << "corner = " << options.corner << "\n";
        check_model(model, options, impulse);
        check_unit_step(model, options, impulse.step, 666.6667 * picosecond);
        check_refusals(model, options, impulse.step, 666.6667 * picosecond);
    } catch (const std::exception& error) {
        std::cout << "ami_host cannot run: " << error.what() << "\n";
        return 1;
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
