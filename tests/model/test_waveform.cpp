#include "check.hpp"
#include "model/waveform.hpp"

using nitideye::InputError;
using nitideye::Trace;
using nitideye::Waveform;

namespace {

const std::vector<std::string> limiter{"v(xs.lim_p)", "v(xs.lim_n)"};

}  // namespace

// READING

TEST_CASE(reads_ngspice_layout)
{
    Waveform wave = Waveform::read(check::case_file("ngspice_layout.txt"), {"i(vdd)", "v(xs.lim_p)"});
    CHECK_EQUAL(wave.time().size(), 5u);
    CHECK_NEAR(wave.time()[2], 2.5e-10, 1e-22);
    Trace current = wave.trace("i(vdd)");
    Trace positive = wave.trace("v(xs.lim_p)");
    CHECK_NEAR(current.value()[2], -2e-2, 1e-15);
    CHECK_NEAR(positive.value()[1], 1.25, 1e-12);
    CHECK_NEAR(positive.value()[4], 1.30, 1e-12);
}

TEST_CASE(selects_columns_without_case)
{
    Waveform wave = Waveform::read(check::case_file("ngspice_layout.txt"), {"V(XS.LIM_N)"});
    CHECK_NEAR(wave.trace("v(xs.lim_n)").value()[2], 1.20, 1e-12);
}

TEST_CASE(interpolates_and_differences)
{
    Waveform wave = Waveform::read(check::case_file("ngspice_layout.txt"), limiter);
    Trace positive = wave.trace("v(xs.lim_p)");
    CHECK_NEAR(positive.at(1.75e-10), 1.325, 1e-12);
    CHECK_NEAR(positive.at(0.0), 1.20, 1e-12);
    CHECK_NEAR(positive.at(5e-10), 1.30, 1e-12);

    Trace differential = nitideye::difference(positive, wave.trace("v(xs.lim_n)"));
    CHECK_NEAR(differential.at(0.0), -0.20, 1e-12);
    CHECK_NEAR(differential.at(3e-10), 0.20, 1e-12);
    CHECK_INPUT_ERROR(differential.at(5.01e-10));
    CHECK_INPUT_ERROR(differential.at(-1e-12));
}

TEST_CASE(rising_crossing_only)
{
    Trace clock = Waveform::read(check::case_file("clock_edges.txt"), {"v(xs.ck0)"}).trace("v(xs.ck0)");
    std::vector<double> edges = clock.rising_crossings(0.9, 0.0, 1.0);
    CHECK_EQUAL(edges.size(), 2u);
    CHECK_NEAR(edges[0], 1.30e-9, 1e-18);
    CHECK_NEAR(edges[1], 1.90e-9, 1e-18);
    CHECK_EQUAL(clock.rising_crossings(0.9, 1.31e-9, 1.0).size(), 1u);
    CHECK(clock.rising_crossings(0.9, 0.0, 1.29e-9).empty());
}

// GARBLED FILES

TEST_CASE(rejects_missing_column)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("ngspice_layout.txt"), {"v(xs.lim_q)"}));
}

TEST_CASE(rejects_wrong_field_count)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("short_row.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("long_row.txt"), limiter));
}

TEST_CASE(rejects_bad_number)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("bad_number.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("nan_field.txt"), limiter));
}

TEST_CASE(rejects_short_file)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("one_row.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("header_only.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("empty.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("no_such_file.txt"), limiter));
}

TEST_CASE(rejects_time_not_increasing)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("time_repeated.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("time_backwards.txt"), limiter));
}

TEST_CASE(rejects_bad_header)
{
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("no_singlescale.txt"), limiter));
    CHECK_INPUT_ERROR(Waveform::read(check::case_file("no_names.txt"), limiter));
}

TEST_CASE(trace_checks_its_samples)
{
    CHECK_INPUT_ERROR(Trace({0.0, 1.0}, {0.0}));
    CHECK_INPUT_ERROR(Trace({0.0}, {0.0}));
    CHECK_INPUT_ERROR(Trace({0.0, 1.0, 1.0}, {0.0, 1.0, 2.0}));
    CHECK_INPUT_ERROR(nitideye::difference(Trace({0.0, 1.0}, {0.0, 1.0}), Trace({0.0, 2.0}, {0.0, 1.0})));
}

TEST_CASE(splits_column_lists)
{
    std::vector<std::string> names = nitideye::split_column_list("v(dout0),v(a,b),v(dout1)");
    CHECK_EQUAL(names.size(), 3u);
    CHECK_EQUAL(names[1], std::string("v(a,b)"));
    CHECK_EQUAL(names[2], std::string("v(dout1)"));
    CHECK_INPUT_ERROR(nitideye::split_column_list("v(dout0),,v(dout1)"));
    CHECK_INPUT_ERROR(nitideye::split_column_list("v(dout0"));
}

TEST_CASE(parses_numbers_strictly)
{
    CHECK_NEAR(nitideye::parse_number("-1.5e-12", "x"), -1.5e-12, 1e-27);
    CHECK_INPUT_ERROR(nitideye::parse_number("1.5ps", "x"));
    CHECK_INPUT_ERROR(nitideye::parse_number("", "x"));
    CHECK_INPUT_ERROR(nitideye::parse_number("inf", "x"));
    CHECK_INPUT_ERROR(nitideye::parse_number("1e999", "x"));
}
