#include "model_commands.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return nitideye::run_model(args, std::cout, std::cerr);
}
