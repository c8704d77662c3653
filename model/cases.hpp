// ----------------------------------------------------------------------------
// cases: cold starts, reference losses and lock points
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "ctrl.hpp"
#include "loop.hpp"

namespace sb {

constexpr double kTolS = 20e-12;     // |fb - ref| that counts as settled
constexpr double kHoldS = 500e-9;    // a settled loop is watched this long before its run ends

inline std::string fmt(const char* f, double x) {
    char b[64];
    std::snprintf(b, sizeof b, f, x);
    return b;
}

// fb - ref of a fb edge: against the nearest reference rising edge
inline double phase_error(const Record& r, double t_fb) {
    const auto& ref = r.ref_rise;
    auto it = std::lower_bound(ref.begin(), ref.end(), t_fb);
    double best = kInf;
    if (it != ref.end()) best = t_fb - *it;
    if (it != ref.begin() && std::fabs(t_fb - *(it - 1)) < std::fabs(best)) best = t_fb - *(it - 1);
    return best;
}

// lock: the later of the lock flag's last rise and the moment after which |fb - ref| stays within 20 ps
struct Settle {
    bool ok = false;
    double t = kInf;        // settled, s
    std::string why;
};

inline Settle settle_after(const Record& r, double t_from, double t_end) {
    Settle s;
    double t_rise = -1;
    bool high = false;
    for (const auto& c : r.lock) {
        if (c.t < t_from) { high = c.level; continue; }
        high = c.level;
        if (c.level) t_rise = c.t;
    }
    if (!high) { s.why = "lock flag not high at the run's end"; return s; }
    if (t_rise < 0) { s.why = "no rise of the lock flag in the run"; return s; }
    double t_viol = t_from;
    size_t n_fb = 0;
    // fb edges after the last reference edge that the run reached have no partner yet
    size_t nr = r.ref_rise.size();
    double t_last = nr >= 2 ? r.ref_rise[nr - 1] + 0.5 * (r.ref_rise[nr - 1] - r.ref_rise[nr - 2]) : kInf;
    for (double t_fb : r.fb_rise) {
        if (t_fb <= t_from || t_fb > t_last) continue;
        ++n_fb;
        double e = phase_error(r, t_fb);
        if (!(std::fabs(e) <= kTolS)) t_viol = std::max(t_fb, t_fb - e);
    }
    if (n_fb == 0 || r.fb_rise.back() < t_end - 100e-9) { s.why = "no fb edges at the run's end"; return s; }
    s.t = std::max(t_rise, t_viol);
    if (s.t > t_end - kHoldS) { s.why = "not settled " + fmt("%.0f", kHoldS * 1e9) + " ns before the run's end"; return s; }
    s.ok = true;
    return s;
}

inline double last_change(const std::vector<Record::Change>& v, bool level, double t_from = -kInf) {
    double t = kInf;
    for (const auto& c : v)
        if (c.level == level && c.t >= t_from) t = c.t;
    return t;
}
inline double first_change(const std::vector<Record::Change>& v, bool level, double t_from = -kInf) {
    for (const auto& c : v)
        if (c.level == level && c.t >= t_from) return c.t;
    return kInf;
}

// ---- cold start: every capacitor at 0 V, reset released at t = 0, N, K and CTRL.enable written at once ----
struct ColdStart {
    int n = 20, k = 16;
    double phase = 0;          // oscillator's phase at its start, cycles
    double t_end = 4e-6;

