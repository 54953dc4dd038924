#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace checks {

inline int passed = 0, failed = 0;

inline void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::printf("     %s: %.9g, expected %.9g +- %.3g\n", what.c_str(), value, expected, tolerance);
    check(ok, what);
}

// body must throw exactly the project's own error type
template <typename Error>
void throws(const std::function<void()>& body, const std::string& what)
{
    bool thrown = false;
    try {
        body();
    } catch (const Error&) {
        thrown = true;
    }
    check(thrown, what + " fails");
}

// every named test runs even when one before it throws
inline int run(const char* suite, const std::vector<std::pair<const char*, void (*)()>>& tests,
               const std::function<void()>& after = {})
{
    for (const auto& [name, body] : tests) {
        try {
            body();
        } catch (const std::exception& error) {
            check(false, std::string(name) + " threw: " + error.what());
        }
    }
    if (after) after();
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace checks
