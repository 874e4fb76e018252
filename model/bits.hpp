#pragma once

#include "prbs.hpp"
#include "waveform.hpp"

namespace nitideye {

struct SampledBits {
    Bits bits;                  // edge by edge, columns in the order given
    std::size_t undecided = 0;  // samples within 0.1 * threshold of the threshold
};

// Samples every data trace at each rising crossing of the clock through
// the threshold, plus the delay. A sample above the threshold reads 1.
// Crossings before `from` or after `to` are ignored.
SampledBits sample_bits(const Trace& clock, const std::vector<Trace>& data, double threshold,
                        double delay, double from, double to);

struct BitComparison {
    std::size_t errors = 0;
    std::size_t compared = 0;  // compared bits present in the received stream
    std::size_t offset = 0;    // received index where the alignment bits start
};

// The sent pattern is `preamble` bits, then `compare` bits, then flush.
// The alignment is the first received position whose `align` bits equal
// the last `align` preamble bits, and it is never searched over the
// compared bits.
BitComparison compare_bits(const Bits& sent, const Bits& received, std::size_t preamble,
                           std::size_t align, std::size_t compare);

}  // namespace nitideye
