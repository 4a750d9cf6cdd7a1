/* fujara-rx lane model: bench transmitter, channel, rx_fe, CTLE, preamp, slicers; the C API of
 * fujara_model.h.
 *
 * Linear part, at the step dt = UI/64:
 *   pad(t)    = tx_pulse(t) * h_chan(t)              (convolution, channel impulse of the table)
 *   slicer(t) = H_pa(H_ctle[boost](H_fe(pad)))       (rational H(s), filtered sample by sample)
 * H_pa is the preamp's shape and delay with its DC gain divided out, so slicer(t), the thresholds
 * and the noise are all referred to the CTLE output (V2).
 * The lane is linear up to the slicers, so its slicer input at bit n, sampled at the eye centre t_c,
 * is the sum of cursors v_n = sum_k p(t_c + k UI) a_(n-k), a = +-1 (the TX EMF is a * 0.8 V).
 * Slicers: decide 1 when v + noise - threshold > 0 (noise Gaussian, one sample a UI, shared by the
 * slicers that sample that UI). */
#include "fujara_model.h"
#include "lane.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace fujara {

static const double TWO_PI = 6.283185307179586;
static const int NSUB = 64;               // steps a UI
static const double EDGE_S = 60e-12 / 0.8; // 60 ps 10-90 %: a 75 ps linear ramp
static const double EMF_V = 0.8;          // 1.6 Vppd EMF: +-0.8 V differential
static const int TAIL_UI = 16;            // samples kept after the channel's impulse ends

/* ---------- rational H(s) to partial fractions ---------- */

PartialFractions partial_fractions(const Rational &h) {
    PartialFractions pf;
    std::vector<cplx> z, p;
    for (const cplx &a : h.z) z.push_back(TWO_PI * a);
    for (size_t j = 0; j < h.p.size(); ++j) {
        // a repeated pole has no simple residue: move each repeat apart by 1e-5 (a real factor, so
        // conjugate pairs stay conjugate); H moves by about 1e-5, the residues cost 5 of 16 digits
        int rep = 0;
        for (size_t l = 0; l < j; ++l) rep += std::abs(h.p[l] - h.p[j]) <= 1e-9 * std::abs(h.p[j]);
        p.push_back(TWO_PI * h.p[j] * (1.0 + 1e-5 * rep));
    }
    // r_j = (s - p_j) H(s) at s = p_j; (s - p_j) / (1 - s/p_j) = -p_j
    for (size_t j = 0; j < p.size(); ++j) {
        cplx r = h.k * -p[j];
        for (const cplx &zi : z) r *= 1.0 - p[j] / zi;
        for (size_t l = 0; l < p.size(); ++l)
            if (l != j) r /= 1.0 - p[j] / p[l];
        pf.p.push_back(p[j]);
        pf.r.push_back(r);
    }
    // d = H(infinity): k prod(p) / prod(z) when there are as many zeros as poles
    if (z.size() == p.size()) {
        cplx d = h.k;
        for (size_t i = 0; i < p.size(); ++i) d *= p[i] / z[i];
        pf.d = d.real();
    }
    return pf;
}

/* ---------- discrete filter ----------
 * Each pole is the section y' = p y + r x, solved exactly over a step with x linear between its
 * samples (first-order hold, "ramp invariant"): the TX edges and the sampled channel impulse are
 * piecewise linear at the step, so the result has no frequency warping (bilinear would) and no
 * aliasing of the sections (impulse invariance would), at any dt:
 *   y[n+1] = e^(p dt) y[n] + r (I0 - I1/dt) x[n] + r (I1/dt) x[n+1]
 *   I0 = (e^(p dt) - 1)/p,  I1 = -dt/p + (e^(p dt) - 1)/p^2
 *   out[n] = d x[n] + Re sum y[n] */
