/* fujara-rx IBIS-AMI entry points (IBIS 7.0, Algorithmic Modeling Interface): the receiver's rx_fe and
 * CTLE at the boost code of the .ami parameters, on the caller's impulse (AMI_Init) or waveform
 * (AMI_GetWave). The filters are those of the lane model (lane.cpp): exact for an input linear
 * between the caller's samples, at whatever sample_interval it uses. The fitted tables of the four
 * lane corners and the parameters' declared ranges (model/tables/) are compiled in. */
#include "fujara_model.h"
#include "lane.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <memory>
#include <sstream>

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

/* one parameter of model/tables/ami_params.txt: "name | type | format | default | description" */
struct Decl {
    std::string name, type, format, def;
    long lo = 0, hi = 0;                // Range
    std::vector<std::string> choices;   // List
};

std::string strip(const std::string &s) {
    size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    return s.substr(a, s.find_last_not_of(" \t\r\n") - a + 1);
}

std::vector<std::string> words(const std::string &s) {
    std::vector<std::string> w;
    std::istringstream in(s);
    for (std::string x; in >> x;) w.push_back(x);
    return w;
}

bool whole_long(const std::string &s, long &v) {
    if (s.empty()) return false;
    char *end = nullptr;
    errno = 0;
    v = std::strtol(s.c_str(), &end, 10);
    return *end == '\0' && errno == 0;
}

bool declarations(std::vector<Decl> &out, std::string &err) {
    const char *text = embedded_file("ami_params.txt");
    if (!text) {
        err = "no parameter list compiled in";
        return false;
    }
    std::istringstream in(text);
    std::string line;
    for (int no = 1; std::getline(in, line); ++no) {
        line = strip(line.substr(0, line.find('#')));
        if (line.empty()) continue;
        std::vector<std::string> f;
        for (size_t a = 0;;) {
            size_t b = line.find('|', a);
            f.push_back(strip(line.substr(a, b == std::string::npos ? b : b - a)));
            if (b == std::string::npos) break;
            a = b + 1;
        }
        const std::string where = "ami_params.txt:" + std::to_string(no) + ": ";
        if (f.size() != 5) {
            err = where + "five fields expected";
            return false;
        }
        Decl d;
        d.name = f[0];
        d.type = f[1];
        d.def = f[3];
        std::vector<std::string> fmt = words(f[2]);
        d.format = fmt.empty() ? "" : fmt[0];
        bool ok = (d.type == "Integer" && d.format == "Range" && fmt.size() == 3 && whole_long(fmt[1], d.lo) &&
                   whole_long(fmt[2], d.hi) && d.lo <= d.hi) ||
                  (d.type == "Boolean" && d.format == "List" && fmt.size() == 3 && fmt[1] == "True" &&
                   fmt[2] == "False") ||
                  (d.type == "String" && d.format == "List" && fmt.size() >= 2) ||
                  (d.type == "String" && d.format == "Value" && fmt.size() == 1);
        if (!ok) {
            err = where + "type " + d.type + " with format '" + f[2] + "'";
            return false;
        }
        d.choices.assign(fmt.begin() + 1, fmt.end());
        out.push_back(d);
    }
    return true;
}

/* one value against its declaration; "" when it holds, else why not */
std::string bad_value(const Decl &d, const std::string &v) {
    const std::string head = d.name + " = '" + v + "'";
    if (d.type == "Integer") {
        long x;
        if (!whole_long(v, x)) return head + " is not an Integer";
        if (x < d.lo || x > d.hi)
            return head + " is outside its range " + std::to_string(d.lo) + " .. " + std::to_string(d.hi);
    } else if (d.type == "Boolean") {
        if (v != "True" && v != "False") return head + " is not a Boolean (True or False)";
    } else if (d.format == "List") {
        if (std::find(d.choices.begin(), d.choices.end(), v) == d.choices.end()) {
            std::string all;
            for (const std::string &c : d.choices) all += " " + c;
            return head + " is not one of" + all;
        }
    }
    return "";
}

