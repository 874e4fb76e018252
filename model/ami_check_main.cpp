#include "ami_check.hpp"
#include "cli.hpp"
#include "waveform.hpp"

#include <iostream>
#include <sstream>

namespace {

const char* const usage_text =
    "usage: nitideye_ami_check --library SO --plant F --impulse CSV [--bits 1270]\n";

constexpr long long default_bits = 1270;      // ten PRBS7 periods

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args{"nitideye_ami_check"};
    args.insert(args.end(), argv + 1, argv + argc);
    try {
        nitideye::Options options(args, {"library", "plant", "impulse", "bits"});
        std::string library = options.text("library");
        std::string plant = options.text("plant");
        std::string impulse = options.text("impulse");
        std::size_t bits = options.has("bits") ? options.count("bits", 1) : default_bits;

        nitideye::AmiEntryPoints model = nitideye::load_ami_library(library);
        std::ostringstream figures;
        nitideye::run_ami_check(model, library, plant, impulse, bits, figures);
        std::cout << figures.str();
        return 0;
    } catch (const nitideye::UsageError& error) {
        std::cerr << "nitideye_ami_check: " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "nitideye_ami_check: " << error.what() << '\n';
        return 1;
    }
}
