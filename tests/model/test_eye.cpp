#include "check.hpp"
#include "model/eye.hpp"
#include "synthetic.hpp"

#include <algorithm>

using nitideye::Eye;
using nitideye::Trace;

namespace {

constexpr double ps = 1e-12;
constexpr double ui = 640 * ps;

// 381 PRBS7 bits with 320 ps ramps whose boundaries sit 5 ps after each
// multiple of the UI. The window does not start on a UI boundary.
Trace isi_trace(double post)
{
    return synthetic::nrz(synthetic::prbs_levels(381, 0.2, post), ui, 320 * ps, 5 * ps);
}

const double window_start = 5003 * ps;
const double window_stop = window_start + 254 * ui;

}  // namespace

// KNOWN EYES

// With main cursor 0.2 V and post-cursor 0.05 V the inner rails are
// +-0.15 V. The traces that close the eye pass 0 at 5 ps and 45 ps after
// the boundary, so bins 1 to 4 (10 to 40 ps) are closed and the run is
// bins 5 to 63 and 0.
TEST_CASE(eye_with_post_cursor)
{
    Eye eye = nitideye::measure_eye(isi_trace(0.05), ui, window_start, window_stop, 64);
    CHECK_NEAR(eye.height, 0.300, 1e-9);
    CHECK_NEAR(eye.width_ui, 60.0 / 64.0, 1e-12);
    CHECK_NEAR(eye.centre / ps, 345.0, 1e-6);
    for (std::size_t j = 1; j <= 4; ++j)
        CHECK_EQUAL(eye.opening[j], 0.0);
    CHECK(eye.opening[0] > 0.0);
    CHECK(eye.opening[5] > 0.0);

    // Crossings average 25 ps, so the bits are decided half a UI later.
    CHECK(eye.reference_phase > 335 * ps && eye.reference_phase < 355 * ps);
}

// A post-cursor of 0.1 V leaves +-0.1 V and closes 5 to 85 ps.
TEST_CASE(eye_with_larger_post_cursor)
{
    Eye eye = nitideye::measure_eye(isi_trace(0.1), ui, window_start, window_stop, 64);
    CHECK_NEAR(eye.height, 0.200, 1e-9);
    CHECK_NEAR(eye.width_ui, 56.0 / 64.0, 1e-12);
    CHECK_NEAR(eye.centre / ps, 365.0, 1e-6);
}

TEST_CASE(eye_with_coarse_bins)
{
    Eye eye = nitideye::measure_eye(isi_trace(0.05), ui, window_start, window_stop, 32);
    CHECK_NEAR(eye.height, 0.300, 1e-9);
    CHECK_NEAR(eye.width_ui, 30.0 / 32.0, 1e-12);
    CHECK_NEAR(eye.centre / ps, 350.0, 1e-6);
}

// WORST RAILS IN EITHER ORDER

TEST_CASE(eye_worst_rails_either_order)
{
    std::vector<double> levels{0.5, -0.3, 0.1, -0.3, 0.3, -0.4, 0.3, -0.2, 0.3, -0.3, 0.3, -0.3};
    std::vector<double> reversed(levels.rbegin(), levels.rend());
    for (const std::vector<double>& order : {levels, reversed}) {
        Trace trace = synthetic::nrz(order, ui, 100 * ps, 5 * ps);
        Eye eye = nitideye::measure_eye(trace, ui, 0.0, trace.stop(), 64);
        CHECK_NEAR(eye.height, 0.1 + 0.2, 1e-9);
    }
}

TEST_CASE(eye_worst_excursion_first_or_last)
{
    std::vector<double> body{0.3, -0.3, 0.3, -0.3, 0.3, -0.3, 0.3, -0.3};
    std::vector<double> first{0.05, -0.08};
    first.insert(first.end(), body.begin(), body.end());
    std::vector<double> last = body;
    last.insert(last.end(), {0.05, -0.08});
    for (const std::vector<double>& levels : {first, last}) {
        Trace trace = synthetic::nrz(levels, ui, 100 * ps, 5 * ps);
        Eye eye = nitideye::measure_eye(trace, ui, 0.0, trace.stop(), 64);
        CHECK_NEAR(eye.height, 0.13, 1e-9);
    }
}

// OPEN RUNS

TEST_CASE(open_run_rules)
{
    using nitideye::longest_open_run;
    nitideye::OpenRun run = longest_open_run({1, 1, 0, 1, 1, 1, 0, 0});
    CHECK_EQUAL(run.start, 3u);
    CHECK_EQUAL(run.length, 3u);

    run = longest_open_run({1, 1, 0, 0, 1, 1, 0, 1});
    CHECK_EQUAL(run.start, 7u);
    CHECK_EQUAL(run.length, 3u);

    run = longest_open_run({0, 1, 1, 0, 1, 1, 0, 0});
    CHECK_EQUAL(run.start, 1u);
    CHECK_EQUAL(run.length, 2u);

    run = longest_open_run({1, 0, 1, 1, 0, 1, 1, 1});
    CHECK_EQUAL(run.start, 5u);
    CHECK_EQUAL(run.length, 4u);

    CHECK_EQUAL(longest_open_run({1, 1, 1, 1}).length, 4u);
    CHECK_EQUAL(longest_open_run({0, 0, 0, 0}).length, 0u);
}

// WINDOW

TEST_CASE(eye_ignores_bits_outside_window)
{
    std::vector<double> levels = synthetic::prbs_levels(381, 0.2, 0.05);
    levels[3] = 0.02;
    Trace trace = synthetic::nrz(levels, ui, 320 * ps, 5 * ps);
    Eye inside = nitideye::measure_eye(trace, ui, window_start, window_stop, 64);
    CHECK_NEAR(inside.height, 0.300, 1e-9);
    Eye with_glitch = nitideye::measure_eye(trace, ui, 0.0, window_stop, 64);
    CHECK(with_glitch.height < 0.2);
}

TEST_CASE(eye_without_transitions_is_closed)
{
    Trace flat({0.0, 10 * ui}, {0.2, 0.2});
    Eye eye = nitideye::measure_eye(flat, ui, 0.0, 10 * ui, 64);
    CHECK_EQUAL(eye.height, 0.0);
    CHECK_EQUAL(eye.width_ui, 0.0);
}

TEST_CASE(eye_rejects_bad_window)
{
    Trace trace = isi_trace(0.05);
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, ui, -1 * ps, window_stop, 64));
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, ui, window_start, trace.stop() + ps, 64));
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, ui, window_stop, window_start, 64));
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, ui, window_start, window_start + 0.5 * ui, 64));
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, 0.0, window_start, window_stop, 64));
    CHECK_INPUT_ERROR(nitideye::measure_eye(trace, ui, window_start, window_stop, 1));
}
