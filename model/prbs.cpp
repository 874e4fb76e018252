#include "prbs.hpp"

#include "waveform.hpp"

namespace nitideye {

Bits parse_bits(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw InputError(what + ": no bits");
    Bits bits;
    bits.reserve(text.size());
    for (char c : text) {
        if (c != '0' && c != '1')
            throw InputError(what + ": '" + std::string(1, c) + "' is not a bit");
        bits.push_back(static_cast<std::uint8_t>(c - '0'));
    }
    return bits;
}

std::string format_bits(const Bits& bits)
{
    std::string text;
    text.reserve(bits.size());
    for (std::uint8_t bit : bits)
        text += bit ? '1' : '0';
    return text;
}

Prbs7::Prbs7(unsigned seed) : state_(seed)
{
    if (seed == 0 || seed > 0x7f)
        throw InputError("PRBS7 seed must be a nonzero 7-bit value, got " + std::to_string(seed));
}

std::uint8_t Prbs7::next()
{
    std::uint8_t out = (state_ >> 6) & 1u;
    unsigned feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | feedback) & 0x7fu;
    return out;
}

Bits prbs7(unsigned seed, std::size_t count)
{
    Prbs7 generator(seed);
    Bits bits(count);
    for (std::uint8_t& bit : bits)
        bit = generator.next();
    return bits;
}

Prbs31::Prbs31(std::uint32_t seed) : state_(seed)
{
    if (seed == 0 || seed > 0x7fffffffu)
        throw InputError("PRBS31 seed must be a nonzero 31-bit value, got " + std::to_string(seed));
}

std::uint8_t Prbs31::next()
{
    std::uint8_t out = (state_ >> 30) & 1u;
    std::uint32_t feedback = ((state_ >> 30) ^ (state_ >> 27)) & 1u;
    state_ = ((state_ << 1) | feedback) & 0x7fffffffu;
    return out;
}

Bits prbs31(std::uint32_t seed, std::size_t count)
{
    Prbs31 generator(seed);
    Bits bits(count);
    for (std::uint8_t& bit : bits)
        bit = generator.next();
    return bits;
}

}  // namespace nitideye
