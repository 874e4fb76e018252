#include "check.hpp"
#include "model/crossings.hpp"
#include "synthetic.hpp"

using nitideye::CrossingComparison;
using nitideye::Trace;

namespace {

constexpr double ps = 1e-12;
constexpr double ui = 640 * ps;

// 200 PRBS7 bits of +-0.2 V with 100 ps ramps, each transition on a multiple
// of the UI plus `shift`
Trace prbs_wave(double shift)
{
    return synthetic::nrz(synthetic::prbs_levels(200, 0.2, 0.0), ui, 100 * ps, shift);
}

const double window_start = 10.5 * ui;
const double window_stop = 189.5 * ui;

std::size_t transitions_in_window()
{
    std::vector<double> levels = synthetic::prbs_levels(200, 0.2, 0.0);
    std::size_t count = 0;
    for (std::size_t m = 11; m < 190; ++m)
        count += levels[m] != levels[m - 1];
    return count;
}

}  // namespace

// CROSSINGS

TEST_CASE(crossings_are_interpolated_with_their_direction)
{
    Trace trace({0.0, 1.0, 2.0, 3.0, 4.0}, {-1.0, 3.0, -1.0, 0.0, 2.0});
    std::vector<nitideye::Crossing> crossings = nitideye::zero_crossings(trace, 0.0, 4.0);
    CHECK_EQUAL(crossings.size(), std::size_t{3});
    CHECK_NEAR(crossings[0].time, 0.25, 1e-12);
    CHECK(crossings[0].rising);
    CHECK_NEAR(crossings[1].time, 1.75, 1e-12);
    CHECK(!crossings[1].rising);
    CHECK_NEAR(crossings[2].time, 3.0, 1e-12);
    CHECK(crossings[2].rising);

    std::vector<nitideye::Crossing> inside = nitideye::zero_crossings(trace, 0.5, 2.5);
    CHECK_EQUAL(inside.size(), std::size_t{1});
    CHECK_NEAR(inside[0].time, 1.75, 1e-12);
}

// KNOWN DELAYS

TEST_CASE(crossings_of_a_known_delay_both_ways)
{
    Trace lane = prbs_wave(0.0);
    std::size_t transitions = transitions_in_window();
    for (double delay : {7.0 * ps, -3.0 * ps}) {
        CrossingComparison later = nitideye::compare_crossings(lane, prbs_wave(delay), ui, window_start,
                                                               window_stop);
        CHECK_EQUAL(later.compared, transitions);
        CHECK_EQUAL(later.unmatched, std::size_t{0});
        CHECK_NEAR(later.rms, std::fabs(delay), 1e-6 * ps);
        CHECK_NEAR(later.mean, delay, 1e-6 * ps);

        // The reference is the lane, so swapping the waves flips the sign only.
        CrossingComparison swapped = nitideye::compare_crossings(prbs_wave(delay), lane, ui,
                                                                 window_start, window_stop);
        CHECK_NEAR(swapped.rms, std::fabs(delay), 1e-6 * ps);
        CHECK_NEAR(swapped.mean, -delay, 1e-6 * ps);
    }
}

// The window starts on a transition, so a crossing 5 ps before it keeps its
// partner 5 ps inside it and neither is left unmatched.
TEST_CASE(crossings_on_the_window_boundary_keep_their_partner)
{
    Trace lane = prbs_wave(-5 * ps);
    Trace model = prbs_wave(5 * ps);
    std::vector<double> levels = synthetic::prbs_levels(200, 0.2, 0.0);
    std::size_t first = 11;
    while (levels[first] == levels[first - 1])
        ++first;
    double start = static_cast<double>(first) * ui;
    CrossingComparison result = nitideye::compare_crossings(lane, model, ui, start, window_stop);
    CHECK_EQUAL(result.unmatched, std::size_t{0});
    CHECK_NEAR(result.rms, 10 * ps, 1e-6 * ps);
    CHECK_NEAR(result.mean, 10 * ps, 1e-6 * ps);
}

// UNMATCHED CROSSINGS

