#include "check.hpp"
#include "model/plant.hpp"
#include "model/plant_c.h"
#include "model/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <limits>
#include <string>
#include <vector>

using nitideye::Bits;
using nitideye::Plant;
using nitideye::PlantParameters;
using nitideye::PlantWord;
using nitideye::Slicer;
using nitideye::Transmitter;

namespace {

constexpr double ps = 1e-12;
constexpr double mv = 1e-3;
constexpr double ui = 666.667 * ps;
constexpr double stopped_word = 8 * ui;

PlantParameters ideal()
{
    return nitideye::read_plant_parameters(check::case_file("plant_ideal.txt"));
}

// Words at band 15, fine 128 (750 MHz, 8 bits a word on the ideal plant).
std::vector<PlantWord> run(Plant& plant, int words, bool cdr_enable = false)
{
    std::vector<PlantWord> result;
    PlantWord word;
    for (int n = 0; n < words; ++n) {
        CHECK(plant.next_word(15, 128, cdr_enable, word));
        result.push_back(word);
    }
    return result;
}

Bits data_bits(const std::vector<PlantWord>& words)
{
    Bits bits;
    for (const PlantWord& word : words)
        for (int i = 0; i < 8; ++i)
            bits.push_back(static_cast<std::uint8_t>((word.dout >> i) & 1u));
    return bits;
}

// Offset of the received bits in a reference sequence, or -1.
long find_offset(const Bits& received, const Bits& reference, std::size_t most)
{
    for (std::size_t offset = 0; offset < most && offset + received.size() <= reference.size(); ++offset)
        if (std::equal(received.begin(), received.end(), reference.begin() + static_cast<long>(offset)))
            return static_cast<long>(offset);
    return -1;
}

// True when bits[first..] equal the PRBS7 of seed 0x7f from position start on.
bool follows_prbs7(const Bits& bits, std::size_t first, long start)
{
    Bits reference = nitideye::prbs7(0x7f, 127);
    for (std::size_t j = first; j < bits.size(); ++j)
        if (bits[j] != reference[static_cast<std::size_t>((start + static_cast<long>(j)) % 127)])
            return false;
    return true;
}

int set(nitideye_plant* plant, const char* option, double value)
{
    return nitideye_plant_set(plant, option, value);
}

bool refused(nitideye_plant* plant, const char* option, double value)
{
    return set(plant, option, value) == -1 && std::strstr(nitideye_plant_error(), option) != nullptr;
}

}  // namespace

// PAYLOAD

TEST_CASE(transmitter_switches_payload_on_the_next_bit)
{
    Bits long_reference = nitideye::prbs31(nitideye::prbs31_seed, 200);
    Bits short_reference = nitideye::prbs7(0x7f, 200);
    Transmitter transmitter(0x7f);
    transmitter.set_payload(31);
    for (int k = 0; k < 40; ++k)
        CHECK_EQUAL(transmitter.level(k), k < 31 ? 1.0 : -1.0);
    transmitter.set_payload(7);
    for (int k = 40; k < 100; ++k)
        CHECK_EQUAL(transmitter.level(k), short_reference[k] ? 1.0 : -1.0);
    transmitter.set_payload(31);
    for (int k = 100; k < 200; ++k)
        CHECK_EQUAL(transmitter.level(k), long_reference[k] ? 1.0 : -1.0);
    CHECK_EQUAL(transmitter.level(35), -1.0);
    CHECK_INPUT_ERROR(transmitter.set_payload(8));
    CHECK_INPUT_ERROR(transmitter.set_payload(0));
}

TEST_CASE(plant_receives_prbs31_in_time_with_the_transmitter)
{
    Plant reference(ideal(), 0.0, 0);
    reference.set_start_phase(0.25);
    reference.set_payload(31);
    Bits received = data_bits(run(reference, 100));
    for (std::size_t n = 31; n < received.size(); ++n)
        CHECK_EQUAL(received[n], static_cast<std::uint8_t>(received[n - 31] ^ received[n - 28]));
    Bits sent = nitideye::prbs31(nitideye::prbs31_seed, 2000);
    long offset = find_offset(received, sent, 1000);
    CHECK(offset > 0);

    // Switched mid-run, each payload carries on from the position of the bit.
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.25);
    std::vector<PlantWord> words = run(plant, 30);
    plant.set_payload(31);
    std::vector<PlantWord> later = run(plant, 30);
    plant.set_payload(7);
    std::vector<PlantWord> last = run(plant, 30);
    words.insert(words.end(), later.begin(), later.end());
    words.insert(words.end(), last.begin(), last.end());
    Bits mixed = data_bits(words);
    CHECK(follows_prbs7(Bits(mixed.begin(), mixed.begin() + 240), 0, offset));
    CHECK(std::equal(mixed.begin() + 256, mixed.begin() + 480, sent.begin() + offset + 256));
    CHECK(follows_prbs7(mixed, 496, offset));
}

