// ----------------------------------------------------------------------------
// loop: the loop's equations, stepped edge to edge
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <functional>
#include <map>
#include <limits>
#include <queue>
#include <string>
#include <vector>

#include "params.hpp"
#include "tables.hpp"

namespace sb {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kWindowMarginV = 0.20;  // control window [0.20, vdd - 0.20] V (architecture)
constexpr int kSettlePeriods = 100;      // sb_seq's T_SETTLE: reference periods from pd's fall to the calibration

// ---- oscillator: f(code, vctrl) from the band tables ----
class Osc {
public:
    Osc(const Params& p, Log& log) : vcal_(p.vcal_v), f_vcal_(p.f_vcal_hz) {
        std::vector<Pchip> measured(64);
        std::map<int, std::string> borrowed;
        for (const auto& [code, f] : p.window_f_hz) measured[code] = Pchip(p.window_vctrl_v, f);
        // control window: the architecture's bounds, where the pump's currents match
        window_lo_ = kWindowMarginV;
        window_hi_ = p.vdd - kWindowMarginV;
        for (int c = 0; c < 64; ++c) {
            if (p.window_f_hz.count(c)) {
                curve_[c] = measured[c];
                scale_[c] = 1.0;
                continue;
            }
            // nearest measured code (lower code on a tie); its shape scaled to this code's f at vcal
            int best = -1;
            for (const auto& kv : p.window_f_hz)
                if (best < 0 || std::abs(kv.first - c) < std::abs(best - c)) best = kv.first;
            curve_[c] = measured[best];
            scale_[c] = f_vcal_[c] / measured[best](vcal_);
            borrowed[best] += " " + std::to_string(c);
        }
        for (const auto& [from, codes] : borrowed)
            log.assume("codes" + codes + " have no window table: the shape of code " + std::to_string(from) +
                       " scaled to each code's f at vcal");
        log.assume("f(code, vctrl) is a monotone cubic through the window's points, straight beyond them "
                   "with the end slope, and at least 1% of f(code, vcal)");
    }

    double f(int code, double v) const {
        return std::max(scale_[code] * curve_[code](v), 0.01 * f_vcal_[code]);
    }
    double kv(int code, double v) const { return scale_[code] * curve_[code].slope(v); }
    double f_vcal(int code) const { return f_vcal_[code]; }
    double window_lo() const { return window_lo_; }
    double window_hi() const { return window_hi_; }