/* the caller's "(root (name value) ...)" over the declared defaults, every value checked */
bool ami_values(const Node &root, std::map<std::string, std::string> &val, std::string &err) {
    std::vector<Decl> decl;
    if (!declarations(decl, err)) return false;
    for (const Decl &d : decl) {
        if (!(err = bad_value(d, d.def)).empty()) {
            err = "default " + err;
            return false;
        }
        val[d.name] = d.def;
    }
    if (!root.atoms.empty()) {
        err = "stray '" + root.atoms[0] + "' after the root name " + root.name;
        return false;
    }
    std::map<std::string, int> seen;
    for (const Node &k : root.kids) {
        auto d = std::find_if(decl.begin(), decl.end(), [&](const Decl &x) { return x.name == k.name; });
        if (d == decl.end()) {
            err = "unknown parameter '" + k.name + "'" + (k.atoms.empty() ? "" : " = '" + k.atoms[0] + "'");
            return false;
        }
        if (!k.kids.empty() || k.atoms.size() != 1) {
            err = k.name + " takes one value, got " + std::to_string(k.atoms.size() + k.kids.size());
            return false;
        }
        if (seen[k.name]++) {
            err = k.name + " given twice";
            return false;
        }
        if (!(err = bad_value(*d, k.atoms[0])).empty()) return false;
        val[k.name] = k.atoms[0];
    }
    return true;
}

/* rtl/sslms.sv, one ckw a call (8 UI, even bit first), register for register, on even samples
 * with d_k = 1:
 *   dlev  += sign(e_k)                 e_k = +1 when the sample lies above dlev
 *   boost += sign(e_k) sign(d_k-1)     d_k-1 the odd bit before
 * Each ckw's vote sum is registered, then enters two counts a code, the net votes still wanted for
 * a step up and for a step down (both T after a step); a code steps when a count reaches 0. After
 * a step or a load of either code the votes of the next kDrop ckw are dropped. A reversal, a push
 * at an end, or H ckw without a step is a turn, counted in the ckw after; boost votes start after
 * dlev's first turn. The end: once boost has R turns, each code of its last pair (the code before
 * its last step, then its code then) is loaded and, after dlev's next turn, its net votes are
 * summed over W counted ckw; boost keeps the smaller |net|, a tie going to the code whose net is
 * above zero; where the kept code's net points to a code not yet measured, that one is measured
 * next and kept if its |net| is smaller. dlev then adapts alone for R turns and ends by the same
 * measurement. The words are the slicers' own: the RTL's input flops lie
 * outside this copy. */
constexpr int kDrop = 4; // the RTL's Drop