// STATIC DATA AND ZERO INPUT

TEST_CASE(static_data_holds_and_releases_mid_run)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.15);
    Bits before = data_bits(run(plant, 20));
    long offset = find_offset(before, nitideye::prbs7(0x7f, 400), 127);
    CHECK(offset >= 0);

    plant.set_static_data(true);
    std::vector<PlantWord> held = run(plant, 20);
    for (std::size_t n = 2; n < held.size(); ++n) {
        CHECK_EQUAL(held[n].dout, 0u);
        CHECK_EQUAL(held[n].eout, 0u);
    }

    plant.set_static_data(false);
    Bits after = data_bits(run(plant, 20));
    CHECK(follows_prbs7(after, 16, offset + 320));
    CHECK(!follows_prbs7(after, 16, offset + 160));
}

TEST_CASE(zero_input_idles_the_transmitter_until_released)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.15);
    CHECK(!plant.signal_detect());
    Bits before = data_bits(run(plant, 20));
    CHECK(plant.signal_detect());
    long offset = find_offset(before, nitideye::prbs7(0x7f, 400), 127);

    plant.set_zero_input(true);
    run(plant, 12);
    for (int n = 0; n < 20; ++n) {
        run(plant, 1);
        CHECK(!plant.signal_detect());
    }

    plant.set_zero_input(false);
    Bits after = data_bits(run(plant, 20));
    CHECK(plant.signal_detect());
    CHECK(follows_prbs7(after, 16, offset + 52 * 8));

    // Neither static data nor zero input has a signal.
    Plant idle(ideal(), 0.0, 0);
    idle.set_static_data(true);
    idle.set_zero_input(true);
    run(idle, 3);
    CHECK(!idle.signal_detect());
    idle.set_zero_input(false);
    run(idle, 12);
    CHECK(!idle.signal_detect());
}

// ERROR INJECTION

TEST_CASE(injected_errors_flip_bit_3_every_8th_word_only)
{
    Plant reference(ideal(), 0.0, 0);
    Plant plant(ideal(), 0.0, 0);
    reference.set_start_phase(0.15);
    plant.set_start_phase(0.15);
    std::vector<PlantWord> clean = run(reference, 120, true);

    std::vector<PlantWord> words = run(plant, 10, true);
    plant.inject_errors(5);
    std::vector<PlantWord> more = run(plant, 10, true);
    words.insert(words.end(), more.begin(), more.end());

    // Replaces the three left, and the spacing from the last flip still holds.
    plant.inject_errors(2);
    more = run(plant, 100, true);
    words.insert(words.end(), more.begin(), more.end());
    CHECK_NEAR(plant.phase_ui(), reference.phase_ui(), 1e-15);

    std::vector<int> flipped;
    int flips = 0;
    for (std::size_t n = 0; n < words.size(); ++n) {
        unsigned difference = words[n].dout ^ clean[n].dout;
        CHECK(difference == 0u || difference == 8u);
        CHECK_EQUAL(words[n].eout, clean[n].eout);
        CHECK_EQUAL(words[n].period, clean[n].period);
        if (difference != 0u)
            flipped.push_back(static_cast<int>(n));
        flips += difference != 0u;
    }
    CHECK_EQUAL(flips, 4);
    CHECK(flipped == std::vector<int>({10, 18, 26, 34}));

    // No two flips in consecutive 16-bit words, however the words pair up.
    for (int pairing = 0; pairing < 2; ++pairing)
        for (std::size_t i = 1; i < flipped.size(); ++i)
            CHECK((flipped[i] + pairing) / 2 - (flipped[i - 1] + pairing) / 2 > 1);

    // A count of 0 cancels the rest.
    plant.inject_errors(3);
    plant.inject_errors(0);
    std::vector<PlantWord> quiet = run(plant, 30, true);
    std::vector<PlantWord> quiet_clean = run(reference, 30, true);
    for (std::size_t n = 0; n < quiet.size(); ++n)
        CHECK_EQUAL(quiet[n].dout, quiet_clean[n].dout);
    CHECK_INPUT_ERROR(plant.inject_errors(-1));
}

