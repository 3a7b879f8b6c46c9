// rawfile: see rawfile.hpp for the format read here.
#include "rawfile.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace raw {
namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r\n"), b = s.find_last_not_of(" \t\r\n");
    return a == std::string::npos ? std::string() : s.substr(a, b - a + 1);
}

std::vector<std::string> split_ws(const std::string& s) {
    std::istringstream in(s);
    std::vector<std::string> out;
    for (std::string w; in >> w;) out.push_back(w);
    return out;
}

// One file held in memory with a read cursor; every error names the file.
struct Reader {
    std::string path, data;
    size_t pos = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("raw file " + path + ": " + what);
    }
    bool at_end() const { return pos >= data.size(); }
    std::string line() {  // next line without its newline
        size_t nl = data.find('\n', pos);
        if (nl == std::string::npos) nl = data.size();
        std::string s = data.substr(pos, nl - pos);
        pos = std::min(nl + 1, data.size());
        if (!s.empty() && s.back() == '\r') s.pop_back();
        return s;
    }
    void skip_blank_lines() {
        while (!at_end()) {
            size_t p = pos;
            if (!trim(line()).empty()) { pos = p; return; }
        }
    }
    size_t count(const std::string& text, const std::string& field) const {
        char* end = nullptr;
        errno = 0;
        unsigned long long n = std::strtoull(text.c_str(), &end, 10);
        if (text.empty() || !std::isdigit(static_cast<unsigned char>(text[0])) || *end || errno)
            fail("bad number '" + text + "' in " + field);
        return static_cast<size_t>(n);
    }
    double value() {  // one ascii number, which must be followed by whitespace
        const char* start = data.c_str() + pos;
        char* end = nullptr;
        double v = std::strtod(start, &end);
        if (end == start) fail("bad or missing value in the Values section (truncated?)");
        pos += static_cast<size_t>(end - start);
        if (at_end() || !std::isspace(static_cast<unsigned char>(data[pos])))
            fail("value cut short at the end of the file (truncated)");
        return v;
    }
    void skip_space() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(data[pos]))) ++pos;
    }
};

double le_double(const char* p) {  // a little-endian IEEE 754 double, on any host
    uint64_t u = 0;
    for (int i = 7; i >= 0; --i) u = (u << 8) | static_cast<unsigned char>(p[i]);
    double d;
    std::memcpy(&d, &u, sizeof d);
    return d;
}

void read_variables(Reader& r, Plot& plot, size_t nvars, std::string first) {
    for (size_t i = 0; i < nvars; ++i) {
        std::string text = i == 0 && !trim(first).empty() ? first : r.line();
        std::vector<std::string> w = split_ws(text);
        if (w.size() < 3 || w[0] != std::to_string(i))
            r.fail("bad variable line " + std::to_string(i) + ": '" + text + "'");
        for (size_t k = 3; k < w.size(); ++k)
            if (w[k].find('=') == std::string::npos)
                r.fail("unknown attribute '" + w[k] + "' on variable line '" + text + "'");
        plot.names.push_back(w[1]);
        plot.types.push_back(w[2]);
    }
}

void read_values(Reader& r, Plot& plot, size_t nvars) {
    for (size_t p = 0; p < plot.points; ++p) {
        r.skip_space();
        if (r.at_end())
            r.fail("truncated Values section: " + std::to_string(p) + " of " +
                   std::to_string(plot.points) + " points");
        size_t start = r.pos;
        while (!r.at_end() && std::isdigit(static_cast<unsigned char>(r.data[r.pos]))) ++r.pos;
        if (r.data.substr(start, r.pos - start) != std::to_string(p))
            r.fail("expected point number " + std::to_string(p) + " in the Values section");
        for (size_t v = 0; v < nvars; ++v) {
            r.skip_space();
            if (r.at_end())
                r.fail("truncated Values section at point " + std::to_string(p) + ", variable " +
                       std::to_string(v));
            if (!plot.complex) { plot.re[v][p] = r.value(); continue; }
            const char* start_c = r.data.c_str() + r.pos;
            char* end = nullptr;
            plot.re[v][p] = std::strtod(start_c, &end);
            if (end == start_c || *end != ',') r.fail("bad complex value at point " + std::to_string(p));
            r.pos += static_cast<size_t>(end - start_c) + 1;
            plot.im[v][p] = r.value();
        }
    }
}

// The data section needs at least `bytes_per_value` bytes a value (binary: 8 or 16; ascii: 2 or more).
void check_room(const Reader& r, const Plot& plot, size_t nvars, size_t bytes_per_value, const char* section) {
    size_t have = r.data.size() - r.pos;
    if (plot.points > have / bytes_per_value / nvars)
        r.fail(std::string("truncated ") + section + " section: " + std::to_string(have) + " bytes for " +
               std::to_string(plot.points) + " points x " + std::to_string(nvars) + " variables (" +
               (bytes_per_value >= 8 ? "" : "at least ") + std::to_string(bytes_per_value) + " bytes a value)");
}