struct Sslms {
    enum { Lev = 0, Bst = 1 };
    enum Phase { PBoth, PMeasB, PLev, PMeasL, PDone };
    struct Loop {
        int code = 0, prev = 0, top = 0, up = 0, dn = 0, turns = 0, hold = 0, sum_q = 0;
        bool dir = true, turn_p = false, held_q = false, pin = false;
    };
    int vote = 32, hold = 512, turns = 8, win = 512;
    int quiet = 0, ph = PBoth, pa = 0, pb = 0, msum = 0, cnt = 0;
    long net = 0, neta = 0;
    bool oprev = false, sel = false, wait = false, selb = false;
    bool cmp = false, ld = false;    // the decision's stages
    Loop loop[2];                    // dlev, boost
    void start(int dlev, int boost) {
        for (int k = 0; k < 2; ++k) {
            loop[k] = Loop();
            loop[k].code = loop[k].prev = k ? boost : dlev;
            loop[k].top = k ? 7 : 63;
            loop[k].up = loop[k].dn = vote;
        }
        quiet = 0;
        ph = PBoth;
        pa = pb = msum = cnt = 0;
        net = neta = 0;
        sel = wait = selb = cmp = ld = false;
    }
    bool settled() const { return ph == PDone; }
    void ckw(const bool d[8], const bool e[8]) {
        int sum[2] = {0, 0};
        for (int j = 0; j < 4; ++j) {
            if (!d[2 * j]) continue;
            bool dprev = j ? d[2 * j - 1] : oprev;
            sum[Lev] += e[2 * j] ? 1 : -1;
            sum[Bst] += e[2 * j] == dprev ? 1 : -1;
        }
        const bool on[2] = {ph == PBoth || ph == PMeasB || ph == PLev, ph == PBoth && loop[Lev].turns != 0};
        bool step[2], go_up[2], at_end[2], held[2];
        for (int k = 0; k < 2; ++k) {
            const Loop &l = loop[k];
            const bool up = on[k] && l.up <= 0, dn = on[k] && l.dn <= 0;
            go_up[k] = up;
            step[k] = up || dn;
            at_end[k] = (up && l.code == l.top) || (dn && l.code == 0);
            held[k] = on[k] && l.held_q;
        }
        // the end rule: the window's last count, then the comparison (cmp), then the load (ld)
        const bool meas = ph == PMeasB || ph == PMeasL;
        const int mloop = ph == PMeasL ? Lev : Bst;
        const bool counted = meas && !wait && !cmp && !ld && quiet == 0;
        const bool last = counted && cnt + 1 >= win;
        const bool selb_d = std::labs(net) < std::labs(neta) || (!(std::labs(neta) < std::labs(net)) && (net > 0 || neta <= 0));
        const int keep = selb ? pb : pa, oth = selb ? pa : pb;
        const long knet = selb ? net : neta;
        const int nb = knet < 0 ? keep - 1 : keep + 1;
        const bool go_on = ld && knet != 0 && (knet < 0 ? keep != 0 : keep != loop[mloop].top) && nb != oth;
        const bool start_b = ph == PBoth && loop[Bst].turns >= turns;
        const bool start_l = ph == PLev && loop[Lev].turns >= turns;
        const bool dec_load = (cmp && !sel) || ld;
        const bool load[2] = {start_l || (dec_load && mloop == Lev), start_b || (dec_load && mloop == Bst)};
        const int ldval = start_b ? loop[Bst].prev : start_l ? loop[Lev].prev : !ld ? pb : go_on ? nb : keep;
        const bool turn_p_lev = loop[Lev].turn_p;
        const int code_then[2] = {loop[Lev].code, loop[Bst].code};
        const int msum_then = msum;
        for (int k = 0; k < 2; ++k) {
            Loop &l = loop[k];
            const int v = l.sum_q;
            l.sum_q = on[k] ? sum[k] : 0;
            const bool tp = l.turn_p;
            l.turn_p = (step[k] && (at_end[k] || go_up[k] != l.dir)) || (!step[k] && held[k]);
            if (k == Lev && ph == PMeasB && ld && !go_on) l.turns = 0;
            else if (tp) l.turns = std::min(l.turns + 1, 255);
            const int h = l.hold;
            l.hold = (!on[k] || step[k] || held[k]) ? 0 : (l.hold + 1) & 0xFFFF;
            l.held_q = hold && h >= hold && !(step[k] || held[k]);
            if (load[k]) {
                l.up = l.dn = vote;
                l.code = ldval;
            } else if (step[k]) {
                l.up = l.dn = vote;
                l.dir = go_up[k];
                if (at_end[k]) l.pin = true;
                else {
                    l.prev = l.code;
                    l.code += go_up[k] ? 1 : -1;
                }
            } else if (on[k] && quiet == 0) {
                l.up -= v;
                l.dn += v;
            }
        }
        const bool any = step[0] || step[1] || load[0] || load[1];
        quiet = any ? kDrop : std::max(quiet - 1, 0);
        msum = sum[mloop];
        const bool cmp_then = cmp, ld_then = ld;
        cmp = last;
        ld = cmp_then && sel;
        if (start_b || start_l) { // the pair, its first code loaded
            pa = ldval;
            pb = start_l ? code_then[Lev] : code_then[Bst];
            ph = start_b ? PMeasB : PMeasL;
            sel = false;
            wait = start_b;
            cnt = 0;
            net = 0;
        } else if (meas) {
            const int ph_then = ph;
            if (wait && turn_p_lev) wait = false;
            if (counted) {
                cnt = last ? 0 : cnt + 1;
                net += msum_then;
            }
            if (cmp_then && !sel) { // the pair's second code next
                sel = true;
                neta = net;
                net = 0;
                wait = ph_then == PMeasB;
            } else if (cmp_then) {
                selb = selb_d;
            }
            if (ld_then && go_on) { // the neighbour next, against the kept code
                pa = keep;
                neta = knet;
                pb = nb;
                net = 0;
                wait = ph_then == PMeasB;
            } else if (ld_then) { // the kept code frozen
                sel = false;
                ph = ph_then == PMeasB ? PLev : PDone;
            }
        }
        oprev = d[7];
    }
};

