#include "check.hpp"
#include "model/phase.hpp"

using nitideye::Trace;
using nitideye::Waveform;

namespace {

constexpr double ps = 1e-12;

// Falls through 0.9 V at 1100 ps and 1625 ps, rises at 1300 ps and 1900 ps.
Trace edge_clock()
{
    return Waveform::read(check::case_file("clock_edges.txt"), {"v(xs.ck0)"}).trace("v(xs.ck0)");
}

}  // namespace

TEST_CASE(fold_into_half_open_range)
{
    CHECK_NEAR(nitideye::fold_ui(0.25), 0.25, 1e-15);
    CHECK_NEAR(nitideye::fold_ui(1.25), 0.25, 1e-15);
    CHECK_NEAR(nitideye::fold_ui(-0.75), 0.25, 1e-15);
    CHECK_NEAR(nitideye::fold_ui(0.5), -0.5, 1e-15);
    CHECK_NEAR(nitideye::fold_ui(-0.5), -0.5, 1e-15);
    CHECK_NEAR(nitideye::fold_ui(2.7), -0.3, 1e-12);
}

TEST_CASE(phase_from_first_rising_crossing)
{
    // (1300 - 200) / 640 = 1.71875, which folds to -0.28125. The falling
    // crossing would give 0.40625 and a swapped sign 0.28125.
    CHECK_NEAR(nitideye::start_phase_ui(edge_clock(), 0.9, 1000 * ps, 0.0, 200 * ps, 640 * ps),
               -0.28125, 1e-9);
    CHECK_NEAR(nitideye::start_phase_ui(edge_clock(), 0.9, 1000 * ps, 100 * ps, 200 * ps, 640 * ps),
               -0.125, 1e-9);
    CHECK_NEAR(nitideye::start_phase_ui(edge_clock(), 0.9, 0.0, 0.0, 1300 * ps, 640 * ps), 0.0, 1e-9);
    CHECK_NEAR(nitideye::start_phase_ui(edge_clock(), 0.9, 1301 * ps, 0.0, 1300 * ps, 640 * ps),
               600.0 / 640.0 - 1.0, 1e-9);
}

TEST_CASE(phase_needs_a_crossing)
{
    CHECK_INPUT_ERROR(nitideye::start_phase_ui(edge_clock(), 0.9, 1950 * ps, 0.0, 200 * ps, 640 * ps));
    CHECK_INPUT_ERROR(nitideye::start_phase_ui(edge_clock(), 2.0, 0.0, 0.0, 200 * ps, 640 * ps));
    CHECK_INPUT_ERROR(nitideye::start_phase_ui(edge_clock(), 0.9, 0.0, 0.0, 200 * ps, 0.0));
}

// PHASE AT A GIVEN TIME

namespace {

constexpr double eye_centre = 5000 * ps;
constexpr double phase_ui_width = 640 * ps;

// Half-rate clock, 1280 ps period, high for 500 ps and low for 780 ps, 20 ps
// ramps, rising through 0.9 V at eye_centre + lead + 1280 k ps.
Trace offset_clock(double lead)
{
    std::vector<double> time{0.0};
    std::vector<double> value{0.0};
    for (int k = -3; k <= 3; ++k) {
        double rise = eye_centre + lead + 1280 * ps * k;
        for (double t : {rise - 10 * ps, rise + 10 * ps, rise + 490 * ps, rise + 510 * ps})
            time.push_back(t);
        value.insert(value.end(), {0.0, 1.8, 1.8, 0.0});
    }
    time.push_back(10000 * ps);
    value.push_back(0.0);
    return Trace(time, value, "v(xs.ck0)");
}

double phase_at(const Trace& clock, double at, double offset = 0.0)
{
    return nitideye::phase_at_ui(clock, 0.9, at, offset, eye_centre, phase_ui_width);
}

}  // namespace

// At 5700 ps the nearest rising crossing of the late clock is 604 ps away
// and the falling one only 104 ps, which would read -0.06875 UI.
TEST_CASE(phase_at_late_and_early_clocks)
{
    CHECK_NEAR(phase_at(offset_clock(96 * ps), 5700 * ps), 0.15, 1e-9);
    CHECK_NEAR(phase_at(offset_clock(-96 * ps), 5500 * ps), -0.15, 1e-9);
    CHECK_NEAR(phase_at(offset_clock(96 * ps), 5700 * ps, 64 * ps), 0.25, 1e-9);
    CHECK_NEAR(phase_at(offset_clock(96 * ps), 5700 * ps, -192 * ps), -0.15, 1e-9);
    CHECK_NEAR(phase_at(offset_clock(0.0), 5000 * ps), 0.0, 1e-9);
}

// Rising crossings at 1000, 2300 and 3650 ps fold to 0.5625 - 1, -0.40625
// and -0.296875 UI with the centre at 0.
TEST_CASE(phase_at_takes_the_nearest_rising_crossing)
{
    Trace clock({0.0, 990 * ps, 1010 * ps, 1500 * ps, 1520 * ps, 2290 * ps, 2310 * ps, 2900 * ps,
                 2920 * ps, 3640 * ps, 3660 * ps, 4500 * ps},
                {0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8}, "v(ck)");
    auto at = [&](double t) { return nitideye::phase_at_ui(clock, 0.9, t * ps, 0.0, 0.0, 640 * ps); };
    CHECK_NEAR(at(2900), -0.40625, 1e-9);
    CHECK_NEAR(at(3000), -0.296875, 1e-9);
    CHECK_NEAR(at(2975), -0.40625, 1e-9);
    CHECK_NEAR(at(0), 1000.0 / 640.0 - 2.0, 1e-9);
    CHECK_NEAR(at(4500), -0.296875, 1e-9);
}

TEST_CASE(phase_at_refusals)
{
    Trace clock = offset_clock(96 * ps);
    CHECK_INPUT_ERROR(phase_at(clock, 10001 * ps));
    CHECK_INPUT_ERROR(phase_at(clock, -1 * ps));
    CHECK_INPUT_ERROR(nitideye::phase_at_ui(clock, 2.0, 5700 * ps, 0.0, eye_centre, phase_ui_width));
    CHECK_INPUT_ERROR(nitideye::phase_at_ui(clock, 0.9, 5700 * ps, 0.0, eye_centre, 0.0));
}
