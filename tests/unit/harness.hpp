// Unit test harness
#pragma once

#include <exception>
#include <functional>
#include <string>

namespace test {

using Body = void (*)();

struct Registrar {
    Registrar(const char* name, Body body);
};

void check(bool passed, const char* expression, const char* file, int line);
void check_throws(const char* thrown, const std::string& message, const char* fragment, const char* expression,
                  const char* file, int line);

// Whether the body throws exactly an Error, or a kind derived from it
template <typename Error>
bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const Error&) {
        return true;
    } catch (...) {
        return false;
    }
    return false;
}

// Writes text to a file of this name in the temporary folder, and returns its path
std::string scratch(const std::string& name, const std::string& text);

}  // namespace test

#define TEST(name)                                            \
    static void name();                                       \
    static const ::test::Registrar name##_registrar(#name, name); \
    static void name()

#define CHECK(expression) ::test::check(static_cast<bool>(expression), #expression, __FILE__, __LINE__)

// Passes when the expression throws a std::exception whose message contains fragment
#define CHECK_THROWS_WITH(expression, fragment)                                         \
    do {                                                                                \
        const char* thrown_kind = nullptr;                                              \
        std::string thrown_message;                                                     \
        try {                                                                           \
            (void)(expression);                                                         \
        } catch (const std::exception& error) {                                         \
            thrown_kind = "exception";                                                  \
            thrown_message = error.what();                                              \
        }                                                                               \
        ::test::check_throws(thrown_kind, thrown_message, fragment, #expression, __FILE__, __LINE__); \
    } while (0)

#define CHECK_THROWS(expression) CHECK_THROWS_WITH(expression, "")