    // vctrl where f(code, v) = target inside [lo, hi]; NaN when f does not reach it there
    double vctrl_for(int code, double target, double lo, double hi) const {
        double flo = f(code, lo) - target, fhi = f(code, hi) - target;
        if (flo * fhi > 0) return std::nan("");
        for (int i = 0; i < 100; ++i) {
            double mid = 0.5 * (lo + hi), fm = f(code, mid) - target;
            if ((fm > 0) == (fhi > 0)) { hi = mid; fhi = fm; } else { lo = mid; flo = fm; }
        }
        return 0.5 * (lo + hi);
    }

private:
    double vcal_;
    std::vector<double> f_vcal_;
    Pchip curve_[64];
    double scale_[64];
    double window_lo_ = 0, window_hi_ = 0;
};

// ---- pump: currents as tables of vctrl ----
class Pump {
public:
    Pump(const Params& p, Log& log)
        : isel_measured_(p.pump_isel), vdd_(p.vdd),
          up_(p.pump_vctrl_v, p.i_up_a, Pchip::Ends::Hold),
          dn_(p.pump_vctrl_v, p.i_dn_a, Pchip::Ends::Hold) {
        if (up_.hi() < vdd_ || dn_.lo() > 0)
            log.assume("past the measured vctrl grid the up current falls straight to 0 at vdd and the down "
                       "current to 0 at 0 V (no headroom at the rails)");
        log.assume("pump currents at another isel are the measured ones times (1 + isel) / (1 + isel measured)");
    }
    double scale(int isel) const { return (1.0 + isel) / (1.0 + isel_measured_); }
    double i_up(double v, int isel) const {
        double i = up_(v);
        if (v >= vdd_) return 0.0;
        if (v > up_.hi()) i *= (vdd_ - v) / (vdd_ - up_.hi());
        return i * scale(isel);
    }
    double i_dn(double v, int isel) const {
        double i = dn_(v);
        if (v <= 0) return 0.0;
        if (v < dn_.lo()) i *= v / dn_.lo();
        return i * scale(isel);
    }
    // current into vctrl
    double current(double v, bool up, bool dn, bool en, int isel) const {
        if (!en) return 0.0;
        return (up ? i_up(v, isel) : 0.0) - (dn ? i_dn(v, isel) : 0.0);
    }

private:
    int isel_measured_;
    double vdd_;
    Pchip up_, dn_;
};

// ---- filter: R1 C1 | C2 with the two cal switches and vcal's source resistance ----
//   C2 dv2/dt = I - (v2 - v1)/R1 + cal ga (vs - v2)      v2 = vctrl, v1 = the R1-C1 node
//   C1 dv1/dt =     (v2 - v1)/R1 + cal gb (vs - v1)      ga = 1/ron_vctrl, gb = 1/ron_c1
//   (vcal - vs)/r_vcal = ga (vs - v2) + gb (vs - v1)     vs: the switches' common node; no source while pd
// Linear with a constant input over an interval: dx/dt = A x + b, exactly
//   x(t) = x0 + t phi1(t A) (A x0 + b),  phi1(z) = (e^z - 1)/z
// with phi1 of the 2 x 2 matrix from its two real eigenvalues (Sylvester). A is singular with the
// switches open (the charge only integrates I); phi1(0) = 1 covers it.
struct FilterState {
    double v2 = 0, v1 = 0;
};

class Filter {
public:
    Filter(const Params& p)
        : r1_(p.r1_ohm), c1_(p.c1_f), c2_(p.c2_f), ga_(1 / p.ron_vctrl_ohm), gb_(1 / p.ron_c1_ohm),
          r_vcal_(p.r_vcal_ohm), vcal_(p.vcal_v) {}

    struct Linear {
        double a11, a12, a21, a22, b1, b2;  // rows: v2, v1
        double l1, l2;                      // eigenvalues of A
    };

    Linear linear(double i_pump, bool cal, bool vcal_on) const {
        double g = 1 / r1_;
        double k11 = g, k12 = g, k21 = g, k22 = g;  // conductances into v2 and v1
        double s2 = i_pump, s1 = 0;                 // sources
        if (cal) {
            if (vcal_on && r_vcal_ == 0) {
                k11 += ga_; s2 += ga_ * vcal_;
                k22 += gb_; s1 += gb_ * vcal_;
            } else {
                double gs = vcal_on ? 1 / r_vcal_ : 0.0, d = gs + ga_ + gb_;
                k11 += ga_ * (gs + gb_) / d; k12 += ga_ * gb_ / d; s2 += ga_ * gs * vcal_ / d;
                k22 += gb_ * (gs + ga_) / d; k21 += ga_ * gb_ / d; s1 += gb_ * gs * vcal_ / d;
            }
        }
        Linear m{-k11 / c2_, k12 / c2_, k21 / c1_, -k22 / c1_, s2 / c2_, s1 / c1_, 0, 0};
        double tr = m.a11 + m.a22, det = m.a11 * m.a22 - m.a12 * m.a21;
        double disc = std::max(0.25 * tr * tr - det, 0.0);  // real for an RC network
        m.l1 = 0.5 * tr + std::sqrt(disc);
        m.l2 = 0.5 * tr - std::sqrt(disc);
        return m;
    }

