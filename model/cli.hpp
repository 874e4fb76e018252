#pragma once

#include <cstddef>
#include <functional>
#include <iosfwd>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace nitideye {

// Bad usage, as opposed to bad input, exits 2 and repeats the usage text.
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// "--name value" pairs after the sub-command, each name from `known`.
class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& known);

    bool has(const std::string& name) const;
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long long integer(const std::string& name) const;    // decimal, or hex after 0x
    std::size_t count(const std::string& name, long long minimum) const;

private:
    std::map<std::string, std::string> values_;
};

// "name = value" figure lines
void print(std::ostream& out, const char* name, double value);
void print(std::ostream& out, const char* name, std::size_t value);
void print(std::ostream& out, const char* name, const std::string& value);

struct Command {
    std::set<std::string> options;
    std::function<void(const Options&, std::ostream&)> run;
};

using CommandTable = std::map<std::string, Command>;

// Runs the sub-command named by args[0]. Returns 0 on success, 1 on bad
// input and 2 on bad usage, with messages prefixed by `program`.
int run_command(const char* program, const char* usage_text, const CommandTable& commands,
                const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace nitideye
