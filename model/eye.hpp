#pragma once

#include "waveform.hpp"

namespace nitideye {

struct Eye {
    double height = 0.0;             // V, the largest inner opening over the phases
    double width_ui = 0.0;           // longest circular run of open bins, over the bin count
    double centre = 0.0;             // s, phase within [0, ui) at the middle of that run
    double reference_phase = 0.0;    // s, phase at which the bits are decided
    std::vector<double> opening;     // V, inner opening of each bin
};

// Eye of a differential signal over [from, to], folded modulo the UI with
// phase measured from t = 0. Bin j sits at phase j * ui / phases, and its
// samples are the signal interpolated at t = k * ui + phase for every
// integer k with t in the window.
//
// Bits are decided by sign at a reference bin, the one nearest to half a
// UI after the circular mean of the phases at which the signal crosses 0
// in the window. A gap taken by sign alone at every phase is not used,
// because a small bit on its ramp can sit just on the wrong side of 0
// and widen the gap, and because crossing traces leave samples on both
// sides of 0 at nearly every phase.
//
// Opening. A sample can be attributed to the bit decided before it or to
// the one decided after it, and the opening of a bin is the larger of the
// two results. For one attribution the opening is the smallest sample of
// the bits decided 1 minus the largest sample of the bits decided 0, and
// it is 0 when either class is empty or a sample lies on the wrong side
// of 0 (exactly 0 included). At the reference bin this is the smallest
// sample above 0 minus the largest below 0.
//
// Figures. The height is the largest opening over the bins. The width is
// the longest run of consecutive bins, with wrap-around, whose opening is
// positive, divided by the bin count, and on equal runs the one starting
// at the lower bin is taken. The centre is the phase midway between the
// first and last bin of that run. With every bin open the width is 1, and
// with none open it is 0, and in both cases the centre is the reference
// phase.
struct OpenRun {
    std::size_t start = 0;
    std::size_t length = 0;
};

// Longest run of positive entries, with wrap-around, lowest start on a tie.
// Every entry positive gives start 0 and the full length.
OpenRun longest_open_run(const std::vector<double>& opening);

Eye measure_eye(const Trace& differential, double ui, double from, double to, int phases);

}  // namespace nitideye
