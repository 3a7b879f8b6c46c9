// params: see params.hpp for the format and the keys.
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

namespace linkmodel {

namespace {

struct Line {
    int number;
    std::string value;  // text after '=', trimmed
};

std::string trim(const std::string& s) {
    const char* ws = " \t\r";
    size_t a = s.find_first_not_of(ws);
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(ws);
    return s.substr(a, b - a + 1);
}

}  // namespace

Params parse_params(const std::string& text, const std::string& name) {
    auto fail = [&](int line, const std::string& what) {
        throw std::runtime_error(name + (line > 0 ? ":" + std::to_string(line) : "") + ": " + what);
    };
    std::map<std::string, Line> lines;
    std::istringstream in(text);
    int n = 0;
    for (std::string raw; std::getline(in, raw);) {
        ++n;
        std::string s = trim(raw);
        if (s.empty() || s[0] == '#') continue;
        size_t eq = s.find('=');
        if (eq == std::string::npos) fail(n, "not a 'key = value' line: '" + s + "'");
        std::string key = trim(s.substr(0, eq)), value = trim(s.substr(eq + 1));
        if (key.empty()) fail(n, "empty key");
        if (value.empty()) fail(n, "key '" + key + "' has no value");
        if (!lines.emplace(key, Line{n, value}).second) fail(n, "key '" + key + "' given twice");
    }

    Params p;
    std::map<std::string, std::function<void(const Line&)>> setters;
    auto number_of = [&](const std::string& key, const std::string& word, int line) {
        char* end = nullptr;
        errno = 0;
        double v = std::strtod(word.c_str(), &end);
        if (word.empty() || *end || errno || !std::isfinite(v))
            fail(line, "key '" + key + "': not a number: '" + word + "'");
        return v;
    };
    auto scalar = [&](const std::string& key, double& field) {
        double* out = &field;
        setters[key] = [&fail, &number_of, key, out](const Line& l) {
            if (l.value.find_first_of(" \t") != std::string::npos)
                fail(l.number, "key '" + key + "' takes one number, not a list");
            *out = number_of(key, l.value, l.number);
        };
    };
    auto array = [&](const std::string& key, std::vector<double>& field) {
        std::vector<double>* out = &field;
        setters[key] = [&number_of, key, out](const Line& l) {
            std::istringstream w(l.value);
            for (std::string word; w >> word;) out->push_back(number_of(key, word, l.number));
        };
    };
    setters["corner"] = [&](const Line& l) {
        if (l.value.find_first_of(" \t") != std::string::npos) fail(l.number, "corner: one word");
        p.corner = l.value;
    };
    scalar("ui_ps", p.ui_ps);
    scalar("pulse_dt_ps", p.pulse_dt_ps);
    scalar("pulse_t0_ps", p.pulse_t0_ps);
    // The received signal's form (params.hpp): per setting when ctle_settings is there, one fixed response when
    // pulse_mv is; both or neither is an error.
    const bool per_setting = lines.count("ctle_settings") > 0, old_form = lines.count("pulse_mv") > 0;
    if (per_setting && old_form)
        fail(lines.at("pulse_mv").number, "key 'pulse_mv' of the one-response form in a file with ctle_settings (per setting)");
    if (!per_setting && !old_form) fail(0, "missing key 'ctle_settings' (or the one-response form's 'pulse_mv')");
    std::vector<std::string> pulse_keys;  // the pulse keys, setting by setting, for the checks below
    if (per_setting) {
        const Line& l = lines.at("ctle_settings");
        const double n_settings = number_of("ctle_settings", l.value, l.number);
        if (n_settings != std::floor(n_settings) || n_settings < 1 || n_settings > ctle_setting_count)
            fail(l.number, "key 'ctle_settings': a whole number 1 .. " + std::to_string(ctle_setting_count) + ", not '" +
                               l.value + "'");
        p.ctle.resize(static_cast<size_t>(n_settings));
        setters["ctle_settings"] = [](const Line&) {};  // read above
        setters["channel"] = [&](const Line& cl) {
            if (cl.value.find_first_of(" \t") != std::string::npos) fail(cl.number, "channel: one word");
            p.channel = cl.value;
        };
        for (size_t k = 0; k < p.ctle.size(); ++k) {
            const std::string s = "_s" + std::to_string(k);
            array("pulse_mv" + s, p.ctle[k].pulse_mv);
            scalar("dc_mv" + s, p.ctle[k].dc_mv);
            scalar("pulse_fit_rms_mv" + s, p.ctle[k].pulse_fit_rms_mv);
            scalar("noise_mv_rms" + s, p.ctle[k].noise_mv_rms);
            pulse_keys.push_back("pulse_mv" + s);
        }
    } else {
        p.ctle_fixed = true;
        p.channel = "fixed";
        p.ctle.resize(1);
        array("pulse_mv", p.ctle[0].pulse_mv);
        scalar("dc_mv", p.ctle[0].dc_mv);
        scalar("pulse_fit_rms_mv", p.ctle[0].pulse_fit_rms_mv);
        scalar("noise_mv_rms", p.ctle[0].noise_mv_rms);
        pulse_keys.push_back("pulse_mv");
    }
    array("rotator_phase_ps", p.rotator_phase_ps);
    array("rotator_fall_ps", p.rotator_fall_ps);
    scalar("phase_origin_ps", p.phase_origin_ps);
    scalar("clock_delay_ps", p.clock_delay_ps);
    scalar("clock_delay_fast_ps", p.clock_delay_fast_ps);
    scalar("clock_delay_slow_ps", p.clock_delay_slow_ps);
    scalar("setup_ps", p.setup_ps);
    scalar("hold_ps", p.hold_ps);
    scalar("aperture_ps", p.aperture_ps);
    scalar("clock_rj_ps_rms", p.clock_rj_ps_rms);
    scalar("tx_rj_ps_rms", p.tx_rj_ps_rms);

    for (const auto& [key, line] : lines)
        if (!setters.count(key)) fail(line.number, "unknown key '" + key + "'");
    for (const auto& [key, set] : setters) {
        auto it = lines.find(key);
        if (it == lines.end()) fail(0, "missing key '" + key + "'");
        set(it->second);
    }

    // Ranges: what the model's equations need.
    auto need = [&](bool ok, const std::string& key, const std::string& what) {
        if (!ok) fail(lines.at(key).number, "key '" + key + "': " + what);
    };
    need(p.ui_ps > 0, "ui_ps", "must be > 0");
    need(p.pulse_dt_ps > 0, "pulse_dt_ps", "must be > 0");
    for (size_t k = 0; k < p.ctle.size(); ++k) {
        const std::string& key = pulse_keys[k];
        need(p.ctle[k].pulse_mv.size() >= 2, key, "needs at least 2 samples");
        need(p.ctle[k].pulse_mv.size() == p.ctle[0].pulse_mv.size(), key,
             "has " + std::to_string(p.ctle[k].pulse_mv.size()) + " samples, " + pulse_keys[0] + " " +
                 std::to_string(p.ctle[0].pulse_mv.size()) + " (every setting's pulse is on the same grid)");
        const std::string noise_key = p.ctle_fixed ? "noise_mv_rms" : "noise_mv_rms_s" + std::to_string(k);
        need(p.ctle[k].noise_mv_rms > 0, noise_key, "must be > 0 (the model states a nonzero noise)");
    }
    need(p.rotator_phase_ps.size() == 64, "rotator_phase_ps",
         "needs 64 values, has " + std::to_string(p.rotator_phase_ps.size()));
    need(p.rotator_fall_ps.size() == 64, "rotator_fall_ps",
         "needs 64 values, has " + std::to_string(p.rotator_fall_ps.size()));
    for (int c = 1; c < 64; ++c) {
        need(p.rotator_phase_ps[c] > p.rotator_phase_ps[c - 1], "rotator_phase_ps",
             "not increasing at code " + std::to_string(c) + " (the table is unwrapped)");
        need(p.rotator_fall_ps[c] > p.rotator_fall_ps[c - 1], "rotator_fall_ps",
             "not increasing at code " + std::to_string(c) + " (the table is unwrapped)");
    }
    need(p.setup_ps + p.hold_ps >= 0, "setup_ps", "setup_ps + hold_ps must be >= 0");
    need(std::fabs(p.setup_ps + p.hold_ps - p.aperture_ps) <= 0.01, "aperture_ps",
         "must equal setup_ps + hold_ps (within 0.01 ps, the printing's rounding)");
    need(p.clock_rj_ps_rms >= 0, "clock_rj_ps_rms", "must be >= 0");
    need(p.tx_rj_ps_rms >= 0, "tx_rj_ps_rms", "must be >= 0");
    need(rj_ps_rms(p) > 0, "clock_rj_ps_rms", "clock_rj_ps_rms and tx_rj_ps_rms are both 0 (the model states a nonzero RJ)");
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read parameter file " + path);
    std::ostringstream s;
    s << in.rdbuf();
    return parse_params(s.str(), path);
}

size_t Params::table_of(int k) const {
    if (k < 0 || k >= ctle_setting_count)
        throw std::runtime_error("CTLE setting " + std::to_string(k) + " is not 0 .. " + std::to_string(ctle_setting_count - 1));
    if (ctle_fixed) return 0;
    if (static_cast<size_t>(k) >= ctle.size())
        throw std::runtime_error("CTLE setting " + std::to_string(k) + ": the parameter file (corner " + corner + ", channel " +
                                 channel + ") holds " + std::to_string(ctle.size()) + " settings");
    return static_cast<size_t>(k);
}

double rj_ps_rms(const Params& p) {
    return std::sqrt(p.clock_rj_ps_rms * p.clock_rj_ps_rms + p.tx_rj_ps_rms * p.tx_rj_ps_rms);
}

}  // namespace linkmodel