    // x(t) from x0 for the constant input of m
    static FilterState at(const Linear& m, const FilterState& x0, double t) {
        if (t == 0) return x0;
        double c0, c1;  // phi1(tA) = c0 I + c1 tA
        phi1_coeffs(t * m.l1, t * m.l2, c0, c1);
        double r2 = m.a11 * x0.v2 + m.a12 * x0.v1 + m.b1;  // A x0 + b
        double r1 = m.a21 * x0.v2 + m.a22 * x0.v1 + m.b2;
        double p2 = c0 * r2 + c1 * t * (m.a11 * r2 + m.a12 * r1);
        double p1 = c0 * r1 + c1 * t * (m.a21 * r2 + m.a22 * r1);
        return {x0.v2 + t * p2, x0.v1 + t * p1};
    }

    double c1() const { return c1_; }
    double c2() const { return c2_; }
    double r1() const { return r1_; }

private:
    double r1_, c1_, c2_, ga_, gb_, r_vcal_, vcal_;

    static double phi1(double z) {
        if (std::fabs(z) < 1e-5) return 1 + z / 2 + z * z / 6;
        return std::expm1(z) / z;
    }
    static double dphi1(double z) {
        if (std::fabs(z) < 1e-3) return 0.5 + z / 3 + z * z / 8;
        return (std::exp(z) * (z - 1) + 1) / (z * z);
    }
    // f(M) = c0 I + c1 M for a 2 x 2 M with eigenvalues z1, z2
    static void phi1_coeffs(double z1, double z2, double& c0, double& c1) {
        double gap = z1 - z2;
        if (std::fabs(gap) < 1e-6 * std::max(1.0, std::fabs(z1))) {
            double z = 0.5 * (z1 + z2);
            c1 = dphi1(z);
            c0 = phi1(z) - z * c1;
        } else {
            double f1 = phi1(z1), f2 = phi1(z2);
            c1 = (f1 - f2) / gap;
            c0 = (z1 * f2 - z2 * f1) / gap;
        }
    }
};

// ---- the logic's ports, as the model drives and reads them ----
struct LogicIn {
    bool rst_n = false, ref_clk = false, fb_clk = false, cnt_clk = true, upl = false, dnl = false;
    uint8_t cnt_bits = 0;  // {q3, q2, q1, q0, qa, qb, qf}
    bool psel = false, penable = false, pwrite = false;
    uint8_t paddr = 0, pwdata = 0;
};

struct LogicOut {
    uint8_t prdata = 0;
    bool pready = true;
    int band = 0, p = 4, isel = 1;
    bool pd = true, cal = true, cp_en = false, pfd_rst = true, div_rst = true, cnt_en = false, cnt_clr = false;
    bool lock = false, cal_done = false, cal_err = false, ref_lost = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOut eval(const LogicIn& in) = 0;
};

// logic held locked: pump on, pfd and divider running, one code (step mode)
class HeldLocked : public Logic {
public:
    HeldLocked(int code, int n, int isel) {
        out_.band = code; out_.p = n - 16; out_.isel = isel;
        out_.pd = false; out_.cal = false; out_.cp_en = true; out_.pfd_rst = false; out_.div_rst = false;
        out_.lock = true; out_.cal_done = true;
    }
    LogicOut eval(const LogicIn&) override { return out_; }
private:
    LogicOut out_;
};

// ---- reference: 50% duty, optionally lost for a while and back at another phase ----
struct RefSource {
    double t_first_rise = 0;  // first rising edge
    double period = 4e-9;
    // loss: edges after edge index `loss_after` are missing; the next edge comes `gap` later than it
    // would have, plus `shift`
    long loss_after = -1;
    double gap = 0, shift = 0;
    // one edge late: edge `late_edge` comes `late_by` later, the rest on time
    long late_edge = -1;
    double late_by = 0;

