/* fujara-rx lane model: internals shared by the C API (lane.cpp) and the AMI entry points (ami.cpp). */
#ifndef FUJARA_LANE_H
#define FUJARA_LANE_H
#include <complex>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace fujara {

using cplx = std::complex<double>;

/* parameter table: every key of the contract, numbers as read */
struct Params {
    std::string corner;
    std::map<std::string, std::vector<double>> v;
    const std::vector<double> &at(const std::string &key) const { return v.at(key); }
    double one(const std::string &key) const { return v.at(key)[0]; }
};
bool read_params(const std::string &path, Params &p, std::string &err);
bool read_params_text(const std::string &text, const std::string &origin, Params &p, std::string &err);
bool check_params(const Params &p, std::string &err);
/* data slicer threshold (mV, input-referred): thr0 + the slicer's offset + the set trim bits' weights */
double slicer_threshold_mv(const Params &p, int slicer, int trim);

/* files compiled in by model/Makefile from model/tables/, ended by {nullptr, nullptr} */
struct Embedded {
    const char *name, *text;
};
extern const Embedded embedded[];
const char *embedded_file(const std::string &name); // nullptr when not compiled in

/* H(s) = k prod(1 - s/z) / prod(1 - s/p), z and p in Hz */
struct Rational {
    double k = 1.0;
    std::vector<cplx> z, p;
};
bool rational_from(const Params &p, const std::string &name, Rational &h, std::string &err);
/* the table carries the preamp (pa_k, pa_z, pa_p; a table made before it does not) */
bool has_preamp(const Params &p);
/* rx_fe, the CTLE at a boost code and the preamp, as one H(s): the slicers' input. The preamp's DC
 * gain is divided out by the fit (pa_k = 1), so every level stays the CTLE output's (V2) */
Rational rx_chain(const Params &p, int boost);

/* H(s) = d + sum r / (s - p), poles and residues in rad/s */
struct PartialFractions {
    double d = 0.0;
    std::vector<cplx> p, r;
};
PartialFractions partial_fractions(const Rational &h);

/* one pole section each, exact for an input linear between samples (first-order hold) */
class Filter {
public:
    Filter() = default;
    Filter(const PartialFractions &pf, double dt);
    double step(double x);
    const std::vector<cplx> &state() const { return y_; } // each section's output, last sample
private:
    double d_ = 0.0, x_ = 0.0;
    std::vector<cplx> e_, a_, b_, y_;
};

/* channel impulse (h*dt samples at chan_dt) brought to the step dt: area kept */
std::vector<double> resample_impulse(const std::vector<double> &h, double dt_in, double dt_out);

/* PRBS7, x^7 + x^6 + 1, Fibonacci, state all ones: the lane bench's own sequence */
struct Prbs7 {
    unsigned s = 0x7F;
    int next() {
        int b = ((s >> 6) ^ (s >> 5)) & 1;
        s = ((s << 1) | b) & 0x7F;
        return b;
    }
};

/* fixed-seed Gaussian: splitmix64 and Box-Muller, the same on every host */
class Gauss {
public:
    explicit Gauss(uint64_t seed = 1) : s_(seed) {}
    double next();
private:
    uint64_t s_;
    bool have_ = false;
    double spare_ = 0.0;
    double uniform();
};

} // namespace fujara
#endif
