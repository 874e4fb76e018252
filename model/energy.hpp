#pragma once

#include "waveform.hpp"

namespace nitideye {

// Time average over [from, to] by the trapezoid rule on the trace's own
// time steps, with the window ends interpolated.
double time_average(const Trace& trace, double from, double to);

struct Energy {
    double power = 0.0;          // W
    double energy_per_bit = 0.0; // J
};

// The current is ngspice's branch current of the supply source, which is
// negative while the source delivers power, so power = -vdd * i.
Energy measure_energy(const Trace& supply_current, double vdd, double from, double to,
                      double bit_rate);

}  // namespace nitideye
