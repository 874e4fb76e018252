#include "check.hpp"
#include "model/timing.hpp"

#include <algorithm>

using nitideye::Edge;
using nitideye::Trace;
using nitideye::WordTiming;

namespace {

constexpr double ps = 1e-12;
constexpr double high = 1.8;

// 4000 ps period, high 1500 ps and low 2500 ps, 20 ps ramps. The clock
// rises through 0.9 V at 1000 + 4000 k ps and falls at 2500 + 4000 k ps.
Trace word_clock(int periods = 5)
{
    std::vector<double> time{0.0};
    std::vector<double> value{0.0};
    for (int k = 0; k < periods; ++k) {
        double rise = 1000.0 + 4000.0 * k;
        double fall = rise + 1500.0;
        for (double t : {rise - 10.0, rise + 10.0, fall - 10.0, fall + 10.0})
            time.push_back(t * ps);
        value.insert(value.end(), {0.0, high, high, 0.0});
    }
    time.push_back(4000.0 * periods * ps);
    value.push_back(0.0);
    return Trace(time, value, "v(clk_div4)");
}

// Starts low and toggles through 0.9 V at each given time, 40 ps ramps.
Trace toggling_bit(const std::vector<double>& toggles_ps, const std::string& name)
{
    std::vector<double> time{0.0};
    std::vector<double> value{0.0};
    double level = 0.0;
    for (double t : toggles_ps) {
        time.push_back((t - 20.0) * ps);
        value.push_back(level);
        level = high - level;
        time.push_back((t + 20.0) * ps);
        value.push_back(level);
    }
    time.push_back(20000.0 * ps);
    value.push_back(level);
    return Trace(time, value, name);
}

WordTiming timing(const std::vector<Trace>& bits, Edge edge, double from_ps = 0.0,
                  double to_ps = 20000.0)
{
    return nitideye::measure_word_timing(word_clock(), bits, 0.9, edge, from_ps * ps, to_ps * ps);
}

}  // namespace

// CROSSINGS

TEST_CASE(crossings_each_direction)
{
    std::vector<double> rises = nitideye::crossings(word_clock(2), 0.9, Edge::rising);
    std::vector<double> falls = nitideye::crossings(word_clock(2), 0.9, Edge::falling);
    CHECK_EQUAL(rises.size(), 2u);
    CHECK_EQUAL(falls.size(), 2u);
    CHECK_NEAR(rises[0] / ps, 1000.0, 1e-6);
    CHECK_NEAR(rises[1] / ps, 5000.0, 1e-6);
    CHECK_NEAR(falls[0] / ps, 2500.0, 1e-6);
    CHECK_NEAR(falls[1] / ps, 6500.0, 1e-6);
}

// KNOWN ANSWERS

// dout0 toggles at 3100 and 9300 ps, dout1 at 5200 ps. Against the falling
// edges (2500, 6500, 10500) the setups are 3400, 1200 and 1300 ps and the
// holds 600, 2800 and 2700 ps. Against the rising edges (1000, 5000, 9000,
// 13000) they are 1900, 3700 and 3800 ps and 2100, 300 and 200 ps.
TEST_CASE(word_timing_falling_capture)
{
    std::vector<Trace> bits{toggling_bit({3100, 9300}, "v(dout0)"), toggling_bit({5200}, "v(dout1)")};
    WordTiming result = timing(bits, Edge::falling);
    CHECK_NEAR(result.setup / ps, 1200.0, 1e-6);
    CHECK_NEAR(result.hold / ps, 600.0, 1e-6);
    CHECK_EQUAL(result.transitions, 3u);
}

TEST_CASE(word_timing_rising_capture)
{
    std::vector<Trace> bits{toggling_bit({3100, 9300}, "v(dout0)"), toggling_bit({5200}, "v(dout1)")};
    WordTiming result = timing(bits, Edge::rising);
    CHECK_NEAR(result.setup / ps, 1900.0, 1e-6);
    CHECK_NEAR(result.hold / ps, 200.0, 1e-6);
    CHECK_EQUAL(result.transitions, 3u);
}

TEST_CASE(word_timing_window_drops_outer_transitions)
{
    std::vector<Trace> bits{toggling_bit({3100, 9300}, "v(dout0)"), toggling_bit({5200}, "v(dout1)")};
    WordTiming result = timing(bits, Edge::falling, 3000.0, 8000.0);
    CHECK_NEAR(result.setup / ps, 1300.0, 1e-6);
    CHECK_NEAR(result.hold / ps, 600.0, 1e-6);
    CHECK_EQUAL(result.transitions, 2u);
}

// WORST IN EITHER ORDER

// Setups of 1200 and 2000 ps with holds of 2800 and 2000 ps, first in one
// order and then in the other, on one bit and across two.
TEST_CASE(word_timing_least_in_either_order)
{
    for (const std::vector<double>& toggles :
         {std::vector<double>{5300, 8500}, std::vector<double>{4500, 9300}}) {
        WordTiming result = timing({toggling_bit(toggles, "v(dout0)")}, Edge::falling);
        CHECK_NEAR(result.setup / ps, 1200.0, 1e-6);
        CHECK_NEAR(result.hold / ps, 2000.0, 1e-6);
        CHECK_EQUAL(result.transitions, 2u);
    }
    Trace small_setup = toggling_bit({5300}, "v(dout0)");
    Trace small_hold = toggling_bit({4500}, "v(dout1)");
    for (const std::vector<Trace>& bits :
         {std::vector<Trace>{small_setup, small_hold}, std::vector<Trace>{small_hold, small_setup}}) {
        WordTiming result = timing(bits, Edge::falling);
        CHECK_NEAR(result.setup / ps, 1200.0, 1e-6);
        CHECK_NEAR(result.hold / ps, 2000.0, 1e-6);
    }
}

// REFUSALS

TEST_CASE(word_timing_refuses_empty_windows)
{
    std::vector<Trace> bits{toggling_bit({3100, 9300}, "v(dout0)")};
    CHECK_INPUT_ERROR(timing(bits, Edge::falling, 10000.0, 12000.0));
    CHECK_INPUT_ERROR(timing(bits, Edge::falling, 2600.0, 6400.0));
    CHECK_INPUT_ERROR(timing(bits, Edge::falling, 8000.0, 3000.0));
    CHECK_INPUT_ERROR(timing({}, Edge::falling));

    Trace flat({0.0, 20000 * ps}, {0.0, 0.0}, "v(clk_div4)");
    CHECK_INPUT_ERROR(nitideye::measure_word_timing(flat, bits, 0.9, Edge::falling, 0.0, 20000 * ps));
}

TEST_CASE(word_timing_needs_edges_on_both_sides)
{
    CHECK_INPUT_ERROR(timing({toggling_bit({500, 3100}, "v(dout0)")}, Edge::rising));
    CHECK_INPUT_ERROR(timing({toggling_bit({3100, 19000}, "v(dout0)")}, Edge::falling));
    WordTiming result = timing({toggling_bit({500, 3100}, "v(dout0)")}, Edge::rising, 1000.0, 20000.0);
    CHECK_EQUAL(result.transitions, 1u);
}