Filter::Filter(const PartialFractions &pf, double dt) : d_(pf.d) {
    for (size_t j = 0; j < pf.p.size(); ++j) {
        cplx p = pf.p[j], x = p * dt, e = std::exp(x), i0, i1;
        if (std::abs(x) < 1e-3) { // series: the closed forms cancel for slow poles
            i0 = dt * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0);
            i1 = dt * dt * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0);
        } else {
            i0 = (e - 1.0) / p;
            i1 = -dt / p + (e - 1.0) / (p * p);
        }
        e_.push_back(e);
        a_.push_back(pf.r[j] * (i0 - i1 / dt));
        b_.push_back(pf.r[j] * (i1 / dt));
    }
    y_.assign(e_.size(), 0.0);
}

double Filter::step(double x) {
    double out = d_ * x;
    for (size_t j = 0; j < y_.size(); ++j) {
        y_[j] = e_[j] * y_[j] + a_[j] * x_ + b_[j] * x;
        out += y_[j].real();
    }
    x_ = x;
    return out;
}

/* ---------- channel impulse onto the step ----------
 * step response S(t): the running sum, sample i reaching its full weight at (i + 1/2) dt_in, linear
 * between; new sample j = S((j + 1/2) dt) - S((j - 1/2) dt). The DC gain (the sum) is kept. */
std::vector<double> resample_impulse(const std::vector<double> &h, double dt_in, double dt_out) {
    std::vector<double> s(h.size());
    double acc = 0.0;
    for (size_t i = 0; i < h.size(); ++i) s[i] = acc += h[i];
    auto S = [&](double t) {
        double u = t / dt_in - 0.5; // index of the running sum at time t
        if (u < -1.0) return 0.0;
        if (u >= double(h.size() - 1)) return s.back();
        long i = long(std::floor(u));
        double f = u - i, lo = i < 0 ? 0.0 : s[i];
        return lo + f * (s[i + 1] - lo);
    };
    size_t n = size_t(std::ceil(h.size() * dt_in / dt_out)) + 2;
    std::vector<double> g(n);
    for (size_t j = 0; j < n; ++j) g[j] = S((j + 0.5) * dt_out) - S((j - 0.5) * dt_out);
    return g;
}

/* ---------- noise ---------- */
double Gauss::uniform() {
    uint64_t z = (s_ += 0x9E3779B97F4A7C15ULL);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    z ^= z >> 31;
    return ((z >> 11) + 0.5) * (1.0 / 9007199254740992.0); // (0, 1)
}

double Gauss::next() {
    if (have_) {
        have_ = false;
        return spare_;
    }
    double r = std::sqrt(-2.0 * std::log(uniform())), a = TWO_PI * uniform();
    spare_ = r * std::sin(a);
    have_ = true;
    return r * std::cos(a);
}

/* ---------- the lane ---------- */

/* Pulse response at the slicer input for one boost code. The samples are stored until the input
 * (TX pulse through the channel) has ended plus TAIL_UI; after that the chain rings down freely,
 * p(t) = Re sum_j y_j e^(p_j (t - t_B)), so every later cursor is a geometric series in
 * lambda_j = e^(p_j UI): the slow AC-coupling modes are kept whole, never truncated. */
struct Pulse {
    std::vector<double> p;    // V, step dt, up to index B = p.size() - 1
    std::vector<cplx> pole, y; // rad/s; section outputs at B
    double dt = 0;
    long B() const { return long(p.size()) - 1; }
    double at(long i) const {
        if (i < 0) return 0.0;
        if (i <= B()) return p[i];
        cplx v = 0.0;
        for (size_t j = 0; j < pole.size(); ++j) v += y[j] * std::exp(pole[j] * (double(i - B()) * dt));
        return v.real();
    }
    /* modes at index i: p(i + q NSUB) = Re sum_j Z_j lambda_j^q for i >= B */
    std::vector<cplx> modes_at(long i) const {
        std::vector<cplx> z;
        for (size_t j = 0; j < pole.size(); ++j) z.push_back(y[j] * std::exp(pole[j] * (double(i - B()) * dt)));
        return z;
    }
    std::vector<cplx> lambda() const {
        std::vector<cplx> l;
        for (const cplx &q : pole) l.push_back(std::exp(q * (NSUB * dt)));
        return l;
    }
};

