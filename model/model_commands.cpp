#include "model_commands.hpp"

#include "chain.hpp"
#include "cli.hpp"
#include "crossings.hpp"
#include "edge_shift.hpp"
#include "eye.hpp"
#include "jitter_tolerance.hpp"
#include "plant.hpp"
#include "stat_eye.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>

namespace nitideye {

namespace {

constexpr double picosecond = 1e-12;
constexpr double millivolt = 1e-3;
constexpr double megahertz = 1e6;
constexpr int contour_levels = 81;
constexpr int eye_phases = 64;
constexpr double most_samples = 5e7;
constexpr double plotted_lowest_log10 = -50.0;   // the bathtub and contour files hold no BER under this
constexpr double degree = 3.14159265358979323846 / 180.0;

// The loop's resonances are narrow, so the default frequencies lie about a
// factor 1.4 apart from 1 MHz on.
const char* const transfer_mhz = "0.3,0.5,1,1.4,2,2.8,4,5.6,8,11,16,22,32,45,64,90,130,200";

const char* const usage_text =
    "usage: nitideye_model COMMAND OPTIONS\n"
    "  agreement --plant F --wave W --pad_pos NAME --pad_neg NAME --ctle_pos NAME --ctle_neg NAME\n"
    "            --lim_pos NAME --lim_neg NAME --ui_ps U --from_ps T0 --to_ps T1 --eye_mv H\n"
    "            [--step_ps 2]\n"
    "  edge_shift --plant F --offset_mv M\n"
    "  ring --plant F --band B --fine F\n"
    "  stat_eye --plant F --noise_mv N --rj_ps R --dj_ps D [--threshold_mv 0] [--ber 1e-12]\n"
    "           [--bathtub FILE] [--contour FILE]\n"
    "  jtol --plant F --noise_mv N --rj_ps R --dj_ps D --band B --fine F --mhz F1[,F2,...]\n"
    "       [--threshold_mv 0] [--ber 1e-12] [--bits 16384] [--table FILE]\n"
    "  jitter_transfer --plant F --band B --fine F [--mhz F1,F2,...] [--uipp 0.01] [--bits 32768]\n"
    "                  [--table FILE]\n";

// SUB-COMMANDS

struct AgreementColumns {
    std::string pad_positive, pad_negative;
    std::string ctle_positive, ctle_negative;
    std::string lim_positive, lim_negative;
};

// Opening of an eye at a phase within [0, ui), linear between bins.
double opening_at(const Eye& eye, double phase, double ui)
{
    std::size_t bins = eye.opening.size();
    double position = phase / ui * static_cast<double>(bins);
    double lower = std::floor(position);
    double fraction = position - lower;
    std::size_t first = static_cast<std::size_t>(lower) % bins;
    return (1.0 - fraction) * eye.opening[first] + fraction * eye.opening[(first + 1) % bins];
}

void agreement_command(const Options& options, std::ostream& out)
{
    std::string plant_file = options.text("plant");
    AgreementColumns names{options.text("pad_pos"), options.text("pad_neg"),
                           options.text("ctle_pos"), options.text("ctle_neg"),
                           options.text("lim_pos"), options.text("lim_neg")};
    double ui = options.number("ui_ps") * picosecond;
    double from = options.number("from_ps") * picosecond;
    double to = options.number("to_ps") * picosecond;
    double reference = options.number("eye_mv");
    double step = options.number("step_ps", 2.0) * picosecond;
    if (!(reference > 0.0))
        throw InputError("--eye_mv must be positive");
    if (!(step > 0.0))
        throw InputError("--step_ps must be positive");
    if (!(ui >= 2.0 * step))
        throw InputError("--ui_ps must hold at least two steps");
    if (!(to > from))
        throw InputError("the window from --from_ps to --to_ps is empty");
    PlantParameters plant = read_plant_parameters(plant_file);

    // LANE WAVEFORMS
    Waveform waveform = Waveform::read(options.text("wave"),
                                       {names.pad_positive, names.pad_negative, names.ctle_positive,
                                        names.ctle_negative, names.lim_positive, names.lim_negative});
    Trace pad = difference(waveform.trace(names.pad_positive), waveform.trace(names.pad_negative));
    Trace lane_ctle = difference(waveform.trace(names.ctle_positive), waveform.trace(names.ctle_negative));
    Trace lane_lim = difference(waveform.trace(names.lim_positive), waveform.trace(names.lim_negative));

    // UNIFORM PAD WAVEFORM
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

    // MODEL CHAIN
    ChainWaves model = FrontEndChain(plant, step).run(wave);
    Trace model_ctle(time, model.limiter_input, "limiter input");
    Trace model_lim(time, model.slicer_input, "slicer input");

    // SLICER EYE
    Eye eye = measure_eye(model_lim, ui, from, to, eye_phases);
    double height = eye.height / millivolt;

    // LIMITER INPUT EYE
    // Both openings are read at the centre of the lane's eye, so that a
    // model whose eye is as tall but sits elsewhere in the bit is not
    // credited with the lane's height.
    Eye lane_eye = measure_eye(lane_ctle, ui, from, to, eye_phases);
    Eye model_eye = measure_eye(model_ctle, ui, from, to, eye_phases);
    double lane_height = opening_at(lane_eye, lane_eye.centre, ui) / millivolt;
    double model_height = opening_at(model_eye, lane_eye.centre, ui) / millivolt;
    if (!(lane_height > 0.0))
        throw InputError("the lane's eye at the limiter input is closed at its centre");

    // LIMITER OUTPUT CROSSINGS
    CrossingComparison crossings = compare_crossings(lane_lim, model_lim, ui, from, to);

    print(out, "model_eye_height_mv", height);
    print(out, "model_eye_width_ui", eye.width_ui);
    print(out, "eye_model_error_pct", 100.0 * std::fabs(height - reference) / reference);
    print(out, "lane_ctle_eye_height_mv", lane_height);
    print(out, "model_ctle_eye_height_mv", model_height);
    print(out, "ctle_eye_model_error_pct", 100.0 * std::fabs(model_height - lane_height) / lane_height);
    print(out, "crossing_model_error_ps", crossings.rms / picosecond);
    print(out, "crossing_mean_ps", crossings.mean / picosecond);
    print(out, "crossings_compared", crossings.compared);
    print(out, "crossings_unmatched", crossings.unmatched);
}

void edge_shift_command(const Options& options, std::ostream& out)
{
    std::string plant_file = options.text("plant");
    double offset = options.number("offset_mv") * millivolt;
    if (!std::isfinite(offset) || offset < 0.0)
        throw InputError("--offset_mv must be finite and not negative");
    PlantParameters plant = read_plant_parameters(plant_file);
    EdgeShift shift = edge_shift(plant, prbs7_levels(), offset);
    print(out, "edge_shift_ui", shift.shift_ui);
    print(out, "edge_correction_mv", shift.correction / millivolt);
}

struct RingCodes {
    int band;
    int fine;
};

RingCodes ring_codes(const Options& options)
{
    long long band = options.integer("band");
    long long fine = options.integer("fine");
    if (band < 0 || band >= ring_bands)
        throw InputError("--band must lie between 0 and 31");
    if (fine < 0 || fine >= fine_codes)
        throw InputError("--fine must lie between 0 and 255");
    return {static_cast<int>(band), static_cast<int>(fine)};
}

void ring_command(const Options& options, std::ostream& out)
{
    std::string plant_file = options.text("plant");
    RingCodes codes = ring_codes(options);
    RingOscillator ring(read_plant_parameters(plant_file));
    print(out, "ring_mhz", ring.frequency(codes.band, codes.fine, none) / megahertz);
}

std::string csv_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::ofstream open_output(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw InputError(path + ": cannot write");
    return file;
}

void close_output(std::ofstream& file, const std::string& path)
{
    file.close();
    if (!file)
        throw InputError(path + ": write failed");
}

StatisticalEyeSettings eye_settings(const Options& options, double bit_time)
{
    StatisticalEyeSettings settings;
    settings.noise_rms = options.number("noise_mv") * millivolt;
    settings.jitter.random_rms_ui = options.number("rj_ps") * picosecond / bit_time;
    settings.jitter.deterministic_pp_ui = options.number("dj_ps") * picosecond / bit_time;
    settings.target_ber = options.number("ber", 1e-12);
    double bound = options.number("threshold_mv", 0.0);
    if (!(bound >= 0.0))
        throw InputError("--threshold_mv must not be negative");
    settings.threshold_bound = bound * millivolt;
    return settings;
}

void stat_eye_command(const Options& options, std::ostream& out)
{
    PlantParameters plant = read_plant_parameters(options.text("plant"));
    StatisticalEyeSettings settings = eye_settings(options, plant.bit_time);
    StatisticalEyeModel model(plant.pulse, plant.pulse_step, plant.bit_time, settings);
    StatisticalEye eye = model.eye();

    if (options.has("bathtub")) {
        const std::string& path = options.text("bathtub");
        std::ofstream file = open_output(path);
        file << "phase_ui,ber_log10\n";
        for (std::size_t i = 0; i < eye.phase_ui.size(); ++i)
            file << csv_number(eye.phase_ui[i]) << ','
                 << csv_number(std::max(eye.bathtub_log10[i], plotted_lowest_log10)) << '\n';
        close_output(file, path);
    }

    // The levels reach a tenth beyond the largest signal at the centre.
    if (options.has("contour")) {
        const std::string& path = options.text("contour");
        PulseResponse pulse(plant.pulse, 0.0, plant.pulse_step);
        double centre = eye.centre_ui * plant.bit_time;
        double largest = 0.0;
        for (double t = centre - std::floor(centre / plant.bit_time) * plant.bit_time; t <= pulse.stop();
             t += plant.bit_time)
            largest += std::fabs(pulse.at(t));
        std::vector<double> levels;
        for (int i = 0; i < contour_levels; ++i)
            levels.push_back(1.1 * largest * (2.0 * i / (contour_levels - 1) - 1.0));
        std::vector<std::vector<double>> map = model.map_log10(eye.phase_ui, levels);
        std::ofstream file = open_output(path);
        file << "phase_ui,level_mv,ber_log10\n";
        for (std::size_t row = 0; row < levels.size(); ++row)
            for (std::size_t i = 0; i < eye.phase_ui.size(); ++i)
                file << csv_number(eye.phase_ui[i]) << ',' << csv_number(levels[row] / millivolt) << ','
                     << csv_number(std::max(map[row][i], plotted_lowest_log10)) << '\n';
        close_output(file, path);
    }

    print(out, "stat_eye_height_mv", eye.height / millivolt);
    print(out, "stat_eye_width_ui", eye.width_ui);
    print(out, "ber_log10", eye.ber_log10);
    print(out, "centre_ps", (plant.pulse_start + eye.centre_ui * plant.bit_time) / picosecond);
}

std::vector<double> frequency_list(const std::string& text)
{
    std::vector<double> frequencies;
    for (const std::string& item : split_column_list(text)) {
        double value = parse_number(item, "--mhz");
        if (!(value > 0.0))
            throw InputError("--mhz: every frequency must be positive");
        frequencies.push_back(value);
    }
    return frequencies;
}

void jtol_command(const Options& options, std::ostream& out)
{
    PlantParameters plant = read_plant_parameters(options.text("plant"));
    JitterToleranceSettings settings;
    settings.eye = eye_settings(options, plant.bit_time);
    RingCodes codes = ring_codes(options);
    settings.band = codes.band;
    settings.fine = codes.fine;
    if (options.has("bits")) {
        settings.counted_bits = options.count("bits", 8);
        if (settings.counted_bits > 10000000)
            throw InputError("--bits must not exceed 10000000");
    }
    std::vector<double> frequencies = frequency_list(options.text("mhz"));

    JitterToleranceBench bench(plant, settings);
    std::vector<JitterTolerance> results;
    for (double frequency : frequencies)
        results.push_back(bench.tolerance(frequency * megahertz));

    if (options.has("table")) {
        const std::string& path = options.text("table");
        std::ofstream file = open_output(path);
        file << "mhz,uipp,capped\n";
        for (const JitterTolerance& result : results)
            file << csv_number(result.frequency / megahertz) << ',' << csv_number(result.uipp) << ','
                 << (result.capped ? 1 : 0) << '\n';
        close_output(file, path);
    }

    if (results.size() == 1) {
        print(out, "jtol_uipp", results.front().uipp);
        print(out, "jtol_capped", static_cast<std::size_t>(results.front().capped ? 1 : 0));
        return;
    }
    for (std::size_t i = 0; i < results.size(); ++i) {
        std::string prefix = "jtol_" + std::to_string(i);
        print(out, (prefix + "_mhz").c_str(), results[i].frequency / megahertz);
        print(out, (prefix + "_uipp").c_str(), results[i].uipp);
    }
}

void jitter_transfer_command(const Options& options, std::ostream& out)
{
    PlantParameters plant = read_plant_parameters(options.text("plant"));
    JitterTransferSettings settings;
    RingCodes codes = ring_codes(options);
    settings.band = codes.band;
    settings.fine = codes.fine;
    settings.uipp = options.number("uipp", settings.uipp);
    if (options.has("bits")) {
        settings.counted_bits = options.count("bits", 8);
        if (settings.counted_bits > 10000000)
            throw InputError("--bits must not exceed 10000000");
    }
    std::vector<double> frequencies = frequency_list(options.has("mhz") ? options.text("mhz") : transfer_mhz);
    for (std::size_t i = 1; i < frequencies.size(); ++i)
        if (!(frequencies[i] > frequencies[i - 1]))
            throw InputError("--mhz: the frequencies must increase");

    std::vector<JitterTransfer> results;
    for (double frequency : frequencies)
        results.push_back(jitter_transfer(plant, settings, frequency * megahertz));

    if (options.has("table")) {
        const std::string& path = options.text("table");
        std::ofstream file = open_output(path);
        file << "mhz,magnitude,phase_deg,bits\n";
        for (const JitterTransfer& result : results)
            file << csv_number(result.frequency / megahertz) << ',' << csv_number(result.magnitude) << ','
                 << csv_number(result.phase / degree) << ',' << result.bits << '\n';
        close_output(file, path);
    }

    std::size_t bits = 0;
    for (std::size_t i = 0; i < results.size(); ++i) {
        std::string prefix = "transfer_" + std::to_string(i);
        print(out, (prefix + "_mhz").c_str(), results[i].frequency / megahertz);
        print(out, (prefix + "_magnitude").c_str(), results[i].magnitude);
        print(out, (prefix + "_phase_deg").c_str(), results[i].phase / degree);
        bits += results[i].bits + settings.settle_bits;
    }
    print(out, "transfer_points", results.size());
    print(out, "transfer_bits", bits);
}

const CommandTable& commands()
{
    static const CommandTable table = {
        {"agreement", {{"plant", "wave", "pad_pos", "pad_neg", "ctle_pos", "ctle_neg", "lim_pos", "lim_neg",
                        "ui_ps", "from_ps", "to_ps", "eye_mv", "step_ps"},
                       agreement_command}},
        {"edge_shift", {{"plant", "offset_mv"}, edge_shift_command}},
        {"ring", {{"plant", "band", "fine"}, ring_command}},
        {"stat_eye", {{"plant", "noise_mv", "rj_ps", "dj_ps", "threshold_mv", "ber", "bathtub", "contour"},
                      stat_eye_command}},
        {"jtol", {{"plant", "noise_mv", "rj_ps", "dj_ps", "threshold_mv", "band", "fine", "mhz", "ber", "bits",
                   "table"},
                  jtol_command}},
        {"jitter_transfer", {{"plant", "band", "fine", "mhz", "uipp", "bits", "table"}, jitter_transfer_command}},
    };
    return table;
}

}  // namespace

int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command("nitideye_model", usage_text, commands(), args, out, err);
}

}  // namespace nitideye