TEST_CASE(error_burst_inverts_five_words_of_every_eight)
{
    Plant reference(ideal(), 0.0, 0);
    Plant plant(ideal(), 0.0, 0);
    std::vector<PlantWord> clean = run(reference, 60, true);
    std::vector<PlantWord> words = run(plant, 3, true);
    plant.inject_error_burst(20);
    std::vector<PlantWord> more = run(plant, 57, true);
    words.insert(words.end(), more.begin(), more.end());

    std::vector<int> inverted;
    for (std::size_t n = 0; n < words.size(); ++n) {
        unsigned data = words[n].dout ^ clean[n].dout;
        unsigned edge = words[n].eout ^ clean[n].eout;
        CHECK(data == 0u || data == 0xffu);
        CHECK_EQUAL(edge, data);
        CHECK_EQUAL(words[n].period, clean[n].period);
        if (data != 0u)
            inverted.push_back(static_cast<int>(n));
    }
    CHECK(inverted == std::vector<int>({3, 4, 5, 6, 7, 11, 12, 13, 14, 15, 19, 20, 21, 22}));

    // Never four 16-bit words with errors in a row, however the words pair up.
    for (int pairing = 0; pairing < 2; ++pairing) {
        int run_length = 0;
        int longest = 0;
        for (int pair = 0; pair < 30; ++pair) {
            int first = 2 * pair - pairing;
            bool bad = std::count(inverted.begin(), inverted.end(), first)
                    || std::count(inverted.begin(), inverted.end(), first + 1);
            run_length = bad ? run_length + 1 : 0;
            longest = std::max(longest, run_length);
        }
        CHECK_EQUAL(longest, 3);
    }
    CHECK_INPUT_ERROR(plant.inject_error_burst(-1));
}

TEST_CASE(injected_error_count_against_a_clean_run)
{
    Plant reference(ideal(), 0.0, 0);
    Plant plant(ideal(), 0.0, 0);
    plant.inject_errors(7);
    std::vector<PlantWord> clean = run(reference, 200, true);
    std::vector<PlantWord> words = run(plant, 200, true);
    int flips = 0;
    for (std::size_t n = 0; n < words.size(); ++n)
        for (int i = 0; i < 8; ++i)
            flips += ((words[n].dout ^ clean[n].dout) >> i) & 1u;
    CHECK_EQUAL(flips, 7);
}

// RING STOP

TEST_CASE(ring_stop_lasts_its_duration_and_the_data_moves_on)
{
    for (double words : {9.5, 10.0}) {
        Plant plant(ideal(), 0.0, 0);
        plant.set_start_phase(0.25);
        Bits before = data_bits(run(plant, 20));
        long offset = find_offset(before, nitideye::prbs7(0x7f, 400), 127);
        CHECK(offset >= 0);
        double time = plant.time();
        double phase = plant.phase_ui();

        plant.stop_ring(words * stopped_word);
        PlantWord word;
        word.dout = 0x5a;
        int stopped = 0;
        while (!plant.next_word(15, 128, false, word) && stopped < 100) {
            ++stopped;
            CHECK_NEAR(word.period, stopped_word, 1e-20);
            CHECK_EQUAL(word.dout, 0x5au);
            CHECK(plant.signal_detect());
        }
        CHECK_EQUAL(stopped, 10);
        CHECK_NEAR(plant.time(), time + 10 * stopped_word + word.period, 1e-17);
        CHECK_NEAR(plant.phase_ui(), phase, 1e-5);

        // Bits 80 bits on from where they stopped, so 20 words with no stop
        // would have read 80 bits less.
        std::vector<PlantWord> later = run(plant, 19);
        later.insert(later.begin(), word);
        Bits after = data_bits(later);
        CHECK(follows_prbs7(after, 0, offset + 160 + 80));
        CHECK(!follows_prbs7(after, 0, offset + 160 + 160));
    }
    Plant plant(ideal(), 0.0, 0);
    CHECK_INPUT_ERROR(plant.stop_ring(0.0));
    CHECK_INPUT_ERROR(plant.stop_ring(-1e-6));
    CHECK_INPUT_ERROR(plant.stop_ring(std::nan("")));
    CHECK_INPUT_ERROR(plant.stop_ring(std::numeric_limits<double>::infinity()));
}

