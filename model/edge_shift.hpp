#pragma once

#include "plant.hpp"

#include <vector>

namespace nitideye {

// A periodic bit pattern (levels +1 or -1) through the plant's front end on
// the plant's own grid of T / 32: pulse_mv at the limiter input, a DC
// correction added there, then the limiter curve, output pole and delay.
class PeriodicFrontEnd {
public:
    PeriodicFrontEnd(const PlantParameters& parameters, const std::vector<double>& levels);

    // One period of the slicer input in steady state, sample n at
    // n * step() + limiter delay, and its mean over the period.
    std::vector<double> slicer_input(double correction) const;
    double mean(double correction) const;

    double step() const { return step_; }
    double period() const { return step_ * static_cast<double>(limiter_input_.size()); }
    double largest_input() const { return largest_; }

private:
    PlantParameters parameters_;
    LimiterCurve curve_;
    double step_;
    int settling_periods_;
    std::vector<double> limiter_input_;
    double largest_ = 0.0;
};

// Offset loop with data at one target mean of the slicer input.
struct OffsetEdges {
    double correction = 0.0;    // V at the limiter input
    double rising = 0.0;        // s, signed shift of the rising crossing that moves most
    double falling = 0.0;       // s, the same of the falling crossings
};

// Bisects the correction so that the mean of the slicer input over whole
// periods is `slicer_mean`, and times every crossing against its place with
// no correction. A crossing that loses its partner shifts by half a bit.
OffsetEdges offset_edges(const PlantParameters& parameters, const std::vector<double>& levels,
                         double slicer_mean);

struct EdgeShift {
    double shift_ui = 0.0;      // largest |shift| over both signs
    double correction = 0.0;    // V, the larger |correction|
};

EdgeShift edge_shift(const PlantParameters& parameters, const std::vector<double>& levels,
                     double offset);

// One period of PRBS7 from seed 0x7f as +1 or -1.
std::vector<double> prbs7_levels();

}  // namespace nitideye
