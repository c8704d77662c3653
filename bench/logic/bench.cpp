// ----------------------------------------------------------------------------
// bench: self-checking bench of sb_ctrl closed around the loop model
// ----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "Vsb_ctrl.h"
#include "Vsb_ctrl___024root.h"
#include "verilated.h"

#include "loop.hpp"
#include "params.hpp"

namespace {

using sb::Params;

// ---- register map ----
enum Reg : uint8_t { CTRL = 0, NREG = 1, KREG = 2, BAND = 3, ICP = 4, STATUS = 5, LEASTDIFF = 6 };
constexpr uint8_t EN = 0x01, RECAL = 0x02, FORCE = 0x04, AUTO = 0x08;
constexpr uint8_t ST_LOCK = 0x01, ST_DONE = 0x02, ST_ERR = 0x04, ST_LOST = 0x08, ST_LOL = 0x10, ST_BAD = 0x20;

// ---- the Verilated sb_ctrl as the model's logic, with an APB master of its own ----
class VLogic : public sb::Logic {
public:
    struct Apb {
        double t;
        bool write;
        uint8_t addr, data;
    };
    struct Read {
        double t;
        uint8_t addr, data;
    };
    using Trace = std::vector<std::pair<double, int>>;

    std::function<double()> now = [] { return 0.0; };
    std::vector<Apb> apb;                 // in time order
    std::vector<Read> reads;
    std::map<std::string, Trace> trace;   // output changes
    struct CalRun {
        double t0, t1;   // busy rise and fall
        int periods;     // reference periods busy
    };
    std::vector<CalRun> cal_runs;
    long ref_edges = 0;

    explicit VLogic(uint64_t seed) : ctx_(new VerilatedContext), top_(new Vsb_ctrl(ctx_.get())) {
        ctx_->randReset(2);
        ctx_->randSeed(static_cast<int>(seed));
        // flops start from random values; reset is a level in silicon and an edge in simulation, so
        // two edges of each clock with rst_n low reach every flop whatever its start
        top_->rst_n = 1;
        top_->eval();
        top_->rst_n = 0;
        top_->eval();
        for (int i = 0; i < 4; ++i) {
            top_->ref_clk = top_->fb_clk = top_->cnt_clk = !top_->ref_clk;
            top_->eval();
        }
        record();
    }
    ~VLogic() override { top_->final(); }

    sb::LogicOut eval(const sb::LogicIn& in) override {
        bool rise = in.ref_clk && !top_->ref_clk;
        Vsb_ctrl& m = *top_;
        if (rise && in.rst_n) ++since_release_;
        if (!in.rst_n) since_release_ = 0;
        if (rise) {
            ++ref_edges;
            if (state_ == 2 && !apb[i_].write) reads.push_back({now(), apb[i_].addr, m.prdata});
            if (busy()) ++busy_n_;
        }
        put("upl", now(), in.upl);
        put("dnl", now(), in.dnl);
        m.rst_n = in.rst_n;
        m.ref_clk = in.ref_clk;
        m.fb_clk = in.fb_clk;
        m.cnt_clk = in.cnt_clk;
        m.upl = in.upl;
        m.dnl = in.dnl;
        m.cnt_bits = in.cnt_bits;
        m.eval();
        if (rise) {
            apb_step();
            m.eval();
        }
        if (busy() && !busy_was_) { busy_t0_ = now(); busy_n_ = 0; }
        if (!busy() && busy_was_) cal_runs.push_back({busy_t0_, now(), busy_n_});
        busy_was_ = busy();
        record();
        sb::LogicOut o;
        o.prdata = m.prdata; o.pready = m.pready;
        o.band = m.band; o.p = m.p; o.isel = m.isel;
        o.pd = m.pd; o.cal = m.cal; o.cp_en = m.cp_en; o.pfd_rst = m.pfd_rst; o.div_rst = m.div_rst;
        o.cnt_en = m.cnt_en; o.cnt_clr = m.cnt_clr;
        o.lock = m.lock; o.cal_done = m.cal_done; o.cal_err = m.cal_err; o.ref_lost = m.ref_lost;
        return o;
    }

    void write(double t, uint8_t addr, uint8_t data) { apb.push_back({t, true, addr, data}); }
    void read(double t, uint8_t addr) { apb.push_back({t, false, addr, 0}); }
    bool apb_idle() const { return i_ >= apb.size(); }

    // value of an output at time t (after the changes at t)
    int at(const std::string& sig, double t) const {
        const Trace& tr = trace.at(sig);
        int v = tr.front().second;
        for (const auto& [tc, vc] : tr) {
            if (tc > t) break;
            v = vc;
        }
        return v;
    }
    // times of changes to a value, at or after t0
    std::vector<double> edges(const std::string& sig, int to, double t0 = -1) const {
        std::vector<double> out;
        const Trace& tr = trace.at(sig);
        for (size_t i = 1; i < tr.size(); ++i)
            if (tr[i].second == to && tr[i - 1].second != to && tr[i].first >= t0) out.push_back(tr[i].first);
        return out;
    }
    size_t changes(const std::string& sig, double t0, double t1) const {
        size_t n = 0;
        for (const auto& [tc, vc] : trace.at(sig))
            if (tc > t0 && tc <= t1) ++n;
        return n;
    }
    int last_read(uint8_t addr) const {
        for (auto it = reads.rbegin(); it != reads.rend(); ++it)
            if (it->addr == addr) return it->data;
        return -1;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vsb_ctrl> top_;
    size_t i_ = 0;
    int state_ = 0;   // 0 idle, 1 setup, 2 access
    long since_release_ = 0;   // ref rising edges with rst_n high
    bool busy_was_ = false;
    double busy_t0_ = 0;
    int busy_n_ = 0;

    bool busy() const { return top_->rootp->sb_ctrl__DOT__cal_busy; }

    void apb_step() {
        Vsb_ctrl& m = *top_;
        if (state_ == 2) { ++i_; state_ = 0; }
        else if (state_ == 1) { state_ = 2; }
        // a transfer starts once the reset synchroniser has released the registers (two edges)
        if (state_ == 0 && since_release_ >= 2 && i_ < apb.size() && apb[i_].t <= now()) state_ = 1;
        m.psel = state_ != 0;
        m.penable = state_ == 2;
        m.pwrite = state_ != 0 && apb[i_].write;
        m.paddr = state_ != 0 ? apb[i_].addr : 0;
        m.pwdata = state_ != 0 ? apb[i_].data : 0;
    }

    void put(const char* name, double t, int v) {
        Trace& tr = trace[name];
        if (tr.empty() || tr.back().second != v) tr.push_back({t, v});
    }
    void record() {
        const Vsb_ctrl& m = *top_;
        double t = now();
        put("lock", t, m.lock); put("cal", t, m.cal); put("cp_en", t, m.cp_en); put("pfd_rst", t, m.pfd_rst);
        put("div_rst", t, m.div_rst); put("cal_done", t, m.cal_done); put("cal_err", t, m.cal_err);
        put("ref_lost", t, m.ref_lost); put("band", t, m.band); put("p", t, m.p); put("pd", t, m.pd);
        put("isel", t, m.isel); put("busy", t, busy()); put("cnt_en", t, m.cnt_en); put("cnt_clr", t, m.cnt_clr);
    }
};

// ---- one closed-loop run ----
struct Run {
    Params P;
    sb::Log log;
    VLogic logic;
    sb::Loop loop;

    Run(const Params& p, std::FILE* logf, uint64_t seed = 1) : P(p), log(logf), logic(seed), loop(P, logic, log) {
        logic.now = [this] { return loop.t(); };
    }
    void start() { loop.start(); }
    void run_to(double t) { loop.run(t); }
    // run until pred holds after an event, or t_max; true when it held
    bool run_until(double t_max, const std::function<bool()>& pred) {
        bool held = false;
        loop.run(t_max, [&] { held = pred(); return held; });
        return held;
    }
    bool run_until_lock(double t_max) {
        return run_until(t_max, [&] { return loop.out().lock; });
    }

