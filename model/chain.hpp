#pragma once

#include "ami.hpp"
#include "plant.hpp"

#include <vector>

namespace nitideye {

struct ChainWaves {
    std::vector<double> limiter_input;   // V, CTLE output
    std::vector<double> slicer_input;    // V, limiter output after its pole and delay
};

// The plant's front end from the pad on a uniform step: CTLE, limiter
// curve, output pole and delay. Every state starts settled at the first
// sample, so a pad that does not start at 0 V gives no start-up step.
class FrontEndChain {
public:
    FrontEndChain(const PlantParameters& parameters, double step);

    ChainWaves run(const std::vector<double>& pad);

private:
    double ctle_gain_;
    CtleFilter ctle_;
    LimiterCurve curve_;
    FirstOrderLowPass pole_;
    DelayLine delay_;
};

}  // namespace nitideye
