#include "check.hpp"
#include "model_run.hpp"

namespace {

double ring_mhz(const std::string& plant, const std::string& band, const std::string& fine)
{
    check::ModelRun run = check::run_model({"ring", "--plant", check::case_file(plant), "--band", band,
                                            "--fine", fine});
    if (run.status != 0 || run.figures.size() != 1 || run.figures.count("ring_mhz") == 0)
        check::fail(__FILE__, __LINE__, "ring --band " + band + " --fine " + fine + " exited "
                                            + std::to_string(run.status) + ": " + run.err);
    return run.figures["ring_mhz"];
}

void check_refused(const std::vector<std::string>& args, int status)
{
    check::ModelRun run = check::run_model(args);
    if (run.status != status || !run.figures.empty() || run.err.empty())
        check::fail(__FILE__, __LINE__, "exited " + std::to_string(run.status) + ", expected "
                                            + std::to_string(status) + " and a message");
}

}  // namespace

// plant_linear.txt: band b at 600 + 10 b MHz, the fine table 0.95, 0.975,
// 1, 1.03 and 1.06 at codes 0, 64, 128, 192 and 255.
TEST_CASE(ring_at_the_table_codes)
{
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "15", "128"), 750.0);
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "0", "128"), 600.0);
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "31", "128"), 910.0);
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "15", "192"), 772.5);
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "15", "64"), 731.25);
    CHECK_EQUAL(ring_mhz("plant_linear.txt", "20", "0"), 760.0);
    CHECK_NEAR(ring_mhz("plant_linear.txt", "15", "160"), 750.0 * 1.015, 1e-3);
}

// plant_two_fine_codes.txt is plant_linear.txt with a fine table of codes
// 128 and 192 only, as the lane measures it, so codes below and above follow
// that one segment, 0.052606 a 64 codes.
TEST_CASE(ring_beyond_the_fine_table)
{
    double band = 720.0;
    CHECK_NEAR(ring_mhz("plant_two_fine_codes.txt", "12", "128"), band, 1e-3);
    CHECK_NEAR(ring_mhz("plant_two_fine_codes.txt", "12", "255"), band * (1.0 + 127.0 / 64.0 * 0.052606), 1e-3);
    CHECK_NEAR(ring_mhz("plant_two_fine_codes.txt", "12", "0"), band * (1.0 - 2.0 * 0.052606), 1e-3);
    CHECK_NEAR(ring_mhz("plant_two_fine_codes.txt", "12", "122"), band * (1.0 - 6.0 / 64.0 * 0.052606), 1e-3);
}

TEST_CASE(ring_refuses_codes_out_of_range)
{
    std::string plant = check::case_file("plant_linear.txt");
    check_refused({"ring", "--plant", plant, "--band", "32", "--fine", "128"}, 1);
    check_refused({"ring", "--plant", plant, "--band", "-1", "--fine", "128"}, 1);
    check_refused({"ring", "--plant", plant, "--band", "15", "--fine", "256"}, 1);
    check_refused({"ring", "--plant", plant, "--band", "15", "--fine", "-1"}, 1);
    check_refused({"ring", "--plant", plant, "--band", "15.5", "--fine", "128"}, 1);
    check_refused({"ring", "--plant", check::case_file("plant_absent.txt"), "--band", "15", "--fine", "128"}, 1);
    check_refused({"ring", "--plant", check::case_file("plant_no_mid_code.txt"), "--band", "15", "--fine",
                   "128"},
                  1);
    check_refused({"ring", "--plant", plant, "--band", "15"}, 2);
    check_refused({"ring", "--plant", plant, "--band", "15", "--fine", "128", "--vote", "1"}, 2);
}
