#include "check.hpp"
#include "model/bits.hpp"

using nitideye::Bits;
using nitideye::BitComparison;
using nitideye::Trace;

namespace {

constexpr double ns = 1e-9;

// Clock crossing 0.9 V upwards at 1, 2, 3 and 4 ns and downwards half a
// period later, with 50 ps edges.
Trace clock_trace()
{
    std::vector<double> time{0.0};
    std::vector<double> value{0.0};
    for (int k = 1; k <= 4; ++k) {
        for (double t : {k - 0.025, k + 0.025, k + 0.475, k + 0.525})
            time.push_back(t * ns);
        for (double v : {0.0, 1.8, 1.8, 0.0})
            value.push_back(v);
    }
    time.push_back(5.0 * ns);
    value.push_back(0.0);
    return Trace(time, value, "ck");
}

// Bit m holds from m - 0.35 ns to m + 0.65 ns, with 20 ps ramps, so a sample
// 0.6 ns after edge k reads bit k, and one on the falling edge or before the
// rising edge reads another bit.
Trace data_trace(const std::vector<double>& levels)
{
    std::vector<double> time{0.0};
    std::vector<double> value{levels[0]};
    for (std::size_t m = 1; m < levels.size(); ++m) {
        double boundary = static_cast<double>(m) - 0.35;
        time.push_back((boundary - 0.01) * ns);
        value.push_back(levels[m - 1]);
        time.push_back((boundary + 0.01) * ns);
        value.push_back(levels[m]);
    }
    time.push_back(5.0 * ns);
    value.push_back(levels.back());
    return Trace(time, value, "d");
}

const std::vector<double> d0_levels{0.0, 1.8, 0.0, 1.8, 1.8, 0.0};
const std::vector<double> d1_levels{1.8, 0.0, 0.0, 1.8, 0.0, 1.8};

std::string sampled(const std::vector<Trace>& data, double delay, double from = 0.0, double to = 1.0)
{
    return nitideye::format_bits(nitideye::sample_bits(clock_trace(), data, 0.9, delay, from, to).bits);
}

}  // namespace

// WORDS

TEST_CASE(words_on_rising_edges_in_column_order)
{
    Trace d0 = data_trace(d0_levels);
    Trace d1 = data_trace(d1_levels);
    CHECK_EQUAL(sampled({d0, d1}, 0.6 * ns), std::string("10001110"));
    CHECK_EQUAL(sampled({d1, d0}, 0.6 * ns), std::string("01001101"));
    CHECK_EQUAL(sampled({d0}, 0.6 * ns), std::string("1011"));
}

TEST_CASE(words_window_limits_edges)
{
    Trace d0 = data_trace(d0_levels);
    CHECK_EQUAL(sampled({d0}, 0.6 * ns, 1.5 * ns), std::string("011"));
    CHECK_EQUAL(sampled({d0}, 0.6 * ns, 0.0, 2.5 * ns), std::string("10"));
    CHECK_INPUT_ERROR(sampled({d0}, 0.6 * ns, 4.5 * ns));
}

TEST_CASE(words_counts_undecided)
{
    std::vector<double> d0 = d0_levels;
    std::vector<double> d1 = d1_levels;
    d0[3] = 0.95;  // 0.05 V off, reads 1
    d1[2] = 0.83;  // 0.07 V off, reads 0
    d1[4] = 0.75;  // 0.15 V off, clean 0
    nitideye::SampledBits result =
        nitideye::sample_bits(clock_trace(), {data_trace(d0), data_trace(d1)}, 0.9, 0.6 * ns, 0.0, 1.0);
    CHECK_EQUAL(nitideye::format_bits(result.bits), std::string("10001110"));
    CHECK_EQUAL(result.undecided, 2u);
}

TEST_CASE(words_sample_outside_waveform)
{
    Trace d0 = data_trace(d0_levels);
    CHECK_INPUT_ERROR(sampled({d0}, 1.5 * ns));
    CHECK_INPUT_ERROR(sampled({}, 0.6 * ns));
}

// COMPARE

namespace {

const Bits sent = nitideye::prbs7(0x7f, 184);

Bits slice(const Bits& bits, std::size_t first, std::size_t last)
{
    return Bits(bits.begin() + static_cast<std::ptrdiff_t>(first),
                bits.begin() + static_cast<std::ptrdiff_t>(last));
}

Bits join(const Bits& head, const Bits& tail)
{
    Bits joined = head;
    joined.insert(joined.end(), tail.begin(), tail.end());
    return joined;
}

}  // namespace

TEST_CASE(compare_clean_stream)
{
    Bits received = join(Bits{1, 1, 0, 1, 0}, sent);
    BitComparison result = nitideye::compare_bits(sent, received, 32, 16, 127);
    CHECK_EQUAL(result.errors, 0u);
    CHECK_EQUAL(result.compared, 127u);
    CHECK_EQUAL(result.offset, 21u);
}

TEST_CASE(compare_one_injected_error)
{
    Bits received = join(Bits{0, 1, 1}, sent);
    received[3 + 32 + 50] ^= 1;
    received[3 + 2] ^= 1;  // early preamble bit, outside the alignment
    BitComparison result = nitideye::compare_bits(sent, received, 32, 16, 127);
    CHECK_EQUAL(result.errors, 1u);
    CHECK_EQUAL(result.compared, 127u);
    CHECK_EQUAL(result.offset, 19u);
}

TEST_CASE(compare_shifted_alignment)
{
    Bits received = slice(sent, 10, sent.size());
    BitComparison result = nitideye::compare_bits(sent, received, 32, 16, 127);
    CHECK_EQUAL(result.offset, 6u);
    CHECK_EQUAL(result.errors, 0u);

    for (std::size_t fill = 0; fill < 9; ++fill) {
        Bits delayed = join(Bits(fill, 1), sent);
        result = nitideye::compare_bits(sent, delayed, 32, 16, 127);
        CHECK_EQUAL(result.offset, fill + 16);
        CHECK_EQUAL(result.errors, 0u);
    }
}

TEST_CASE(compare_takes_first_alignment)
{
    // A stray copy of the alignment bits ahead of the real stream must win,
    // however many errors it then gives.
    Bits stray = join(slice(sent, 16, 32), Bits(40, 0));
    Bits received = join(stray, sent);
    BitComparison result = nitideye::compare_bits(sent, received, 32, 16, 127);
    CHECK_EQUAL(result.offset, 0u);
    CHECK(result.errors > 10u);
}

TEST_CASE(compare_counts_present_bits)
{
    Bits received = slice(sent, 0, 32 + 107);
    BitComparison result = nitideye::compare_bits(sent, received, 32, 16, 127);
    CHECK_EQUAL(result.compared, 107u);
    CHECK_EQUAL(result.errors, 0u);
}

TEST_CASE(compare_without_alignment_fails)
{
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, Bits(300, 0), 32, 16, 127));
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, slice(sent, 16, 31), 32, 16, 127));
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, sent, 32, 33, 127));
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, sent, 32, 0, 127));
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, sent, 32, 16, 0));
    CHECK_INPUT_ERROR(nitideye::compare_bits(sent, sent, 32, 16, 153));
}
