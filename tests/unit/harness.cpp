// Unit test harness
#include "harness.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <vector>

#include <unistd.h>

namespace test {

namespace {

struct Entry {
    const char* name;
    Body body;
};

std::vector<Entry>& registry() {
    static std::vector<Entry> entries;
    return entries;
}

int failures_in_test = 0;

}  // namespace

Registrar::Registrar(const char* name, Body body) {
    registry().push_back({name, body});
}

void check(bool passed, const char* expression, const char* file, int line) {
    if (passed)
        return;
    ++failures_in_test;
    std::cout << "    FAILED " << file << ":" << line << ": " << expression << "\n";
}

void check_throws(const char* thrown, const std::string& message, const char* fragment, const char* expression,
                  const char* file, int line) {
    if (!thrown) {
        ++failures_in_test;
        std::cout << "    FAILED " << file << ":" << line << ": " << expression << " did not throw\n";
        return;
    }
    if (message.find(fragment) == std::string::npos) {
        ++failures_in_test;
        std::cout << "    FAILED " << file << ":" << line << ": " << expression << " threw \"" << message
                  << "\", expected a message with \"" << fragment << "\"\n";
    }
}

std::string scratch(const std::string& name, const std::string& text)
{
    const auto path = std::filesystem::temp_directory_path() / ("acs_unit_" + std::to_string(getpid()) + "_" + name);
    std::ofstream(path, std::ios::binary) << text;
    return path.string();
}

}  // namespace test

int main() {
    int passed = 0;
    int failed = 0;

    // Run every test, catching what escapes it
    for (const test::Entry& entry : test::registry()) {
        std::cout << entry.name << std::endl;
        test::failures_in_test = 0;
        try {
            entry.body();
        } catch (const std::exception& error) {
            ++test::failures_in_test;
            std::cout << "    FAILED uncaught exception: " << error.what() << "\n";
        }
        if (test::failures_in_test == 0)
            ++passed;
        else
            ++failed;
    }

    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