struct Ami {
    Params P;
    std::string source;          // "shipped table" or the table's path
    int boost = 0, dlev = 0;     // the codes at the analog
    bool adapt = false;
    double thr[2] = {0, 0}, err_offset = 0, ladder = 0; // V
    Filter rx[8];                // rx_fe then the CTLE, at each boost code (the code switches mid-wave)
    double dt = 0;
    long nspui = 0, centre = 0;  // samples a UI; eye centre of the Init impulse (sample index)
    long i = 0;                  // samples seen by GetWave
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

char *keep(std::string &s, const std::string &v) {
    s = v;
    return &s[0];
}

} // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    static std::string fail_msg, fail_out;
    auto fail = [&](const std::string &why) {
        if (msg) *msg = keep(fail_msg, "fujara_rx: AMI_Init failed: " + why);
        if (AMI_parameters_out) *AMI_parameters_out = keep(fail_out, "(fujara_rx)");
        if (AMI_memory_handle) *AMI_memory_handle = nullptr;
        return 0L;
    };
    if (!AMI_memory_handle) return fail("no memory handle");
    *AMI_memory_handle = nullptr;
    Node root;
    std::map<std::string, std::string> val;
    std::string err;
    const char *c = AMI_parameters_in ? AMI_parameters_in : "";
    if (!parse(c, root, err) || !ami_values(root, val, err)) return fail(err);
    std::unique_ptr<Ami> a(new Ami);
    const std::string &corner = val["corner"], &table = val["table"];
    if (table.empty()) {
        const char *text = embedded_file(corner + ".params");
        if (!text) return fail("corner = '" + corner + "' has no table compiled in");
        if (!read_params_text(text, corner + ".params", a->P, err)) return fail("shipped table: " + err);
        a->source = "shipped table";
    } else {
        if (!read_params(table, a->P, err)) return fail("table = '" + table + "': " + err);
        a->source = "table " + table;
    }
    if (a->P.corner != corner)
        return fail("the " + a->source + " is for corner " + a->P.corner + ", not corner = '" + corner + "'");
    a->boost = std::atoi(val["boost"].c_str());
    a->dlev = std::atoi(val["dlev"].c_str());
    a->adapt = val["adapt"] == "True";
    for (int s = 0; s < 2; ++s)
        a->thr[s] = 1e-3 * slicer_threshold_mv(a->P, s, std::atoi(val[s ? "trim_o" : "trim_e"].c_str()));
    a->ladder = 1e-3 * a->P.one("ladder_step_mv");
    a->err_offset = 1e-3 * a->P.one("err_offset_mv");
    a->lms.vote = std::atoi(val["vote"].c_str());
    a->lms.hold = std::atoi(val["hold"].c_str());
    a->lms.turns = std::atoi(val["turns"].c_str());
    a->lms.win = std::atoi(val["window"].c_str());
    a->lms.start(a->dlev, a->boost);
    if (!(sample_interval > 0) || !(bit_time >= sample_interval)) return fail("sample_interval or bit_time out of range");
    if (!impulse_matrix || row_size < 1 || aggressors < 0) return fail("no impulse matrix");
    a->dt = sample_interval;
    a->nspui = std::lround(bit_time / sample_interval);
    const PartialFractions pf = partial_fractions(rx_chain(a->P, a->boost));
    const int rows = int(row_size), cols = int(aggressors) + 1; // the caller's C long may be an int
    for (int k = 0; k < cols; ++k) { // victim, then each aggressor
        Filter f(pf, sample_interval);
        for (int i = 0; i < rows; ++i) impulse_matrix[size_t(k) * rows + i] = f.step(impulse_matrix[size_t(k) * rows + i]);
    }
    a->centre = eye_centre(std::vector<double>(impulse_matrix, impulse_matrix + rows), a->nspui);
    for (int c = 0; c < 8; ++c) a->rx[c] = Filter(partial_fractions(rx_chain(a->P, c)), sample_interval);
    if (AMI_parameters_out) *AMI_parameters_out = keep(a->out, a->codes());
    if (msg)
        *msg = keep(a->msg, "fujara_rx: rx_fe, CTLE code " + std::to_string(a->boost) +
                                (has_preamp(a->P) ? " and preamp" : " and no preamp (a table made before it)") +
                                " of " + a->P.corner + " on the impulse (" + a->source + ")");
    *AMI_memory_handle = a.release();
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    Ami *a = static_cast<Ami *>(AMI_memory);
    if (!a) return 0;
    const int n = int(wave_size);
    int ticks = 0;
    for (int k = 0; k < n; ++k, ++a->i) {
        double v = 0.0, x = wave[k];
        for (int c = 0; c < 8; ++c) { // every code runs while adapting: a step switches without a transient
            if (c != a->boost && !a->adapt) continue;
            double y = a->rx[c].step(x);
            if (c == a->boost) v = y;
        }
        wave[k] = v;
        long u = a->i - a->centre; // the slicers sample at the eye centre of the Init impulse, UI apart
        if (u % a->nspui) continue;
        long bit = u / a->nspui, word = (bit - ((bit % 8 + 8) % 8)) / 8; // floor(bit / 8)
        if (clock_times) clock_times[ticks++] = a->i * a->dt - 0.5 * a->nspui * a->dt; // sample - UI/2
        int slot = int(bit - 8 * word);
        a->d[slot] = v > a->thr[slot & 1];                    // data slicers E and O, trimmed
        a->e[slot] = v > a->err_offset + a->dlev * a->ladder; // error slicer on the ladder
        if (slot != 7 || !a->adapt) continue;
        a->lms.ckw(a->d, a->e);       // the codes from the next word on
        a->dlev = a->lms.loop[0].code;
        a->boost = a->lms.loop[1].code;
        a->out = a->codes();
    }
    if (clock_times) clock_times[ticks] = -1.0;
    if (AMI_parameters_out) *AMI_parameters_out = &a->out[0];
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Ami *>(AMI_memory);
    return 1;
}

void *fujara_sslms_open(int vote, int turns, int hold, int win) {
    Sslms *l = new Sslms;
    l->vote = vote;
    l->turns = turns;
    l->hold = hold;
    l->win = win;
    l->start(0, 0);
    return l;
}

uint32_t fujara_sslms_ckw(void *lms, uint32_t nibbles) {
    Sslms *l = static_cast<Sslms *>(lms);
    if (nibbles >> 12 & 1) { // clear: the loops back to codes 0, o3 still registered
        l->start(0, 0);
        l->oprev = nibbles >> 7 & 1;
        return 0;
    }
    bool d[8], e[8];
    for (int j = 0; j < 4; ++j) {
        d[2 * j] = (nibbles >> j) & 1;
        d[2 * j + 1] = (nibbles >> (4 + j)) & 1;
        e[2 * j] = (nibbles >> (8 + j)) & 1;
        e[2 * j + 1] = false;
    }
    l->ckw(d, e);
    return uint32_t(l->loop[0].code) | uint32_t(l->loop[1].code) << 8 | uint32_t(l->settled()) << 16;
}

void fujara_sslms_close(void *lms) { delete static_cast<Sslms *>(lms); }

} // extern "C"
