#include "model_commands.hpp"

#include "ami.hpp"
#include "cli.hpp"
#include "eye.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace nitideye {

namespace {

constexpr double picosecond = 1e-12;
constexpr std::size_t ami_block = 1024;       // samples a GetWave call, as a tool would split them
constexpr double most_samples = 5e7;

const char* const usage_text =
    "usage: nitideye_model COMMAND OPTIONS\n"
    "  agreement --plant F --wave W --pos NAME --neg NAME --ui_ps U --from_ps T0 --to_ps T1\n"
    "            --eye_mv H [--step_ps 2]\n";

// SUB-COMMANDS

void agreement_command(const Options& options, std::ostream& out)
{
    std::string plant_file = options.text("plant");
    std::string positive = options.text("pos");
    std::string negative = options.text("neg");
    double ui = options.number("ui_ps") * picosecond;
    double from = options.number("from_ps") * picosecond;
    double to = options.number("to_ps") * picosecond;
    double reference = options.number("eye_mv");
    double step = options.number("step_ps", 2.0) * picosecond;
    if (!(reference > 0.0))
        throw InputError("--eye_mv must be positive");
    if (!(step > 0.0))
        throw InputError("--step_ps must be positive");
    if (plant_file.find('"') != std::string::npos)
        throw InputError("--plant must not contain a quote");

    // UNIFORM PAD WAVEFORM
    Waveform waveform = Waveform::read(options.text("wave"), {positive, negative});
    Trace pad = difference(waveform.trace(positive), waveform.trace(negative));
    double span = (pad.stop() - pad.start()) / step;
    if (span > most_samples)
        throw InputError("the waveform needs more than 5e7 samples at --step_ps");
    std::size_t count = static_cast<std::size_t>(std::floor(span)) + 1;
    if (count < 2)
        throw InputError("the waveform is shorter than one step");
    std::vector<double> time(count);
    std::vector<double> wave(count);
    for (std::size_t n = 0; n < count; ++n) {
        time[n] = pad.start() + static_cast<double>(n) * step;
        wave[n] = pad.at(std::min(time[n], pad.stop()));
    }

    // AMI MODEL
    std::vector<double> impulse(256, 0.0);
    impulse[0] = 1.0 / step;
    std::string parameters = "(nitideye_rx (plant_file \"" + plant_file + "\"))";
    void* memory = nullptr;
    char* parameters_out = nullptr;
    char* message = nullptr;
    if (AMI_Init(impulse.data(), static_cast<long>(impulse.size()), 0, step, ui, parameters.data(),
                 &memory, &parameters_out, &message) != 1)
        throw InputError(message != nullptr ? message : "AMI_Init failed");
    std::vector<double> clock_times(ami_block);
    for (std::size_t begin = 0; begin < count; begin += ami_block) {
        long size = static_cast<long>(std::min(ami_block, count - begin));
        if (AMI_GetWave(wave.data() + begin, size, clock_times.data(), &parameters_out, memory) != 1) {
            AMI_Close(memory);
            throw InputError("AMI_GetWave failed");
        }
    }
    AMI_Close(memory);

    // EYE
    Eye eye = measure_eye(Trace(time, wave, "slicer input"), ui, from, to, 64);
    double height = eye.height * 1e3;
    print(out, "model_eye_height_mv", height);
    print(out, "model_eye_width_ui", eye.width_ui);
    print(out, "eye_model_error_pct", 100.0 * std::fabs(height - reference) / reference);
}

const CommandTable& commands()
{
    static const CommandTable table = {
        {"agreement", {{"plant", "wave", "pos", "neg", "ui_ps", "from_ps", "to_ps", "eye_mv", "step_ps"},
                       agreement_command}},
    };
    return table;
}

}  // namespace

int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command("nitideye_model", usage_text, commands(), args, out, err);
}

}  // namespace nitideye