    // fb - ref at each reference rise in [t0, t1], fb edge the nearest
    std::vector<double> phase_errors(double t0, double t1) const {
        const auto& r = loop.record().ref_rise;
        const auto& f = loop.record().fb_rise;
        std::vector<double> out;
        double t_end = std::min(t1, loop.t() - 2e-9);   // a reference edge at the run's end has no fb edge yet
        for (double tr : r) {
            if (tr < t0 || tr > t_end) continue;
            auto it = std::lower_bound(f.begin(), f.end(), tr);
            double best = sb::kInf;
            if (it != f.end()) best = *it - tr;
            if (it != f.begin() && std::fabs(*(it - 1) - tr) < std::fabs(best)) best = *(it - 1) - tr;
            out.push_back(best);
        }
        return out;
    }
    double max_abs_error(double t0, double t1) const {
        double m = 0;
        for (double e : phase_errors(t0, t1)) m = std::max(m, std::fabs(e));
        return m;
    }
    // |fb - ref| over the last n periods before t
    double final_error(double t, int n = 10) const {
        auto e = phase_errors(t - n * 4e-9 - 1e-12, t);
        if (e.empty()) return sb::kInf;
        double m = 0;
        for (double x : e) m = std::max(m, std::fabs(x));
        return m;
    }
    // the last close before t: divider released on a reference rising edge, pfd on the falling edge after it
    std::string close_fault(double t) const {
        double t_div = -1, t_pfd = -1;
        for (double x : logic.edges("div_rst", 0)) if (x <= t) t_div = x;
        for (double x : logic.edges("pfd_rst", 0)) if (x <= t) t_pfd = x;
        if (t_div < 0 || t_pfd < 0) return "no close seen";
        const auto& r = loop.record().ref_rise;
        bool on_rise = std::any_of(r.begin(), r.end(), [&](double x) { return std::fabs(x - t_div) < 1e-12; });
        char b[160];
        if (!on_rise) { std::snprintf(b, sizeof b, "divider released at %.3f ns, not on a reference rise", t_div * 1e9); return b; }
        if (std::fabs(t_pfd - t_div - 2e-9) > 1e-12) {
            std::snprintf(b, sizeof b, "pfd released %.3f ns after the divider, not on the falling edge after it",
                          (t_pfd - t_div) * 1e9);
            return b;
        }
        return "";
    }
    size_t fb_rises(double t0, double t1) const {
        size_t n = 0;
        for (double t : loop.record().fb_rise) n += t > t0 && t <= t1;
        return n;
    }
};

// ---- cases ----
struct Bench {
    Params base;
    std::FILE* logf;
    int failures = 0, cases = 0;

    double fref() const { return base.fref_hz; }

    void report(const std::string& name, bool ok, const std::string& detail) {
        ++cases;
        if (!ok) ++failures;
        std::printf("case %-34s %s  %s\n", name.c_str(), ok ? "pass" : "FAIL", detail.c_str());
        std::fflush(stdout);
    }

    static std::string fmt(const char* f, ...) __attribute__((format(printf, 2, 3))) {
        char buf[512];
        va_list ap;
        va_start(ap, f);
        std::vsnprintf(buf, sizeof buf, f, ap);
        va_end(ap);
        return buf;
    }

    static int nearest(const Params& p, double f) {
        int best = 0;
        for (int c = 1; c < 64; ++c)
            if (std::fabs(p.f_vcal_hz[c] - f) < std::fabs(p.f_vcal_hz[best] - f)) best = c;
        return best;
    }
    static double excess(const Params& p, int code, double f) {
        return std::fabs(p.f_vcal_hz[code] - f) - std::fabs(p.f_vcal_hz[nearest(p, f)] - f);
    }

    // bank scaled by s
    static Params scaled(const Params& p, double s) {
        Params q = p;
        for (double& f : q.f_vcal_hz) f *= s;
        for (auto& [c, v] : q.window_f_hz)
            for (double& f : v) f *= s;
        return q;
    }

    // enable with N and K written first; returns the run started
    std::unique_ptr<Run> cold(const Params& p, int n, int k, uint64_t seed = 1) {
        auto r = std::make_unique<Run>(p, logf, seed);
        r->logic.write(0, NREG, static_cast<uint8_t>(n));
        r->logic.write(0, KREG, static_cast<uint8_t>(k));
        r->logic.write(0, CTRL, EN | AUTO);
        r->start();
        return r;
    }

    // locked at N with k: common checks
    struct LockResult {
        bool ok;
        std::string why;
        double t_lock;
        int code;
    };
    LockResult check_lock(Run& r, int n, int k, double t_max, double t_hold, bool ref_ran = true) {
        LockResult res{true, "", sb::kInf, -1};
        auto fail = [&](const std::string& s) { res.ok = false; res.why += (res.why.empty() ? "" : "; ") + s; };
        if (!r.run_until_lock(t_max)) {
            const sb::LogicOut& o = r.loop.out();
            fail(fmt("no lock by %.0f ns (band %d, cal %d, cal_done %d, cal_err %d, vctrl %.3f V)", t_max * 1e9, o.band, o.cal,
                     o.cal_done, o.cal_err, r.loop.vctrl()));
            return res;
        }
        res.t_lock = r.loop.t();
        r.run_to(res.t_lock + t_hold);
        const VLogic& L = r.logic;
        res.code = r.loop.out().band;
        double target = n * fref();
        if (L.cal_runs.empty()) fail("no calibration seen");
        else if (ref_ran && L.cal_runs.back().periods != 6 * (k + 2) + 3)
            fail(fmt("calibration %d periods, not %d", L.cal_runs.back().periods, 6 * (k + 2) + 3));
        if (ref_ran && !L.cal_runs.empty()) {
            // six windows of exactly k periods, each after an apply period with cnt_clr high
            const auto& c = L.cal_runs.back();
            auto on = L.edges("cnt_en", 1, c.t0), off = L.edges("cnt_en", 0, c.t0);
            int good = 0;
            for (size_t i = 0; i < on.size() && i < off.size(); ++i)
                if (on[i] < c.t1 && std::fabs(off[i] - on[i] - k * 4e-9) < 1e-12 && L.at("cnt_clr", on[i] - 2e-9) &&
                    !L.at("cnt_clr", on[i] + 1e-12))
                    ++good;
            size_t n_on = 0;
            for (double t : on) n_on += t < c.t1;
            if (good != 6 || n_on != 6) fail(fmt("%zu windows, %d of k periods after a clear", n_on, good));
        }
        double ex = excess(r.P, res.code, target);
        if (ex > fref() / k + 1) fail(fmt("code %d is %.1f MHz past the nearest %d", res.code, ex / 1e6, nearest(r.P, target)));
        if (r.loop.out().p != n - 16) fail(fmt("p = %d", r.loop.out().p));
        if (!L.edges("lock", 0, res.t_lock).empty()) fail("lock fell while held");
        if (!L.edges("ref_lost", 1).empty()) fail("ref_lost rose (a pull-in lead read as a lost reference)");
        // late low for 32 periods in a row before the rise: |fb - ref| under t_ld - t_reset in them (DR1)
        double e_before = r.max_abs_error(res.t_lock - 31 * 4e-9, res.t_lock - 4 * 4e-9);
        if (e_before > r.P.t_ld_s - r.P.t_reset_s + 5e-12)
            fail(fmt("lock rose with |fb - ref| up to %.0f ps in the periods before", e_before * 1e12));
        double e_lock = r.max_abs_error(res.t_lock, res.t_lock + t_hold);
        if (e_lock > r.P.t_ld_s) fail(fmt("|fb - ref| %.0f ps after lock rose", e_lock * 1e12));
        double e_end = r.final_error(res.t_lock + t_hold);
        if (e_end > 20e-12) fail(fmt("|fb - ref| %.1f ps at the end", e_end * 1e12));
        if (!r.loop.out().cal_done || r.loop.out().cal_err) fail("cal_done/cal_err wrong");
        std::string cf = r.close_fault(res.t_lock);
        if (!cf.empty()) fail(cf);
        // locked inside the control window (architecture): the pump's currents match only there
        double v = r.loop.vctrl();
        if (v < 0.20 || v > r.P.vdd - 0.20) fail(fmt("locked at vctrl %.3f V, outside 0.20 .. %.2f V", v, r.P.vdd - 0.20));
        return res;
    }

    // ---- lock at N = 16..20, k = 1, 16, 31 ----
    void lock_cases() {
        for (int k : {1, 16, 31})
            for (int n = 16; n <= 20; ++n) {
                auto r = cold(base, n, k);
                LockResult res = check_lock(*r, n, k, 6e-6, 1.0e-6);
                int cal_n = r->logic.cal_runs.empty() ? 0 : r->logic.cal_runs.back().periods;
                report(fmt("lock N=%d k=%d", n, k), res.ok,
                       fmt("code %d (nearest %d), calibration %d periods, lock at %.0f ns%s%s", res.code,
                           nearest(base, n * fref()), cal_n, res.t_lock * 1e9, res.ok ? "" : ": ", res.why.c_str()));
            }
    }