    // edge m: even rising, odd falling
    double time(long m) const {
        double t = t_first_rise + 0.5 * period * static_cast<double>(m);
        if (loss_after >= 0 && m > loss_after) t += gap + shift;
        if (m == late_edge) t += late_by;
        return t;
    }
    bool rising(long m) const { return m % 2 == 0; }
};

// ---- APB master on ref_clk: a queue of writes ----
struct ApbWrite {
    uint8_t addr, data;
};

// ---- the loop ----
struct Record {
    std::vector<double> ref_rise, fb_rise;  // at the pfd's pins
    struct Change { double t; bool level; };
    std::vector<Change> lock, cal, cal_done, cal_err, ref_lost, pd;
    std::vector<std::pair<double, int>> band;  // code changes
    double first_return_edge = kInf;
};

struct Trace {
    double t, vctrl, v1, f_hz;
    int band;
    bool cal, lock, ref_lost;
};

class Loop {
public:
    Loop(const Params& p, Logic& logic, Log& log)
        : P(p), osc_(p, log), pump_(p, log), filter_(p), logic_(logic), log_(log) {
        log_.assume("the counter's gate opens at cnt_en's rise and closes at its fall, and counts every tap "
                    "edge between (ph0, ph2, ph4, ph6 rise at 0, 1/4, 1/2, 3/4 of the oscillator's cycle)");
        log_.assume("fb falls one oscillator period after it rises; div_rst sets fb high, and it falls at the "
                    "first tap0 edge after div_rst falls; the divider's first rising edge after its reset is "
                    "the N-th tap0 edge after div_rst falls (N = 16 + p)");
        log_.assume("the oscillator stops at once with pd and starts at once from the phase it held");
        log_.assume("vcal is an ideal source behind r_vcal while pd = 0 and undriven while pd = 1");
        log_.assume("a band change moves f at once (no settling of the bank)");
        log_.assume("APB writes start after the reference's second rising edge (the logic's reset "
                    "synchroniser), one write each two periods");
        if (p.has_bank_step) log_.assume("settle.bank_step_hz is read and not used");
    }

    // ---- set-up ----
    RefSource ref;
    std::vector<ApbWrite> apb_writes;  // in order; more may be queued between runs (written from the next edge)
    long apb_first_edge = 2;           // setup after this reference rising edge (reset synchroniser)
    double max_step_s = 0.5e-9;        // without pump current
    double max_step_pump_s = 25e-12;   // while the pump drives vctrl
    std::function<void(const Trace&)> on_ref_edge;  // traces

    void set_state(double v2, double v1, double phase_cycles) {
        x_ = {v2, v1};
        phi_ = phase_cycles;
    }
    // step mode: divider running, its next fb edge set at a given time after t = 0
    void set_divider_running_at(double t_fb) {
        div_running_ = true;
        div_gen_++;
        // phase such that the crossing at phi = target comes at t_fb - delay at the present f
        double f0 = osc_.f(out_.band, x_.v2);
        div_target_ = std::floor(phi_) + P.n_default;
        phi_ = div_target_ - f0 * (t_fb - P.div_delay_s);
    }

    const Record& record() const { return rec_; }
    const Osc& osc() const { return osc_; }
    const Pump& pump() const { return pump_; }
    const Filter& filter() const { return filter_; }
    const LogicOut& out() const { return out_; }
    double t() const { return t_; }
    double vctrl() const { return x_.v2; }
    double charge() const { return P.c1_f * x_.v1 + P.c2_f * x_.v2; }  // on C1 and C2

    // start: logic in reset, then released at t = 0
    void start() {
        in_ = LogicIn{};
        in_.rst_n = true;  // a falling edge of rst_n, so that asynchronous resets act
        logic_.eval(in_);
        in_.rst_n = false;
        logic_.eval(in_);
        // two edges of each clock with rst_n low: a flop whose reset comes through a synchroniser that
        // starts low sees no reset edge, and a level reset acts only on a clock edge in the Verilated logic
        for (int i = 0; i < 2; ++i) {
            for (bool* clk : {&in_.ref_clk, &in_.fb_clk}) {
                *clk = true; logic_.eval(in_);
                *clk = false; logic_.eval(in_);
            }
            in_.cnt_clk = false; logic_.eval(in_);
            in_.cnt_clk = true; logic_.eval(in_);
        }
        // divider held from reset: fb high
        fb_ = true;
        in_.fb_clk = true;
        out_ = logic_.eval(in_);
        in_.rst_n = true;
        settle_logic();
        schedule_ref(0);
    }