TEST_CASE(setting_made_during_a_stop_acts_at_its_own_time)
{
    Plant plant(ideal(), 0.0, 0);
    run(plant, 10);
    plant.stop_ring(40 * stopped_word);
    PlantWord word;
    CHECK(!plant.next_word(15, 128, false, word));
    plant.set_zero_input(true);
    // The detector follows the input through the stop, so sd falls once the
    // release time has passed, not when the ring restarts.
    for (int n = 1; n < 6; ++n)
        CHECK(!plant.next_word(15, 128, false, word));
    CHECK(plant.signal_detect());
    for (int n = 6; n < 40; ++n)
        CHECK(!plant.next_word(15, 128, false, word));
    CHECK(!plant.signal_detect());
}

TEST_CASE(zero_ring_scale_waits_a_word_a_call_for_ever)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_start_phase(0.25);
    Bits before = data_bits(run(plant, 20));
    long offset = find_offset(before, nitideye::prbs7(0x7f, 400), 127);
    double time = plant.time();
    plant.set_ring_scale(0.0);
    PlantWord word;
    for (int n = 0; n < 500; ++n) {
        CHECK(!plant.next_word(15, 128, false, word));
        CHECK_NEAR(word.period, stopped_word, 1e-20);
    }
    CHECK_NEAR(plant.time(), time + 500 * stopped_word, 1e-15);
    plant.set_ring_scale(1.0);
    CHECK(follows_prbs7(data_bits(run(plant, 10)), 0, offset + 160 + 4000));
}

// SLICER OFFSETS

// Static data puts -300 mV on the limiter input, so -650 mV on every slicer.
TEST_CASE(slicer_offset_moves_its_own_slicer_with_its_sign)
{
    const unsigned own_dout[] = {0x55, 0x00, 0xaa, 0x00};
    const unsigned own_eout[] = {0x00, 0x55, 0x00, 0xaa};
    for (int slicer = 0; slicer < 4; ++slicer) {
        for (double offset : {-655.0, -645.0}) {
            Plant plant(ideal(), 0.0, 0);
            plant.set_static_data(true);
            plant.set_slicer_offset(static_cast<Slicer>(slicer), offset * mv);
            std::vector<PlantWord> words = run(plant, 10);
            bool flipped = offset < -650.0;
            for (const PlantWord& word : words) {
                CHECK_EQUAL(word.dout, flipped ? own_dout[slicer] : 0u);
                CHECK_EQUAL(word.eout, flipped ? own_eout[slicer] : 0u);
            }
        }
    }

    // On data a slicer held above or below its whole input range reads all 0 or all 1,
    // and the other three read as before.
    Plant reference(ideal(), 0.0, 0);
    std::vector<PlantWord> clean = run(reference, 40);
    for (int slicer = 0; slicer < 4; ++slicer) {
        unsigned dout_mask = own_dout[slicer];
        unsigned eout_mask = own_eout[slicer];
        for (double offset : {1000.0, -1000.0}) {
            Plant plant(ideal(), 0.0, 0);
            plant.set_slicer_offset(static_cast<Slicer>(slicer), offset * mv);
            std::vector<PlantWord> words = run(plant, 40);
            unsigned dout_own = offset > 0 ? 0u : dout_mask;
            unsigned eout_own = offset > 0 ? 0u : eout_mask;
            for (std::size_t n = 0; n < words.size(); ++n) {
                CHECK_EQUAL(words[n].dout & dout_mask, dout_own);
                CHECK_EQUAL(words[n].eout & eout_mask, eout_own);
                CHECK_EQUAL(words[n].dout & ~dout_mask, clean[n].dout & ~dout_mask);
                CHECK_EQUAL(words[n].eout & ~eout_mask, clean[n].eout & ~eout_mask);
            }
        }
    }
    Plant plant(ideal(), 0.0, 0);
    CHECK_INPUT_ERROR(plant.set_slicer_offset(Slicer::e1, std::nan("")));
    CHECK_INPUT_ERROR(plant.set_slicer_offset(Slicer::d0, std::numeric_limits<double>::infinity()));
}

