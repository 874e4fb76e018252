#include "check.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <unistd.h>

namespace check {

namespace {

struct Case {
    const char* name;
    void (*body)();
};

std::vector<Case>& cases()
{
    static std::vector<Case> all;
    return all;
}

std::string cases_folder = "tests/cases/model";
std::string scratch_folder;

}  // namespace

void add_case(const char* name, void (*body)())
{
    cases().push_back({name, body});
}

void fail(const char* file, int line, const std::string& message)
{
    throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + message};
}

std::string case_file(const std::string& name)
{
    return cases_folder + "/" + name;
}

std::string scratch_file(const std::string& name)
{
    return scratch_folder + "/" + name;
}

void write_wave(const std::string& path, const std::vector<std::string>& names,
                const std::vector<double>& time, const std::vector<std::vector<double>>& columns)
{
    std::ofstream file(path);
    file << " time           ";
    for (const std::string& name : names)
        file << " " << name << "           ";
    file << "\n";
    char field[40];
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::snprintf(field, sizeof field, " %.17e ", time[i]);
        file << field;
        for (const std::vector<double>& column : columns) {
            std::snprintf(field, sizeof field, " %.17e ", column[i]);
            file << field;
        }
        file << "\n";
    }
    if (!file)
        throw Failure{"cannot write " + path};
}

}  // namespace check

int main(int argc, char** argv)
{
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--cases" && i + 1 < argc) {
            check::cases_folder = argv[++i];
        } else {
            std::cerr << "usage: model_tests [--cases DIR]\n";
            return 2;
        }
    }

    // SCRATCH FOLDER
    std::string pattern = (std::filesystem::temp_directory_path() / "model_tests.XXXXXX").string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (mkdtemp(buffer.data()) == nullptr) {
        std::cerr << "cannot make a scratch folder under " << pattern << "\n";
        return 2;
    }
    check::scratch_folder = buffer.data();

    // RUN
    int passed = 0;
    int failed = 0;
    for (const check::Case& test : check::cases()) {
        std::string failure;
        try {
            test.body();
        } catch (const check::Failure& error) {
            failure = error.message;
        } catch (const std::exception& error) {
            failure = std::string("unexpected exception: ") + error.what();
        } catch (...) {
            failure = "unexpected exception";
        }
        if (failure.empty()) {
            ++passed;
        } else {
            ++failed;
            std::cout << "FAIL " << test.name << ": " << failure << "\n";
        }
    }

    std::error_code ignored;
    std::filesystem::remove_all(check::scratch_folder, ignored);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
