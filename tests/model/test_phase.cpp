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