// SIGNAL DETECT

// Plant time from now until sd reads the given level, run a word at a time,
// or a negative time when it never does within the words given.
double time_to_detect(Plant& plant, bool level, int most = 200)
{
    double start = plant.time();
    PlantWord word;
    for (int n = 0; n < most; ++n) {
        plant.next_word(15, 128, false, word);
        if (plant.signal_detect() == level)
            return plant.time() - start;
    }
    return -1.0;
}

PlantParameters ideal_detector(double assert_mv, double release_mv, double assert_ns, double release_ns)
{
    PlantParameters p = ideal();
    p.sd_assert = assert_mv * mv;
    p.sd_release = release_mv * mv;
    p.sd_assert_time = assert_ns * 1e-9;
    p.sd_release_time = release_ns * 1e-9;
    return p;
}

// A word of 8 bits lasts 5.33 ns and the detector reads blocks of 8 bits, so
// an edge comes up to four words after its time, counted from the call that
// changed the input, whose bits are already on their way.
TEST_CASE(signal_detect_switches_after_its_own_assert_and_release_times)
{
    for (double assert_ns : {5.0, 30.0}) {
        for (double release_ns : {40.0, 80.0}) {
            Plant plant(ideal_detector(100.0, 60.0, assert_ns, release_ns), 0.0, 0);
            CHECK(!plant.signal_detect());
            run(plant, 40);
            CHECK(plant.signal_detect());

            plant.set_zero_input(true);
            double release = time_to_detect(plant, false);
            CHECK(release >= release_ns * 1e-9);
            CHECK(release <= release_ns * 1e-9 + 4 * stopped_word);

            plant.set_zero_input(false);
            double rise = time_to_detect(plant, true);
            CHECK(rise >= assert_ns * 1e-9);
            CHECK(rise <= assert_ns * 1e-9 + 4 * stopped_word);
        }
    }
}

// The ideal pulse has no ISI at the bit centres, which lie on the grid, and
// every 8 bits of PRBS7 hold both signs, so each block swings exactly 600 mV.
TEST_CASE(signal_detect_compares_the_swing_with_its_levels)
{
    for (double level : {590.0, 610.0}) {
        Plant plant(ideal_detector(level, 50.0, 5.0, 40.0), 0.0, 0);
        run(plant, 40);
        CHECK_EQUAL(plant.signal_detect(), level < 600.0);
    }

    // Asserted, it holds while the swing stays at or above the release level.
    for (double level : {590.0, 600.0}) {
        Plant plant(ideal_detector(600.0, level, 5.0, 40.0), 0.0, 0);
        run(plant, 40);
        CHECK(plant.signal_detect());
        run(plant, 40);
        CHECK(plant.signal_detect());
    }

    // AC coupled, so static data and zero input read no signal.
    for (bool zero : {false, true}) {
        Plant plant(ideal(), 0.0, 0);
        plant.set_static_data(!zero);
        plant.set_zero_input(zero);
        for (int n = 0; n < 60; ++n) {
            run(plant, 1);
            CHECK(!plant.signal_detect());
        }
    }
    Plant plant(ideal(), 0.0, 0);
    run(plant, 40);
    plant.set_static_data(true);
    double release = time_to_detect(plant, false);
    CHECK(release >= 40e-9 && release <= 40e-9 + 4 * stopped_word);
}

TEST_CASE(latched_signal_detect_reads_asserted_on_any_input)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_zero_input(true);
    plant.set_signal_detect_latched(true);
    CHECK(plant.signal_detect());
    for (int n = 0; n < 60; ++n) {
        run(plant, 1);
        CHECK(plant.signal_detect());
    }
    plant.set_signal_detect_latched(false);
    CHECK(!plant.signal_detect());
}

// OFFSET LOOP

