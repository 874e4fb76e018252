#pragma once

#include "waveform.hpp"

namespace nitideye {

// Folds a phase in UI into [-0.5, 0.5).
double fold_ui(double phase_ui);

// Phase of the first rising clock crossing at or after `from`, plus the
// decision delay, against the eye centre, folded into [-0.5, 0.5) UI.
double start_phase_ui(const Trace& clock, double threshold, double from, double decision_delay,
                      double eye_centre, double ui);

// Phase of the rising clock crossing nearest to `at` (the earlier one on a
// tie), plus the offset, against the eye centre, folded into [-0.5, 0.5) UI.
// Positive is late. `at` must lie within the trace.
double phase_at_ui(const Trace& clock, double threshold, double at, double offset, double eye_centre,
                   double ui);

}  // namespace nitideye
