#include "chain.hpp"

namespace nitideye {

FrontEndChain::FrontEndChain(const PlantParameters& parameters, double step)
    : ctle_gain_(parameters.ctle_gain),
      ctle_(parameters, step),
      curve_(parameters.limiter_in, parameters.limiter_out),
      pole_(parameters.limiter_pole, step),
      delay_(parameters.limiter_delay, step)
{
}

ChainWaves FrontEndChain::run(const std::vector<double>& pad)
{
    ChainWaves waves;
    if (pad.empty())
        return waves;

    ctle_.reset(pad.front());
    double limited = curve_(ctle_gain_ * pad.front());
    pole_.reset(limited);
    delay_.reset(limited);

    waves.limiter_input.reserve(pad.size());
    waves.slicer_input.reserve(pad.size());
    for (double sample : pad) {
        double equalised = ctle_.step(sample);
        waves.limiter_input.push_back(equalised);
        waves.slicer_input.push_back(delay_.step(pole_.step(curve_(equalised))));
    }
    return waves;
}

}  // namespace nitideye