// On the ideal plant the averaged limiter output reaches the drift's clamp
// within 1 us of static data, because the integrator's small-signal rate at
// -650 mV is 2 pi 20 kHz / 12 * 650 mV = 6.8 mV/us.
TEST_CASE(offset_drifts_at_its_rate_against_static_data_up_to_its_range)
{
    Plant plant(ideal(), 0.0, 0);
    run(plant, 40);
    CHECK(std::fabs(plant.injected_offset()) < 0.5 * mv);
    plant.set_static_data(true);
    run(plant, 375);
    double early = plant.injected_offset();
    double early_time = plant.time();
    run(plant, 375);
    double rate = (plant.injected_offset() - early) / (plant.time() - early_time);
    CHECK_NEAR(rate, 5e3, 50.0);
    run(plant, 2000);
    CHECK_NEAR(plant.injected_offset(), 40 * mv, 1e-12);

    // The offset is added at the limiter input, so a slicer offset of -650 mV
    // still reads the static bits as 0 while the limiter sits on its end.
    PlantWord word;
    plant.next_word(15, 128, false, word);
    CHECK_EQUAL(word.dout, 0u);
}

// With zero input the loop is linear about its null: o'' tau_a + o' + w o = 0
// with w = 2 pi 20 kHz and tau_a = 1 / (2 pi 300 kHz), whose slow root decays
// with a time constant of 7.39 us.
TEST_CASE(offset_returns_with_the_loop_corner_once_the_static_data_ends)
{
    Plant plant(ideal(), 0.0, 0);
    plant.set_static_data(true);
    run(plant, 2600);
    CHECK_NEAR(plant.injected_offset(), 40 * mv, 1e-12);
    plant.set_zero_input(true);
    run(plant, 560);
    double before = plant.injected_offset();
    double start = plant.time();
    run(plant, 750);
    double ratio = plant.injected_offset() / before;
    double tau = 1.0 / (2 * M_PI * 300e3);
    double omega = 2 * M_PI * 20e3;
    double slow = (1.0 - std::sqrt(1.0 - 4.0 * tau * omega)) / (2.0 * tau);
    CHECK(before > 0.0 && before < 40 * mv);
    CHECK_NEAR(ratio, std::exp(-slow * (plant.time() - start)), 0.01);
}

// C INTERFACE

TEST_CASE(c_interface_takes_the_link_settings)
{
    std::string path = check::case_file("plant_ideal.txt");
    nitideye_plant* plant = nitideye_plant_open(path.c_str(), 0.0, 0);
    CHECK(plant != nullptr);
    unsigned dout = 0;
    unsigned eout = 0;
    double period = 0.0;
    CHECK_EQUAL(nitideye_plant_signal_detect(plant), 0);
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 0);
    CHECK_EQUAL(nitideye_plant_signal_detect(plant), 1);

    CHECK_EQUAL(set(plant, "sd_latched", 1), 0);
    CHECK_EQUAL(set(plant, "zero_input", 1), 0);
    for (int n = 0; n < 20; ++n)
        CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 0);
    CHECK_EQUAL(nitideye_plant_signal_detect(plant), 1);
    CHECK_EQUAL(set(plant, "sd_latched", 0), 0);
    CHECK_EQUAL(nitideye_plant_signal_detect(plant), 0);
    CHECK_EQUAL(set(plant, "zero_input", 0), 0);
    for (int n = 0; n < 4; ++n)
        CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period), 0);
    CHECK_EQUAL(nitideye_plant_signal_detect(plant), 1);

    CHECK_EQUAL(set(plant, "payload", 31), 0);
    CHECK_EQUAL(set(plant, "payload", 7), 0);
    CHECK_EQUAL(set(plant, "static_data", 1), 0);
    CHECK_EQUAL(set(plant, "static_data", 0), 0);
    CHECK_EQUAL(set(plant, "zero_input", 1), 0);
    CHECK_EQUAL(set(plant, "zero_input", 0), 0);
    CHECK_EQUAL(set(plant, "inject_errors", 3), 0);
    CHECK_EQUAL(set(plant, "error_burst", 0), 0);
    CHECK_EQUAL(set(plant, "slicer_offset_d0_mv", 12.5), 0);
    CHECK_EQUAL(set(plant, "slicer_offset_e0_mv", -3), 0);
    CHECK_EQUAL(set(plant, "slicer_offset_d1_mv", 0), 0);
    CHECK_EQUAL(set(plant, "slicer_offset_e1_mv", 1e4), 0);

    // 10 words of 8 UI is 53.33336 ns.
    double time = nitideye_plant_time_ps(plant);
    CHECK_EQUAL(set(plant, "ring_stop_us", 0.0533), 0);
    int stopped = 0;
    while (nitideye_plant_word(plant, 15, 128, 1, &dout, &eout, &period) == 1 && stopped < 100) {
        ++stopped;
        CHECK_NEAR(period, 8 * 666.667, 1e-9);
        CHECK_EQUAL(nitideye_plant_signal_detect(plant), 1);
    }
    CHECK_EQUAL(stopped, 10);
    CHECK_NEAR(nitideye_plant_time_ps(plant), time + 10 * 8 * 666.667 + period, 1e-6);
    nitideye_plant_close(plant);

    // Every slicer sees -650 mV of static data.
    const char* options[] = {"slicer_offset_d0_mv", "slicer_offset_e0_mv", "slicer_offset_d1_mv",
                             "slicer_offset_e1_mv"};
    const unsigned own_dout[] = {0x55, 0x00, 0xaa, 0x00};
    const unsigned own_eout[] = {0x00, 0x55, 0x00, 0xaa};
    for (int slicer = 0; slicer < 4; ++slicer) {
        plant = nitideye_plant_open(path.c_str(), 0.0, 0);
        CHECK_EQUAL(set(plant, "static_data", 1), 0);
        CHECK_EQUAL(set(plant, options[slicer], -655), 0);
        CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 0, &dout, &eout, &period), 0);
        CHECK_EQUAL(dout, own_dout[slicer]);
        CHECK_EQUAL(eout, own_eout[slicer]);
        CHECK_EQUAL(set(plant, options[slicer], -645), 0);
        CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 0, &dout, &eout, &period), 0);
        CHECK_EQUAL(dout, 0u);
        CHECK_EQUAL(eout, 0u);
        nitideye_plant_close(plant);
    }
}

