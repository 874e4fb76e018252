#include "bits.hpp"

#include <algorithm>
#include <cmath>

namespace nitideye {

SampledBits sample_bits(const Trace& clock, const std::vector<Trace>& data, double threshold,
                        double delay, double from, double to)
{
    if (data.empty())
        throw InputError("no data columns to sample");
    if (!(to > from))
        throw InputError("sampling window ends before it starts");

    std::vector<double> edges = clock.rising_crossings(threshold, from, to);
    if (edges.empty())
        throw InputError(clock.name() + ": no rising crossing of the threshold in the window");

    SampledBits result;
    double margin = 0.1 * std::fabs(threshold);
    for (double edge : edges) {
        double t = edge + delay;
        for (const Trace& trace : data) {
            double v = trace.at(t);
            result.bits.push_back(v > threshold ? 1 : 0);
            if (std::fabs(v - threshold) < margin)
                ++result.undecided;
        }
    }
    return result;
}

BitComparison compare_bits(const Bits& sent, const Bits& received, std::size_t preamble,
                           std::size_t align, std::size_t compare)
{
    if (align == 0 || align > preamble)
        throw InputError("alignment length must lie between 1 and the preamble length");
    if (compare == 0)
        throw InputError("no bits to compare");
    if (preamble + compare > sent.size())
        throw InputError("sent pattern is shorter than preamble plus compared bits");

    auto pattern = sent.begin() + static_cast<std::ptrdiff_t>(preamble - align);
    auto pattern_end = sent.begin() + static_cast<std::ptrdiff_t>(preamble);
    auto found = std::search(received.begin(), received.end(), pattern, pattern_end);
    if (found == received.end())
        throw InputError("the last " + std::to_string(align)
                         + " preamble bits never appear in the received stream");

    BitComparison result;
    result.offset = static_cast<std::size_t>(found - received.begin());
    std::size_t first = result.offset + align;
    std::size_t available = received.size() - first;
    result.compared = std::min(compare, available);
    for (std::size_t i = 0; i < result.compared; ++i)
        if (received[first + i] != sent[preamble + i])
            ++result.errors;
    return result;
}

}  // namespace nitideye
