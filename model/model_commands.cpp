#include "model_commands.hpp"

#include "ami.hpp"
#include "eye.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace nitideye {

namespace {

constexpr double picosecond = 1e-12;
constexpr std::size_t ami_block = 1024;       // samples a GetWave call, as a tool would split them
constexpr double most_samples = 5e7;

const char* const usage_text =
    "usage: nitideye_model COMMAND OPTIONS\n"
    "  agreement --plant F --wave W --pos NAME --neg NAME --ui_ps U --from_ps T0 --to_ps T1\n"
    "            --eye_mv H [--step_ps 2]\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& known)
    {
        for (std::size_t i = 1; i < args.size(); i += 2) {
            const std::string& flag = args[i];
            if (flag.size() < 3 || flag.compare(0, 2, "--") != 0)
                throw UsageError("expected an option, got \"" + flag + "\"");
            std::string name = flag.substr(2);
            if (known.count(name) == 0)
                throw UsageError("unknown option " + flag);
            if (i + 1 >= args.size())
                throw UsageError(flag + " has no value");
            if (!values_.emplace(name, args[i + 1]).second)
                throw UsageError(flag + " is given twice");
        }
    }

    const std::string& text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("--" + name + " is required");
        if (found->second.empty())
            throw InputError("--" + name + " is empty");
        return found->second;
    }

    double number(const std::string& name) const { return parse_number(text(name), "--" + name); }

    double number(const std::string& name, double fallback) const
    {
        return values_.count(name) != 0 ? number(name) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

void print(std::ostream& out, const char* name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << '\n';
}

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

struct Command {
    std::set<std::string> options;
    std::function<void(const Options&, std::ostream&)> run;
};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"agreement", {{"plant", "wave", "pos", "neg", "ui_ps", "from_ps", "to_ps", "eye_mv", "step_ps"},
                       agreement_command}},
    };
    return table;
}

}  // namespace

int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage_text;
        return 2;
    }
    auto command = commands().find(args[0]);
    if (command == commands().end()) {
        err << "nitideye_model: unknown command \"" << args[0] << "\"\n" << usage_text;
        return 2;
    }

    std::ostringstream figures;
    try {
        Options options(args, command->second.options);
        command->second.run(options, figures);
    } catch (const UsageError& error) {
        err << "nitideye_model " << args[0] << ": " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        err << "nitideye_model " << args[0] << ": " << error.what() << '\n';
        return 1;
    }
    out << figures.str();
    return 0;
}

}  // namespace nitideye
