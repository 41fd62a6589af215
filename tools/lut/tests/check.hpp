// Minimal checks for tools/lut's tests: each failed check prints itself; main returns the count.
#pragma once

#include <cmath>
#include <iostream>
#include <string>

inline int g_failures = 0;

#define CHECK(cond)                                                                      \
    do {                                                                                 \
        if (!(cond)) {                                                                   \
            ++g_failures;                                                                \
            std::cerr << __FILE__ << ":" << __LINE__ << ": check failed: " #cond "\n"; \
        }                                                                                \
    } while (0)

#define CHECK_NEAR(a, b, tol)                                                                \
    do {                                                                                     \
        double a_ = (a), b_ = (b);                                                           \
        if (!(std::fabs(a_ - b_) <= (tol))) {                                                \
            ++g_failures;                                                                    \
            std::cerr << __FILE__ << ":" << __LINE__ << ": " #a " = " << a_ << ", expected " \
                      << b_ << " +- " << (tol) << "\n";                                      \
        }                                                                                    \
    } while (0)

// The block must throw lut::Error.
#define CHECK_THROWS(stmt)                                                                  \
    do {                                                                                    \
        bool thrown_ = false;                                                               \
        try {                                                                               \
            stmt;                                                                           \
        } catch (const lut::Error&) {                                                       \
            thrown_ = true;                                                                 \
        }                                                                                   \
        if (!thrown_) {                                                                     \
            ++g_failures;                                                                   \
            std::cerr << __FILE__ << ":" << __LINE__ << ": no error from: " #stmt "\n";     \
        }                                                                                   \
    } while (0)
