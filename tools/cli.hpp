// cli: command-line arguments of the measurers: positional words and "--name value" options.
#pragma once
#include <cerrno>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace cli {

struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// s as a plain number, in strtod's forms (`100e-12`, not `100p`): false when s is empty, holds anything after
// the number, or is out of a double's range. Shared by the options below and by tools that read numbers
// from a positional word or a text file.
inline bool parse_number(const std::string& s, double& v) {
    char* end = nullptr;
    errno = 0;
    v = std::strtod(s.c_str(), &end);
    return !s.empty() && !*end && !errno;
}

class Args {
public:
    Args(int argc, char** argv, const std::set<std::string>& options) {
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            if (a.rfind("--", 0) != 0) { positional.push_back(a); continue; }
            std::string name = a.substr(2);
            if (!options.count(name)) throw Usage("unknown option " + a);
            if (i + 1 >= argc) throw Usage("option " + a + " needs a value");
            if (!opts.emplace(name, argv[++i]).second) throw Usage("option " + a + " given twice");
        }
    }
    std::vector<std::string> positional;

    bool has(const std::string& name) const { return opts.count(name) > 0; }
    std::string text(const std::string& name) const {
        auto it = opts.find(name);
        if (it == opts.end()) throw Usage("missing option --" + name);
        return it->second;
    }
    std::string text(const std::string& name, const std::string& dflt) const {
        return has(name) ? text(name) : dflt;
    }
    double number(const std::string& name) const {
        std::string s = text(name);
        double v;
        if (!parse_number(s, v)) throw Usage("--" + name + ": not a number: '" + s + "'");
        return v;
    }
    double number(const std::string& name, double dflt) const { return has(name) ? number(name) : dflt; }
    unsigned long whole(const std::string& name, unsigned long dflt) const {
        if (!has(name)) return dflt;
        std::string s = text(name);
        char* end = nullptr;
        errno = 0;
        unsigned long v = std::strtoul(s.c_str(), &end, 0);  // decimal, or 0x.. hex
        if (s.empty() || s[0] == '-' || *end || errno) throw Usage("--" + name + ": not a whole number: '" + s + "'");
        return v;
    }

private:
    std::map<std::string, std::string> opts;
};

}  // namespace cli
