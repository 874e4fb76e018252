#include "cli.hpp"

#include "waveform.hpp"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <ostream>
#include <sstream>

namespace nitideye {

// OPTIONS

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& known)
{
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        if (flag.size() < 3 || flag.compare(0, 2, "--") != 0)
            throw UsageError("expected an option, got \"" + flag + "\"");
        std::string name = flag.substr(2);
        if (known.count(name) == 0)
            throw UsageError("unknown option " + flag);
        if (i + 1 >= args.size())
            throw UsageError(flag + " has no value");
        if (!values_.emplace(name, args[i + 1]).second)
            throw UsageError(flag + " is given twice");
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) != 0; }

const std::string& Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw UsageError("--" + name + " is required");
    if (found->second.empty())
        throw InputError("--" + name + " is empty");
    return found->second;
}

double Options::number(const std::string& name) const { return parse_number(text(name), "--" + name); }

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long long Options::integer(const std::string& name) const
{
    const std::string& value = text(name);
    bool hex = value.size() > 2 && value[0] == '0' && (value[1] == 'x' || value[1] == 'X');
    const char* begin = value.c_str() + (hex ? 2 : 0);
    char* end = nullptr;
    errno = 0;
    long long parsed = std::strtoll(begin, &end, hex ? 16 : 10);
    if (end == begin || *end != '\0' || errno == ERANGE)
        throw InputError("--" + name + ": \"" + value + "\" is not an integer");
    return parsed;
}

std::size_t Options::count(const std::string& name, long long minimum) const
{
    long long value = integer(name);
    if (value < minimum)
        throw InputError("--" + name + " must be at least " + std::to_string(minimum));
    return static_cast<std::size_t>(value);
}

// FIGURES

void print(std::ostream& out, const char* name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << '\n';
}

void print(std::ostream& out, const char* name, std::size_t value)
{
    out << name << " = " << value << '\n';
}

void print(std::ostream& out, const char* name, const std::string& value)
{
    out << name << " = " << value << '\n';
}

// DISPATCH

int run_command(const char* program, const char* usage_text, const CommandTable& commands,
                const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage_text;
        return 2;
    }
    auto command = commands.find(args[0]);
    if (command == commands.end()) {
        err << program << ": unknown command \"" << args[0] << "\"\n" << usage_text;
        return 2;
    }

    // Figures are written only once the whole command has succeeded, so a
    // failure never leaves a partial set on stdout.
    std::ostringstream figures;
    try {
        Options options(args, command->second.options);
        command->second.run(options, figures);
    } catch (const UsageError& error) {
        err << program << ' ' << args[0] << ": " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        err << program << ' ' << args[0] << ": " << error.what() << '\n';
        return 1;
    }
    out << figures.str();
    return 0;
}

}  // namespace nitideye