    // run to t_end, or until stop() says so after an event
    void run(double t_end, const std::function<bool()>& stop = nullptr) {
        while (t_ < t_end) {
            double t_ev = queue_.empty() ? t_end : std::min(queue_.top().t, t_end);
            if (t_ev > t_) {
                advance_analog(t_ev);
                continue;  // advance_analog stops at the event, a step's end or a phase crossing
            }
            Event e = queue_.top();
            queue_.pop();
            handle(e);
            if (stop && stop()) return;
        }
    }

private:
    const Params& P;
    Osc osc_;
    Pump pump_;
    Filter filter_;
    Logic& logic_;
    Log& log_;

    // analog state
    double t_ = 0;
    FilterState x_;
    double phi_ = 0;  // oscillator phase, cycles (tap0 rises at integers)

    // pfd
    bool up_ = false, dn_ = false;
    long pfd_gen_ = 0;

    // divider
    bool div_running_ = false;
    double div_target_ = kInf;
    long div_gen_ = 0;
    bool fb_ = false;

    // ripple: edges counted since the last clear
    bool gate_open_ = false;
    double phi_on_ = 0;
    long ea_ = 0, eb_ = 0;  // ph0/ph4 and ph2/ph6 edges
    bool first_b_ = false;
    double cnt_target_ = kInf;

    // logic
    LogicIn in_;
    LogicOut out_;
    size_t apb_i_ = 0;
    int apb_phase_ = 0;  // 0 idle, 1 setup, 2 access
    long ref_rises_ = 0;

    Record rec_;

    // ---- events ----
    enum class Kind { Ref, PfdResetEnd, SampleUp, SampleDn, FbRise, FbFall };
    struct Event {
        double t;
        long seq;
        Kind kind;
        long tag;  // edge index or generation
        bool operator>(const Event& o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long seq_ = 0;
    void schedule(double t, Kind k, long tag) { queue_.push({t, seq_++, k, tag}); }

    void schedule_ref(long m) {
        double t = ref.time(m);
        if (ref.loss_after >= 0 && m == ref.loss_after + 1) rec_.first_return_edge = t;
        schedule(t, Kind::Ref, m);
    }

    // ---- analog: one interval of constant pump state ----
    bool osc_running() const { return !out_.pd; }
    bool pump_drives() const { return out_.cp_en && (up_ || dn_); }

    double pump_current(double v) const { return pump_.current(v, up_, dn_, out_.cp_en, out_.isel); }

    Filter::Linear step_linear(double h) const {
        // current at the interval's middle (vctrl predicted with the current at its start)
        Filter::Linear m = filter_.linear(pump_current(x_.v2), out_.cal, !out_.pd);
        if (!pump_drives()) return m;
        FilterState mid = Filter::at(m, x_, 0.5 * h);
        return filter_.linear(pump_current(mid.v2), out_.cal, !out_.pd);
    }

    // phase gained over [0, s] of the interval: integral of f(code, vctrl(u)), Gauss-Legendre, 5 points
    double phase_gain(const Filter::Linear& m, double s) const {
        if (!osc_running() || s <= 0) return 0.0;
        static const double xg[5] = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831,
                                     0.9061798459386640};
        static const double wg[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                                     0.4786286704993665, 0.2369268850561891};
        double sum = 0;
        for (int i = 0; i < 5; ++i) {
            double u = 0.5 * s * (xg[i] + 1);
            sum += wg[i] * osc_.f(out_.band, Filter::at(m, x_, u).v2);
        }
        return 0.5 * s * sum;
    }

    double phase_target() const { return std::min(div_running_ ? div_target_ : kInf, gate_open_ ? cnt_target_ : kInf); }

