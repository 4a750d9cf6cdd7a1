/* fujara-rx IBIS-AMI entry points (IBIS 7.0, Algorithmic Modeling Interface): the receiver's rx_fe and
 * CTLE at the boost code of the .ami parameters, on the caller's impulse (AMI_Init) or waveform
 * (AMI_GetWave). The filters are those of the lane model (lane.cpp): exact for an input linear
 * between the caller's samples, at whatever sample_interval it uses. */
#include "lane.h"

#include <cctype>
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

struct Ami {
    Params P;
    int boost = 0;
    Filter rx; // rx_fe then the CTLE at the boost code
    std::string out, msg;
};

char *hold(std::string &s, const std::string &v) {
    s = v;
    return &s[0];
}

} // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    (void)bit_time;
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
    if (!(sample_interval > 0)) return fail("sample_interval must be positive");
    const PartialFractions pf = partial_fractions(fe_ctle(a->P, a->boost));
    const int rows = int(row_size), cols = int(aggressors) + 1; // the caller's C long may be an int
    for (int k = 0; k < cols; ++k) { // victim, then each aggressor
        Filter f(pf, sample_interval);
        for (int i = 0; i < rows; ++i) impulse_matrix[size_t(k) * rows + i] = f.step(impulse_matrix[size_t(k) * rows + i]);
    }
    a->rx = Filter(pf, sample_interval);
    if (AMI_parameters_out) *AMI_parameters_out = hold(a->out, "(fujara_rx (boost " + std::to_string(a->boost) + "))");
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
    for (int i = 0; i < n; ++i) wave[i] = a->rx.step(wave[i]);
    if (clock_times) clock_times[0] = -1.0; // no clock recovery: the caller samples
    if (AMI_parameters_out) *AMI_parameters_out = &a->out[0];
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Ami *>(AMI_memory);
    return 1;
}

} // extern "C"
