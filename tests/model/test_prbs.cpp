#include "check.hpp"
#include "model/prbs.hpp"
#include "model/waveform.hpp"

#include <algorithm>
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

TEST_CASE(bits_round_trip)
{
    CHECK_EQUAL(nitideye::format_bits(nitideye::parse_bits("0110", "x")), std::string("0110"));
    CHECK_INPUT_ERROR(nitideye::parse_bits("01201", "x"));
    CHECK_INPUT_ERROR(nitideye::parse_bits("", "x"));
}
