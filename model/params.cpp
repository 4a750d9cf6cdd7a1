/* fujara-rx lane model: the parameter table written by model/fit.py, read and checked. */
#include "lane.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace fujara {

namespace {

/* key -> number of values; -1 any (>= 1), -2 pairs (re im, may be none), -3 pairs (at least one) */
std::map<std::string, int> table_keys() {
    std::map<std::string, int> k = {
        {"vdd", 1}, {"ui_ps", 1}, {"chan_dt_ps", 1}, {"chan_impulse", -1},
        {"fe_k", 1}, {"fe_z", -2}, {"fe_p", -3},
        {"slicer_thr0_mv", 1}, {"trim_w_mv", 5},
        {"slicer_e_offset_mv", 1}, {"slicer_o_offset_mv", 1},
        {"ladder_step_mv", 1}, {"err_offset_mv", 1}, {"mute_residual", 1},
        {"noise_mv", 8}, {"jitter_ps", 1},
    };
    for (int c = 0; c < 8; ++c) {
        std::string n = "ctle" + std::to_string(c);
        k[n + "_k"] = 1;
        k[n + "_z"] = -2;
        k[n + "_p"] = -3;
    }
    return k;
}

/* the preamp (V2): all three or none; a table made before the preamp has none */
const std::map<std::string, int> &preamp_keys() {
    static const std::map<std::string, int> k = {{"pa_k", 1}, {"pa_z", -2}, {"pa_p", -3}};
    return k;
}

bool count_ok(size_t n, int want) {
    return want > 0 ? n == size_t(want)
         : want == -1 ? n >= 1
         : want == -2 ? n % 2 == 0
         : (n % 2 == 0 && n >= 2);
}

std::string trim(const std::string &s) {
    size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
}

} // namespace

static bool read_stream(std::istream &in, const std::string &path, Params &p, std::string &err);

bool read_params(const std::string &path, Params &p, std::string &err) {
    std::ifstream in(path);
    if (!in) {
        err = "cannot open parameter file '" + path + "'";
        return false;
    }
    return read_stream(in, path, p, err);
}

bool read_params_text(const std::string &text, const std::string &origin, Params &p, std::string &err) {
    std::istringstream in(text);
    return read_stream(in, origin, p, err);
}

const char *embedded_file(const std::string &name) {
    for (const Embedded *e = embedded; e->name; ++e)
        if (name == e->name) return e->text;
    return nullptr;
}

double slicer_threshold_mv(const Params &p, int slicer, int trim) {
    double thr = p.one("slicer_thr0_mv") + p.one(slicer ? "slicer_o_offset_mv" : "slicer_e_offset_mv");
    for (int k = 0; k < 5; ++k)
        if ((trim >> k) & 1) thr += p.at("trim_w_mv")[k];
    return thr;
}

static bool read_stream(std::istream &in, const std::string &path, Params &p, std::string &err) {
    const auto keys = table_keys();
    std::string line;
    int no = 0;
    bool have_corner = false;
    while (std::getline(in, line)) {
        ++no;
        const std::string where = path + ":" + std::to_string(no) + ": ";
        line = trim(line.substr(0, line.find('#')));
        if (line.empty()) continue;
        size_t eq = line.find('=');
        if (eq == std::string::npos) {
            err = where + "no '=' in '" + line + "'";
            return false;
        }
        std::string key = trim(line.substr(0, eq));
        std::istringstream vals(line.substr(eq + 1));
        if (key == "corner") {
            std::string w, extra;
            if (!(vals >> w) || (vals >> extra) || have_corner) {
                err = where + "corner takes one word, once";
                return false;
            }
            p.corner = w;
            have_corner = true;
            continue;
        }
        if (!keys.count(key) && !preamp_keys().count(key)) {
            err = where + "unknown key '" + key + "'";
            return false;
        }
        if (p.v.count(key)) {
            err = where + "key '" + key + "' given twice";
            return false;
        }
        std::vector<double> x;
        std::string w;
        while (vals >> w) {
            char *end = nullptr;
            double d = std::strtod(w.c_str(), &end);
            if (end == w.c_str() || *end != '\0' || !std::isfinite(d)) {
                err = where + "'" + w + "' is not a number (key " + key + ")";
                return false;
            }
            x.push_back(d);
        }
        p.v[key] = x;
    }
    if (!have_corner) {
        err = path + ": no corner";
        return false;
    }
    return check_params(p, err);
}

