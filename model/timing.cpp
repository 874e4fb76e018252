#include "timing.hpp"

#include <algorithm>
#include <limits>
#include <sstream>

namespace nitideye {

namespace {

std::string picoseconds(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12 << " ps";
    return text.str();
}

}  // namespace

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge)
{
    const std::vector<double>& time = trace.time();
    const std::vector<double>& value = trace.value();
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool passes = edge == Edge::rising ? value[i - 1] < threshold && value[i] >= threshold
                                           : value[i - 1] > threshold && value[i] <= threshold;
        if (!passes)
            continue;
        double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return found;
}

WordTiming measure_word_timing(const Trace& clock, const std::vector<Trace>& bits, double threshold,
                               Edge capture, double from, double to)
{
    if (!(to > from))
        throw InputError("timing window ends before it starts");
    if (bits.empty())
        throw InputError("no bits to time");

    // CAPTURE EDGES
    std::vector<double> edges = crossings(clock, threshold, capture);
    bool edge_inside = std::any_of(edges.begin(), edges.end(),
                                   [&](double t) { return t >= from && t <= to; });
    if (!edge_inside)
        throw InputError(clock.name() + ": no capture edge between " + picoseconds(from) + " and "
                         + picoseconds(to));

    // TRANSITIONS AGAINST THEIR EDGES
    WordTiming timing;
    timing.setup = std::numeric_limits<double>::infinity();
    timing.hold = std::numeric_limits<double>::infinity();
    for (const Trace& bit : bits) {
        std::vector<double> changes = crossings(bit, threshold, Edge::rising);
        std::vector<double> falls = crossings(bit, threshold, Edge::falling);
        changes.insert(changes.end(), falls.begin(), falls.end());
        for (double t : changes) {
            if (t < from || t > to)
                continue;
            auto next = std::lower_bound(edges.begin(), edges.end(), t);
            auto after_previous = std::upper_bound(edges.begin(), edges.end(), t);
            if (next == edges.end() || after_previous == edges.begin())
                throw InputError(bit.name() + ": the transition at " + picoseconds(t)
                                 + " has no capture edge on both sides");
            timing.setup = std::min(timing.setup, *next - t);
            timing.hold = std::min(timing.hold, t - *(after_previous - 1));
            ++timing.transitions;
        }
    }
    if (timing.transitions == 0)
        throw InputError("no transition of the bits between " + picoseconds(from) + " and "
                         + picoseconds(to));
    return timing;
}

}  // namespace nitideye
