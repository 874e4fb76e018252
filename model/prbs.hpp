#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace nitideye {

using Bits = std::vector<std::uint8_t>;  // one bit an element, 0 or 1, first bit first

Bits parse_bits(const std::string& text, const std::string& what);
std::string format_bits(const Bits& bits);

// PRBS7, x^7 + x^6 + 1, period 127.
//
// Bit order: the seed is the first seven bits of the sequence, most
// significant bit first, so b[0] is bit 6 of the seed and b[6] is bit 0.
// Every later bit is b[n] = b[n-7] xor b[n-6]. As a register, this is a
// 7-bit shift register that outputs its bit 6, shifts left and takes
// bit 6 xor bit 5 into bit 0. Seed 0x7f gives 1111111 0000001 0000011 ...
class Prbs7 {
public:
    explicit Prbs7(unsigned seed);

    std::uint8_t next();
    unsigned state() const { return state_; }

private:
    unsigned state_;
};

Bits prbs7(unsigned seed, std::size_t count);

constexpr std::uint32_t prbs31_seed = 0x7fffffffu;

// PRBS31, x^31 + x^28 + 1, period 2^31 - 1, in the bit order of Prbs7: the
// seed is the first 31 bits, most significant bit first, and every later
// bit is b[n] = b[n-31] xor b[n-28].
class Prbs31 {
public:
    explicit Prbs31(std::uint32_t seed = prbs31_seed);

    std::uint8_t next();
    std::uint32_t state() const { return state_; }

private:
    std::uint32_t state_;
};

Bits prbs31(std::uint32_t seed, std::size_t count);

}  // namespace nitideye
