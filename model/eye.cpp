#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace nitideye {

namespace {

struct Rails {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    bool wrong_side = false;

    void add(double v, bool one)
    {
        if (one) {
            lowest_one = std::min(lowest_one, v);
            wrong_side = wrong_side || v <= 0.0;
        } else {
            highest_zero = std::max(highest_zero, v);
            wrong_side = wrong_side || v >= 0.0;
        }
    }

    double opening() const
    {
        if (wrong_side || std::isinf(lowest_one) || std::isinf(highest_zero))
            return 0.0;
        return lowest_one - highest_zero;
    }
};

struct BitRange {
    long first;
    long last;
};

// Bit indices k whose time k * ui + phase lies in [from, to].
BitRange bits_in_window(double phase, double ui, double from, double to)
{
    long first = static_cast<long>(std::ceil((from - phase) / ui));
    long last = static_cast<long>(std::floor((to - phase) / ui));
    while (first * ui + phase < from)
        ++first;
    while (last * ui + phase > to)
        --last;
    return {first, last};
}

}  // namespace

Eye measure_eye(const Trace& differential, double ui, double from, double to, int phases)
{
    if (!(ui > 0.0))
        throw InputError("UI must be positive");
    if (phases < 2)
        throw InputError("at least 2 phase bins are needed");
    if (!(to > from))
        throw InputError("eye window ends before it starts");
    if (from < differential.start() || to > differential.stop())
        throw InputError("eye window lies outside the waveform");
    if (to - from < ui)
        throw InputError("eye window is shorter than one UI");

    const double step = ui / phases;
    const std::size_t bins = static_cast<std::size_t>(phases);

    // REFERENCE FROM THE CROSSINGS
    const std::vector<double>& time = differential.time();
    const std::vector<double>& value = differential.value();
    const double two_pi = 2.0 * std::acos(-1.0);
    double sum_cos = 0.0;
    double sum_sin = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from || time[i - 1] > to)
            continue;
        if ((value[i - 1] < 0.0) == (value[i] < 0.0))
            continue;
        double fraction = -value[i - 1] / (value[i] - value[i - 1]);
        double t = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (t < from || t > to)
            continue;
        double angle = two_pi * std::fmod(t, ui) / ui;
        sum_cos += std::cos(angle);
        sum_sin += std::sin(angle);
    }
    double crossing = std::atan2(sum_sin, sum_cos) / two_pi * ui;
    double centre_bins = std::round((crossing + 0.5 * ui) / step);
    long wrapped = static_cast<long>(centre_bins) % phases;
    std::size_t reference = static_cast<std::size_t>(wrapped < 0 ? wrapped + phases : wrapped);

    // DECISIONS AT THE REFERENCE
    Eye eye;
    eye.reference_phase = static_cast<double>(reference) * step;
    BitRange decided = bits_in_window(eye.reference_phase, ui, from, to);
    std::vector<std::uint8_t> decision;
    for (long k = decided.first; k <= decided.last; ++k)
        decision.push_back(differential.at(static_cast<double>(k) * ui + eye.reference_phase) > 0.0);

    // OPENING PER BIN
    eye.opening.assign(bins, 0.0);
    for (std::size_t j = 0; j < bins; ++j) {
        double phase = static_cast<double>(j) * step;
        BitRange range = bits_in_window(phase, ui, from, to);
        Rails before;
        Rails after;
        for (long k = range.first; k <= range.last; ++k) {
            double v = differential.at(static_cast<double>(k) * ui + phase);
            long earlier = j >= reference ? k : k - 1;
            for (long bit : {earlier, earlier + 1}) {
                if (bit < decided.first || bit > decided.last)
                    continue;
                bool one = decision[static_cast<std::size_t>(bit - decided.first)] != 0;
                (bit == earlier ? before : after).add(v, one);
            }
        }
        eye.opening[j] = std::max(before.opening(), after.opening());
    }
    eye.height = *std::max_element(eye.opening.begin(), eye.opening.end());

    // LONGEST OPEN RUN
    OpenRun run = longest_open_run(eye.opening);
    eye.width_ui = static_cast<double>(run.length) / phases;
    eye.centre = eye.reference_phase;
    if (run.length > 0 && run.length < bins) {
        double middle = static_cast<double>(run.start) + 0.5 * static_cast<double>(run.length - 1);
        eye.centre = std::fmod(middle * step, ui);
    }
    return eye;
}

OpenRun longest_open_run(const std::vector<double>& opening)
{
    const std::size_t bins = opening.size();
    OpenRun best;
    if (std::all_of(opening.begin(), opening.end(), [](double o) { return o > 0.0; })) {
        best.length = bins;
        return best;
    }
    for (std::size_t start = 0; start < bins; ++start) {
        bool open = opening[start] > 0.0;
        bool previous_closed = !(opening[(start + bins - 1) % bins] > 0.0);
        if (!open || !previous_closed)
            continue;
        std::size_t length = 0;
        while (opening[(start + length) % bins] > 0.0)
            ++length;
        if (length > best.length)
            best = {start, length};
    }
    return best;
}

}  // namespace nitideye
