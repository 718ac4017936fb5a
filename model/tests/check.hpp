// ============================================================================
// check.hpp                      Minimal checks for the model tests
// ============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace check {

inline int failures = 0;

inline void report(bool passed, const char* file, int line, const std::string& what)
{
    if (!passed) {
        ++failures;
        std::printf("FAIL %s:%d: %s\n", file, line, what.c_str());
    }
}

inline int summary(const char* name)
{
    if (failures == 0)
        std::printf("%s: all checks passed\n", name);
    else
        std::printf("%s: %d check(s) failed\n", name, failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition) check::report((condition), __FILE__, __LINE__, #condition)

#define CHECK_NEAR(value, expected, tolerance)                                                     \
    do {                                                                                           \
        double check_value = (value);                                                              \
        double check_expected = (expected);                                                        \
        bool check_passed = std::fabs(check_value - check_expected) <= (tolerance);                \
        check::report(check_passed, __FILE__, __LINE__,                                            \
                      std::string(#value) + " = " + std::to_string(check_value) + ", expected " +  \
                          std::to_string(check_expected) + " +- " + std::to_string(tolerance));    \
    } while (0)

// The statement must throw an exception whose message contains the text
#define CHECK_THROWS(statement, text)                                                              \
    do {                                                                                           \
        std::string check_message;                                                                 \
        try {                                                                                      \
            statement;                                                                             \
        } catch (const std::exception& error) {                                                    \
            check_message = error.what();                                                          \
        }                                                                                          \
        bool check_passed = !check_message.empty() && check_message.find(text) != std::string::npos; \
        check::report(check_passed, __FILE__, __LINE__,                                            \
                      std::string(#statement) + " threw '" + check_message + "', expected '" +    \
                          (text) + "'");                                                           \
    } while (0)