TEST_CASE(c_interface_refuses_bad_settings)
{
    std::string path = check::case_file("plant_ideal.txt");
    nitideye_plant* plant = nitideye_plant_open(path.c_str(), 0.0, 0);
    CHECK(plant != nullptr);
    double nan = std::nan("");
    double infinity = std::numeric_limits<double>::infinity();

    CHECK(refused(plant, "payload_order", 7));
    CHECK(refused(plant, "payload", 8));
    CHECK(refused(plant, "payload", 7.5));
    CHECK(refused(plant, "payload", nan));
    CHECK(refused(plant, "static_data", 2));
    CHECK(refused(plant, "zero_input", 2));
    CHECK(refused(plant, "zero_input", -1));
    CHECK(refused(plant, "inject_errors", -1));
    CHECK(refused(plant, "inject_errors", 2.5));
    CHECK(refused(plant, "inject_errors", nan));
    CHECK(refused(plant, "inject_errors", infinity));
    CHECK(refused(plant, "error_burst", -1));
    CHECK(refused(plant, "error_burst", 0.5));
    CHECK(refused(plant, "ring_stop_us", 0));
    CHECK(refused(plant, "ring_stop_us", -1));
    CHECK(refused(plant, "ring_stop_us", nan));
    CHECK(refused(plant, "ring_stop_us", infinity));
    CHECK(refused(plant, "sd_threshold_mvppd", 80));
    CHECK(refused(plant, "sd_latched", 2));
    CHECK(refused(plant, "sd_latched", nan));
    for (const char* option : {"slicer_offset_d0_mv", "slicer_offset_e0_mv", "slicer_offset_d1_mv",
                               "slicer_offset_e1_mv"}) {
        CHECK_EQUAL(set(plant, option, nan), -1);
        CHECK(std::strstr(nitideye_plant_error(), "offset") != nullptr);
        CHECK_EQUAL(set(plant, option, -infinity), -1);
    }
    CHECK_EQUAL(set(nullptr, "payload", 31), -1);
    CHECK_EQUAL(nitideye_plant_signal_detect(nullptr), -1);
    CHECK(std::strstr(nitideye_plant_error(), "null plant") != nullptr);

    // Nothing refused took effect.
    unsigned dout = 0;
    unsigned eout = 0;
    double period = 0.0;
    CHECK_EQUAL(nitideye_plant_word(plant, 15, 128, 0, &dout, &eout, &period), 0);
    CHECK_NEAR(period, 4e6 / 750.0, 1e-6);
    nitideye_plant_close(plant);
}