/* noiseless PRBS7 eye with the slicer at index i: the pattern repeats every 127 bits, so the cursors
 * fold modulo 127 (the free ring-down summed as geometric series), and y_n = sum_r C_r a_(n-r) */
struct EyeAt {
    double eye, max_one;
};
static const std::vector<int> &prbs7_symbols() {
    static std::vector<int> a;
    if (a.empty()) {
        Prbs7 g;
        for (int n = 0; n < 127; ++n) a.push_back(2 * g.next() - 1);
    }
    return a;
}
static std::vector<double> prbs7_levels(const Pulse &P, long i) {
    const std::vector<int> &a = prbs7_symbols();
    double c[127] = {0};
    long k = -(i / NSUB);
    for (; i + k * NSUB < P.B(); ++k) c[((k % 127) + 127) % 127] += P.at(i + k * NSUB);
    std::vector<cplx> z = P.modes_at(i + k * NSUB), l = P.lambda();
    for (size_t j = 0; j < z.size(); ++j) {
        cplx g = z[j] / (1.0 - std::pow(l[j], 127)), lq = 1.0;
        for (int q = 0; q < 127; ++q, lq *= l[j]) c[(((k + q) % 127) + 127) % 127] += (g * lq).real();
    }
    std::vector<double> y(127, 0.0);
    for (int n = 0; n < 127; ++n)
        for (int r = 0; r < 127; ++r) y[n] += c[r] * a[(n - r + 127) % 127];
    return y;
}
static EyeAt prbs7_eye(const Pulse &P, long i) {
    const std::vector<int> &a = prbs7_symbols();
    const std::vector<double> y = prbs7_levels(P, i);
    double min1 = 1e300, max0 = -1e300, max1 = -1e300;
    for (int n = 0; n < 127; ++n) {
        if (a[n] > 0) {
            min1 = std::min(min1, y[n]);
            max1 = std::max(max1, y[n]);
        } else
            max0 = std::max(max0, y[n]);
    }
    return {min1 - max0, max1};
}

struct Code {               // one boost code
    Pulse pulse;
    long ic = 0;            // eye centre (index into the pulse)
    double eye = 0, h0 = 0, max_one = 0;
    std::vector<double> ones; // the PRBS7's 64 ones at ic (V), rising
    std::vector<double> w;  // cursors (mV) on symbols m-J+1, ..., m-1, m of the latest symbol m
    std::vector<cplx> z;    // the rest, on m-J, m-J-1, ...: Re sum_j z_j lambda_j^q (mV)
    std::vector<size_t> mode; // lambda_j's accumulator
};

struct Lane {
    Params P;
    Code code[8];
    int L = 0;                // decision latency (UI): the sample of bit n waits for symbol n + L
    long J = 0;               // cursors held as samples
    std::vector<cplx> lambda, acc; // modes e^(p UI) of every code; acc = sum_q lambda^q a_(m-J-q)
    std::vector<double> hist; // transmitted symbols: a ring of R, written twice (i and i + R), so the
    size_t R = 0;             // last J always lie side by side
    uint64_t m = 0;           // symbols sent
    int cal = 0, boost = 0, trim_e = 16, trim_o = 16, dlev = 0;
    int pattern = FUJARA_PRBS7;
    Prbs7 prbs;
    int alt = 1;
    Gauss noise;

    explicit Lane(uint32_t seed) : noise(seed) {}

    double symbol() {
        switch (pattern) {
        case FUJARA_ZEROS: return -1.0;
        case FUJARA_ONES: return 1.0;
        case FUJARA_ALT: alt = -alt; return -alt; // 1, 0, 1, 0 ...
        case FUJARA_IDLE: return 0.0;
        default: return 2.0 * prbs.next() - 1.0;
        }
    }

