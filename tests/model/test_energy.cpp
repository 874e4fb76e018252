#include "check.hpp"
#include "model/energy.hpp"

using nitideye::Energy;
using nitideye::Trace;

namespace {

constexpr double ns = 1e-9;

// -10 mA for 1 ns on 1000 fine steps, then -30 mA for 1 ns on one step,
// with a 1 ps edge centred on 1 ns. A plain mean of the samples reads
// about -10 mA.
Trace square_current()
{
    std::vector<double> time;
    std::vector<double> value;
    for (int i = 0; i <= 1000; ++i) {
        time.push_back(0.9995 * ns * i / 1000.0);
        value.push_back(-10e-3);
    }
    time.push_back(1.0005 * ns);
    value.push_back(-30e-3);
    time.push_back(2.0 * ns);
    value.push_back(-30e-3);
    return Trace(time, value, "i(vdd)");
}

}  // namespace

TEST_CASE(energy_of_constant_current)
{
    Trace current({0.0, 0.1 * ns, 0.13 * ns, 2.0 * ns}, {-10e-3, -10e-3, -10e-3, -10e-3});
    Energy energy = nitideye::measure_energy(current, 1.8, 0.0, 2.0 * ns, 1.5e9);
    CHECK_NEAR(energy.power, 18e-3, 1e-12);
    CHECK_NEAR(energy.energy_per_bit, 12e-12, 1e-20);
}

TEST_CASE(energy_of_square_current)
{
    Energy whole = nitideye::measure_energy(square_current(), 1.8, 0.0, 2.0 * ns, 1.5e9);
    CHECK_NEAR(whole.power, 36e-3, 1e-10);
    CHECK_NEAR(whole.energy_per_bit, 24e-12, 1e-19);

    // 0.5 to 2 ns holds 35 mA ns of charge.
    Energy late = nitideye::measure_energy(square_current(), 1.8, 0.5 * ns, 2.0 * ns, 1.5e9);
    CHECK_NEAR(late.power, 1.8 * 35e-3 / 1.5, 1e-10);

    // A window ending inside the last step interpolates its end.
    Energy early = nitideye::measure_energy(square_current(), 1.8, 0.0, 1.5 * ns, 1.5e9);
    CHECK_NEAR(early.power, 1.8 * (9.995e-3 + 0.02e-3 + 30e-3 * 0.4995) / 1.5, 1e-10);
}

TEST_CASE(energy_sign_follows_source_current)
{
    Trace absorbed({0.0, 1.0 * ns}, {5e-3, 5e-3});
    Energy energy = nitideye::measure_energy(absorbed, 1.8, 0.0, 1.0 * ns, 1.5e9);
    CHECK_NEAR(energy.power, -9e-3, 1e-12);
}

TEST_CASE(energy_rejects_bad_input)
{
    CHECK_INPUT_ERROR(nitideye::measure_energy(square_current(), 1.8, 0.0, 2.1 * ns, 1.5e9));
    CHECK_INPUT_ERROR(nitideye::measure_energy(square_current(), 1.8, -0.1 * ns, 1.0 * ns, 1.5e9));
    CHECK_INPUT_ERROR(nitideye::measure_energy(square_current(), 1.8, 1.0 * ns, 1.0 * ns, 1.5e9));
    CHECK_INPUT_ERROR(nitideye::measure_energy(square_current(), 1.8, 0.0, 1.0 * ns, 0.0));
    CHECK_INPUT_ERROR(nitideye::measure_energy(square_current(), 0.0, 0.0, 1.0 * ns, 1.5e9));
}