TEST_CASE(crossings_lost_or_added_enter_at_half_a_ui)
{
    std::vector<double> levels = synthetic::prbs_levels(200, 0.2, 0.0);
    std::size_t transitions = transitions_in_window();
    Trace lane = synthetic::nrz(levels, ui, 100 * ps, 0.0);

    // One transition of the model is missing: bit 100 repeats bit 99.
    std::size_t lost = 100;
    while (levels[lost] == levels[lost - 1])
        ++lost;
    std::vector<double> fewer = levels;
    for (std::size_t m = lost; m < fewer.size() && levels[m] == levels[lost]; ++m)
        fewer[m] = levels[lost - 1];
    std::size_t missing = 0;
    for (std::size_t m = 11; m < 190; ++m)
        missing += (levels[m] != levels[m - 1]) != (fewer[m] != fewer[m - 1]);
    CHECK(missing >= 1);
    CrossingComparison result = nitideye::compare_crossings(
        lane, synthetic::nrz(fewer, ui, 100 * ps, 4 * ps), ui, window_start, window_stop);
    double half = 0.5 * ui;
    std::size_t kept = transitions - missing;
    CHECK_EQUAL(result.compared, kept);
    CHECK_EQUAL(result.unmatched, missing);
    double expected = std::sqrt((kept * 16.0 * ps * ps + missing * half * half) / transitions);
    CHECK_NEAR(result.rms, expected, 1e-6 * ps);
    CHECK_NEAR(result.mean, 4 * ps, 1e-6 * ps);

    // The same loss seen from the other side: the model adds the crossings.
    CrossingComparison added = nitideye::compare_crossings(
        synthetic::nrz(fewer, ui, 100 * ps, 4 * ps), lane, ui, window_start, window_stop);
    CHECK_EQUAL(added.compared, kept);
    CHECK_EQUAL(added.unmatched, missing);
    CHECK_NEAR(added.mean, -4 * ps, 1e-6 * ps);

    // An inverted model crosses at the same times in the other direction.
    std::vector<double> inverted;
    for (double level : levels)
        inverted.push_back(-level);
    CrossingComparison opposite = nitideye::compare_crossings(
        lane, synthetic::nrz(inverted, ui, 100 * ps, 0.0), ui, window_start, window_stop);
    CHECK_EQUAL(opposite.compared, std::size_t{0});
    CHECK_EQUAL(opposite.unmatched, 2 * transitions);
    CHECK_NEAR(opposite.rms, half, 1e-6 * ps);
}

// Two rising lane crossings near one model crossing: the nearer one, not
// the earlier one, takes it.
TEST_CASE(crossings_pair_one_to_one)
{
    Trace lane({0.0, 40 * ps, 60 * ps, 100 * ps, 120 * ps, 170 * ps, 190 * ps, 1000 * ps},
               {-1.0, -1.0, 1.0, 1.0, -1.0, -1.0, 1.0, 1.0});
    Trace model({0.0, 190 * ps, 210 * ps, 1000 * ps}, {-1.0, -1.0, 1.0, 1.0});
    CrossingComparison result = nitideye::compare_crossings(lane, model, ui, 0.0, 1000 * ps);
    CHECK_EQUAL(result.compared, std::size_t{1});
    CHECK_EQUAL(result.unmatched, std::size_t{2});
    double expected = std::sqrt((20.0 * 20.0 + 2.0 * 320.0 * 320.0) / 3.0) * ps;
    CHECK_NEAR(result.rms, expected, 1e-6 * ps);
    CHECK_NEAR(result.mean, 20 * ps, 1e-6 * ps);
}

// REFUSALS

TEST_CASE(crossings_refuse_what_cannot_be_compared)
{
    Trace lane = prbs_wave(0.0);
    CHECK_INPUT_ERROR(nitideye::compare_crossings(lane, lane, ui, window_stop, window_stop));
    CHECK_INPUT_ERROR(nitideye::compare_crossings(lane, lane, ui, window_stop, window_start));
    CHECK_INPUT_ERROR(nitideye::compare_crossings(lane, lane, ui, window_start, 400 * ui));
    CHECK_INPUT_ERROR(nitideye::compare_crossings(lane, lane, 0.0, window_start, window_stop));
    Trace flat({0.0, 400 * ui}, {0.1, 0.1});
    CHECK_INPUT_ERROR(nitideye::compare_crossings(flat, lane, ui, window_start, window_stop));
    CHECK_INPUT_ERROR(nitideye::compare_crossings(flat, flat, ui, window_start, window_stop));

    // A model that never crosses is a miss, not a failure to measure.
    CrossingComparison silent = nitideye::compare_crossings(lane, flat, ui, window_start, window_stop);
    CHECK_EQUAL(silent.compared, std::size_t{0});
    CHECK_EQUAL(silent.unmatched, transitions_in_window());
    CHECK_NEAR(silent.rms, 0.5 * ui, 1e-6 * ps);
}
