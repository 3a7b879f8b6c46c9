// glob: whole-name glob matching for the measurers that pick nets or devices by pattern (vterm, mosv).
// '*' any run of characters, '?' one character, '[...]' a bracket expression with ranges and a leading '!';
// case-sensitive.
#pragma once
#include <cstddef>
#include <string>

namespace globmatch {

// One character against the bracket expression that starts at pat[i] == '['. Returns false when the
// expression is not closed (the '[' is then a literal character); else sets `hit` and `next` (the index
// after the closing ']'). A ']' first (after any '!') is a member; "a-z" is a range, a '-' first or last
// a member.
inline bool bracket(const std::string& pat, size_t i, char c, bool& hit, size_t& next) {
    size_t j = i + 1;
    bool negate = j < pat.size() && pat[j] == '!';
    if (negate) ++j;
    size_t first = j;
    if (j < pat.size() && pat[j] == ']') ++j;
    while (j < pat.size() && pat[j] != ']') ++j;
    if (j >= pat.size()) return false;
    bool in = false;
    for (size_t k = first; k < j; ++k) {
        if (k + 2 < j && pat[k + 1] == '-') {
            in = in || (pat[k] <= c && c <= pat[k + 2]);
            k += 2;
        } else {
            in = in || pat[k] == c;
        }
    }
    hit = in != negate;
    next = j + 1;
    return true;
}

// The whole of `name` against the glob `pat`, case-sensitive.
inline bool glob(const std::string& pat, const std::string& name) {
    size_t p = 0, n = 0, star = std::string::npos, star_n = 0;
    while (n < name.size()) {
        if (p < pat.size() && pat[p] == '*') {
            star = ++p;
            star_n = n;
            continue;
        }
        if (p < pat.size()) {
            bool hit = false;
            size_t next = p + 1;
            if (pat[p] == '?') hit = true;
            else if (pat[p] != '[' || !bracket(pat, p, name[n], hit, next)) hit = pat[p] == name[n];
            if (hit) {
                p = next;
                ++n;
                continue;
            }
        }
        if (star == std::string::npos) return false;
        p = star;  // let the last '*' take one more character
        n = ++star_n;
    }
    while (p < pat.size() && pat[p] == '*') ++p;
    return p == pat.size();
}

}  // namespace globmatch
