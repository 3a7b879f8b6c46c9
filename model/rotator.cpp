// rotator: see rotator.hpp.
#include "rotator.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace linkmodel {

namespace {
int popcount4(unsigned x) { return __builtin_popcount(x & 0xFu); }
int only_bit(unsigned x) {  // index of the one bit set, -1 otherwise
    return popcount4(x) == 1 ? __builtin_ctz(x) : -1;
}
std::string hex16(uint16_t x) {
    char b[8];
    std::snprintf(b, sizeof b, "0x%04x", x);
    return b;
}
}  // namespace

int decode(uint16_t lines) {
    const unsigned sa = lines & 0xFu, sb = (lines >> 4) & 0xFu, t = (lines >> 8) & 0xFFu;
    const int w = __builtin_popcount(t);
    if (t != ((1u << w) - 1u)) throw std::runtime_error("rotator lines " + hex16(lines) + ": thermometer with a gap");
    const int a = only_bit(sa), b = only_bit(sb);
    if (w == 0) {
        if (a < 0) throw std::runtime_error("rotator lines " + hex16(lines) + ": weight on A, but not one sa line high");
        return 16 * a;
    }
    if (w == 8) {
        if (b < 0) throw std::runtime_error("rotator lines " + hex16(lines) + ": weight on B, but not one sb line high");
        return 8 * (2 * b + 1);
    }
    if (a < 0 || b < 0)
        throw std::runtime_error("rotator lines " + hex16(lines) + ": current on both selectors, but not one line high on each");
    const int pa = 2 * a, pb = 2 * b + 1;  // phases in 45-degree steps
    int k;
    if ((pa + 1) % 8 == pb) k = pa;        // A leads: even octant, m = w
    else if ((pb + 1) % 8 == pa) k = pb;   // B leads: odd octant, m = 8 - w
    else throw std::runtime_error("rotator lines " + hex16(lines) + ": selected phases are not neighbours");
    const int m = (k % 2 == 0) ? w : 8 - w;
    return 8 * k + m;
}

uint16_t encode(int code) {
    const int c = ((code % 64) + 64) % 64, k = c / 8, m = c % 8;
    int a, b, w;
    if (k % 2 == 0) { a = k / 2; b = k / 2; w = m; }
    else { a = ((k + 1) / 2) % 4; b = (k - 1) / 2; w = 8 - m; }
    return static_cast<uint16_t>((1u << a) | (1u << (4 + b)) | (((1u << w) - 1u) << 8));
}

double RotatorTable::at(const std::vector<double>& tab, long u, double period_ps) {
    long wraps = (u >= 0) ? u / 64 : -((-u + 63) / 64);
    long c = u - 64 * wraps;
    return tab[static_cast<size_t>(c)] + period_ps * wraps;
}

int RotatorCode::follow(int code) {
    if (!started) { u = code; started = true; return 0; }
    int cur = static_cast<int>(((u % 64) + 64) % 64);
    int step = ((code - cur) % 64 + 64 + 32) % 64 - 32;
    u += step;
    return step;
}

}  // namespace linkmodel
