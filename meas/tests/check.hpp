// A small test runner: each TEST_CASE is one ctest test, run as `meas_tests NAME`.
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Case {
    std::string name;
    std::function<void()> fn;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Register {
    Register(const char* name, void (*fn)()) { registry().push_back({name, fn}); }
};

inline std::string where(const char* file, int line) {
    std::ostringstream os;
    os << file << ":" << line << ": ";
    return os.str();
}

}  // namespace check

#define TEST_CASE(name)                                         \
    static void name();                                         \
    static const check::Register register_##name(#name, name); \
    static void name()

#define CHECK(cond)                                                                    \
    do {                                                                               \
        if (!(cond)) throw check::Failure(check::where(__FILE__, __LINE__) + #cond); \
    } while (0)

// |a - b| <= tol, printing both values when not.
#define CHECK_NEAR(a, b, tol)                                                                          \
    do {                                                                                               \
        double check_a_ = (a), check_b_ = (b), check_t_ = (tol);                                       \
        if (!(std::fabs(check_a_ - check_b_) <= check_t_)) {                                           \
            std::ostringstream check_os_;                                                              \
            check_os_.precision(12);                                                                   \
            check_os_ << check::where(__FILE__, __LINE__) << #a << " = " << check_a_ << ", expected " \
                      << check_b_ << " +/- " << check_t_;                                              \
            throw check::Failure(check_os_.str());                                                     \
        }                                                                                              \
    } while (0)

// expr must throw an exception whose message contains `part` (case-sensitive).
#define CHECK_THROWS(expr, part)                                                                          \
    do {                                                                                                  \
        bool check_thrown_ = false;                                                                       \
        try {                                                                                             \
            (void)(expr);                                                                                 \
        } catch (const std::exception& check_e_) {                                                        \
            check_thrown_ = true;                                                                         \
            if (std::string(check_e_.what()).find(part) == std::string::npos)                             \
                throw check::Failure(check::where(__FILE__, __LINE__) + #expr + " threw '" +             \
                                     check_e_.what() + "', which lacks '" + std::string(part) + "'");    \
        }                                                                                                 \
        if (!check_thrown_) throw check::Failure(check::where(__FILE__, __LINE__) + #expr + " did not throw"); \
    } while (0)
