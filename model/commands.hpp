#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace nitideye {

// Runs one nitideye_measure sub-command. args[0] is the sub-command.
// Figures go to `out` as "name = value" lines and messages to `err`.
// Returns 0 on success, 1 on bad input and 2 on bad usage.
int run_measure(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace nitideye
