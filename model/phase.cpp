#include "phase.hpp"

#include <cmath>
#include <sstream>

namespace nitideye {

double fold_ui(double phase_ui)
{
    double folded = phase_ui - std::floor(phase_ui + 0.5);
    return folded >= 0.5 ? folded - 1.0 : folded;
}

double start_phase_ui(const Trace& clock, double threshold, double from, double decision_delay,
                      double eye_centre, double ui)
{
    if (!(ui > 0.0))
        throw InputError("UI must be positive");
    std::vector<double> edges = clock.rising_crossings(threshold, from, clock.stop());
    if (edges.empty())
        throw InputError(clock.name() + ": no rising crossing of the threshold after the start");
    return fold_ui((edges.front() + decision_delay - eye_centre) / ui);
}

double phase_at_ui(const Trace& clock, double threshold, double at, double offset, double eye_centre,
                   double ui)
{
    if (!(ui > 0.0))
        throw InputError("UI must be positive");
    if (!clock.covers(at)) {
        std::ostringstream text;
        text << clock.name() << ": " << at * 1e12 << " ps lies outside the waveform";
        throw InputError(text.str());
    }
    std::vector<double> edges = clock.rising_crossings(threshold, clock.start(), clock.stop());
    if (edges.empty())
        throw InputError(clock.name() + ": no rising crossing of the threshold");
    double nearest = edges.front();
    for (double t : edges)
        if (std::fabs(t - at) < std::fabs(nearest - at))
            nearest = t;
    return fold_ui((nearest + offset - eye_centre) / ui);
}

}  // namespace nitideye
