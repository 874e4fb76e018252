#include "commands.hpp"

#include "bits.hpp"
#include "cli.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "phase.hpp"
#include "prbs.hpp"
#include "timing.hpp"
#include "waveform.hpp"

#include <limits>
#include <ostream>

namespace nitideye {

namespace {

constexpr double picosecond = 1e-12;

const char* const usage_text =
    "usage: nitideye_measure COMMAND OPTIONS\n"
    "  prbs7   --seed S --bits N\n"
    "  words   --wave F --clock NAME --bits NAME,NAME,... --threshold V --delay_ps D\n"
    "          [--from_ps T] [--to_ps T]\n"
    "  compare --sent BITS --received BITS --preamble P --align A --compare C\n"
    "  eye     --wave F --pos NAME --neg NAME --ui_ps U --from_ps T0 --to_ps T1 [--phases N]\n"
    "  energy  --wave F --current NAME --vdd V --from_ps T0 --to_ps T1 --bit_rate R\n"
    "  phase   --wave F --clock NAME --threshold V --from_ps T --eye_centre_ps C --ui_ps U\n"
    "          [--offset_ps D]\n"
    "  words_timing --wave F --clock NAME --bits NAME,NAME,... --threshold V\n"
    "          --edge falling|rising --from_ps T0 --to_ps T1\n"
    "  phase_at --wave F --clock NAME --threshold V --at_ps T --eye_centre_ps C --ui_ps U\n"
    "          [--offset_ps D]\n";

// SUB-COMMANDS

void prbs7_command(const Options& options, std::ostream& out)
{
    long long seed = options.integer("seed");
    if (seed <= 0 || seed > 0x7f)
        throw InputError("--seed must be a nonzero 7-bit value");
    std::size_t count = options.count("bits", 1);
    if (count > 10000000)
        throw InputError("--bits is too large");
    print(out, "bits", format_bits(prbs7(static_cast<unsigned>(seed), count)));
}

void words_command(const Options& options, std::ostream& out)
{
    std::string clock_name = options.text("clock");
    std::vector<std::string> data_names = split_column_list(options.text("bits"));
    double threshold = options.number("threshold");
    double delay = options.number("delay_ps") * picosecond;
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    if (options.has("from_ps"))
        from = options.number("from_ps") * picosecond;
    if (options.has("to_ps"))
        to = options.number("to_ps") * picosecond;

    std::vector<std::string> columns = data_names;
    columns.push_back(clock_name);
    Waveform waveform = Waveform::read(options.text("wave"), columns);
    std::vector<Trace> data;
    for (const std::string& name : data_names)
        data.push_back(waveform.trace(name));

    SampledBits sampled = sample_bits(waveform.trace(clock_name), data, threshold, delay, from, to);
    print(out, "bits", format_bits(sampled.bits));
    print(out, "undecided_bits", sampled.undecided);
}

void compare_command(const Options& options, std::ostream& out)
{
    Bits sent = parse_bits(options.text("sent"), "--sent");
    Bits received = parse_bits(options.text("received"), "--received");
    BitComparison result = compare_bits(sent, received, options.count("preamble", 1),
                                        options.count("align", 1), options.count("compare", 1));
    print(out, "bit_errors", result.errors);
    print(out, "bits_compared", result.compared);
    print(out, "align_offset", result.offset);
}

void eye_command(const Options& options, std::ostream& out)
{
    std::string positive = options.text("pos");
    std::string negative = options.text("neg");
    double ui = options.number("ui_ps") * picosecond;
    double from = options.number("from_ps") * picosecond;
    double to = options.number("to_ps") * picosecond;
    int phases = 64;
    if (options.has("phases")) {
        std::size_t bins = options.count("phases", 2);
        if (bins > 100000)
            throw InputError("--phases is too large");
        phases = static_cast<int>(bins);
    }

    Waveform waveform = Waveform::read(options.text("wave"), {positive, negative});
    Trace differential = difference(waveform.trace(positive), waveform.trace(negative));
    Eye eye = measure_eye(differential, ui, from, to, phases);
    print(out, "eye_height_mv", eye.height * 1e3);
    print(out, "eye_width_ui", eye.width_ui);
    print(out, "eye_centre_ps", eye.centre / picosecond);
}

void energy_command(const Options& options, std::ostream& out)
{
    std::string current = options.text("current");
    double vdd = options.number("vdd");
    double from = options.number("from_ps") * picosecond;
    double to = options.number("to_ps") * picosecond;
    double bit_rate = options.number("bit_rate");

    Waveform waveform = Waveform::read(options.text("wave"), {current});
    Energy energy = measure_energy(waveform.trace(current), vdd, from, to, bit_rate);
    print(out, "power_mw", energy.power * 1e3);
    print(out, "energy_pj_per_bit", energy.energy_per_bit * 1e12);
}

void phase_command(const Options& options, std::ostream& out)
{
    std::string clock = options.text("clock");
    double threshold = options.number("threshold");
    double from = options.number("from_ps") * picosecond;
    double centre = options.number("eye_centre_ps") * picosecond;
    double ui = options.number("ui_ps") * picosecond;
    double offset = options.number("offset_ps", 0.0) * picosecond;

    Waveform waveform = Waveform::read(options.text("wave"), {clock});
    print(out, "start_phase_ui",
          start_phase_ui(waveform.trace(clock), threshold, from, offset, centre, ui));
}

void words_timing_command(const Options& options, std::ostream& out)
{
    std::string clock_name = options.text("clock");
    std::vector<std::string> bit_names = split_column_list(options.text("bits"));
    double threshold = options.number("threshold");
    const std::string& edge = options.text("edge");
    if (edge != "falling" && edge != "rising")
        throw UsageError("--edge must be falling or rising, not \"" + edge + "\"");
    double from = options.number("from_ps") * picosecond;
    double to = options.number("to_ps") * picosecond;

    std::vector<std::string> columns = bit_names;
    columns.push_back(clock_name);
    Waveform waveform = Waveform::read(options.text("wave"), columns);
    std::vector<Trace> bits;
    for (const std::string& name : bit_names)
        bits.push_back(waveform.trace(name));

    WordTiming timing = measure_word_timing(waveform.trace(clock_name), bits, threshold,
                                            edge == "falling" ? Edge::falling : Edge::rising, from, to);
    print(out, "word_setup_ns", timing.setup * 1e9);
    print(out, "word_hold_ns", timing.hold * 1e9);
    print(out, "word_transitions", timing.transitions);
}

void phase_at_command(const Options& options, std::ostream& out)
{
    std::string clock = options.text("clock");
    double threshold = options.number("threshold");
    double at = options.number("at_ps") * picosecond;
    double centre = options.number("eye_centre_ps") * picosecond;
    double ui = options.number("ui_ps") * picosecond;
    double offset = options.number("offset_ps", 0.0) * picosecond;

    Waveform waveform = Waveform::read(options.text("wave"), {clock});
    print(out, "phase_ui", phase_at_ui(waveform.trace(clock), threshold, at, offset, centre, ui));
}

const CommandTable& commands()
{
    static const CommandTable table = {
        {"prbs7", {{"seed", "bits"}, prbs7_command}},
        {"words", {{"wave", "clock", "bits", "threshold", "delay_ps", "from_ps", "to_ps"},
                   words_command}},
        {"compare", {{"sent", "received", "preamble", "align", "compare"}, compare_command}},
        {"eye", {{"wave", "pos", "neg", "ui_ps", "from_ps", "to_ps", "phases"}, eye_command}},
        {"energy", {{"wave", "current", "vdd", "from_ps", "to_ps", "bit_rate"}, energy_command}},
        {"phase", {{"wave", "clock", "threshold", "from_ps", "eye_centre_ps", "ui_ps", "offset_ps"},
                   phase_command}},
        {"words_timing",
         {{"wave", "clock", "bits", "threshold", "edge", "from_ps", "to_ps"}, words_timing_command}},
        {"phase_at",
         {{"wave", "clock", "threshold", "at_ps", "eye_centre_ps", "ui_ps", "offset_ps"},
          phase_at_command}},
    };
    return table;
}

}  // namespace

int run_measure(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command("nitideye_measure", usage_text, commands(), args, out, err);
}

}  // namespace nitideye
