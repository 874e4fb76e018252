#include "plant_c.h"

#include "plant.hpp"

#include <cmath>
#include <exception>
#include <new>
#include <string>

struct nitideye_plant {
    nitideye::Plant plant;
};

namespace {

constexpr double picosecond = 1e-12;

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
        if (name == "ring_scale") {
            plant->plant.set_ring_scale(value);
        } else if (name == "static_data") {
            if (value != 0.0 && value != 1.0) {
                set_error("static_data must be 0 or 1");
                return -1;
            }
            plant->plant.set_static_data(value == 1.0);
        } else if (name == "start_phase_ui") {
            plant->plant.set_start_phase(value);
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
            *period_ps = 0.0;
            return 1;
        }
        *dout = word.dout;
        *eout = word.eout;
        *period_ps = word.period / picosecond;
        return 0;
    });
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
