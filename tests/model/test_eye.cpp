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

// A SINGLE SAMPLE ON THE WRONG SIDE

namespace {

constexpr double notch_phase = 200 * ps;   // bin 20 of 64, well before the reference

// PRBS7 at +-0.3 V with 40 ps ramps, and one bit in the middle of a run of
// three equal bits given a 10 ps notch to `level` at the notch phase.
Trace notched_trace(bool one, double level, bool notched)
{
    std::vector<double> levels = synthetic::prbs_levels(254, 0.3, 0.0);
    Trace base = synthetic::nrz(levels, ui, 40 * ps, 5 * ps);
    if (!notched)
        return base;
    std::size_t k = 100;
    while ((levels[k - 1] > 0) != one || (levels[k] > 0) != one || (levels[k + 1] > 0) != one)
        ++k;
    double centre = static_cast<double>(k) * ui + notch_phase;
    double flat = levels[k];

    std::vector<double> time;
    std::vector<double> value;
    for (std::size_t i = 0; i < base.time().size(); ++i) {
        if (base.time()[i] > centre && time.back() < centre) {
            for (double offset : {-15.0, -5.0, 5.0, 15.0}) {
                time.push_back(centre + offset * ps);
                value.push_back(std::fabs(offset) < 10.0 ? level : flat);
            }
        }
        time.push_back(base.time()[i]);
        value.push_back(base.value()[i]);
    }
    return Trace(time, value, "notched");
}

void check_notch_closes_its_bin(bool one, double level)
{
    Eye clean = nitideye::measure_eye(notched_trace(one, level, false), ui, 0.0, 254 * ui, 64);
    Eye notched = nitideye::measure_eye(notched_trace(one, level, true), ui, 0.0, 254 * ui, 64);
    CHECK(notched.reference_phase > 300 * ps);
    CHECK(clean.opening[20] > 0.5);
    CHECK_EQUAL(notched.opening[20], 0.0);
    CHECK(notched.opening[19] > 0.0);
    CHECK(notched.opening[21] > 0.0);
    CHECK_NEAR(notched.height, clean.height, 1e-9);
    CHECK(notched.width_ui < clean.width_ui);
}

}  // namespace

// Without the rule for ones, the notch at -0.05 V would still leave the bin
// open by 0.25 V, because every 0 there lies at -0.3 V.
TEST_CASE(eye_one_on_wrong_side_closes_bin)
{
    check_notch_closes_its_bin(true, -0.05);
}

TEST_CASE(eye_zero_on_wrong_side_closes_bin)
{
    check_notch_closes_its_bin(false, 0.05);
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
