#include "check.hpp"
#include "model/prbs.hpp"
#include "model/waveform.hpp"

#include <algorithm>
#include <array>
#include <set>

using nitideye::Bits;

TEST_CASE(prbs7_first_bits)
{
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs7(0x7f, 35)),
                std::string("11111110000001000001100001010001111"));
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs7(0x01, 14)), std::string("00000010000011"));
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs7(0x40, 7)), std::string("1000000"));
}

TEST_CASE(prbs7_recurrence_and_period)
{
    for (unsigned seed = 1; seed < 128; ++seed) {
        Bits bits = nitideye::prbs7(seed, 400);
        for (unsigned i = 0; i < 7; ++i)
            CHECK_EQUAL(static_cast<unsigned>(bits[i]), (seed >> (6 - i)) & 1u);
        for (std::size_t n = 7; n < bits.size(); ++n)
            CHECK_EQUAL(bits[n], static_cast<std::uint8_t>(bits[n - 7] ^ bits[n - 6]));
        for (std::size_t n = 0; n + 127 < bits.size(); ++n)
            CHECK_EQUAL(bits[n + 127], bits[n]);
        CHECK_EQUAL(std::count(bits.begin(), bits.begin() + 127, 1), 64);
    }
}

TEST_CASE(prbs7_visits_every_state_once)
{
    nitideye::Prbs7 generator(0x5a);
    std::set<unsigned> states;
    for (int i = 0; i < 127; ++i) {
        states.insert(generator.state());
        generator.next();
    }
    CHECK_EQUAL(states.size(), 127u);
    CHECK_EQUAL(generator.state(), 0x5au);
}

TEST_CASE(prbs7_rejects_bad_seed)
{
    CHECK_INPUT_ERROR(nitideye::Prbs7(0));
    CHECK_INPUT_ERROR(nitideye::Prbs7(0x80));
}

TEST_CASE(prbs31_first_bits)
{
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs31(nitideye::prbs31_seed, 40)),
                std::string(31, '1') + std::string(9, '0'));
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs31(nitideye::prbs31_seed, 96)),
                std::string(31, '1') + std::string(28, '0') + "111" + std::string(25, '0') + "111111000");
    CHECK_EQUAL(nitideye::format_bits(nitideye::prbs31(0x40000000u, 64)),
                "1" + std::string(30, '0') + "1" + std::string(27, '0') + "10010");
}

TEST_CASE(prbs31_recurrence)
{
    for (std::uint32_t seed : {0x7fffffffu, 0x40000000u, 0x00000001u, 0x2545f491u}) {
        Bits bits = nitideye::prbs31(seed, 3000);
        for (unsigned i = 0; i < 31; ++i)
            CHECK_EQUAL(static_cast<unsigned>(bits[i]), (seed >> (30 - i)) & 1u);
        for (std::size_t n = 31; n < bits.size(); ++n)
            CHECK_EQUAL(bits[n], static_cast<std::uint8_t>(bits[n - 31] ^ bits[n - 28]));
    }
}

// The register is linear, so one step is the matrix whose column i is the
// step from state 1 << i. Its power 2^31 - 1, a prime, is the identity, and
// all ones, the only nonzero state that a shift could keep, moves. Every
// nonzero state therefore has the full period.
TEST_CASE(prbs31_period_is_two_to_the_31_less_one)
{
    using Matrix = std::array<std::uint32_t, 31>;
    auto apply = [](const Matrix& matrix, std::uint32_t state) {
        std::uint32_t result = 0;
        for (int i = 0; i < 31; ++i)
            if ((state >> i) & 1u)
                result ^= matrix[static_cast<std::size_t>(i)];
        return result;
    };
    auto product = [&](const Matrix& left, const Matrix& right) {
        Matrix result{};
        for (std::size_t j = 0; j < 31; ++j)
            result[j] = apply(left, right[j]);
        return result;
    };

    Matrix step{};
    Matrix power{};
    for (std::size_t i = 0; i < 31; ++i) {
        nitideye::Prbs31 generator(1u << i);
        generator.next();
        step[i] = generator.state();
        power[i] = 1u << i;
    }
    for (std::uint32_t exponent = 0x7fffffffu; exponent != 0; exponent >>= 1) {
        if (exponent & 1u)
            power = product(power, step);
        step = product(step, step);
    }
    for (std::size_t i = 0; i < 31; ++i)
        CHECK_EQUAL(power[i], 1u << i);

    nitideye::Prbs31 ones(0x7fffffffu);
    ones.next();
    CHECK(ones.state() != 0x7fffffffu);
}

TEST_CASE(prbs31_rejects_bad_seed)
{
    CHECK_INPUT_ERROR(nitideye::Prbs31(0));
    CHECK_INPUT_ERROR(nitideye::Prbs31(0x80000000u));
}

TEST_CASE(bits_round_trip)
{
    CHECK_EQUAL(nitideye::format_bits(nitideye::parse_bits("0110", "x")), std::string("0110"));
    CHECK_INPUT_ERROR(nitideye::parse_bits("01201", "x"));
    CHECK_INPUT_ERROR(nitideye::parse_bits("", "x"));
}