    // ---- DR4: target outside the bank ----
    void outside_cases() {
        struct C { const char* name; int n; double f_edge; int edge; };
        // all bands faster than 4.0 GHz (band 63 at 4.4 GHz); all slower than 5.0 GHz (band 1 at 4.6 GHz)
        for (const C& c : {C{"bank above target N=16", 16, 4.4e9, 63}, C{"bank below target N=20", 20, 4.6e9, 1}}) {
            Params p = scaled(base, c.f_edge / base.f_vcal_hz[c.edge]);
            auto r = cold(p, c.n, 16);
            std::string why;
            auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
            bool err = r->run_until(3e-6, [&] { return r->loop.out().cal_err; });
            double t_err = r->loop.t();
            if (!err) fail("no cal_err");
            r->run_to(t_err + 10e-6);
            const VLogic& L = r->logic;
            double t1 = t_err + 10e-6;
            if (err) {
                for (const char* s : {"cal", "cp_en", "pfd_rst", "div_rst", "lock", "cal_err", "busy", "band"})
                    if (L.changes(s, t_err + 1e-12, t1)) fail(std::string(s) + " moved after cal_err");
                if (!L.at("cal", t1) || L.at("cp_en", t1) || !L.at("pfd_rst", t1) || !L.at("div_rst", t1) || L.at("lock", t1))
                    fail("not held: cal 1, pump off, pfd and divider held, lock 0");
                if (!L.edges("lock", 1).empty()) fail("lock rose");
                if (L.cal_runs.size() != 1) fail(fmt("%zu calibrations in 10 us", L.cal_runs.size()));
            }
            // CTRL.recal: one new calibration, ending in cal_err again
            r->logic.write(t1, CTRL, EN | AUTO | RECAL);
            r->run_to(t1 + 2e-6);
            if (r->logic.cal_runs.size() != 2) fail(fmt("CTRL.recal gave %zu calibrations", r->logic.cal_runs.size() - 1));
            if (!r->loop.out().cal_err) fail("no cal_err after CTRL.recal");
            // a new N: one more calibration, cal_err again
            r->logic.write(t1 + 2e-6, NREG, static_cast<uint8_t>(c.n == 16 ? 17 : 19));
            r->run_to(t1 + 4e-6);
            if (r->logic.cal_runs.size() != 3) fail(fmt("a new N gave %zu calibrations", r->logic.cal_runs.size() - 2));
            if (!r->loop.out().cal_err) fail("no cal_err after a new N");
            report(fmt("cal_err: %s", c.name), why.empty(),
                   fmt("cal_err at %.0f ns, band %d, held 10 us; then CTRL.recal and a new N: %zu calibrations, "
                       "cal_err each%s%s", t_err * 1e9, r->loop.out().band, r->logic.cal_runs.size(),
                       why.empty() ? "" : ": ", why.c_str()));
        }
    }

    // ---- a trial near 2 GHz: cnt_clk of 8 ns, two reference periods; the watchdog must not read it as a stop ----
    void slow_trial_case() {
        Params p = scaled(base, 2.0e9 / base.f_vcal_hz[32]);
        auto r = cold(p, 16, 16);
        LockResult res = check_lock(*r, 16, 16, 3e-6, 0.5e-6);
        report("bank with code 32 at 2.0 GHz, N=16", res.ok,
               fmt("code %d (nearest %d), %zu calibration of %d periods, lock at %.0f ns%s%s", res.code,
                   nearest(p, 16 * fref()), r->logic.cal_runs.size(),
                   r->logic.cal_runs.empty() ? 0 : r->logic.cal_runs.front().periods, res.t_lock * 1e9,
                   res.ok ? "" : ": ", res.why.c_str()));
    }

    // ---- DR4: writes out of range refused ----
    void refused_case() {
        auto r = cold(base, 20, 16);
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        if (!r->run_until_lock(3e-6)) fail("no lock");
        double t = r->loop.t() + 100e-9;
        struct W { uint8_t addr, data; };
        std::string seen;
        for (W w : {W{NREG, 15}, W{NREG, 21}, W{NREG, 31}, W{KREG, 0}, W{KREG, 32}}) {
            r->logic.write(t, STATUS, ST_BAD);   // clear bad_write
            r->logic.write(t, w.addr, w.data);
            r->logic.read(t, STATUS);
            r->logic.read(t, w.addr);
            r->run_to(t + 100e-9);
            int st = r->logic.last_read(STATUS), v = r->logic.last_read(w.addr);
            int keep = w.addr == NREG ? 20 : 16;
            seen += fmt(" %s=%d: status 0x%02x, read %d;", w.addr == NREG ? "N" : "K", w.data, st, v);
            if (st < 0 || !(st & ST_BAD)) fail(fmt("%s=%d not flagged", w.addr == NREG ? "N" : "K", w.data));
            if (v != keep) fail(fmt("%s=%d taken", w.addr == NREG ? "N" : "K", w.data));
            t += 100e-9;
        }
        r->logic.write(t, STATUS, ST_BAD);
        r->logic.read(t, STATUS);
        r->run_to(t + 200e-9);
        if (r->logic.last_read(STATUS) & ST_BAD) fail("bad_write not cleared by writing 1");
        if (r->logic.cal_runs.size() != 1) fail("a refused write started a calibration");
        if (!r->logic.edges("lock", 0, 1e-9).empty()) fail("lock fell");
        report("refused writes N=15,21,31 K=0,32", why.empty(), seen + (why.empty() ? "" : " ") + why);
    }

    // ---- DR1: the faster neighbouring band ----
    void faster_case() {
        int n = 20;
        double target = n * fref();
        int c0 = std::min(nearest(base, target), 62);
        double step = base.f_vcal_hz[c0] / base.f_vcal_hz[c0 + 1] - 1;
        Params p = scaled(base, target * (1 + 0.35 * step) / base.f_vcal_hz[c0]);
        auto r = cold(p, n, 16);
        LockResult res = check_lock(*r, n, 16, 3e-6, 1e-6);
        double lead = 0;
        for (double e : r->phase_errors(0, res.t_lock)) lead = std::min(lead, e);
        if (res.ok && res.code != c0) { res.ok = false; res.why = fmt("code %d, not the faster %d", res.code, c0); }
        report("faster neighbour N=20", res.ok,
               fmt("code %d (f %.1f MHz over target), fb led by up to %.0f ps, lock at %.0f ns%s%s", res.code,
                   (p.f_vcal_hz[res.code >= 0 ? res.code : 0] - target) / 1e6, -lead * 1e12, res.t_lock * 1e9,
                   res.ok ? "" : ": ", res.why.c_str()));
    }