    void advance_analog(double t_ev) {
        double h = t_ev - t_;
        double hmax = pump_drives() ? max_step_pump_s : max_step_s;
        bool capped = h > hmax;
        if (capped) h = hmax;
        Filter::Linear m = step_linear(h);
        double target = phase_target();
        double gain = phase_gain(m, h);
        if (osc_running() && phi_ + gain >= target) {
            // the crossing inside the interval: Newton on the phase, kept inside its bracket
            double need = target - phi_, lo = 0, hi = h, s = h * need / gain;
            for (int i = 0; i < 60; ++i) {
                double g = phase_gain(m, s) - need;
                if (std::fabs(g) < 1e-12) break;
                if (g > 0) hi = s; else lo = s;
                double fs = osc_.f(out_.band, Filter::at(m, x_, s).v2);
                double next = s - g / fs;
                s = (next > lo && next < hi) ? next : 0.5 * (lo + hi);
                if (hi - lo < 1e-18) break;
            }
            x_ = Filter::at(m, x_, s);
            t_ += s;
            phi_ = target;
            phase_crossed();
            return;
        }
        x_ = Filter::at(m, x_, h);
        phi_ += gain;
        t_ = capped ? t_ + h : t_ev;
    }

    // ---- phase crossings: divider edges and the counter's cnt_clk ----
    void phase_crossed() {
        if (div_running_ && phi_ >= div_target_) {
            double f = osc_.f(out_.band, x_.v2);
            schedule(t_ + P.div_delay_s, Kind::FbRise, div_gen_);
            schedule(t_ + P.div_delay_s + 1 / f, Kind::FbFall, div_gen_);
            div_target_ += 16 + out_.p;
        }
        if (gate_open_ && phi_ >= cnt_target_) {
            // the 16th, 32nd, ... ph0/ph4 edge since the clear: q3 rises (cnt_clk falls) or wraps (rises)
            long ea_now = ea_ + a_edges(phi_on_, phi_);
            in_.cnt_clk = ((ea_now / 16) % 2) == 0;
            settle_logic();
            cnt_target_ = next_cnt_target(ea_now);
        }
    }

    // tap edges in (phi0, phi1]: ph0/ph4 at multiples of 1/2, ph2/ph6 a quarter after them
    static long a_edges(double phi0, double phi1) {
        return static_cast<long>(std::floor(2 * phi1) - std::floor(2 * phi0));
    }
    static long b_edges(double phi0, double phi1) {
        return static_cast<long>(std::floor(2 * phi1 - 0.5) - std::floor(2 * phi0 - 0.5));
    }
    double next_cnt_target(long ea_now) const {
        long e_next = (ea_now / 16 + 1) * 16;           // next multiple of 16 ph0/ph4 edges
        long k = e_next - ea_;                          // that many edges after the gate opened
        double first_a = std::floor(2 * phi_on_) / 2 + 0.5;
        return first_a + 0.5 * static_cast<double>(k - 1);
    }

    // ---- events ----
    void handle(const Event& e) {
        switch (e.kind) {
            case Kind::Ref: ref_edge(e.tag); break;
            case Kind::PfdResetEnd:
                if (e.tag == pfd_gen_) { up_ = dn_ = false; }
                break;
            case Kind::SampleUp: set_input(in_.upl, up_); break;
            case Kind::SampleDn: set_input(in_.dnl, dn_); break;
            case Kind::FbRise:
                if (e.tag != div_gen_) break;
                fb_ = true;
                rec_.fb_rise.push_back(t_);
                pfd_edge(false);
                schedule(t_ + P.t_ld_s, Kind::SampleDn, 0);
                set_input(in_.fb_clk, true);
                break;
            case Kind::FbFall:
                if (e.tag != div_gen_) break;
                fb_ = false;
                set_input(in_.fb_clk, false);
                break;
        }
    }

