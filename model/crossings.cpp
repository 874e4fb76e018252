#include "crossings.hpp"

#include <algorithm>
#include <cmath>

namespace nitideye {

std::vector<Crossing> zero_crossings(const Trace& trace, double from, double to)
{
    const std::vector<double>& time = trace.time();
    const std::vector<double>& value = trace.value();
    std::vector<Crossing> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from || time[i - 1] > to)
            continue;
        bool before = value[i - 1] >= 0.0;
        bool after = value[i] >= 0.0;
        if (before == after)
            continue;
        double fraction = -value[i - 1] / (value[i] - value[i - 1]);
        double t = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (t >= from && t <= to)
            crossings.push_back({t, after});
    }
    return crossings;
}

namespace {

struct Candidate {
    double distance;
    std::size_t reference;
    std::size_t model;
};

}  // namespace

CrossingComparison compare_crossings(const Trace& reference, const Trace& model, double ui,
                                     double from, double to)
{
    if (!(ui > 0.0) || !std::isfinite(ui))
        throw InputError("the UI must be positive");
    if (!(to > from))
        throw InputError("the crossing window is empty");
    if (from < reference.start() || to > reference.stop() || from < model.start() || to > model.stop())
        throw InputError("the crossing window lies outside a waveform");

    // CROSSINGS WITH MARGIN
    double half = 0.5 * ui;
    double low = std::max({from - half, reference.start(), model.start()});
    double high = std::min({to + half, reference.stop(), model.stop()});
    std::vector<Crossing> ours = zero_crossings(reference, low, high);
    std::vector<Crossing> theirs = zero_crossings(model, low, high);
    auto inside = [&](const Crossing& crossing) { return crossing.time >= from && crossing.time <= to; };
    if (std::none_of(ours.begin(), ours.end(), inside))
        throw InputError("the reference waveform does not cross 0 in the window");

    // PAIRS, NEAREST FIRST
    std::vector<Candidate> candidates;
    for (std::size_t r = 0; r < ours.size(); ++r) {
        auto first = std::lower_bound(theirs.begin(), theirs.end(), ours[r].time - half,
                                      [](const Crossing& c, double t) { return c.time < t; });
        for (auto m = first; m != theirs.end() && m->time <= ours[r].time + half; ++m)
            if (m->rising == ours[r].rising)
                candidates.push_back({std::fabs(m->time - ours[r].time), r,
                                      static_cast<std::size_t>(m - theirs.begin())});
    }
    std::stable_sort(candidates.begin(), candidates.end(),
                     [](const Candidate& a, const Candidate& b) { return a.distance < b.distance; });
    std::vector<long> partner_of_ours(ours.size(), -1);
    std::vector<bool> taken(theirs.size(), false);
    for (const Candidate& candidate : candidates) {
        if (partner_of_ours[candidate.reference] >= 0 || taken[candidate.model])
            continue;
        partner_of_ours[candidate.reference] = static_cast<long>(candidate.model);
        taken[candidate.model] = true;
    }

    // FIGURES OVER THE WINDOW
    CrossingComparison result;
    double squares = 0.0;
    double sum = 0.0;
    for (std::size_t r = 0; r < ours.size(); ++r) {
        if (!inside(ours[r]))
            continue;
        if (partner_of_ours[r] < 0) {
            ++result.unmatched;
            continue;
        }
        double difference = theirs[static_cast<std::size_t>(partner_of_ours[r])].time - ours[r].time;
        squares += difference * difference;
        sum += difference;
        ++result.compared;
    }
    for (std::size_t m = 0; m < theirs.size(); ++m)
        if (!taken[m] && inside(theirs[m]))
            ++result.unmatched;
    double entries = static_cast<double>(result.compared + result.unmatched);
    result.rms = std::sqrt((squares + static_cast<double>(result.unmatched) * half * half) / entries);
    if (result.compared > 0)
        result.mean = sum / static_cast<double>(result.compared);
    return result;
}

}  // namespace nitideye