bool has_preamp(const Params &p) { return p.v.count("pa_k") != 0; }

bool check_params(const Params &p, std::string &err) {
    auto keys = table_keys();
    int npa = 0;
    for (const auto &kv : preamp_keys()) npa += p.v.count(kv.first) != 0;
    if (npa != 0 && npa != int(preamp_keys().size())) {
        err = "parameter table has part of the preamp: pa_k, pa_z and pa_p come together";
        return false;
    }
    if (npa) keys.insert(preamp_keys().begin(), preamp_keys().end());
    for (const auto &kv : keys) {
        auto it = p.v.find(kv.first);
        if (it == p.v.end()) {
            err = "parameter table has no '" + kv.first + "'";
            return false;
        }
        if (!count_ok(it->second.size(), kv.second)) {
            err = "parameter '" + kv.first + "' has " + std::to_string(it->second.size()) + " values";
            return false;
        }
        for (double d : it->second)
            if (!std::isfinite(d)) {
                err = "parameter '" + kv.first + "' is not finite";
                return false;
            }
    }
    if (p.one("ui_ps") <= 0 || p.one("chan_dt_ps") <= 0) {
        err = "ui_ps and chan_dt_ps must be positive";
        return false;
    }
    for (double n : p.at("noise_mv"))
        if (n < 0) {
            err = "noise_mv must not be negative";
            return false;
        }
    if (p.one("jitter_ps") < 0 || p.one("mute_residual") < 0) {
        err = "jitter_ps and mute_residual must not be negative";
        return false;
    }
    Rational h;
    if (!rational_from(p, "fe", h, err)) return false;
    for (int c = 0; c < 8; ++c)
        if (!rational_from(p, "ctle" + std::to_string(c), h, err)) return false;
    if (npa && !rational_from(p, "pa", h, err)) return false;
    return true;
}

/* roots as "re im" pairs in Hz; complex ones must come with their conjugates */
static bool roots(const std::vector<double> &x, std::vector<cplx> &r) {
    r.clear();
    for (size_t i = 0; i + 1 < x.size(); i += 2) r.emplace_back(x[i], x[i + 1]);
    for (const cplx &a : r) {
        if (a.imag() == 0.0) continue;
        int same = 0, conj = 0;
        for (const cplx &b : r) {
            same += b == a;
            conj += b == std::conj(a);
        }
        if (same != conj) return false;
    }
    return true;
}

bool rational_from(const Params &p, const std::string &name, Rational &h, std::string &err) {
    h.k = p.one(name + "_k");
    if (!roots(p.at(name + "_z"), h.z) || !roots(p.at(name + "_p"), h.p)) {
        err = name + ": a complex root without its conjugate";
        return false;
    }
    if (h.z.size() > h.p.size()) {
        err = name + ": more zeros than poles";
        return false;
    }
    for (const cplx &z : h.z)
        if (z == 0.0) {
            err = name + ": a zero at 0 Hz has no factor (1 - s/z); give the coupling zero as a small real one";
            return false;
        }
    for (const cplx &q : h.p)
        if (!(q.real() < 0.0)) {
            err = name + ": pole not in the left half plane";
            return false;
        }
    return true;
}

/* h = h g */
static void cascade(Rational &h, const Rational &g) {
    h.k *= g.k;
    h.z.insert(h.z.end(), g.z.begin(), g.z.end());
    h.p.insert(h.p.end(), g.p.begin(), g.p.end());
}

Rational rx_chain(const Params &p, int boost) {
    Rational fe, g;
    std::string err;
    rational_from(p, "fe", fe, err);
    rational_from(p, "ctle" + std::to_string(boost & 7), g, err);
    cascade(fe, g);
    if (has_preamp(p)) {
        rational_from(p, "pa", g, err);
        cascade(fe, g);
    }
    return fe;
}

} // namespace fujara