    void ref_edge(long m) {
        bool rising = ref.rising(m);
        schedule_ref(m + 1);
        if (rising) {
            rec_.ref_rise.push_back(t_);
            pfd_edge(true);
            schedule(t_ + P.t_ld_s, Kind::SampleUp, 0);
            in_.ref_clk = true;
            settle_logic();
            apb_after_edge();
            if (on_ref_edge) on_ref_edge({t_, x_.v2, x_.v1, out_.pd ? 0.0 : osc_.f(out_.band, x_.v2), out_.band,
                                          out_.cal, out_.lock, out_.ref_lost});
        } else {
            in_.ref_clk = false;
            settle_logic();
        }
    }

    // tri-state pfd: an edge sets its flop; both set -> both cleared t_reset after the later edge
    void pfd_edge(bool is_ref) {
        if (out_.pfd_rst) return;
        bool& mine = is_ref ? up_ : dn_;
        bool other = is_ref ? dn_ : up_;
        if (mine) return;
        mine = true;
        if (other) schedule(t_ + P.t_reset_s, Kind::PfdResetEnd, pfd_gen_);
    }

    // ---- logic ----
    void set_input(bool& pin, bool level) {
        if (pin == level) return;
        pin = level;
        settle_logic();
    }

    void apb_next() {
        if (apb_i_ < apb_writes.size()) {
            in_.psel = true; in_.penable = false; in_.pwrite = true;
            in_.paddr = apb_writes[apb_i_].addr; in_.pwdata = apb_writes[apb_i_].data;
            apb_phase_ = 1;
        } else {
            in_.psel = false; in_.penable = false; in_.pwrite = false;
            apb_phase_ = 0;
        }
    }
    void apb_after_edge() {
        if (++ref_rises_ == apb_first_edge) {
            apb_next();
            settle_logic();
            return;
        }
        if (apb_phase_ == 1) {
            in_.penable = true;
            apb_phase_ = 2;
        } else if (apb_phase_ == 2 && out_.pready) {
            ++apb_i_;
            apb_next();
        } else if (apb_phase_ == 0 && ref_rises_ > apb_first_edge && apb_i_ < apb_writes.size()) {
            apb_next();  // a write queued while the bus was idle
        } else {
            return;
        }
        settle_logic();
    }

    void settle_logic() {
        for (int i = 0; i < 8; ++i) {
            LogicOut prev = out_;
            out_ = logic_.eval(in_);
            if (!apply(prev, out_)) return;
        }
    }

    static void note(std::vector<Record::Change>& v, double t, bool now, bool before) {
        if (now != before) v.push_back({t, now});
    }

    // the logic's outputs acting on the analog state; true when an input of the logic changed
    bool apply(const LogicOut& a, const LogicOut& b) {
        bool inputs_changed = false;
        note(rec_.lock, t_, b.lock, a.lock);
        note(rec_.cal, t_, b.cal, a.cal);
        note(rec_.cal_done, t_, b.cal_done, a.cal_done);
        note(rec_.cal_err, t_, b.cal_err, a.cal_err);
        note(rec_.ref_lost, t_, b.ref_lost, a.ref_lost);
        note(rec_.pd, t_, b.pd, a.pd);
        if (b.band != a.band) rec_.band.push_back({t_, b.band});

        // pfd
        if (b.pfd_rst && !a.pfd_rst) {
            up_ = dn_ = false;
            ++pfd_gen_;
        }
        // divider
        // divider: held with fb high; released, fb falls at the first tap0 edge, rises at the N-th
        if (b.div_rst && !a.div_rst) {
            div_running_ = false;
            ++div_gen_;
            if (!fb_) { fb_ = true; in_.fb_clk = true; inputs_changed = true; }
        }
        if (!b.div_rst && a.div_rst) {
            div_running_ = true;
            ++div_gen_;
            double f = osc_.f(out_.band, x_.v2);
            if (fb_) schedule(t_ + (std::floor(phi_) + 1 - phi_) / f + P.div_delay_s, Kind::FbFall, div_gen_);
            div_target_ = std::floor(phi_) + 16 + b.p;
        }
        // ripple
        if (b.cnt_clr && !a.cnt_clr) {
            gate_close();
            ea_ = eb_ = 0;
            first_b_ = false;
            in_.cnt_bits = 0;
            if (!in_.cnt_clk) { in_.cnt_clk = true; inputs_changed = true; }
        }
        bool gate_a = a.cnt_en && !a.cnt_clr, gate_b = b.cnt_en && !b.cnt_clr;
        if (gate_b && !gate_a) {
            gate_open_ = true;
            phi_on_ = phi_;
            cnt_target_ = next_cnt_target(ea_);
        }
        if (!gate_b && gate_a && gate_open_) {
            gate_close();
            uint8_t q = static_cast<uint8_t>((ea_ >> 1) & 15);
            uint8_t bits = static_cast<uint8_t>((q << 3) | ((ea_ & 1) << 2) | ((eb_ & 1) << 1) | (first_b_ ? 1 : 0));
            if (bits != in_.cnt_bits) { in_.cnt_bits = bits; inputs_changed = true; }
        }
        return inputs_changed;
    }

