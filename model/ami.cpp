/* fujara-rx IBIS-AMI entry points (IBIS 7.0, Algorithmic Modeling Interface): the receiver's rx_fe and
 * CTLE at the boost code of the .ami parameters, on the caller's impulse (AMI_Init) or waveform
 * (AMI_GetWave). The filters are those of the lane model (lane.cpp): exact for an input linear
 * between the caller's samples, at whatever sample_interval it uses. */
#include "lane.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <memory>

using namespace fujara;

namespace {

/* the AMI parameter string "(root (name value) (branch (name value) ...))" */
struct Node {
    std::string name;
    std::vector<std::string> atoms;
    std::vector<Node> kids;
};

bool parse(const char *&c, Node &n, std::string &err) {
    auto space = [&] { while (*c && std::isspace((unsigned char)*c)) ++c; };
    space();
    if (*c != '(') {
        err = "AMI parameters: '(' expected";
        return false;
    }
    ++c;
    space();
    while (*c && *c != ')') {
        if (*c == '(') {
            n.kids.emplace_back();
            if (!parse(c, n.kids.back(), err)) return false;
        } else {
            std::string a;
            if (*c == '"') {
                for (++c; *c && *c != '"'; ++c) a += *c;
                if (*c != '"') {
                    err = "AMI parameters: unterminated string";
                    return false;
                }
                ++c;
            } else
                while (*c && !std::isspace((unsigned char)*c) && *c != '(' && *c != ')') a += *c++;
            if (n.name.empty() && n.atoms.empty() && n.kids.empty()) n.name = a;
            else n.atoms.push_back(a);
        }
        space();
    }
    if (*c != ')') {
        err = "AMI parameters: ')' expected";
        return false;
    }
    ++c;
    return true;
}

const Node *find(const Node &n, const std::string &name) {
    if (n.name == name && !n.atoms.empty()) return &n;
    for (const Node &k : n.kids)
        if (const Node *f = find(k, name)) return f;
    return nullptr;
}

/* sign-sign LMS of the CTLE boost code and the error-slicer level, as rtl/sslms.sv does it a ckw
 * (8 UI, even bit first), on even samples with d_k = 1:
 *   dlev  += sign(e_k)                 e_k = +1 when the sample lies above dlev
 *   boost += sign(e_k) sign(d_k-1)     d_k-1 the odd bit before
 * each through a vote counter of +-T before a code step; boost votes start after dlev's first turn */
struct Sslms {
    int vote = 32, lacc = 0, bacc = 0, lturns = 0;
    bool ldir = true, oprev = false;
    void ckw(const bool d[8], const bool e[8], int &boost, int &dlev) {
        int sl = 0, sb = 0;
        for (int j = 0; j < 4; ++j) {
            if (!d[2 * j]) continue;
            bool dprev = j ? d[2 * j - 1] : oprev;
            sl += e[2 * j] ? 1 : -1;
            if (lturns) sb += e[2 * j] == dprev ? 1 : -1;
        }
        oprev = d[7];
        lacc += sl;
        bacc += sb;
        if (lacc >= vote || -lacc >= vote) {
            bool up = lacc > 0;
            int next = dlev + (up ? 1 : -1);
            if (next < 0 || next > 63 || up != ldir) ++lturns; // a reversal or a push at an end
            if (next >= 0 && next <= 63) dlev = next;
            ldir = up;
            lacc = 0;
        }
        if (bacc >= vote || -bacc >= vote) {
            boost = std::clamp(boost + (bacc > 0 ? 1 : -1), 0, 7);
            bacc = 0;
        }
    }
};

struct Ami {
    Params P;
    int boost = 0, dlev = 0;
    bool adapt = false;
    Filter rx[8];            // rx_fe then the CTLE, at each boost code (the code switches mid-wave)
    double dt = 0;
    long nspui = 0, centre = 0; // samples a UI; eye centre of the Init impulse (sample index)
    long i = 0;              // samples seen by GetWave
    bool d[8] = {}, e[8] = {};
    Sslms lms;
    std::string out, msg;
    std::string codes() const {
        return "(fujara_rx (boost " + std::to_string(boost) + ") (dlev " + std::to_string(dlev) + "))";
    }
};

/* eye centre of an impulse: the phase with the largest noiseless PRBS7 eye of its one-UI pulse,
 * cursors folded modulo 127, within half a UI of the pulse's peak */
long eye_centre(const std::vector<double> &h, long nspui) {
    std::vector<double> p(h.size(), 0.0);
    double acc = 0.0;
    for (size_t i = 0; i < h.size(); ++i) {
        acc += h[i] - (i >= size_t(nspui) ? h[i - nspui] : 0.0);
        p[i] = acc;
    }
    Prbs7 g;
    int a[127];
    for (int &x : a) x = 2 * g.next() - 1;
    long ipk = long(std::max_element(p.begin(), p.end()) - p.begin()), best = ipk;
    double top = -1e300;
    for (long c = std::max(0L, ipk - nspui / 2); c < ipk + nspui / 2 && c < long(p.size()); ++c) {
        double f[127] = {0};
        for (long k = -(c / nspui); c + k * nspui < long(p.size()); ++k) f[((k % 127) + 127) % 127] += p[c + k * nspui];
        double min1 = 1e300, max0 = -1e300;
        for (int n = 0; n < 127; ++n) {
            double y = 0.0;
            for (int r = 0; r < 127; ++r) y += f[r] * a[(n - r + 127) % 127];
            if (a[n] > 0) min1 = std::min(min1, y);
            else max0 = std::max(max0, y);
        }
        if (min1 - max0 > top) {
            top = min1 - max0;
            best = c;
        }
    }
    return best;
}

char *hold(std::string &s, const std::string &v) {
    s = v;
    return &s[0];
}

} // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    static std::string fail_msg, fail_out;
    auto fail = [&](const std::string &why) {
        if (msg) *msg = hold(fail_msg, "fujara_rx: " + why);
        if (AMI_parameters_out) *AMI_parameters_out = hold(fail_out, "(fujara_rx)");
        if (AMI_memory_handle) *AMI_memory_handle = nullptr;
        return 0L;
    };
    Node root;
    std::string err;
    const char *c = AMI_parameters_in ? AMI_parameters_in : "";
    if (!parse(c, root, err)) return fail(err);
    const Node *path = find(root, "params");
    if (!path) return fail("no (params \"table\") among the AMI parameters");
    std::unique_ptr<Ami> a(new Ami);
    if (!read_params(path->atoms[0], a->P, err)) return fail(err);
    if (const Node *b = find(root, "boost")) a->boost = std::atoi(b->atoms[0].c_str()) & 7;
    if (const Node *b = find(root, "dlev")) a->dlev = std::atoi(b->atoms[0].c_str()) & 63;
    if (const Node *b = find(root, "adapt")) a->adapt = b->atoms[0] == "True" || b->atoms[0] == "true";
    if (const Node *b = find(root, "vote")) a->lms.vote = std::max(1, std::atoi(b->atoms[0].c_str()));
    if (!(sample_interval > 0) || !(bit_time >= sample_interval)) return fail("sample_interval or bit_time out of range");
    a->dt = sample_interval;
    a->nspui = std::lround(bit_time / sample_interval);
    const PartialFractions pf = partial_fractions(fe_ctle(a->P, a->boost));
    const int rows = int(row_size), cols = int(aggressors) + 1; // the caller's C long may be an int
    for (int k = 0; k < cols; ++k) { // victim, then each aggressor
        Filter f(pf, sample_interval);
        for (int i = 0; i < rows; ++i) impulse_matrix[size_t(k) * rows + i] = f.step(impulse_matrix[size_t(k) * rows + i]);
    }
    a->centre = eye_centre(std::vector<double>(impulse_matrix, impulse_matrix + rows), a->nspui);
    for (int c = 0; c < 8; ++c) a->rx[c] = Filter(partial_fractions(fe_ctle(a->P, c)), sample_interval);
    if (AMI_parameters_out) *AMI_parameters_out = hold(a->out, a->codes());
    if (msg)
        *msg = hold(a->msg, "fujara_rx: rx_fe and CTLE code " + std::to_string(a->boost) + " of " + a->P.corner +
                                " on the impulse");
    *AMI_memory_handle = a.release();
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    Ami *a = static_cast<Ami *>(AMI_memory);
    if (!a) return 0;
    const int n = int(wave_size);
    const double ladder = a->P.one("ladder_step_mv") * 1e-3, err_offset = a->P.one("err_offset_mv") * 1e-3;
    int ticks = 0;
    for (int k = 0; k < n; ++k, ++a->i) {
        double v = 0.0, x = wave[k];
        for (int c = 0; c < 8; ++c) { // every code runs, so a code step switches without a transient
            double y = a->rx[c].step(x);
            if (c == a->boost) v = y;
        }
        wave[k] = v;
        long u = a->i - a->centre; // the slicers sample at the eye centre of the Init impulse, UI apart
        if (u % a->nspui) continue;
        long bit = u / a->nspui;
        if (clock_times) clock_times[ticks++] = a->i * a->dt - 0.5 * a->nspui * a->dt; // sample - UI/2
        int slot = int(((bit % 8) + 8) % 8);
        a->d[slot] = v > 0.0;                                 // data slicer, trimmed
        a->e[slot] = v > err_offset + a->dlev * ladder;      // error slicer on the ladder
        if (slot == 7 && a->adapt) {
            a->lms.ckw(a->d, a->e, a->boost, a->dlev);
            a->out = a->codes();
        }
    }
    if (clock_times) clock_times[ticks] = -1.0;
    if (AMI_parameters_out) *AMI_parameters_out = &a->out[0];
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Ami *>(AMI_memory);
    return 1;
}

} // extern "C"