    /* slicer parameters, copied out of the table once a change */
    double err_offset = 0, ladder = 0, mute = 0, sigma[8] = {0};
    void slicers() {
        err_offset = P.one("err_offset_mv");
        ladder = P.one("ladder_step_mv");
        mute = P.one("mute_residual");
        for (int c = 0; c < 8; ++c) sigma[c] = P.at("noise_mv")[c];
    }

    double threshold(int slicer, int t) const { return slicer_threshold_mv(P, slicer, t); }

    /* TX pulse through the channel, then rx_fe, the CTLE at each code and the preamp; eye centres, cursors */
    void build() {
        const double ui = P.one("ui_ps") * 1e-12, dt = ui / NSUB;
        std::vector<double> g = resample_impulse(P.at("chan_impulse"), P.one("chan_dt_ps") * 1e-12, dt);
        std::vector<double> tx; // one bit of EMF_V, 50 % points at EDGE/2 and UI + EDGE/2
        for (long i = 0; i * dt <= ui + EDGE_S; ++i) {
            double t = i * dt;
            tx.push_back(EMF_V * std::clamp(std::min(t, ui + EDGE_S - t) / EDGE_S, 0.0, 1.0));
        }
        std::vector<double> pad(g.size() + tx.size() + size_t(TAIL_UI) * NSUB, 0.0);
        for (size_t j = 0; j < g.size(); ++j)
            if (g[j] != 0.0)
                for (size_t i = 0; i < tx.size(); ++i) pad[i + j] += g[j] * tx[i];
        L = 0;
        J = 0;
        lambda.clear();
        for (int c = 0; c < 8; ++c) {
            Code &k = code[c];
            PartialFractions pf = partial_fractions(rx_chain(P, c));
            Filter f(pf, dt);
            k.pulse.p.resize(pad.size());
            for (size_t i = 0; i < pad.size(); ++i) k.pulse.p[i] = f.step(pad[i]);
            k.pulse.pole = pf.p;
            k.pulse.y = f.state();
            k.pulse.dt = dt;
            long ipk = long(std::max_element(k.pulse.p.begin(), k.pulse.p.end()) - k.pulse.p.begin());
            k.eye = -1e300;
            for (long i = std::max(0L, ipk - NSUB / 2); i < ipk + NSUB / 2; ++i) {
                EyeAt e = prbs7_eye(k.pulse, i);
                if (e.eye > k.eye) {
                    k.eye = e.eye;
                    k.max_one = e.max_one;
                    k.ic = i;
                }
            }
            k.h0 = k.pulse.at(k.ic);
            const std::vector<double> y = prbs7_levels(k.pulse, k.ic);
            k.ones.clear();
            for (int n = 0; n < 127; ++n)
                if (prbs7_symbols()[n] > 0) k.ones.push_back(y[n]);
            std::sort(k.ones.begin(), k.ones.end());
            L = std::max(L, int(k.ic / NSUB));
        }
        for (int c = 0; c < 8; ++c) // sampled cursors reach the free ring-down of every code
            J = std::max(J, (code[c].pulse.B() - code[c].ic + NSUB - 1) / NSUB + L + 1);
        for (int c = 0; c < 8; ++c) {
            Code &k = code[c];
            auto idx = [&](long j) { return (j - L) * NSUB + k.ic; }; // symbol m - j against bit m - L
            k.w.assign(J, 0.0);
            for (long j = 0; j < J; ++j) k.w[J - 1 - j] = 1e3 * k.pulse.at(idx(j));
            std::vector<cplx> z = k.pulse.modes_at(idx(J)), l = k.pulse.lambda();
            k.z.clear();
            k.mode.clear();
            for (size_t j = 0; j < z.size(); ++j) {   // modes rung down by then (under 1e-6 mV) go
                if (1e3 * std::abs(z[j]) / (1.0 - std::abs(l[j])) < 1e-6) continue;
                size_t q = std::find(lambda.begin(), lambda.end(), l[j]) - lambda.begin();
                if (q == lambda.size()) lambda.push_back(l[j]); // rx_fe's poles: one for all codes
                k.z.push_back(1e3 * z[j]);
                k.mode.push_back(q);
            }
        }
        acc.assign(lambda.size(), 0.0);
        size_t ring = 1;
        while (ring < size_t(J) + 1) ring <<= 1;
        if (ring != R) {
            std::vector<double> h(2 * ring, 0.0); // the line idle before the first symbol
            for (size_t j = 0; j < std::min(ring, R); ++j)
                h[(m - j) & (ring - 1)] = h[((m - j) & (ring - 1)) + ring] = hist[(m - j) & (R - 1)];
            hist.swap(h);
            R = ring;
        }
    }

