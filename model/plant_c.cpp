#include "plant_c.h"

#include "plant.hpp"
#include "waveform.hpp"

#include <cmath>
#include <exception>
#include <map>
#include <new>
#include <string>

struct nitideye_plant {
    nitideye::Plant plant;
};

namespace {

constexpr double picosecond = 1e-12;
constexpr double microsecond = 1e-6;
constexpr double millivolt = 1e-3;

thread_local std::string last_error;

void set_error(const std::string& message)
{
    try {
        last_error = message;
    } catch (...) {
        last_error.clear();
    }
}

// Every entry point funnels through here so that no exception reaches C.
template <typename Result, typename Body>
Result guarded(Result on_error, Body body)
{
    try {
        return body();
    } catch (const std::bad_alloc&) {
        set_error("out of memory");
    } catch (const std::exception& error) {
        set_error(error.what());
    } catch (...) {
        set_error("unknown error");
    }
    return on_error;
}

bool valid(const nitideye_plant* plant)
{
    if (plant == nullptr) {
        set_error("null plant");
        return false;
    }
    return true;
}

bool flag(const std::string& name, double value)
{
    if (value != 0.0 && value != 1.0)
        throw nitideye::InputError(name + " must be 0 or 1");
    return value == 1.0;
}

// Counts above 2^53 would not survive the double, so they are refused.
long long whole_number(const std::string& name, double value)
{
    if (!std::isfinite(value) || value < 0.0 || value != std::floor(value) || value > 9007199254740992.0)
        throw nitideye::InputError(name + " must be a whole number from 0 to 2^53");
    return static_cast<long long>(value);
}

const std::map<std::string, nitideye::Slicer>& slicer_options()
{
    static const std::map<std::string, nitideye::Slicer> options = {
        {"slicer_offset_d0_mv", nitideye::Slicer::d0},
        {"slicer_offset_e0_mv", nitideye::Slicer::e0},
        {"slicer_offset_d1_mv", nitideye::Slicer::d1},
        {"slicer_offset_e1_mv", nitideye::Slicer::e1},
    };
    return options;
}

}  // namespace

extern "C" {

const char* nitideye_plant_error(void)
{
    return last_error.c_str();
}

nitideye_plant* nitideye_plant_open(const char* parameter_path, double data_ppm, unsigned seed)
{
    return guarded<nitideye_plant*>(nullptr, [&]() -> nitideye_plant* {
        if (parameter_path == nullptr) {
            set_error("null parameter path");
            return nullptr;
        }
        if (seed > 0x7f) {
            set_error("PRBS7 seed must be 0 or a 7-bit value, got " + std::to_string(seed));
            return nullptr;
        }
        return new nitideye_plant{nitideye::Plant(nitideye::read_plant_parameters(parameter_path),
                                                  data_ppm, seed)};
    });
}

int nitideye_plant_set(nitideye_plant* plant, const char* option, double value)
{
    return guarded(-1, [&]() {
        if (!valid(plant))
            return -1;
        std::string name = option == nullptr ? "" : option;
        auto slicer = slicer_options().find(name);
        if (name == "ring_scale") {
            plant->plant.set_ring_scale(value);
        } else if (name == "static_data") {
            plant->plant.set_static_data(flag(name, value));
        } else if (name == "start_phase_ui") {
            plant->plant.set_start_phase(value);
        } else if (name == "payload") {
            if (value != 7.0 && value != 31.0)
                throw nitideye::InputError("payload must be 7 or 31 (PRBS7 or PRBS31)");
            plant->plant.set_payload(static_cast<int>(value));
        } else if (name == "zero_input") {
            plant->plant.set_zero_input(flag(name, value));
        } else if (name == "inject_errors") {
            plant->plant.inject_errors(whole_number(name, value));
        } else if (name == "error_burst") {
            plant->plant.inject_error_burst(whole_number(name, value));
        } else if (name == "ring_stop_us") {
            plant->plant.stop_ring(value * microsecond);
        } else if (slicer != slicer_options().end()) {
            plant->plant.set_slicer_offset(slicer->second, value * millivolt);
        } else if (name == "sd_latched") {
            plant->plant.set_signal_detect_latched(flag(name, value));
        } else {
            set_error("unknown option \"" + name + "\"");
            return -1;
        }
        return 0;
    });
}

int nitideye_plant_word(nitideye_plant* plant, int band, int fine, int cdr_en,
                        unsigned* dout, unsigned* eout, double* period_ps)
{
    return guarded(-1, [&]() {
        if (!valid(plant))
            return -1;
        if (dout == nullptr || eout == nullptr || period_ps == nullptr) {
            set_error("null output pointer");
            return -1;
        }
        nitideye::PlantWord word;
        if (!plant->plant.next_word(band, fine, cdr_en != 0, word)) {
            *period_ps = word.period / picosecond;
            return 1;
        }
        *dout = word.dout;
        *eout = word.eout;
        *period_ps = word.period / picosecond;
        return 0;
    });
}

int nitideye_plant_signal_detect(const nitideye_plant* plant)
{
    return guarded(-1, [&]() { return valid(plant) ? (plant->plant.signal_detect() ? 1 : 0) : -1; });
}

double nitideye_plant_phase_ui(const nitideye_plant* plant)
{
    return guarded(std::nan(""), [&]() { return valid(plant) ? plant->plant.phase_ui() : std::nan(""); });
}

double nitideye_plant_time_ps(const nitideye_plant* plant)
{
    return guarded(std::nan(""),
                   [&]() { return valid(plant) ? plant->plant.time() / picosecond : std::nan(""); });
}

double nitideye_plant_frequency_hz(const nitideye_plant* plant, int band, int fine)
{
    return guarded(-1.0, [&]() { return valid(plant) ? plant->plant.frequency(band, fine) : -1.0; });
}

double nitideye_plant_word_launch_ps(const nitideye_plant* plant)
{
    return guarded(std::nan(""),
                   [&]() { return valid(plant) ? plant->plant.word_launch() / picosecond : std::nan(""); });
}

void nitideye_plant_close(nitideye_plant* plant)
{
    delete plant;
}

}  // extern "C"
