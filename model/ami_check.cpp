#include "ami_check.hpp"

#include "cli.hpp"
#include "eye.hpp"
#include "plant.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <dlfcn.h>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

namespace nitideye {

namespace {

constexpr double millivolt = 1e-3;
constexpr std::size_t block_size = 1024;      // samples a GetWave call
constexpr std::size_t prbs7_period = 127;
constexpr int phase_bins = 64;
constexpr long default_ignore_bits = 200;
constexpr double boundary_guard = 1e-9;       // of a bit, so a boundary on a sample belongs to the later bit

std::string text_of(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Closes the model on every way out once Init has succeeded.
class Session {
public:
    Session(const AmiEntryPoints& model, void* memory) : model_(model), memory_(memory) {}
    ~Session() { model_.close(memory_); }
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    void* memory() const { return memory_; }

private:
    const AmiEntryPoints& model_;
    void* memory_;
};

double out_parameter(const std::string& text, const std::string& name)
{
    std::string key = "(" + name + " ";
    std::size_t found = text.find(key);
    if (found == std::string::npos)
        throw InputError("AMI_Init's output parameters \"" + text + "\" hold no " + name);
    std::size_t begin = found + key.size();
    std::size_t end = text.find(')', begin);
    if (end == std::string::npos)
        throw InputError("AMI_Init's output parameters \"" + text + "\" do not close " + name);
    return parse_number(text.substr(begin, end - begin), "AMI_Init's " + name);
}

// The ")" that closes the "(" at open, strings skipped
std::size_t matching_close(const std::string& text, std::size_t open)
{
    int depth = 0;
    bool quoted = false;
    for (std::size_t i = open; i < text.size(); ++i) {
        char c = text[i];
        if (c == '"')
            quoted = !quoted;
        else if (!quoted && c == '(')
            ++depth;
        else if (!quoted && c == ')' && --depth == 0)
            return i;
    }
    return std::string::npos;
}

// First sample of bit k on the impulse's grid
std::size_t bit_start(std::size_t bit, double bit_time, double step)
{
    return static_cast<std::size_t>(std::ceil((static_cast<double>(bit) - boundary_guard) * bit_time / step));
}

}  // namespace

// INPUTS

AmiEntryPoints load_ami_library(const std::string& path)
{
    void* handle = dlopen(path.c_str(), RTLD_NOW | RTLD_LOCAL);
    if (handle == nullptr)
        throw InputError(std::string("dlopen failed: ") + dlerror());
    AmiEntryPoints model;
    model.init = reinterpret_cast<AmiInitFunction>(dlsym(handle, "AMI_Init"));
    model.get_wave = reinterpret_cast<AmiGetWaveFunction>(dlsym(handle, "AMI_GetWave"));
    model.close = reinterpret_cast<AmiCloseFunction>(dlsym(handle, "AMI_Close"));
    if (model.init == nullptr || model.get_wave == nullptr || model.close == nullptr)
        throw InputError(path + " lacks one of AMI_Init, AMI_GetWave, AMI_Close");
    return model;
}

AmiImpulse read_ami_impulse(const std::string& path)
{
    std::istringstream lines(text_of(path));
    std::string line;
    if (!std::getline(lines, line) || line != "time_s,impulse_v_per_s")
        throw InputError(path + ": expected the header time_s,impulse_v_per_s");
    std::vector<double> times;
    AmiImpulse impulse;
    while (std::getline(lines, line)) {
        std::size_t row = times.size() + 2;
        std::size_t comma = line.find(',');
        if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
            throw InputError(path + ": row " + std::to_string(row) + " does not hold two fields");
        std::string where = path + ", row " + std::to_string(row);
        times.push_back(parse_number(line.substr(0, comma), where));
        impulse.values.push_back(parse_number(line.substr(comma + 1), where));
    }
    if (times.size() < 2)
        throw InputError(path + ": fewer than 2 rows");
    impulse.step = times[1] - times[0];
    if (!(impulse.step > 0.0))
        throw InputError(path + ": the time does not increase");
    for (std::size_t n = 1; n < times.size(); ++n)
        if (std::fabs(times[n] - times[n - 1] - impulse.step) > 1e-3 * impulse.step)
            throw InputError(path + ": the time step is not uniform at row " + std::to_string(n + 2));
    return impulse;
}

long read_ignore_bits(const std::string& ami_path)
{
    std::string text = text_of(ami_path);
    std::size_t name = text.find("(Ignore_Bits");
    if (name == std::string::npos)
        throw InputError(ami_path + ": no Ignore_Bits");
    std::size_t close = matching_close(text, name);
    if (close == std::string::npos)
        throw InputError(ami_path + ": Ignore_Bits is not closed");
    std::size_t value = text.find("(Value", name);
    if (value == std::string::npos || value > close)
        throw InputError(ami_path + ": Ignore_Bits has no Value");
    std::size_t begin = value + 6;
    std::size_t end = text.find(')', begin);
    std::string token = text.substr(begin, end - begin);
    token.erase(0, token.find_first_not_of(" \t\r\n"));
    token.erase(token.find_last_not_of(" \t\r\n") + 1);
    bool digits = !token.empty() && token.size() <= 9
                  && std::all_of(token.begin(), token.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    long bits = digits ? std::strtol(token.c_str(), nullptr, 10) : 0;
    if (bits <= 0)
        throw InputError(ami_path + ": Ignore_Bits \"" + token + "\" is not a positive integer");
    return bits;
}

long ignore_bits_beside(const std::string& library_path)
{
    std::filesystem::path ami = std::filesystem::path(library_path).parent_path() / "nitideye_rx.ami";
    if (!std::filesystem::exists(ami))
        return default_ignore_bits;
    return read_ignore_bits(ami.string());
}

// CONSISTENCY OF INIT AND GETWAVE

AmiConsistency check_ami_consistency(const AmiEntryPoints& model, const std::string& plant_file,
                                     const AmiImpulse& impulse, long ignore_bits, std::size_t bits)
{
    if (model.init == nullptr || model.get_wave == nullptr || model.close == nullptr)
        throw InputError("the model lacks one of AMI_Init, AMI_GetWave, AMI_Close");
    if (plant_file.find('"') != std::string::npos)
        throw InputError("the plant file's path must not contain a quote");
    if (ignore_bits < 0)
        throw InputError("Ignore_Bits must not be negative");
    std::size_t periods = bits / prbs7_period;
    if (periods == 0)
        throw InputError("at least one PRBS7 period (127 bits) must be measured");
    if (impulse.values.size() < 2 || !(impulse.step > 0.0))
        throw InputError("the impulse needs two samples or more on a positive step");
    double bit_time = read_plant_parameters(plant_file).bit_time;
    double step = impulse.step;

    // INIT, ISI ONLY
    std::vector<double> matrix = impulse.values;
    std::string parameters = "(nitideye_rx (plant_file \"" + plant_file + "\") (noise_mv 0) (rj_ps 0) (dj_ps 0))";
    void* memory = nullptr;
    char* parameters_out = nullptr;
    char* message = nullptr;
    long status = model.init(matrix.data(), static_cast<long>(matrix.size()), 0, step, bit_time,
                             parameters.data(), &parameters_out, &memory, &message);
    if (status != 1 || memory == nullptr) {
        if (memory != nullptr)
            model.close(memory);
        throw InputError(std::string("AMI_Init failed: ") + (message != nullptr ? message : "no message"));
    }
    Session session(model, memory);
    if (parameters_out == nullptr)
        throw InputError("AMI_Init returned no output parameters");
    AmiConsistency result;
    result.init_eye_mv = out_parameter(parameters_out, "eye_height_mv");

    // PRBS7 STIMULUS
    // The bits less 0.5 are sums of steps at their edges, so the convolution
    // with the impulse is a sum of step responses, each held at the
    // impulse's area once it has passed.
    std::size_t measured = periods * prbs7_period;
    double from = static_cast<double>(ignore_bits) * bit_time;
    double to = static_cast<double>(static_cast<std::size_t>(ignore_bits) + measured) * bit_time;
    std::size_t count = static_cast<std::size_t>(std::floor(to / step)) + 2;
    std::size_t bit_count = static_cast<std::size_t>(ignore_bits) + measured + 2;
    Bits pattern = prbs7(0x7f, bit_count);

    std::vector<double> step_response(impulse.values.size());
    double sum = 0.0;
    for (std::size_t n = 0; n < impulse.values.size(); ++n) {
        sum += impulse.values[n] * step;
        step_response[n] = sum;
    }
    std::size_t length = step_response.size();
    struct Edge {
        std::size_t sample;
        double size;
    };
    std::vector<Edge> edges;
    double level = 0.0;
    for (std::size_t k = 0; k < bit_count; ++k) {
        double next = pattern[k] ? 0.5 : -0.5;
        if (next != level)
            edges.push_back({bit_start(k, bit_time, step), next - level});
        level = next;
    }
    std::vector<double> wave(count);
    double settled = 0.0;
    std::size_t oldest = 0;
    std::size_t newest = 0;
    for (std::size_t n = 0; n < count; ++n) {
        while (newest < edges.size() && edges[newest].sample <= n)
            ++newest;
        while (oldest < newest && n - edges[oldest].sample >= length - 1) {
            settled += edges[oldest].size;
            ++oldest;
        }
        double value = settled * step_response[length - 1];
        for (std::size_t j = oldest; j < newest; ++j)
            value += edges[j].size * step_response[n - edges[j].sample];
        wave[n] = value;
    }

    // GETWAVE
    std::vector<double> clock_times(block_size);
    for (std::size_t begin = 0; begin < count; begin += block_size) {
        long size = static_cast<long>(std::min(block_size, count - begin));
        char* wave_out = nullptr;
        if (model.get_wave(wave.data() + begin, size, clock_times.data(), &wave_out, session.memory()) != 1)
            throw InputError("AMI_GetWave failed on the block at sample " + std::to_string(begin));
    }

    // EYES
    std::vector<double> time(count);
    for (std::size_t n = 0; n < count; ++n)
        time[n] = static_cast<double>(n) * step;
    Eye eye = measure_eye(Trace(time, wave, "AMI_GetWave output"), bit_time, from, to, phase_bins);
    result.getwave_eye_mv = eye.height / millivolt;
    result.bits_measured = measured;
    double difference = std::fabs(result.init_eye_mv - result.getwave_eye_mv);
    if (result.getwave_eye_mv > 0.0)
        result.error_pct = 100.0 * difference / result.getwave_eye_mv;
    else
        result.error_pct = difference > 0.0 ? std::numeric_limits<double>::infinity() : 0.0;
    return result;
}

void print_ami_consistency(std::ostream& out, const AmiConsistency& result)
{
    print(out, "ami_init_eye_mv", result.init_eye_mv);
    print(out, "ami_getwave_eye_mv", result.getwave_eye_mv);
    print(out, "ami_eye_error_pct", result.error_pct);
    print(out, "ami_bits_measured", result.bits_measured);
}

void run_ami_check(const AmiEntryPoints& model, const std::string& library_path, const std::string& plant_file,
                   const std::string& impulse_file, std::size_t bits, std::ostream& out)
{
    AmiImpulse impulse = read_ami_impulse(impulse_file);
    long ignore_bits = ignore_bits_beside(library_path);
    print_ami_consistency(out, check_ami_consistency(model, plant_file, impulse, ignore_bits, bits));
}

}  // namespace nitideye