    uint32_t step() {
        const double thr_e = threshold(0, trim_e), thr_o = threshold(1, trim_o);
        const double thr_err = err_offset + dlev * ladder;          // error slicer on the ladder
        const double gain = cal ? mute : 1.0, sd = sigma[boost];
        uint32_t de = 0, dO = 0, ee = 0;
        for (int u = 0; u < 8; ++u, ++m) {
            const size_t p = (m & (R - 1)) + R;
            hist[p] = hist[p - R] = symbol();
            const double old = hist[p - J]; // the symbol leaving the sampled cursors
            for (size_t q = 0; q < acc.size(); ++q) { // acc = lambda acc + old, written out (no __muldc3)
                const double r = lambda[q].real() * acc[q].real() - lambda[q].imag() * acc[q].imag() + old;
                acc[q].imag(lambda[q].real() * acc[q].imag() + lambda[q].imag() * acc[q].real());
                acc[q].real(r);
            }
            const Code &k = code[boost];
            double v = 0.0;
            const double *a = &hist[p + 1 - J];
            double v0 = 0.0, v1 = 0.0;                // two partial sums: half the dependency chain
            long j = 0;
            for (; j + 1 < J; j += 2) {
                v0 += k.w[j] * a[j];
                v1 += k.w[j + 1] * a[j + 1];
            }
            if (j < J) v0 += k.w[j] * a[j];
            v = v0 + v1;
            for (size_t j = 0; j < k.z.size(); ++j)
                v += k.z[j].real() * acc[k.mode[j]].real() - k.z[j].imag() * acc[k.mode[j]].imag();
            v = gain * v + sd * noise.next();
            if (u % 2 == 0) {
                de |= uint32_t(v - thr_e > 0) << (u / 2);
                ee |= uint32_t(v - thr_err > 0) << (u / 2);
            } else
                dO |= uint32_t(v - thr_o > 0) << (u / 2);
        }
        return de | dO << 4 | ee << 8;
    }
};

/* keys whose change rebuilds the linear chain */
static bool chain_key(const std::string &k) {
    return k == "ui_ps" || k.rfind("chan_", 0) == 0 || k.rfind("fe_", 0) == 0 || k.rfind("ctle", 0) == 0 ||
           k.rfind("pa_", 0) == 0;
}

/* "name" or "name[i]" */
static bool split_key(const std::string &key, std::string &name, long &idx) {
    idx = -1;
    name = key;
    size_t b = key.find('[');
    if (b == std::string::npos) return true;
    if (key.back() != ']') return false;
    name = key.substr(0, b);
    char *end = nullptr;
    std::string n = key.substr(b + 1, key.size() - b - 2);
    idx = std::strtol(n.c_str(), &end, 10);
    return !n.empty() && *end == '\0' && idx >= 0;
}

} // namespace fujara

using namespace fujara;

static thread_local std::string last_error;

