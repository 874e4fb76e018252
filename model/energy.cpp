#include "energy.hpp"

#include <algorithm>

namespace nitideye {

double time_average(const Trace& trace, double from, double to)
{
    if (!(to > from))
        throw InputError("averaging window ends before it starts");
    if (from < trace.start() || to > trace.stop())
        throw InputError(trace.name() + ": averaging window lies outside the waveform");

    const std::vector<double>& time = trace.time();
    const std::vector<double>& value = trace.value();
    double area = 0.0;
    double previous_time = from;
    double previous_value = trace.at(from);
    auto first = std::upper_bound(time.begin(), time.end(), from);
    for (std::size_t i = static_cast<std::size_t>(first - time.begin());
         i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (value[i] + previous_value) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    area += 0.5 * (trace.at(to) + previous_value) * (to - previous_time);
    return area / (to - from);
}

Energy measure_energy(const Trace& supply_current, double vdd, double from, double to,
                      double bit_rate)
{
    if (!(vdd > 0.0))
        throw InputError("supply voltage must be positive");
    if (!(bit_rate > 0.0))
        throw InputError("bit rate must be positive");

    Energy energy;
    energy.power = -vdd * time_average(supply_current, from, to);
    energy.energy_per_bit = energy.power / bit_rate;
    return energy;
}

}  // namespace nitideye
