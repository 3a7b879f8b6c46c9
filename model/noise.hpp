// noise: the model's seeded random sources. A 64-bit Mersenne twister (std::mt19937_64, whose sequence the
// C++ standard fixes) and Box-Muller for the Gaussian, so that a seed gives the same run with any standard
// library. One source for the voltage noise and one for the random jitter, each seeded from --seed.
#pragma once
#include <cmath>
#include <cstdint>
#include <random>

namespace linkmodel {

class Gauss {
public:
    explicit Gauss(uint64_t seed) : rng_(seed) {}
    // A standard normal deviate.
    double next() {
        if (have_) { have_ = false; return spare_; }
        double u1, u2;
        do { u1 = uniform(); } while (u1 <= 0.0);
        u2 = uniform();
        const double r = std::sqrt(-2.0 * std::log(u1)), a = 2.0 * M_PI * u2;
        spare_ = r * std::sin(a);
        have_ = true;
        return r * std::cos(a);
    }

private:
    double uniform() { return (rng_() >> 11) * (1.0 / 9007199254740992.0); }  // [0, 1), 53 bits
    std::mt19937_64 rng_;
    bool have_ = false;
    double spare_ = 0;
};

}  // namespace linkmodel
