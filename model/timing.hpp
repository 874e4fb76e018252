#pragma once

#include "waveform.hpp"

#include <vector>

namespace nitideye {

enum class Edge { rising, falling };

struct WordTiming {
    double setup = 0.0;            // s, least time from a transition to the next capture edge
    double hold = 0.0;             // s, least time from the previous capture edge to a transition
    std::size_t transitions = 0;   // transitions of all bits in the window
};

// Crossings of the threshold in one direction over the whole trace. A rising
// crossing goes from below the threshold to at or above it, a falling one
// from above it to at or below it.
std::vector<double> crossings(const Trace& trace, double threshold, Edge edge);

// Setup and hold of every crossing of every bit, either way, in [from, to],
// against the capture edges of the clock. The capture edge at or after a
// transition sets its setup and the one at or before it sets its hold, and
// both may lie outside the window. The window must hold a capture edge and
// a transition, and every transition needs a capture edge on both sides.
WordTiming measure_word_timing(const Trace& clock, const std::vector<Trace>& bits, double threshold,
                               Edge capture, double from, double to);

}  // namespace nitideye
