#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace nitideye {

using AmiInitFunction = long (*)(double*, long, long, double, double, char*, char**, void**, char**);
using AmiGetWaveFunction = long (*)(double*, long, double*, char**, void*);
using AmiCloseFunction = long (*)(void*);

struct AmiEntryPoints {
    AmiInitFunction init = nullptr;
    AmiGetWaveFunction get_wave = nullptr;
    AmiCloseFunction close = nullptr;
};

// A channel impulse in V/s on a uniform step, as channel/fit.py --impulse
// writes it (time_s,impulse_v_per_s rows under a header).
struct AmiImpulse {
    std::vector<double> values;
    double step = 0.0;
};

// The three entry points of a library loaded with dlopen, as a channel tool
// loads it. The library stays loaded.
AmiEntryPoints load_ami_library(const std::string& path);

AmiImpulse read_ami_impulse(const std::string& path);

// The Value of Ignore_Bits in an .ami file.
long read_ignore_bits(const std::string& ami_path);

// Ignore_Bits of nitideye_rx.ami beside the library, or 200 when there is no
// such file. A file that is there but gives no positive value fails.
long ignore_bits_beside(const std::string& library_path);

struct AmiConsistency {
    double init_eye_mv = 0.0;        // AMI_Init's statistical eye height, ISI only
    double getwave_eye_mv = 0.0;     // inner eye of AMI_GetWave's output on PRBS7
    double error_pct = 0.0;          // 100 |init - getwave| / getwave
    std::size_t bits_measured = 0;
};

// Init with noise and jitter set to zero, then GetWave on PRBS7 (bits less
// 0.5, convolved with the impulse) in blocks of 1024 samples, its eye taken
// over whole PRBS7 periods after ignore_bits, at least one period and at most
// `bits` bits.
AmiConsistency check_ami_consistency(const AmiEntryPoints& model, const std::string& plant_file,
                                     const AmiImpulse& impulse, long ignore_bits, std::size_t bits);

void print_ami_consistency(std::ostream& out, const AmiConsistency& result);

// The whole check of a library at library_path whose entry points are given,
// with its Ignore_Bits taken as ignore_bits_beside does.
void run_ami_check(const AmiEntryPoints& model, const std::string& library_path, const std::string& plant_file,
                   const std::string& impulse_file, std::size_t bits, std::ostream& out);

}  // namespace nitideye
