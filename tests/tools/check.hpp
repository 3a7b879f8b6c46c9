// check: the small harness of the measurers' tests. One line per case ("PASS name: detail" or
// "FAIL name: detail"), then "N passed, N failed" alone on the last line; the exit status is 1 if any failed.
// Also: a temporary folder, ngspice runs, and runs of the built tools (TOOLS_BIN) with their output.
#pragma once
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace check {

inline int passed = 0, failed = 0;
inline std::vector<std::string> kept_dirs;  // temporary folders, named before the summary if a case failed

inline void report(bool ok, const std::string& name, const std::string& detail) {
    (ok ? passed : failed)++;
    std::printf("%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    std::fflush(stdout);
}

// One case: body(detail) returns true on a pass and may say what it saw in detail; an exception fails it.
template <class F> void test(const std::string& name, F body) {
    std::string detail;
    bool ok = false;
    try {
        ok = body(detail);
    } catch (const std::exception& e) {
        detail = std::string("unexpected exception: ") + e.what();
    }
    report(ok, name, detail);
}

// One case that passes only if body throws std::runtime_error.
template <class F> void throws(const std::string& name, F body) {
    try {
        body();
    } catch (const std::runtime_error& e) {
        report(true, name, std::string("threw: ") + e.what());
        return;
    } catch (...) {
        report(false, name, "threw something other than std::runtime_error");
        return;
    }
    report(false, name, "did not throw");
}

inline int finish() {
    if (failed)
        for (const std::string& d : kept_dirs) std::printf("(work files kept in %s)\n", d.c_str());
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}

inline std::string fmt(double x) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6g", x);
    return buf;
}

inline bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

inline std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream s;
    s << in.rdbuf();
    return s.str();
}

inline void spit(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

// A fresh folder under $TMPDIR (or /tmp); removed at exit if every case passed, kept otherwise.
struct TempDir {
    std::string path;
    explicit TempDir(const std::string& tag) {
        const char* base = std::getenv("TMPDIR");
        std::string tmpl = std::string(base && *base ? base : "/tmp") + "/periodlock-" + tag + "-XXXXXX";
        if (!mkdtemp(tmpl.data())) throw std::runtime_error("cannot make a temporary folder " + tmpl);
        path = tmpl;
        kept_dirs.push_back(path);
    }
    ~TempDir() {
        if (failed == 0) std::filesystem::remove_all(path);
    }
    std::string operator/(const std::string& name) const { return path + "/" + name; }
};

// Writes deck `name` into dir and runs `ngspice -b` on it there (one thread); throws if ngspice fails or is
// missing, so that a case needing it fails rather than passes.
inline void ngspice(const TempDir& dir, const std::string& name, const std::string& deck,
                    const std::string& extra_args = "") {
    spit(dir / name, deck);
    std::string cmd = "cd '" + dir.path + "' && OMP_NUM_THREADS=1 ngspice -b " + extra_args + " " + name +
                      " > " + name + ".log 2>&1";
    if (std::system(cmd.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + name + " (see " + dir / (name + ".log") + ")");
}

struct Run {
    int status;       // exit status of the tool
    std::string out;  // its stdout
    std::string err;  // its stderr
};

// Runs TOOLS_BIN/<tool> <args> with stdout and stderr captured in dir.
inline Run run_tool(const TempDir& dir, const std::string& tool, const std::string& args) {
    std::string out = dir / "tool.out", err = dir / "tool.err";
    std::string cmd = std::string(TOOLS_BIN) + "/" + tool + " " + args + " > '" + out + "' 2> '" + err + "'";
    int raw_status = std::system(cmd.c_str());
    int status = raw_status == -1 ? -1 : WIFEXITED(raw_status) ? WEXITSTATUS(raw_status) : 128;
    return {status, slurp(out), slurp(err)};
}

// The value of a "name = value" line of a tool's output; NaN if there is none.
inline double field(const std::string& out, const std::string& name) {
    std::istringstream in(out);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(name + " = ", 0) == 0) return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return std::nan("");
}

// A tool's output on one line, its lines joined by "; ".
inline std::string oneline(std::string s) {
    while (!s.empty() && s.back() == '\n') s.pop_back();
    for (size_t at; (at = s.find('\n')) != std::string::npos;) s.replace(at, 1, "; ");
    return s;
}

inline bool has_field(const std::string& out, const std::string& name) { return !std::isnan(field(out, name)); }

}  // namespace check
