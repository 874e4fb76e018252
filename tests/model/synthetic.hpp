#pragma once

#include "model/prbs.hpp"
#include "model/waveform.hpp"

#include <vector>

namespace synthetic {

// Flat-topped NRZ: level[m] holds over bit m, which starts at m * ui + shift.
// Each change of level is a linear ramp of `rise`, centred on the boundary.
inline nitideye::Trace nrz(const std::vector<double>& levels, double ui, double rise, double shift)
{
    std::vector<double> time{0.0};
    std::vector<double> value{levels.front()};
    for (std::size_t m = 1; m < levels.size(); ++m) {
        double boundary = static_cast<double>(m) * ui + shift;
        time.push_back(boundary - 0.5 * rise);
        value.push_back(levels[m - 1]);
        time.push_back(boundary + 0.5 * rise);
        value.push_back(levels[m]);
    }
    time.push_back(static_cast<double>(levels.size()) * ui);
    value.push_back(levels.back());
    return nitideye::Trace(time, value, "nrz");
}

// PRBS7 levels with one post-cursor: main * b[k] + post * b[k-1], b = +-1.
inline std::vector<double> prbs_levels(std::size_t count, double main, double post)
{
    nitideye::Bits bits = nitideye::prbs7(0x7f, count);
    std::vector<double> levels;
    for (std::size_t k = 0; k < count; ++k) {
        double now = bits[k] ? 1.0 : -1.0;
        double before = k > 0 ? (bits[k - 1] ? 1.0 : -1.0) : now;
        levels.push_back(main * now + post * before);
    }
    return levels;
}

}  // namespace synthetic
