#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <vector>

namespace nitideye {

struct Crossing {
    double time = 0.0;       // s
    bool rising = false;
};

// Zero crossings with times in [from, to], linear between samples. A sample
// at exactly 0 counts as positive.
std::vector<Crossing> zero_crossings(const Trace& trace, double from, double to);

struct CrossingComparison {
    double rms = 0.0;             // s, an unmatched crossing enters at half a UI
    double mean = 0.0;            // s, model minus reference over the pairs
    std::size_t compared = 0;     // pairs
    std::size_t unmatched = 0;    // crossings of either wave without a partner
};

// Each reference crossing is paired with the model crossing of the same
// direction nearest to it, within half a UI, and no crossing takes part in
// two pairs. Crossings are looked for half a UI beyond both ends of
// [from, to] so that an edge on the window's boundary keeps its partner.
// A pair counts when its reference crossing lies in the window, and an
// unmatched crossing when it does.
CrossingComparison compare_crossings(const Trace& reference, const Trace& model, double ui,
                                     double from, double to);

}  // namespace nitideye