    void gate_close() {
        if (!gate_open_) return;
        long a = a_edges(phi_on_, phi_), b = b_edges(phi_on_, phi_);
        if (ea_ + eb_ == 0 && a + b > 0) {
            // first counted edge: the first quarter point after phi_on
            double q = std::floor(4 * phi_on_) + 1;
            first_b_ = std::fmod(q, 2.0) != 0.0;
        }
        ea_ += a;
        eb_ += b;
        gate_open_ = false;
        cnt_target_ = kInf;
    }
};

// ---- open loop: charge pump, R1 C1 | C2, oscillator, divider, reference-sampling delay ----
//   L(s) = Icp Z(s) Kv / (N s) exp(-s T/2),  Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2/(C1 + C2)))
// (Icp in A, Kv in Hz/V, phase in cycles). Bandwidth: |L(j wc)| = 1; margin: 180 deg + arg L(j wc).
struct OpenLoop {
    double icp, r1, c1, c2, kv, n, t_ref;

    double mag(double w) const {
        double c = c1 + c2, tz = r1 * c1, tp = r1 * c1 * c2 / c;
        return icp * kv / (n * c * w * w) * std::sqrt(1 + w * w * tz * tz) / std::sqrt(1 + w * w * tp * tp);
    }
    double phase_deg(double w) const {  // arg L + 180
        double c = c1 + c2, tz = r1 * c1, tp = r1 * c1 * c2 / c;
        return (std::atan(w * tz) - std::atan(w * tp) - w * t_ref / 2) * 180 / M_PI;
    }
    // unity-gain angular frequency: |L| falls monotonically with w
    double wc() const {
        double lo = 1e3, hi = 1e12;
        for (int i = 0; i < 200; ++i) {
            double mid = std::sqrt(lo * hi);
            if (mag(mid) > 1) lo = mid; else hi = mid;
        }
        return std::sqrt(lo * hi);
    }
    double fc_hz() const { return wc() / (2 * M_PI); }
    double pm_deg() const { return phase_deg(wc()); }
    // closed loop H = L / (1 + L), fb over ref; -3 dB: |H| = 1/sqrt(2), above wc where |H| falls with w
    double closed_mag(double w) const {
        std::complex<double> l = std::polar(mag(w), (phase_deg(w) - 180) * M_PI / 180);
        return std::abs(l / (1.0 + l));
    }
    double w3db() const {
        double lo = wc(), hi = 1e12;
        for (int i = 0; i < 200; ++i) {
            double mid = std::sqrt(lo * hi);
            if (closed_mag(mid) > M_SQRT1_2) lo = mid; else hi = mid;
        }
        return std::sqrt(lo * hi);
    }
    double f3db_hz() const { return w3db() / (2 * M_PI); }
};

}  // namespace sb
