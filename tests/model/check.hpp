#pragma once

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Failure {
    std::string message;
};

void add_case(const char* name, void (*body)());
[[noreturn]] void fail(const char* file, int line, const std::string& message);

// Hand-written inputs and a scratch folder made for this run.
std::string case_file(const std::string& name);
std::string scratch_file(const std::string& name);

// Writes a wrdata-style file, time first, in ngspice's column layout.
void write_wave(const std::string& path, const std::vector<std::string>& names,
                const std::vector<double>& time, const std::vector<std::vector<double>>& columns);

struct Registrar {
    Registrar(const char* name, void (*body)()) { add_case(name, body); }
};

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)

#define TEST_CASE(name)                                                 \
    static void name();                                                 \
    static const check::Registrar CHECK_JOIN(name, _registrar)(#name, name); \
    static void name()

#define CHECK(condition)                                                \
    do {                                                                \
        if (!(condition))                                               \
            check::fail(__FILE__, __LINE__, "CHECK(" #condition ")");   \
    } while (false)

#define CHECK_EQUAL(actual, expected)                                   \
    do {                                                                \
        auto check_actual = (actual);                                   \
        auto check_expected = (expected);                               \
        if (!(check_actual == check_expected)) {                        \
            std::ostringstream check_text;                              \
            check_text << #actual << " is " << check_actual << ", expected " << check_expected; \
            check::fail(__FILE__, __LINE__, check_text.str());          \
        }                                                               \
    } while (false)

#define CHECK_NEAR(actual, expected, tolerance)                         \
    do {                                                                \
        double check_actual = (actual);                                 \
        double check_expected = (expected);                             \
        if (!(std::fabs(check_actual - check_expected) <= (tolerance))) { \
            std::ostringstream check_text;                              \
            check_text.precision(12);                                   \
            check_text << #actual << " is " << check_actual << ", expected " << check_expected \
                       << " within " << (tolerance);                    \
            check::fail(__FILE__, __LINE__, check_text.str());          \
        }                                                               \
    } while (false)

// The statement must throw nitideye::InputError, and nothing else.
#define CHECK_INPUT_ERROR(statement)                                    \
    do {                                                                \
        bool check_thrown = false;                                      \
        try {                                                           \
            statement;                                                  \
        } catch (const nitideye::InputError&) {                         \
            check_thrown = true;                                        \
        }                                                               \
        if (!check_thrown)                                              \
            check::fail(__FILE__, __LINE__, "no InputError from " #statement); \
    } while (false)
