#include "check.hpp"
#include "model/chain.hpp"

#include <algorithm>

namespace {

constexpr double ps = 1e-12;
constexpr double pi = 3.14159265358979323846;

// Step response of 0.8 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), the CTLE of plant_ctle.txt
double ctle_step(double t)
{
    if (t <= 0)
        return 0.0;
    double wz = 2 * pi * 100e6;
    double wp1 = 2 * pi * 1e9;
    double wp2 = 2 * pi * 20e9;
    double c1 = wp2 * (wp1 - wz) / (wz * (wp2 - wp1));
    double c2 = wp1 * (wz - wp2) / (wz * (wp2 - wp1));
    return 0.8 * (1 + c1 * std::exp(-wp1 * t) + c2 * std::exp(-wp2 * t));
}

nitideye::PlantParameters plant(const std::string& name)
{
    return nitideye::read_plant_parameters(check::case_file(name));
}

}  // namespace

// KNOWN RESPONSES

// A 10 mV pad step that rises over the sample before 100 ps is centred on
// 99.5 ps. The CTLE delay adds 30 ps at the limiter input and the limiter
// delay 20 ps more at the slicer.
TEST_CASE(chain_step_through_the_ctle)
{
    std::vector<double> pad(20000);
    for (std::size_t n = 0; n < pad.size(); ++n)
        pad[n] = n >= 100 ? 10e-3 : 0.0;
    nitideye::ChainWaves waves = nitideye::FrontEndChain(plant("plant_ctle.txt"), 1 * ps).run(pad);
    CHECK_EQUAL(waves.limiter_input.size(), pad.size());
    CHECK_EQUAL(waves.slicer_input.size(), pad.size());

    double peak = *std::max_element(waves.limiter_input.begin(), waves.limiter_input.end());
    CHECK(peak > 4 * 0.8 * 10e-3);
    for (double t : {150.0, 200.0, 300.0, 1000.0, 10000.0}) {
        double expected = 10e-3 * ctle_step((t - 129.5) * ps);
        CHECK_NEAR(waves.limiter_input[static_cast<std::size_t>(t)], expected, 2e-3 * peak);
    }
    CHECK_EQUAL(waves.limiter_input[129], 0.0);
    CHECK_NEAR(waves.limiter_input.back(), 0.8 * 10e-3, 1e-7);
    for (std::size_t n = 20; n < pad.size(); n += 37)
        CHECK_NEAR(waves.slicer_input[n], waves.limiter_input[n - 20], 1e-3 * peak);
}

// A pad held at 0.3 V from the first sample on gives no start-up step at
// either node, the limiter output taking the curve's value at once.
TEST_CASE(chain_starts_settled)
{
    nitideye::PlantParameters tt = plant("plant_tt.txt");
    std::vector<double> pad(5000, 0.3);
    nitideye::ChainWaves waves = nitideye::FrontEndChain(tt, 2 * ps).run(pad);
    double input = tt.ctle_gain * 0.3;
    double output = nitideye::LimiterCurve(tt.limiter_in, tt.limiter_out)(input);
    CHECK(output < 0.95 * tt.limiter_out.back());
    for (std::size_t n = 0; n < pad.size(); n += 499) {
        CHECK_NEAR(waves.limiter_input[n], input, 1e-12);
        CHECK_NEAR(waves.slicer_input[n], output, 1e-12);
    }
}

// The curve clamps at its end, so a pad far beyond the limiter's range
// settles at the last output point.
TEST_CASE(chain_limits_with_the_curve)
{
    nitideye::PlantParameters tt = plant("plant_tt.txt");
    std::vector<double> pad(4000, 0.0);
    for (std::size_t n = 1000; n < pad.size(); ++n)
        pad[n] = n < 2500 ? 3.0 : -3.0;
    nitideye::ChainWaves waves = nitideye::FrontEndChain(tt, 2 * ps).run(pad);
    CHECK_NEAR(waves.slicer_input[0], 0.0, 1e-12);
    CHECK_NEAR(waves.slicer_input[2400], tt.limiter_out.back(), 1e-9);
    CHECK_NEAR(waves.slicer_input[3999], tt.limiter_out.front(), 1e-9);
    CHECK(nitideye::FrontEndChain(tt, 2 * ps).run({}).slicer_input.empty());
}