    // results
    Settle lock;
    int code = -1;             // code in use when the loop closed
    bool cal_err = false;
    double cal_s = kInf;       // cal's fall - pd's fall - the settling wait
    Record rec;
};

inline void set_up_cold(Loop& L, const Params& P, int n, int k, double phase) {
    L.ref.period = 1 / P.fref_hz;
    L.ref.t_first_rise = 0.5 / P.fref_hz;
    L.apb_writes = {{1, static_cast<uint8_t>(n)}, {2, static_cast<uint8_t>(k)}, {0, 0x09}};
    L.set_state(0.0, 0.0, phase);
}

inline void finish_cold(ColdStart& c, const Loop& L, const Params& P) {
    const Record& r = L.record();
    c.lock = settle_after(r, 0.0, c.t_end);
    c.rec = r;
    double t_pd = first_change(r.pd, false), t_cal = first_change(r.cal, false);
    c.cal_s = t_cal - t_pd - kSettlePeriods / P.fref_hz;
    c.cal_err = !r.cal_err.empty() && r.cal_err.back().level;
    // the code in use at the close (cal's first fall), else the last one set
    c.code = -1;
    double t_code = std::isfinite(t_cal) ? t_cal : kInf;
    int code = 0;
    for (const auto& b : r.band)
        if (b.first <= t_code) code = b.second;
    c.code = code;
}

inline void run_cold(ColdStart& c, const Params& P, Log& log, const std::function<void(const Trace&)>& trace = nullptr) {
    VerilatedCtrl ctrl;
    Loop L(P, ctrl, log);
    set_up_cold(L, P, c.n, c.k, c.phase);
    L.on_ref_edge = trace;
    L.start();
    L.run(c.t_end);
    finish_cold(c, L, P);
}

// ---- code choice: a cold start run only until the loop closes (cal's first fall) ----
struct CodeChoice {
    int n = 20, k = 16;
    double phase = 0;
    int code = -1;             // the code in use at the close
    bool closed = false, cal_err = false;
};

inline void run_code_choice(CodeChoice& c, const Params& P, Log& log) {
    VerilatedCtrl ctrl;
    Loop L(P, ctrl, log);
    set_up_cold(L, P, c.n, c.k, c.phase);
    L.start();
    L.run(2e-6 + 6 * (c.k + 2) / P.fref_hz, [&] {
        const LogicOut& o = L.out();
        return o.cal_done || o.cal_err;
    });
    c.closed = L.out().cal_done;
    c.cal_err = L.out().cal_err;
    c.code = L.out().band;
}

// ---- reference loss: 1 us, held high or low, back at a phase ----
struct RefLoss {
    int n = 20;
    bool held_high = true;
    double shift = 0;          // returning reference against the old one, s
    double t_loss = 2.5e-6;    // the loss starts at the first suitable edge after this
    double t_after = 3e-6;     // run this long after the reference is back

    Settle relock;
    Record rec;
    bool locked_before = false, searched = false, band_kept = true;
    double t_back = kInf;
};

inline void run_loss(RefLoss& c, const Params& P, Log& log, const std::function<void(const Trace&)>& trace = nullptr) {
    VerilatedCtrl ctrl;
    Loop L(P, ctrl, log);
    set_up_cold(L, P, c.n, 16, 0.0);
    L.on_ref_edge = trace;
    // last edge before the gap: a rising edge for held high, the falling edge after it for held low
    long m = static_cast<long>(std::ceil((c.t_loss - L.ref.t_first_rise) * P.fref_hz)) * 2;
    long m_last = c.held_high ? m : m + 1;
    L.ref.loss_after = m_last;
    L.ref.gap = 1e-6;
    L.ref.shift = c.shift;
    double t_last = L.ref.time(m_last);
    c.t_back = L.ref.time(m_last + 1);
    L.start();
    L.run(t_last);
    c.locked_before = L.out().lock;
    int band_before = L.out().band;
    double t_end = c.t_back + c.t_after;
    L.run(t_end);
    const Record& r = L.record();
    c.relock = settle_after(r, c.t_back, t_end);
    c.rec = r;
    c.searched = first_change(r.cal, true, t_last) < kInf;
    c.band_kept = L.out().band == band_before;
}

// ---- lock point of a code: vctrl where f = target, Kv the local slope, Icp the pumps' mean there ----
struct LockPoint {
    bool ok = false;
    bool outside_window = false;
    double v = 0, kv = 0, icp = 0;
};

// the lock point at a given vctrl (bench loop's step: the transistor run's own locked vctrl)
inline LockPoint lock_point_at(const Osc& osc, const Pump& pump, int code, double v, int isel) {
    LockPoint lp;
    lp.ok = true;
    lp.outside_window = v < osc.window_lo() || v > osc.window_hi();
    lp.v = v;
    lp.kv = osc.kv(code, v);
    lp.icp = 0.5 * (pump.i_up(v, isel) + pump.i_dn(v, isel));
    return lp;
}

inline LockPoint lock_point(const Osc& osc, const Pump& pump, const Params& P, int code, double f_target, int isel) {
    double v = osc.vctrl_for(code, f_target, osc.window_lo(), osc.window_hi());
    bool outside = std::isnan(v);
    if (outside) {
        v = osc.vctrl_for(code, f_target, 0.0, P.vdd);
        if (std::isnan(v)) return LockPoint{};
    }
    LockPoint lp = lock_point_at(osc, pump, code, v, isel);
    lp.outside_window = outside;
    return lp;
}

inline OpenLoop open_loop(const Params& P, const LockPoint& lp, double n) {
    return OpenLoop{lp.icp, P.r1_ohm, P.c1_f, P.c2_f, lp.kv, n, 1 / P.fref_hz};
}

}  // namespace sb