extern "C" {

void *fujara_model_open(const char *param_path, uint32_t seed) {
    if (!param_path) {
        last_error = "no parameter file given";
        return nullptr;
    }
    Lane *l = new Lane(seed);
    std::string err;
    if (!read_params(param_path, l->P, err)) {
        last_error = err;
        delete l;
        return nullptr;
    }
    l->slicers();
    l->build();
    last_error.clear();
    return l;
}

void fujara_model_close(void *m) { delete static_cast<Lane *>(m); }

const char *fujara_model_error(void) { return last_error.c_str(); }

int fujara_model_set(void *m, const char *key, double value) {
    Lane *l = static_cast<Lane *>(m);
    std::string name;
    long idx;
    if (!l || !key || !split_key(key, name, idx) || !l->P.v.count(name)) {
        last_error = std::string("unknown parameter '") + (key ? key : "") + "'";
        return -1;
    }
    Params q = l->P;
    std::vector<double> &x = q.v[name];
    if (idx >= long(x.size())) {
        last_error = std::string("index out of range in '") + key + "'";
        return -1;
    }
    if (idx < 0) std::fill(x.begin(), x.end(), value); // a whole row takes one value
    else x[idx] = value;
    std::string err;
    if (!check_params(q, err)) {
        last_error = err;
        return -1;
    }
    l->P = q;
    l->slicers();
    if (chain_key(name)) l->build();
    return 0;
}

double fujara_model_get(void *m, const char *key) {
    Lane *l = static_cast<Lane *>(m);
    std::string name;
    long idx;
    if (!l || !key || !split_key(key, name, idx) || !l->P.v.count(name))
        return std::numeric_limits<double>::quiet_NaN();
    const std::vector<double> &x = l->P.at(name);
    if (idx < 0 && x.size() == 1) return x[0];
    if (idx >= 0 && idx < long(x.size())) return x[idx];
    return std::numeric_limits<double>::quiet_NaN();
}

void fujara_model_codes(void *m, int cal, int boost, int trim_e, int trim_o, int dlev) {
    Lane *l = static_cast<Lane *>(m);
    l->cal = cal != 0;
    l->boost = boost & 7;
    l->trim_e = trim_e & 31;
    l->trim_o = trim_o & 31;
    l->dlev = dlev & 63;
}

void fujara_model_pattern(void *m, int kind) { static_cast<Lane *>(m)->pattern = kind; }

uint32_t fujara_model_step(void *m) { return static_cast<Lane *>(m)->step(); }

double fujara_model_eye_mv(void *m, int boost) { return 1e3 * static_cast<Lane *>(m)->code[boost & 7].eye; }
double fujara_model_h0_mv(void *m, int boost) { return 1e3 * static_cast<Lane *>(m)->code[boost & 7].h0; }
double fujara_model_max_one_mv(void *m, int boost) { return 1e3 * static_cast<Lane *>(m)->code[boost & 7].max_one; }

double fujara_model_median_one_mv(void *m, int boost) {
    const std::vector<double> &o = static_cast<Lane *>(m)->code[boost & 7].ones;
    return 1e3 * 0.5 * (o[o.size() / 2 - 1] + o[o.size() / 2]);
}

double fujara_model_err_threshold_mv(void *m, int dlev) {
    const Lane *l = static_cast<Lane *>(m);
    return l->err_offset + (dlev & 63) * l->ladder;
}

double fujara_model_share_above_pct(void *m, int boost, int dlev) {
    const std::vector<double> &o = static_cast<Lane *>(m)->code[boost & 7].ones;
    const double thr = 1e-3 * fujara_model_err_threshold_mv(m, dlev);
    return 100.0 * double(o.end() - std::upper_bound(o.begin(), o.end(), thr)) / double(o.size());
}

double fujara_model_threshold_mv(void *m, int slicer, int trim) {
    return static_cast<Lane *>(m)->threshold(slicer != 0, trim & 31);
}

} // extern "C"
