#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace nitideye {

// Runs one nitideye_model sub-command, with the exit conventions of
// nitideye_measure: 0 on success, 1 on bad input, 2 on bad usage.
int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace nitideye