void read_binary(Reader& r, Plot& plot, size_t nvars) {
    size_t per_value = plot.complex ? 16 : 8;
    const char* p = r.data.data() + r.pos;
    for (size_t i = 0; i < plot.points; ++i)
        for (size_t v = 0; v < nvars; ++v) {
            plot.re[v][i] = le_double(p);
            if (plot.complex) plot.im[v][i] = le_double(p + 8);
            p += per_value;
        }
    r.pos += plot.points * nvars * per_value;
}

// One plot from the cursor on; `title` carries over from the plot before when the header has none.
Plot read_one(Reader& r, std::string& title) {
    Plot plot;
    bool have_name = false, have_flags = false, have_nvars = false, have_points = false;
    size_t nvars = 0;
    while (true) {
        if (r.at_end()) r.fail("header ends before its Values or Binary section");
        std::string text = r.line();
        if (trim(text).empty()) continue;
        size_t colon = text.find(':');
        if (colon == std::string::npos) r.fail("bad header line '" + text + "'");
        std::string field = lower(trim(text.substr(0, colon)));
        std::string rest = trim(text.substr(colon + 1));
        if (field == "title") {
            title = rest;
        } else if (field == "date" || field == "command" || field == "option" || field == "dimensions") {
            // Recorded by ngspice, not needed to read the data.
        } else if (field == "plotname") {
            plot.plotname = rest;
            have_name = true;
        } else if (field == "flags") {
            for (const std::string& f : split_ws(lower(rest))) {
                if (f == "real") plot.complex = false;
                else if (f == "complex") plot.complex = true;
                else if (f == "padded") {}
                else if (f == "unpadded") r.fail("'unpadded' raw files are not read");
                else r.fail("unknown flag '" + f + "'");
            }
            have_flags = true;
        } else if (field == "no. variables") {
            nvars = r.count(rest, "No. Variables");
            have_nvars = true;
        } else if (field == "no. points") {
            plot.points = r.count(rest, "No. Points");
            have_points = true;
        } else if (field == "variables") {
            if (!have_name || !have_flags || !have_nvars || !have_points)
                r.fail("Variables: before Plotname, Flags, No. Variables and No. Points");
            if (nvars == 0) r.fail("No. Variables is 0");
            if (plot.points == 0) r.fail("No. Points is 0 (no data: the simulation wrote nothing)");
            read_variables(r, plot, nvars, rest);
        } else if (field == "values" || field == "binary") {
            if (plot.names.empty()) r.fail("data section before the Variables: list");
            if (field == "binary") check_room(r, plot, nvars, plot.complex ? 16 : 8, "Binary");
            else check_room(r, plot, nvars, plot.complex ? 4 : 2, "Values");
            plot.re.assign(nvars, std::vector<double>(plot.points));
            if (plot.complex) plot.im.assign(nvars, std::vector<double>(plot.points));
            if (field == "values") read_values(r, plot, nvars);
            else read_binary(r, plot, nvars);
            plot.title = title;
            return plot;
        } else {
            r.fail("unknown header field '" + trim(text.substr(0, colon)) + "'");
        }
    }
}

}  // namespace

int Plot::index(const std::string& name) const {
    std::string want = lower(name);
    std::vector<std::string> tries{want};
    if (want.find('(') == std::string::npos) tries.push_back("v(" + want + ")");
    else if (want.size() > 3 && want.compare(0, 2, "v(") == 0 && want.back() == ')')
        tries.push_back(want.substr(2, want.size() - 3));
    for (const std::string& t : tries)
        for (size_t i = 0; i < names.size(); ++i)
            if (lower(names[i]) == t) return static_cast<int>(i);
    throw std::runtime_error("no vector '" + name + "' in plot '" + plotname + "'");
}

const std::vector<double>& Plot::real(const std::string& name) const { return re[index(name)]; }

std::vector<Plot> read(const std::string& path) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec))
        throw std::runtime_error("raw file " + path + ": not found, or not a regular file");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("raw file " + path + ": cannot open");
    Reader r;
    r.path = path;
    in.seekg(0, std::ios::end);
    std::streamoff size = in.tellg();
    if (size < 0) r.fail("cannot read");
    r.data.resize(static_cast<size_t>(size));
    in.seekg(0);
    if (!in.read(r.data.data(), static_cast<std::streamsize>(r.data.size())))
        r.fail("cannot read");
    std::vector<Plot> plots;
    std::string title;
    r.skip_blank_lines();
    if (r.at_end()) r.fail("empty file");
    while (!r.at_end()) {
        plots.push_back(read_one(r, title));
        r.skip_blank_lines();
    }
    return plots;
}

Plot read_plot(const std::string& path, size_t which) {
    std::vector<Plot> plots = read(path);
    if (which >= plots.size())
        throw std::runtime_error("raw file " + path + ": plot " + std::to_string(which) + " asked for, " +
                                 std::to_string(plots.size()) + " in the file");
    return std::move(plots[which]);
}

}  // namespace raw