    // ---- DR1: N changed while locked ----
    void n_change_case() {
        auto r = cold(base, 20, 16);
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        if (!r->run_until_lock(3e-6)) fail("no first lock");
        double t_w = r->loop.t() + 500e-9;
        r->logic.write(t_w, NREG, 18);
        bool fell = r->run_until(t_w + 100e-9, [&] { return !r->loop.out().lock; });
        double t_fell = r->loop.t();
        if (!fell) fail("lock held after N changed");
        else if (t_fell - t_w > 5 * 4e-9) fail(fmt("lock fell %.0f ns after the write", (t_fell - t_w) * 1e9));
        LockResult res = check_lock(*r, 18, 16, t_w + 3e-6, 1e-6);
        if (!res.ok) fail(res.why);
        if (r->logic.cal_runs.size() != 2) fail(fmt("%zu calibrations", r->logic.cal_runs.size()));
        report("N 20 -> 18 while locked", why.empty(),
               fmt("lock fell %.0f ns after the write, code %d (nearest %d), relock %.0f ns after%s%s",
                   (t_fell - t_w) * 1e9, res.code, nearest(base, 18 * fref()), (res.t_lock - t_w) * 1e9,
                   why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- DR1, R2-2: loss of lock, sticky flag, auto_recal after 2 us ----
    void loss_case() {
        auto r = cold(base, 20, 16);
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        if (!r->run_until_lock(3e-6)) fail("no first lock");
        int c0 = r->loop.out().band;
        int c1 = c0 < 59 ? c0 + 4 : c0 - 4;
        double t_w = r->loop.t() + 300e-9;
        // force a band four steps away, then hand the band back to the calibration
        r->logic.write(t_w, BAND, static_cast<uint8_t>(c1));
        r->logic.write(t_w, CTRL, EN | AUTO | FORCE);
        r->logic.write(t_w + 40e-9, CTRL, EN | AUTO);
        bool fell = r->run_until(t_w + 1e-6, [&] { return !r->loop.out().lock; });
        double t_fell = r->loop.t();
        if (!fell) fail("lock held on a wrong band");
        // DR1: lock falls at the 4th period in a row with late high, 2 more for dnl's synchroniser
        double t_band = r->logic.edges("band", c1, t_w).empty() ? sb::kInf : r->logic.edges("band", c1, t_w).front();
        auto u = r->logic.edges("upl", 1, t_band), d = r->logic.edges("dnl", 1, t_band);
        double t_late = std::min(u.empty() ? sb::kInf : u.front(), d.empty() ? sb::kInf : d.front());
        bool by_up = !u.empty() && u.front() == t_late;
        // upl at ref + t_ld: the 4th late period ends 4 periods on, the sequencer takes one more
        double late_periods = (t_fell - t_late) / 4e-9, lo = 4.5, hi = by_up ? 5.5 : 7.5;
        if (fell && !(late_periods > lo && late_periods < hi))
            fail(fmt("lock fell %.2f periods after the first late %s, not %.0f..%.0f", late_periods, by_up ? "up" : "dn",
                     lo + 0.5, hi - 0.5));
        r->logic.read(t_fell + 20e-9, STATUS);
        bool recal = r->run_until(t_fell + 3e-6, [&] { return r->logic.cal_runs.size() == 1 && r->loop.out().cal; });
        double t_recal = r->loop.t();
        if (!recal) fail("no auto_recal");
        else if (std::fabs(t_recal - t_fell - 2e-6) > 20e-9)
            fail(fmt("auto_recal %.0f ns after the loss, not 2000", (t_recal - t_fell) * 1e9));
        int st = r->logic.last_read(STATUS);
        if (st < 0 || !(st & ST_LOL)) fail("lol_sticky not set");
        LockResult res = check_lock(*r, 20, 16, t_recal + 3e-6, 1e-6);
        if (!res.ok) fail(res.why);
        report("loss of lock, auto_recal", why.empty(),
               fmt("lock fell %.0f ns after band %d -> %d, %.2f periods after the first late sample, status 0x%02x, "
                   "auto_recal %.0f ns after, code %d%s%s", (t_fell - t_w) * 1e9, c0, c1, late_periods, st, (t_recal - t_fell) * 1e9, res.code,
                   why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- DR2: 1 us reference losses ----
    void refloss_cases() {
        for (int n : {16, 20})
            for (int held_high = 1; held_high >= 0; --held_high)
                for (int ph = 0; ph < 4; ++ph) {
                    std::string why;
                    auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
                    auto r = std::make_unique<Run>(base, logf);
                    r->logic.write(0, NREG, static_cast<uint8_t>(n));
                    r->logic.write(0, CTRL, EN | AUTO);
                    // loss after edge m at 2.5 us; back after 1 us, one of four phases of a period later
                    long m = 2 * 625 + (held_high ? 0 : 1);
                    r->loop.ref.loss_after = m;
                    r->loop.ref.gap = 1e-6;
                    r->loop.ref.shift = ph * 1e-9;
                    r->start();
                    double t_loss = r->loop.ref.time(m);
                    double t_back = r->loop.ref.time(m + 1);
                    r->run_to(t_back + 1.5e-6);
                    const VLogic& L = r->logic;
                    auto lk = L.edges("lock", 1);
                    if (lk.empty() || lk.front() > t_loss) { fail("not locked before the loss"); }
                    int code = L.at("band", t_loss);
                    auto rl = L.edges("ref_lost", 1);
                    double t_rl = rl.empty() ? sb::kInf : rl.front();
                    if (rl.size() != 1) fail(fmt("ref_lost rose %zu times", rl.size()));
                    // the first missing rising edge
                    double t_miss = t_loss + (held_high ? 4e-9 : 2e-9);
                    if (t_rl - t_miss > 3 * 4.2e-9) fail(fmt("ref_lost %.1f ns after the missing edge", (t_rl - t_miss) * 1e9));
                    if (!rl.empty()) {
                        if (L.at("cp_en", t_rl) || !L.at("pfd_rst", t_rl) || L.at("lock", t_rl))
                            fail("pump, pfd or lock not forced with ref_lost");
                        // held for the whole loss, without ref_clk
                        if (L.changes("cp_en", t_rl, t_back) || L.changes("pfd_rst", t_rl, t_back) ||
                            L.changes("lock", t_rl, t_back))
                            fail("pump, pfd or lock moved during the loss");
                    }
                    if (L.changes("band", t_loss - 1e-9, t_back + 1.5e-6)) fail("band moved");
                    if (L.cal_runs.size() != 1 || L.changes("cal", t_loss, t_back + 1.5e-6)) fail("a new search");
                    size_t fb_n = r->fb_rises(t_rl + 8e-9, t_back - 8e-9);
                    double expect = (t_back - t_rl - 16e-9) / 4e-9;
                    if (fb_n < 0.9 * expect) fail(fmt("divider stopped: %zu fb edges in the loss", fb_n));
                    auto rl_off = L.edges("ref_lost", 0, t_back);
                    auto relock = L.edges("lock", 1, t_back);
                    double t_relock = relock.empty() ? sb::kInf : relock.front();
                    if (rl_off.empty()) fail("ref_lost never cleared");
                    double t_clear = rl_off.empty() ? sb::kInf : rl_off.front();
                    // return: the 4th toggle change 3 periods after the first returning falling edge (at t_back
                    // held high, half a period later held low); seen 2..3 fb edges on (back), 1..2 ref edges to
                    // ack, 2..3 fb edges to the clear: over 9 periods (N_BACK = 1: 9 at most)
                    double clear_p = (t_clear - t_back) / 4e-9, c_lo = held_high ? 9.0 : 9.5;
                    if (!(clear_p > c_lo && clear_p <= c_lo + 4.0))
                        fail(fmt("ref_lost cleared %.2f periods after the return, not %.1f..%.1f", clear_p, c_lo, c_lo + 4));
                    // realign: the divider held one period after the return, then the close
                    auto dr = L.edges("div_rst", 1, t_back);
                    auto df = L.edges("div_rst", 0, t_back);
                    if (dr.size() != 1 || df.size() != 1 || std::fabs(df.front() - dr.front() - 4e-9) > 1e-12 ||
                        dr.front() < t_clear || dr.front() > t_relock)
                        fail(fmt("divider held %zu times after the return, not once for a period before relock", dr.size()));
                    std::string cf = r->close_fault(t_relock);
                    if (!cf.empty()) fail(cf);
                    if (t_relock - t_back > 0.6e-6) fail(fmt("relock %.0f ns after the return", (t_relock - t_back) * 1e9));
                    double e_end = r->final_error(t_back + 1.5e-6);
                    if (e_end > 20e-12) fail(fmt("|fb - ref| %.1f ps at the end", e_end * 1e12));
                    report(fmt("ref loss N=%d %s phase %d ns", n, held_high ? "high" : "low", ph), why.empty(),
                           fmt("ref_lost %.1f ns after the missing edge, %zu fb edges in the loss, band %d kept, "
                               "cleared %.2f periods and relock %.0f ns after the return%s%s",
                               (t_rl - t_miss) * 1e9, fb_n, code, (t_clear - t_back) / 4e-9, (t_relock - t_back) * 1e9,
                               why.empty() ? "" : ": ", why.c_str()));
                }
    }

    // ---- DR2: 1 us reference losses during the wait for lock, held high and low, a tenth, two fifths and three
    // quarters into the undisturbed run's wait:
    // ref_lost within a few periods, the loop held, then the return and relock with no new search ----
    void wait_loss_cases() {
        for (int n : {20, 18}) {
            // the undisturbed run's close (the divider's release), with the same writes
            auto r0 = cold(base, n, 16);
            r0->run_to(1.5e-6);
            auto rel = r0->logic.edges("div_rst", 0);
            auto lk0 = r0->logic.edges("lock", 1);
            double t_close = rel.empty() ? sb::kInf : rel.front();
            double t_lock0 = lk0.empty() ? sb::kInf : lk0.front();
            r0.reset();   // one Verilated model alive at a time
            for (double frac : {0.1, 0.4, 0.75})
                for (int held_high = 1; held_high >= 0; --held_high) {
                    std::string why;
                    auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
                    auto r = cold(base, n, 16);
                    double after = frac * (t_lock0 - t_close);
                    long m = 2 * std::lround((t_close + after) / 4e-9) + (held_high ? 0 : 1);
                    r->loop.ref.loss_after = m;
                    r->loop.ref.gap = 1e-6;
                    double t_loss = r->loop.ref.time(m);
                    double t_back = r->loop.ref.time(m + 1);
                    double t_miss = t_loss + (held_high ? 4e-9 : 2e-9);
                    if (!(t_loss > t_close && t_miss < t_lock0)) fail("the loss is not inside the wait for lock: no test");
                    r->run_to(t_back);
                    double v_back = r->loop.vctrl();
                    r->run_to(t_back + 1.5e-6);
                    const VLogic& L = r->logic;
                    auto lk = L.edges("lock", 1);
                    if (!lk.empty() && lk.front() < t_back) fail("locked before the return");
                    int code = L.at("band", t_loss);
                    auto rl = L.edges("ref_lost", 1);
                    double t_rl = rl.empty() ? sb::kInf : rl.front();
                    if (rl.size() != 1) fail(fmt("ref_lost rose %zu times", rl.size()));
                    // the count still for 3 fb edges after the synchroniser: within 7 periods of the missing edge
                    if (t_rl - t_miss > 7 * 4.2e-9) fail(fmt("ref_lost %.1f ns after the missing edge", (t_rl - t_miss) * 1e9));
                    if (t_rl < t_loss) fail("ref_lost before the loss");
                    if (!rl.empty()) {
                        if (L.at("cp_en", t_rl) || !L.at("pfd_rst", t_rl) || L.at("lock", t_rl))
                            fail("pump, pfd or lock not forced with ref_lost");
                        if (L.changes("cp_en", t_rl, t_back) || L.changes("pfd_rst", t_rl, t_back) ||
                            L.changes("lock", t_rl, t_back))
                            fail("pump, pfd or lock moved during the loss");
                    }
                    if (v_back < r->P.vcal_v - 0.25) fail(fmt("vctrl %.3f V at the return", v_back));
                    if (L.changes("band", t_loss - 1e-9, t_back + 1.5e-6)) fail("band moved");
                    if (L.cal_runs.size() != 1 || L.changes("cal", t_loss, t_back + 1.5e-6)) fail("a new search");
                    auto rl_off = L.edges("ref_lost", 0, t_back);
                    if (rl_off.empty()) fail("ref_lost never cleared");
                    double t_clear = rl_off.empty() ? sb::kInf : rl_off.front();
                    auto relock = L.edges("lock", 1, t_back);
                    double t_relock = relock.empty() ? sb::kInf : relock.front();
                    auto dr = L.edges("div_rst", 1, t_back);
                    if (dr.size() != 1 || dr.front() < t_clear || dr.front() > t_relock)
                        fail(fmt("divider held %zu times after the return, not once before relock", dr.size()));
                    std::string cf = r->close_fault(t_relock);
                    if (!cf.empty()) fail(cf);
                    if (t_relock - t_back > 0.6e-6) fail(fmt("relock %.0f ns after the return", (t_relock - t_back) * 1e9));
                    double e_end = r->final_error(t_back + 1.5e-6);
                    if (e_end > 20e-12) fail(fmt("|fb - ref| %.1f ps at the end", e_end * 1e12));
                    report(fmt("ref loss in the wait N=%d %s %.0f ns after the close", n, held_high ? "high" : "low",
                               (t_loss - t_close) * 1e9), why.empty(),
                           fmt("ref_lost %.1f ns after the missing edge, vctrl %.3f V at the return, band %d kept, "
                               "relock %.0f ns after the return%s%s", (t_rl - t_miss) * 1e9, v_back, code,
                               (t_relock - t_back) * 1e9, why.empty() ? "" : ": ", why.c_str()));
                }
        }
    }

    // ---- DR2: one reference edge 1 ns late while locked: dnl high at one fb edge only, no ref_lost; the dn
    // pulse's 50 fC moves vctrl, so lock may fall and come back without a search ----
    void late_edge_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto r = cold(base, 20, 16);
        if (!r->run_until_lock(3e-6)) fail("no first lock");
        long m = 2 * std::lround((r->loop.t() + 400e-9) / 4e-9);   // a rising edge
        r->loop.ref.late_edge = m;
        r->loop.ref.late_by = 1e-9;
        double t_edge = r->loop.ref.time(m);
        r->run_to(t_edge + 1e-6);
        const VLogic& L = r->logic;
        // dnl high at the one fb edge before the late reference edge
        size_t dn_n = L.edges("dnl", 1, t_edge - 4e-9).size();
        if (dn_n < 1) fail("dnl never rose: no test");
        if (!L.edges("ref_lost", 1).empty()) fail("ref_lost rose");
        bool held = L.edges("lock", 0, t_edge - 4e-9).empty();
        if (!r->loop.out().lock) fail("not locked 1 us after");
        if (L.cal_runs.size() != 1) fail("a new search");
        report("one reference edge 1 ns late", why.empty(),
               fmt("dnl rose %zu time(s), no ref_lost, lock %s%s%s", dn_n, held ? "held" : "fell and came back",
                   why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2: reference stops inside each trial window ----
    void stop_cases() {
        // the undisturbed run: its code and its windows
        auto r0 = cold(base, 20, 16);
        check_lock(*r0, 20, 16, 3e-6, 0.2e-6);
        int right = r0->loop.out().band;
        // window starts: the start period, then (k + 2) a bit, the apply period first
        std::vector<double> t_win;
        double t_busy = r0->logic.cal_runs.front().t0;
        for (int i = 0; i < 6; ++i) t_win.push_back(t_busy + (1 + i * 18 + 1) * 4e-9);
        r0.reset();   // one Verilated model alive at a time: destroying one beside another hangs in Verilator 5.046
        for (int i = 0; i < 6; ++i) {
            std::string why;
            auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
            auto r = std::make_unique<Run>(base, logf);
            r->logic.write(0, NREG, 20);
            r->logic.write(0, CTRL, EN | AUTO);
            // stop in the window's middle, held high for even bits, low for odd
            long m = std::lround((t_win[i] + 8 * 4e-9) / 2e-9);
            m = (m / 2) * 2 + (i % 2);
            r->loop.ref.loss_after = m;
            r->loop.ref.gap = 1e-6;
            r->start();
            LockResult res = check_lock(*r, 20, 16, 8e-6, 0.5e-6, false);
            if (!res.ok) fail(res.why);
            if (res.code != right) fail(fmt("code %d, not %d", res.code, right));
            int periods = r->logic.cal_runs.empty() ? 0 : r->logic.cal_runs.front().periods;
            // the window read past its range: the search starts again from b5 after 1 + (i + 1)(k + 2) periods
            int expect = 1 + (i + 1) * 18 + 111;
            if (periods != expect) fail(fmt("calibration %d periods, not %d", periods, expect));
            report(fmt("ref stop in window b%d", 5 - i), why.empty(),
                   fmt("stop at %.0f ns, %zu calibration of %d periods, code %d (undisturbed %d), lock at %.0f ns%s%s",
                       r->loop.ref.time(m) * 1e9, r->logic.cal_runs.size(), periods, res.code, right, res.t_lock * 1e9,
                       why.empty() ? "" : ": ", why.c_str()));
        }
        // R2-2: short stops (3 .. 250 ns) in each window, 2, 8 and 14 periods in, held high and held low: the watchdog (sb_refwd) voids
        // the window, or the coarse least difference searches again; never a wrong code, one calibration
        for (int i = 0; i < 6; ++i)
            for (double len : {3e-9, 6e-9, 10e-9, 15e-9, 20e-9, 30e-9, 60e-9, 120e-9, 250e-9}) {
                std::string why, seen;
                auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
                int worst_periods = 0;
                for (int at : {2, 8, 14})
                for (int held_high = 1; held_high >= 0; --held_high) {
                    // the undisturbed run's writes, so that its window times hold
                    auto r = std::make_unique<Run>(base, logf);
                    r->logic.write(0, NREG, 20);
                    r->logic.write(0, KREG, 16);
                    r->logic.write(0, CTRL, EN | AUTO);
                    long m = 2 * std::lround((t_win[i] + at * 4e-9) / 4e-9) + (held_high ? 0 : 1);
                    r->loop.ref.loss_after = m;
                    r->loop.ref.gap = len;
                    r->start();
                    LockResult res = check_lock(*r, 20, 16, 3e-6, 0.5e-6, false);
                    std::string lvl = fmt("%s at period %d", held_high ? "high" : "low", at);
                    if (!res.ok) fail(lvl + ": " + res.why);
                    if (res.code != right) fail(fmt("%s: code %d, not %d", lvl.c_str(), res.code, right));
                    const auto& runs = r->logic.cal_runs;
                    if (runs.size() != 1) fail(fmt("%s: %zu calibrations", lvl.c_str(), runs.size()));
                    double v = r->loop.vctrl();   // inside the control window: check_lock
                    int periods = runs.empty() ? 0 : runs.front().periods;
                    // 30 ns and longer: the window voided (sb_refwd: 5 cnt_clk edges are 27 ns at most, at code 32),
                    // the search from b5 again; shorter: undisturbed, voided, or the whole search again (coarse)
                    int voided = 1 + (i + 1) * 18 + 111, again = 111 + 1 + 6 * 18;
                    if (len >= 30e-9 ? periods != voided : (periods != 111 && periods != voided && periods != again))
                        fail(fmt("%s: calibration %d periods, not %d", lvl.c_str(), periods, len >= 30e-9 ? voided : again));
                    worst_periods = std::max(worst_periods, periods);
                    if (at == 8) seen += fmt("%s%s: %d periods, code %d, vctrl %.3f V", seen.empty() ? "" : "; ", lvl.c_str(),
                                             periods, res.code, v);
                }
                seen += fmt("; at periods 2, 8, 14 of the window: at most %d periods", worst_periods);
                report(fmt("ref stop %.0f ns in window b%d", len * 1e9, 5 - i), why.empty(),
                       seen + (why.empty() ? "" : ": ") + why);
            }
    }

    // ---- a bank of flat tuning curves: the band chosen never locks ----
    // f(code, vctrl) = f(code, vcal) (1 + 0.001 (vctrl - vcal)/V): code 18 is 21 MHz off 20 f_ref and vctrl
    // moves f by 0.04% at most
    Params flat() const {
        Params q = base;
        for (auto& [c, v] : q.window_f_hz) {
            double f0 = q.f_vcal_hz[c];
            for (size_t j = 0; j < v.size(); ++j) v[j] = f0 * (1 + 0.001 * (q.window_vctrl_v[j] - q.vcal_v));
        }
        return q;
    }

    // ---- R2-2: a band that does not lock: the wait for lock times out after 2 us, a new calibration ----
    void timeout_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto r = cold(flat(), 20, 16);
        r->run_to(7e-6);
        const auto& runs = r->logic.cal_runs;
        // close, then 2 us in the wait for lock, the settling wait, the calibration's start
        std::vector<double> gaps;
        for (size_t j = 1; j < runs.size(); ++j) gaps.push_back(runs[j].t0 - runs[j - 1].t1);
        if (runs.size() != 3) fail(fmt("%zu calibrations in 7 us, not 3", runs.size()));
        for (double g : gaps)
            if (std::fabs(g - (4e-9 + 2e-6 + sb::kSettlePeriods * 4e-9)) > 1e-9) fail(fmt("a calibration %.0f ns after the last", g * 1e9));
        if (!r->logic.edges("lock", 1).empty()) fail("lock rose");
        report("band that never locks: 2 us timeout", why.empty(),
               fmt("%zu calibrations in 7 us, each %.0f ns after the last closed, code %d%s%s", runs.size(),
                   gaps.empty() ? 0.0 : gaps.front() * 1e9, r->loop.out().band, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2: a bank with a gap of 10% at the target: three searches, then the code of least difference ----
    void coarse_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        Params q = base;
        // codes 0..17 to 5.26 GHz and up, 18..63 to 4.76 GHz and down: 20 f_ref 5.2% and 4.8% away, beyond the
        // loop's reach; the band does not lock and the 2 us timeout calibrates again
        double up = 5.26e9 / base.f_vcal_hz[17], dn = 4.76e9 / base.f_vcal_hz[18];
        for (int c = 0; c < 64; ++c) q.f_vcal_hz[c] *= c <= 17 ? up : dn;
        for (auto& [c, v] : q.window_f_hz)
            for (double& f : v) f *= c <= 17 ? up : dn;
        auto r = cold(q, 20, 16);
        bool closed = r->run_until(3e-6, [&] { return r->loop.out().cal_done; });
        int code = r->loop.out().band;
        r->logic.read(r->loop.t(), LEASTDIFF);
        r->run_to(r->loop.t() + 40e-9);
        int ld = r->logic.last_read(LEASTDIFF);
        const auto& runs = r->logic.cal_runs;
        int periods = runs.empty() ? 0 : runs.front().periods;
        int expect = 111 + 2 * (1 + 6 * 18);   // a search again from the start period, twice
        if (!closed) fail("no close");
        if (runs.size() != 1 || periods != expect) fail(fmt("%zu calibrations, %d periods, not %d", runs.size(), periods, expect));
        int bound = 4 * 20 * 16 / 32 + 2;
        if (ld <= bound) fail(fmt("LEASTDIFF %d, not above %d", ld, bound));
        if (code != nearest(q, 20 * fref())) fail(fmt("code %d, not the nearest %d", code, nearest(q, 20 * fref())));
        report("bank gap of 10%: three searches", why.empty(),
               fmt("one calibration of %d periods, LEASTDIFF %d (bound %d), code %d%s%s", periods, ld, bound, code,
                   why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2: with auto_recal off the wait for lock never times out; set again, it does at once ----
    void auto_off_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto r = std::make_unique<Run>(flat(), logf);
        r->logic.write(0, NREG, 20);
        r->logic.write(0, CTRL, EN);
        r->start();
        r->run_to(6e-6);
        const auto& runs = r->logic.cal_runs;
        if (runs.size() != 1) fail(fmt("%zu calibrations with auto_recal off", runs.size()));
        if (!r->logic.edges("lock", 1).empty()) fail("locked on a flat band");
        int code = r->loop.out().band;
        r->logic.write(6e-6, CTRL, EN | AUTO);
        bool again = r->run_until(6.2e-6, [&] { return r->logic.cal_runs.size() == 1 && r->loop.out().cal; });
        if (!again) fail("no calibration when auto_recal was set after the timeout");
        double t_again = r->loop.t();
        r->run_to(t_again + 4.0e-6);
        if (runs.size() != 3) fail(fmt("%zu calibrations, not 3 (the one set off, then the timeout's)", runs.size()));
        report("auto_recal off, then on", why.empty(),
               fmt("code %d held 4 us unlocked with auto_recal off; set at 6000 ns: calibration at %.0f ns, "
                   "%zu calibrations by %.0f ns%s%s", code, t_again * 1e9, runs.size(), (t_again + 4.0e-6) * 1e9,
                   why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- CTRL.enable cleared while locked, then set again: power-down at once, a fresh start ----
    void disable_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto r = cold(base, 19, 16);
        if (!r->run_until_lock(3e-6)) fail("no first lock");
        double t_off = r->loop.t() + 200e-9;
        r->logic.write(t_off, CTRL, AUTO);
        r->logic.write(t_off + 400e-9, CTRL, EN | AUTO);
        bool off = r->run_until(t_off + 100e-9, [&] { return r->loop.out().pd; });
        double t_pd = r->loop.t();
        const VLogic& L = r->logic;
        if (!off) fail("pd did not rise");
        else if (L.at("cal", t_pd) != 1 || L.at("cp_en", t_pd) || !L.at("pfd_rst", t_pd) || !L.at("div_rst", t_pd) ||
                 L.at("lock", t_pd))
            fail("not in power-down at once");
        LockResult res = check_lock(*r, 19, 16, t_off + 3e-6, 0.5e-6);
        if (!res.ok) fail(res.why);
        if (L.cal_runs.size() != 2) fail(fmt("%zu calibrations", L.cal_runs.size()));
        report("enable cleared and set while locked", why.empty(),
               fmt("power-down %.0f ns after the write, relock %.0f ns after enable, code %d%s%s", (t_pd - t_off) * 1e9,
                   (res.t_lock - t_off - 400e-9) * 1e9, res.code, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- DR7: N f_ref 9 MHz past the 17/18 midpoint, on each side, 32 oscillator start phases ----
    // the measured bank scaled (its steps kept): the wrong neighbour is 18 MHz worse, past f_ref/k
    void midpoint_cases() {
        const int n = 20, k = 16;
        double target = n * fref(), mid = 0.5 * (base.f_vcal_hz[17] + base.f_vcal_hz[18]);
        for (int side : {18, 17}) {
            // toward 18 (slower): target below the midpoint; toward 17: above it
            Params p = scaled(base, (target + (side == 18 ? 9e6 : -9e6)) / mid);
            int want = nearest(p, target);
            std::string why;
            auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
            if (want != side) fail(fmt("set-up: nearest %d", want));
            double worst = 0;
            for (int ph = 0; ph < 32; ++ph) {
                auto r = std::make_unique<Run>(p, logf);
                r->loop.set_state(0.0, 0.0, ph / 32.0);
                r->logic.write(0, NREG, n);
                r->logic.write(0, KREG, k);
                r->logic.write(0, CTRL, EN | AUTO);
                r->start();
                bool closed = r->run_until(1.5e-6, [&] { return r->loop.out().cal_done; });
                int code = r->loop.out().band;
                double ex = excess(p, code, target);
                worst = std::max(worst, ex);
                if (!closed) fail(fmt("phase %d/32: no close", ph));
                else if (code != want) fail(fmt("phase %d/32: code %d (%.1f MHz past the nearest)", ph, code, ex / 1e6));
            }
            report(fmt("midpoint +9 MHz toward %d, 32 phases", side), why.empty(),
                   fmt("code %d (f %.1f MHz from N f_ref) every phase, worst excess %.1f MHz%s%s", want,
                       (p.f_vcal_hz[want] - target) / 1e6, worst / 1e6, why.empty() ? "" : ": ", why.c_str()));
        }
    }

    // ---- the logic alone through one calibration (N = 20, k = 16), its counter inputs forced ----
    // count(code, trial) gives each window's n (trial 0, 1, .. in order); it goes out as c cnt_clk rises, one a
    // half period at most (so the watchdog stays quiet), and then the bits, by the contract's rule
    struct Directed {
        bool ended = false, err = false;
        int ld = -1, band = -1, periods = 0, trials = 0;
    };
    Directed directed_cal(const std::function<int(int, int)>& count, const std::function<uint8_t(int)>& bits_of = nullptr) {
        const int k = 16;
        Directed res;
        double t = 0;
        VLogic L(7);
        L.now = [&] { return t; };
        L.write(0, NREG, 20);
        L.write(0, KREG, k);
        L.write(0, CTRL, EN);
        sb::LogicIn in;
        in.rst_n = true;
        in.cnt_clk = true;
        sb::LogicOut o = L.eval(in);
        int w = -1, c = 0;
        uint8_t bits = 0;
        bool read_queued = false;
        for (int h = 0; h < 2 * 1200; ++h) {
            t = h * 2e-9;
            in.ref_clk = h % 2 == 0;
            bool open_before = o.cnt_en && !o.cnt_clr;
            o = L.eval(in);
            bool open = o.cnt_en && !o.cnt_clr;
            if (o.cnt_clr) { in.cnt_bits = 0; in.cnt_clk = true; o = L.eval(in); }
            if (open && !open_before) {
                int n = count(o.band, res.trials++);
                // n = 64 c + 4 q + 2 qa + d, d = +1 (qa != qb, qf = 1) for an odd n
                c = n / 64;
                int rem = n % 64, q = rem / 4, qa = rem % 4 / 2, odd = rem % 2;
                bits = bits_of ? bits_of(n) : static_cast<uint8_t>(q << 3 | qa << 2 | (odd ? !qa : qa) << 1 | odd);
                w = 0;
            }
            if (!open && open_before) { in.cnt_bits = bits; o = L.eval(in); w = -1; }
            if (open && w >= 0) {
                if ((c * (w + 1)) / (2 * k) > (c * w) / (2 * k)) {
                    t += 0.5e-9; in.cnt_clk = false; o = L.eval(in);
                    t += 0.5e-9; in.cnt_clk = true; o = L.eval(in);
                }
                ++w;
            }
            if ((o.cal_err || o.cal_done) && !read_queued) {
                L.read(t, LEASTDIFF);
                L.read(t, BAND);
                read_queued = true;
                res.err = o.cal_err;
            }
            if (read_queued && L.apb_idle()) break;
        }
        res.ended = read_queued;
        res.ld = L.last_read(LEASTDIFF);
        res.band = L.last_read(BAND);
        res.periods = L.cal_runs.empty() ? 0 : L.cal_runs.front().periods;
        return res;
    }

    // ---- count rule, keep rule and tie rule, directed ----
    // All six trials read the same n, so the search ends at R = 63 (n above 4 N k: every bit kept) or R = 0,
    // both cal_err, with LEASTDIFF = |n - 4 N k| and BAND the highest trial code (all tied: the tie goes to the
    // higher code): 63 when kept, 32 when dropped.
    void count_case() {
        const int target = 4 * 20 * 16;
        int runs = 0;
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        for (int c : {19, 20, 24})
            for (int q : {0, 5, 15})
                for (int b3 = 0; b3 < 8; ++b3) {
                    int qa = b3 >> 2 & 1, qb = b3 >> 1 & 1, qf = b3 & 1;
                    if (c == 24 && q != 0) continue;
                    // the contract's rule: h_a = 2 (16 c + q) + qa, n = 2 h_a + d
                    int h_a = 2 * (16 * c + q) + qa;
                    int d = qa == qb ? 0 : (qf ? 1 : -1);
                    int n = 2 * h_a + d;
                    int want_ld = std::min(255, std::abs(n - target));
                    int want_band = n > target ? 63 : 32;
                    uint8_t cnt_bits = static_cast<uint8_t>(q << 3 | qa << 2 | qb << 1 | qf);
                    // c rises, then these bits, whatever n the helper would split
                    Directed r = directed_cal([&](int, int) { return 64 * c; }, [&](int) { return cnt_bits; });
                    ++runs;
                    if (!r.ended || !r.err) fail(fmt("c %d q %d qa qb qf %d%d%d: no cal_err", c, q, qa, qb, qf));
                    else if (r.ld != want_ld || r.band != want_band)
                        fail(fmt("c %d q %d qa qb qf %d%d%d: LEASTDIFF %d BAND %d, not %d %d", c, q, qa, qb, qf, r.ld,
                                 r.band, want_ld, want_band));
                }
        report("count, keep and tie rules, directed", why.empty(),
               fmt("%d calibrations, c 19, 20, 24, q 0, 5, 15, every qa qb qf: LEASTDIFF |n - 4 N k| and BAND (63 kept, "
                   "32 dropped) as the rule%s%s", runs, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2, directed: a spoilt trial dropped just under the target wins the least difference off R ----
    // counts of the measured bank, n = 4 k f / f_ref; in the first search trial 24 reads 1279 (a stop in its
    // window), so R = 17 and code 24 has the least difference: the search runs again and ends on the nearest
    void spoilt_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto honest = [&](int code) { return static_cast<int>(std::lround(64 * base.f_vcal_hz[code] / fref())); };
        Directed r = directed_cal([&](int code, int trial) { return trial == 2 && code == 24 ? 1279 : honest(code); });
        int want = nearest(base, 20 * fref());
        if (!r.ended || r.err) fail("no code");
        if (r.band != want) fail(fmt("BAND %d, not %d", r.band, want));
        if (r.periods != 111 + 1 + 6 * 18) fail(fmt("%d periods, not one search more", r.periods));
        report("spoilt trial off R, directed", why.empty(),
               fmt("trial 24 read 1279 once: %d trials, %d periods, BAND %d, LEASTDIFF %d%s%s", r.trials, r.periods, r.band,
                   r.ld, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2, directed: a spoilt trial kept as R in a bank of fine steps (19 counts, 1.5%) ----
    // n(c) = 1272 + 19 (18 - c); trial 20 reads 1290 once: R = 20, n(R) - n(R + 1) = 75 under the fixed bound of
    // 84, but four times it against twice n(16) - n(20) = 40: the search runs again and ends on 18
    void spoilt_k_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto honest = [](int code) { return 1272 + 19 * (18 - code); };
        Directed r = directed_cal([&](int code, int trial) { return trial == 3 && code == 20 ? 1290 : honest(code); });
        if (!r.ended || r.err) fail("no code");
        if (r.band != 18) fail(fmt("BAND %d, not 18", r.band));
        if (r.periods != 111 + 1 + 6 * 18) fail(fmt("%d periods, not one search more", r.periods));
        report("spoilt R in a fine bank, directed", why.empty(),
               fmt("trial 20 read 1290 once: %d trials, %d periods, BAND %d, LEASTDIFF %d%s%s", r.trials, r.periods, r.band,
                   r.ld, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- R2-2, directed: a spoilt trial kept as R = 16, a power of two (no kept trial before it) ----
    // n(c) = 1272 + 30 (14 - c); trial 16 reads 1290 once: R = 16, n(R) - n(R + 1) = 108 above twice the bound
    // (84): the search runs again and ends on 14
    void spoilt_16_case() {
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        auto honest = [](int code) { return 1272 + 30 * (14 - code); };
        Directed r = directed_cal([&](int code, int trial) { return trial == 1 && code == 16 ? 1290 : honest(code); });
        if (!r.ended || r.err) fail("no code");
        if (r.band != 14) fail(fmt("BAND %d, not 14", r.band));
        if (r.periods != 111 + 1 + 6 * 18) fail(fmt("%d periods, not one search more", r.periods));
        report("spoilt R = 16, directed", why.empty(),
               fmt("trial 16 read 1290 once: %d trials, %d periods, BAND %d, LEASTDIFF %d%s%s", r.trials, r.periods, r.band,
                   r.ld, why.empty() ? "" : ": ", why.c_str()));
    }

    // ---- registers: reset values and read-back ----
    void register_case() {
        auto r = std::make_unique<Run>(base, logf);
        std::string why;
        auto fail = [&](const std::string& s) { why += (why.empty() ? "" : "; ") + s; };
        VLogic& L = r->logic;
        struct E { uint8_t addr; int want; const char* name; };
        std::vector<E> reset_vals = {{CTRL, AUTO, "CTRL"}, {NREG, 20, "N"}, {KREG, 16, "K"}, {BAND, 32, "BAND"},
                                     {ICP, 1, "ICP"}, {STATUS, 0, "STATUS"}, {LEASTDIFF, 255, "LEASTDIFF"}};
        for (const E& e : reset_vals) L.read(0, e.addr);
        r->start();
        // outputs in reset and after it, before CTRL.enable (doc/interfaces.md, Logic, Ports)
        struct O { const char* sig; int want; };
        for (O o : {O{"pd", 1}, O{"cal", 1}, O{"cp_en", 0}, O{"pfd_rst", 1}, O{"div_rst", 1}, O{"cnt_en", 0},
                    O{"cnt_clr", 1}, O{"lock", 0}, O{"band", 32}, O{"p", 4}, O{"isel", 1}, O{"cal_done", 0},
                    O{"cal_err", 0}, O{"ref_lost", 0}})
            if (L.at(o.sig, 0) != o.want) fail(fmt("%s = %d at reset", o.sig, L.at(o.sig, 0)));
        r->run_to(200e-9);
        for (const char* sig : {"pd", "cal", "cp_en", "pfd_rst", "div_rst", "cnt_en", "cnt_clr", "band", "p"})
            if (L.changes(sig, 0, 200e-9)) fail(std::string(sig) + " moved before CTRL.enable");
        std::string seen = "outputs at reset as documented; registers at reset:";
        size_t i = 0;
        for (const E& e : reset_vals) {
            int v = i < L.reads.size() ? L.reads[i].data : -1;
            ++i;
            seen += fmt(" %s=%d", e.name, v);
            if (v != e.want) fail(fmt("%s reset %d, not %d", e.name, v, e.want));
        }
        // writes and reads
        double t = 200e-9;
        struct W { uint8_t addr, data; int want; const char* name; };
        std::vector<W> ws = {{KREG, 7, 7, "K"},     {KREG, 16, 16, "K"}, {NREG, 17, 17, "N"}, {ICP, 2, 2, "ICP"},
                             {ICP, 1, 1, "ICP"},    {BAND, 41, 32, "BAND (not forced: the code in use)"},
                             {CTRL, AUTO | RECAL, AUTO, "CTRL (recal reads 0)"}, {CTRL, 0, 0, "CTRL"}};
        for (const W& w : ws) {
            L.write(t, w.addr, w.data);
            L.read(t, w.addr);
            r->run_to(t + 50e-9);
            int v = L.last_read(w.addr);
            if (v != w.want) fail(fmt("%s wrote %d read %d, not %d", w.name, w.data, v, w.want));
            if (w.addr == ICP && L.at("isel", t + 50e-9) != w.want) fail("isel output");
            t += 50e-9;
        }
        // forced band: BAND reads the forced code in use
        L.write(t, CTRL, FORCE);
        L.read(t + 20e-9, BAND);
        r->run_to(t + 60e-9);
        if (L.last_read(BAND) != 41) fail(fmt("forced BAND reads %d", L.last_read(BAND)));
        t += 60e-9;
        // a calibration at N = 17: STATUS and LEASTDIFF
        L.write(t, CTRL, EN | AUTO);
        r->run_until_lock(t + 3e-6);
        double tl = r->loop.t() + 100e-9;
        L.read(tl, STATUS);
        L.read(tl, LEASTDIFF);
        L.read(tl, BAND);
        L.read(tl, CTRL);
        r->run_to(tl + 100e-9);
        int st = L.last_read(STATUS), ld = L.last_read(LEASTDIFF), band = L.last_read(BAND);
        if (st != (ST_LOCK | ST_DONE)) fail(fmt("STATUS 0x%02x locked", st));
        if (band != r->loop.out().band) fail("BAND is not the code in use");
        if (L.last_read(CTRL) != (EN | AUTO)) fail("CTRL");
        // least difference from the chosen code's f at vcal: 4 k f / f_ref quarter counts against 4 N k
        double expect = std::fabs(4.0 * 16 * base.f_vcal_hz[band] / fref() - 4.0 * 17 * 16);
        if (ld < 0 || std::fabs(ld - expect) > 2.5) fail(fmt("LEASTDIFF %d, expected %.1f", ld, expect));
        seen += fmt("; read back K N ICP BAND CTRL; locked: STATUS 0x%02x, BAND %d, LEASTDIFF %d (%.1f from f)", st,
                    band, ld, expect);
        report("registers", why.empty(), seen + (why.empty() ? "" : ": ") + why);
    }
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: %s PARAMS.json LOG [GROUP]\n", argv[0]);
        return 2;
    }
    std::FILE* logf = std::fopen(argv[2], "w");
    if (!logf) {
        std::fprintf(stderr, "bench: cannot write %s\n", argv[2]);
        return 2;
    }
    try {
        Bench b{sb::load_params(argv[1]), logf};
        std::printf("params %s (corner %s)\n", argv[1], b.base.corner.c_str());
        std::string only = argc > 3 ? argv[3] : "";
        std::vector<std::pair<const char*, void (Bench::*)()>> groups = {
            {"lock", &Bench::lock_cases},       {"outside", &Bench::outside_cases}, {"slowtrial", &Bench::slow_trial_case}, {"refused", &Bench::refused_case},
            {"faster", &Bench::faster_case},    {"nchange", &Bench::n_change_case}, {"loss", &Bench::loss_case},
            {"refloss", &Bench::refloss_cases}, {"waitloss", &Bench::wait_loss_cases},
            {"lateedge", &Bench::late_edge_case}, {"stop", &Bench::stop_cases},       {"timeout", &Bench::timeout_case},
            {"coarse", &Bench::coarse_case},    {"autooff", &Bench::auto_off_case},
            {"disable", &Bench::disable_case},  {"count", &Bench::count_case},
            {"spoilt", &Bench::spoilt_case},    {"spoiltk", &Bench::spoilt_k_case},
            {"spoilt16", &Bench::spoilt_16_case},
            {"midpoint", &Bench::midpoint_cases},
            {"registers", &Bench::register_case}};
        for (const auto& [name, fn] : groups) {
            if (!only.empty() && only != name) continue;
            auto t0 = std::chrono::steady_clock::now();
            (b.*fn)();
            double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            std::fprintf(logf, "group %s: %.1f s\n", name, s);
            std::fflush(logf);
        }
        std::printf("cases run: %d\n", b.cases);
        std::printf("failures = %d\n", b.failures);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "bench: %s\n", e.what());
        return 1;
    }
    std::fclose(logf);
    return 0;
}
