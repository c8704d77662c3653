// ----------------------------------------------------------------------------
// test_model: the model's equations against known answers
// ----------------------------------------------------------------------------
// usage: test_model SBMODEL CASES_DIR
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "loop.hpp"
#include "noise.hpp"

using namespace sb;

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

std::string num(double x) {
    char b[48];
    std::snprintf(b, sizeof b, "%.4g", x);
    return b;
}

// a loop of flat tables: f linear in vctrl, pumps constant
Params flat_params(double i_up, double i_dn) {
    Params p;
    p.corner = "test";
    p.vdd = 0.7;
    p.fref_hz = 250e6;
    p.n_default = 20;
    p.vcal_v = 0.35;
    p.f_vcal_hz.assign(64, 5e9);
    p.window_vctrl_v = {0.2, 0.35, 0.5};
    p.window_f_hz[20] = {4.75e9, 5e9, 5.25e9};
    p.pump_isel = 1;
    p.pump_vctrl_v = {0.0, 0.7};
    p.i_up_a = {i_up, i_up};
    p.i_dn_a = {i_dn, i_dn};
    p.t_reset_s = 45e-12;
    p.t_ld_s = 100e-12;
    p.div_delay_s = 40e-12;
    p.r1_ohm = 15.8e3;
    p.c1_f = 5.1e-12;
    p.c2_f = 0.2e-12;
    p.ron_vctrl_ohm = 700;
    p.ron_c1_ohm = 180;
    p.r_vcal_ohm = 600;
    return p;
}

// ---- R1 C1 C2 update against a fine fourth-order Runge-Kutta integration ----
void test_filter() {
    Params p = flat_params(50e-6, 50e-6);
    Filter f(p);
    struct Case { const char* name; double i; bool cal, vcal_on; FilterState x0; double t; };
    std::vector<Case> cases = {
        {"switches open, 50 uA for 2 ns", 50e-6, false, false, {0.30, 0.32}, 2e-9},
        {"switches open, -37 uA for 40 ps", -37e-6, false, false, {0.41, 0.35}, 40e-12},
        {"switches open, no current, 30 ns", 0.0, false, false, {0.45, 0.25}, 30e-9},
        {"cal from a cold start, 50 ns", 0.0, true, true, {0.0, 0.0}, 50e-9},
        {"cal with 20 uA, 3 ns", 20e-6, true, true, {0.2, 0.5}, 3e-9},
        {"cal switches with vcal undriven, 5 ns", 0.0, true, false, {0.1, 0.6}, 5e-9},
    };
    for (const auto& c : cases) {
        Filter::Linear m = f.linear(c.i, c.cal, c.vcal_on);
        FilterState exact = Filter::at(m, c.x0, c.t);
        // reference: RK4 with a step far below the smallest time constant
        auto deriv = [&](const FilterState& x) {
            return FilterState{m.a11 * x.v2 + m.a12 * x.v1 + m.b1, m.a21 * x.v2 + m.a22 * x.v1 + m.b2};
        };
        const int steps = 200000;
        double h = c.t / steps;
        FilterState x = c.x0;
        for (int i = 0; i < steps; ++i) {
            FilterState k1 = deriv(x);
            FilterState k2 = deriv({x.v2 + 0.5 * h * k1.v2, x.v1 + 0.5 * h * k1.v1});
            FilterState k3 = deriv({x.v2 + 0.5 * h * k2.v2, x.v1 + 0.5 * h * k2.v1});
            FilterState k4 = deriv({x.v2 + h * k3.v2, x.v1 + h * k3.v1});
            x.v2 += h / 6 * (k1.v2 + 2 * k2.v2 + 2 * k3.v2 + k4.v2);
            x.v1 += h / 6 * (k1.v1 + 2 * k2.v1 + 2 * k3.v1 + k4.v1);
        }
        double err = std::max(std::fabs(exact.v2 - x.v2), std::fabs(exact.v1 - x.v1));
        check(err < 1e-9, std::string("filter: ") + c.name + ": |closed form - RK4| = " + num(err) + " V");
    }
    // the network's own check: with the switches open the charge only integrates I
    Filter::Linear m = f.linear(50e-6, false, false);
    FilterState x = Filter::at(m, {0.3, 0.3}, 1e-9);
    double dq = p.c1_f * (x.v1 - 0.3) + p.c2_f * (x.v2 - 0.3);
    check(std::fabs(dq - 50e-15) < 1e-20, "filter: charge after 1 ns of 50 uA = " + num(dq) + " C (50 fC)");
    // cal from 0 V reaches vcal with (r_vcal + ron) (C1 + C2) as the slow time constant
    Filter::Linear mc = f.linear(0.0, true, true);
    double tau = -1 / mc.l1;
    check(tau > 0 && tau < (p.r_vcal_ohm + p.ron_c1_ohm) * (p.c1_f + p.c2_f) * 1.05,
          "filter: slow time constant in cal " + num(tau * 1e9) + " ns, at most (R_vcal + Ron)(C1 + C2)");
}

// ---- the pfd's charge for a given phase error ----
void test_pfd_charge() {
    const double i_up = 50e-6, i_dn = 40e-6;
    Params p = flat_params(i_up, i_dn);
    for (double phase : {100e-12, 5e-12, -50e-12, -1e-9, 1e-9}) {
        HeldLocked logic(20, 20, 1);
        static std::FILE* quiet = std::fopen("/dev/null", "w");
        Log log(quiet);
        Loop L(p, logic, log);
        double T = 1 / p.fref_hz;
        L.ref.period = T;
        L.ref.t_first_rise = T;
        L.set_state(0.35, 0.35, 0.0);
        L.start();
        L.set_divider_running_at(T + phase);
        double q0 = p.c1_f * 0.35 + p.c2_f * 0.35;
        L.run(T + std::fabs(phase) + 0.5e-9);
        const Record& r = L.record();
        if (r.fb_rise.empty() || r.ref_rise.empty()) { check(false, "pfd: no edges"); continue; }
        double dt = r.fb_rise[0] - r.ref_rise[0];  // fb - ref as the run made it
        // up from the first edge to t_reset after the later; dn likewise
        double t_up = dt > 0 ? dt + p.t_reset_s : p.t_reset_s;
        double t_dn = dt > 0 ? p.t_reset_s : -dt + p.t_reset_s;
        double q_expect = i_up * t_up - i_dn * t_dn;
        // charge on the filter (switches open, no other path)
        double q = L.charge() - q0;
        check(std::fabs(q - q_expect) < 1e-6 * std::fabs(q_expect) + 1e-21,
              "pfd: fb - ref = " + num(dt * 1e12) + " ps: charge " + num(q * 1e15) + " fC, expected " +
                  num(q_expect * 1e15) + " fC");
    }
}

// ---- bandwidth and margin of a textbook loop against the closed form ----
void test_open_loop() {
    // R1 C1 | C2, b = C1/C2 = 25: the largest margin is at wc = 1/sqrt(tz tp), where it is
    // atan(sqrt(b + 1)) - atan(1/sqrt(b + 1)) (Banerjee, "PLL Performance, Simulation and Design",
    // the chapter on loop filter design), less wc T/2 for the reference-sampling delay
    const double r1 = 15.8e3, c1 = 5.0e-12, c2 = 0.2e-12, kv = 1.7e9, n = 20, T = 4e-9;
    const double c = c1 + c2, tz = r1 * c1, tp = r1 * c1 * c2 / c, wc = 1 / std::sqrt(tz * tp);
    const double icp = n * c * wc * wc * std::sqrt(1 + wc * wc * tp * tp) / (kv * std::sqrt(1 + wc * wc * tz * tz));
    OpenLoop ol{icp, r1, c1, c2, kv, n, T};
    double fc = ol.fc_hz(), pm = ol.pm_deg();
    double b = c1 / c2;
    double pm_closed = (std::atan(std::sqrt(b + 1)) - std::atan(1 / std::sqrt(b + 1)) - wc * T / 2) * 180 / M_PI;
    check(std::fabs(fc - wc / (2 * M_PI)) < 1e-6 * fc,
          "open loop: fc " + num(fc / 1e6) + " MHz against " + num(wc / (2 * M_PI) / 1e6) + " MHz");
    check(std::fabs(pm - pm_closed) < 1e-6, "open loop: margin " + num(pm) + " deg against " + num(pm_closed) + " deg");
    // far from the optimum: the gain halved moves fc down and the margin by the closed form too
    OpenLoop half{icp / 2, r1, c1, c2, kv, n, T};
    double w2 = half.wc();
    double mag = icp / 2 * kv / (n * c * w2 * w2) * std::sqrt(1 + w2 * w2 * tz * tz) / std::sqrt(1 + w2 * w2 * tp * tp);
    check(std::fabs(mag - 1) < 1e-9, "open loop: |L| = 1 at the halved gain's fc " + num(w2 / 2 / M_PI / 1e6) + " MHz");
    // closed-loop -3 dB of the second-order loop (C2 -> 0, no sampling delay): H = (2 z wn s + wn^2) /
    // (s^2 + 2 z wn s + wn^2), w3 = wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)) (Gardner, "Phaselock
    // Techniques", the chapter on second-order loops)
    const double k2 = icp * kv / (n * c1), wn = std::sqrt(k2), zeta = k2 * r1 * c1 / (2 * wn);
    OpenLoop second{icp, r1, c1, 1e-30, kv, n, 0};
    double a = 1 + 2 * zeta * zeta, w3 = wn * std::sqrt(a + std::sqrt(a * a + 1));
    check(std::fabs(second.w3db() - w3) < 1e-6 * w3, "closed loop: -3 dB at " + num(second.f3db_hz() / 1e6) +
          " MHz against " + num(w3 / 2 / M_PI / 1e6) + " MHz (zeta " + num(zeta) + ")");
    check(second.f3db_hz() > second.fc_hz(), "closed loop: -3 dB above the unity-gain frequency");
}

// ---- the loop's step response against the discrete-time charge-pump loop ----
// Gardner's sampled model: at each reference edge the pump's charge Icp e_k lands on C2 at once, the filter
// relaxes exactly over the period, and e_{k+1} = e_k + (N - cycles gained over the period) / (N f_ref).
// It differs from the event model only by the pulse's width, so they agree to well under 1% of the step.
void test_step_response() {
    static std::FILE* quiet = std::fopen("/dev/null", "w");
    const double icp = 50e-6;
    for (double step : {10e-12, 100e-12, -50e-12}) {
        Params p = flat_params(icp, icp);
        Log log(quiet);
        HeldLocked logic(20, 20, 1);
        Loop L(p, logic, log);
        const double T = 1 / p.fref_hz, f0 = 20 * p.fref_hz;
        L.ref.period = T;
        L.ref.t_first_rise = T;
        L.set_state(0.35, 0.35, 0.0);
        L.start();
        L.set_divider_running_at(T + step);
        L.run(T * 80.5);
        const Record& r = L.record();
        Filter filter(p);
        Osc osc(p, log);
        Filter::Linear m = filter.linear(0.0, false, false);
        FilterState x{0.35, 0.35};
        double e = r.fb_rise[0] - r.ref_rise[0], worst = 0;
        for (size_t k = 0; k < 80 && k < r.fb_rise.size(); ++k) {
            worst = std::max(worst, std::fabs((r.fb_rise[k] - r.ref_rise[k]) - e));
            x.v2 += icp * e / p.c2_f;
            double cycles = 0;
            const int M = 400;
            for (int i = 0; i < M; ++i) cycles += osc.f(20, Filter::at(m, x, (i + 0.5) * T / M).v2) * T / M;
            x = Filter::at(m, x, T);
            e += (20 - cycles) / f0;
        }
        check(worst < 0.01 * std::fabs(step), "step " + num(step * 1e12) + " ps: event model against the sampled loop, " +
                                                   "80 periods, worst " + num(worst * 1e12) + " ps");
    }
}

// ---- the counter's bits by the contract's quarter-cycle rule, against the cycles in the window ----
// logic that clears the counter, opens the gate for k reference periods and counts cnt_clk itself
class CountLogic : public Logic {
public:
    CountLogic(int code, int k) : k_(k) { out_.band = code; out_.pd = false; out_.cal = true; }
    LogicOut eval(const LogicIn& in) override {
        if (!in.rst_n) {  // held in reset: no edge counts
            edges_ = c_ = 0;
            ref_ = in.ref_clk;
            cnt_ = in.cnt_clk;
            return out_;
        }
        if (in.ref_clk && !ref_) {
            ++edges_;
            out_.cnt_clr = edges_ == 1;
            out_.cnt_en = edges_ >= 2 && edges_ < 2 + k_;
        }
        if (in.cnt_clk && !cnt_ && !out_.cnt_clr) ++c_;
        if (out_.cnt_clr) c_ = 0;
        ref_ = in.ref_clk;
        cnt_ = in.cnt_clk;
        bits_ = in.cnt_bits;
        return out_;
    }
    // n = 2 h_a + d, h_a = 2 (16 c + q) + qa
    long quarters() const {
        long q = (bits_ >> 3) & 15, qa = (bits_ >> 2) & 1, qb = (bits_ >> 1) & 1, qf = bits_ & 1;
        long h_a = 2 * (16 * c_ + q) + qa;
        long d = qa == qb ? 0 : (qf ? 1 : -1);
        return 2 * h_a + d;
    }
private:
    int k_;
    LogicOut out_;
    bool ref_ = false, cnt_ = true;
    long edges_ = 0, c_ = 0;
    uint8_t bits_ = 0;
};

void test_count() {
    static std::FILE* quiet = std::fopen("/dev/null", "w");
    int worst = 0, cases = 0;
    bool all = true;
    for (double f : {4.0e9, 4.2371e9, 4.5000012e9, 4.9999992e9, 5.031e9})
        for (double phase : {0.0, 0.13, 0.37, 0.5, 0.91})
            for (int k : {1, 16, 31}) {
                Params p = flat_params(50e-6, 50e-6);
                p.f_vcal_hz[7] = f;
                CountLogic logic(7, k);
                Log log(quiet);
                Loop L(p, logic, log);
                double T = 1 / p.fref_hz;
                L.ref.period = T;
                L.ref.t_first_rise = 0.3 * T;
                L.set_state(p.vcal_v, p.vcal_v, phase);
                L.start();
                L.run(T * (k + 4));
                double truth = 4 * f * k * T;
                long n = logic.quarters();
                double err = n - truth;
                if (!(std::fabs(err) < 1)) {
                    all = false;
                    check(false, "count: f " + num(f) + " phase " + num(phase) + " k " + std::to_string(k) +
                                     ": n " + std::to_string(n) + " against " + num(truth));
                }
                worst = std::max(worst, static_cast<int>(std::ceil(std::fabs(err))));
                ++cases;
            }
    check(all, "count: " + std::to_string(cases) + " windows, the rule's count within one quarter cycle of 4 f k T");
}

// ---- the divider: first period after its release N, as every later one ----
// logic that holds the divider, releases it on the third reference rising edge, and watches fb_clk
class DivLogic : public Logic {
public:
    DivLogic(int code, int n) { out_.band = code; out_.p = n - 16; out_.pd = false; out_.cal = true; }
    LogicOut eval(const LogicIn& in) override {
        if (in.rst_n && in.ref_clk && !ref_ && ++edges_ == 3) out_.div_rst = false;
        if (in.rst_n && in.fb_clk && !fb_ && !out_.div_rst) ++fb_rises_;
        if (in.rst_n && !in.fb_clk && fb_ && !out_.div_rst && fb_rises_ == 0) ++fb_falls_;
        ref_ = in.ref_clk;
        fb_ = in.fb_clk;
        // from the first reference edge (the logic's reset is over) to the release
        fb_high_in_reset_ = fb_high_in_reset_ && (edges_ == 0 || !out_.div_rst || in.fb_clk);
        return out_;
    }
    long fb_falls_before_rise() const { return fb_falls_; }
    bool fb_high_in_reset() const { return fb_high_in_reset_; }
private:
    LogicOut out_;
    bool ref_ = false, fb_ = false, fb_high_in_reset_ = true;
    long edges_ = 0, fb_falls_ = 0, fb_rises_ = 0;
};

void test_divider() {
    static std::FILE* quiet = std::fopen("/dev/null", "w");
    bool all = true;
    int cases = 0;
    for (int n : {16, 17, 18, 19, 20, 31})
        for (double phase : {0.0, 0.21, 0.5, 0.77}) {
            Params p = flat_params(50e-6, 50e-6);
            double f = 5.031e9;
            p.f_vcal_hz[7] = f;
            DivLogic logic(7, n);
            Log log(quiet);
            Loop L(p, logic, log);
            double T = 1 / p.fref_hz;
            L.ref.period = T;
            L.ref.t_first_rise = 0.3 * T;
            L.set_state(p.vcal_v, p.vcal_v, phase);
            L.start();
            L.run(T * 12);
            const Record& r = L.record();
            double t_rel = L.ref.time(4);  // the third rising edge
            // tap0 edges at phi = whole numbers; phi at the release
            double phi_rel = phase + f * t_rel;
            double first = std::floor(phi_rel) + n;  // the n-th tap0 edge after the release
            double want = (first - phase) / f + p.div_delay_s;
            bool ok = r.fb_rise.size() >= 3 && std::fabs(r.fb_rise[0] - want) < 1e-13 && logic.fb_high_in_reset();
            for (size_t k = 1; ok && k < r.fb_rise.size(); ++k)
                ok = std::fabs(r.fb_rise[k] - r.fb_rise[k - 1] - n / f) < 1e-13;
            // one fall between the release (fb held high) and the first rise
            ok = ok && logic.fb_falls_before_rise() == 1;
            if (!ok) {
                all = false;
                check(false, "divider: N " + std::to_string(n) + " phase " + num(phase) + ": first fb " +
                                 (r.fb_rise.empty() ? std::string("none") : num((r.fb_rise[0] - want) * 1e12) + " ps from") +
                                 " the N-th tap0 edge after the release; " +
                                 std::to_string(r.fb_rise.size()) + " rises, " +
                                 std::to_string(logic.fb_falls_before_rise()) + " falls before the first, held high " +
                                 (logic.fb_high_in_reset() ? "yes" : "no"));
            }
            ++cases;
        }
    check(all, "divider: " + std::to_string(cases) + " releases, fb high while held, first period N = 16 + p, "
                                                     "then N");
}

// ---- a bank that no code of which reaches N f_ref ends calibration with cal_err, and no lock ----
void test_cal_err(const std::string& sbmodel, const std::string& cases) {
    for (const char* file : {"model_params_shifted.json", "model_params_shifted_low.json"}) {
        std::string cmd = sbmodel + " " + cases + "/" + file + " coldstart --n 20 --k 16 2>/dev/null";
        std::FILE* pipe = popen(cmd.c_str(), "r");
        std::string out;
        char buf[256];
        while (pipe && std::fgets(buf, sizeof buf, pipe)) out += buf;
        int rc = pipe ? pclose(pipe) : -1;
        check(rc != 0 && out.find("cal_err = 1") != std::string::npos && out.find("lock_ns") == std::string::npos,
              std::string(file) + ": cal_err = 1, no lock, exit status " + std::to_string(rc));
    }
}

// ---- code choice: each N f_ref 8 MHz off a decision point, on each side, the wrong neighbour 16 MHz worse ----
void test_code_choice(const std::string& sbmodel, const std::string& cases) {
    for (const char* file : {"model_params_midpoint.json", "model_params_midpoint_low.json"}) {
        std::string cmd = sbmodel + " " + cases + "/" + file + " figures 2>/dev/null";
        std::FILE* pipe = popen(cmd.c_str(), "r");
        std::string out;
        char buf[256];
        while (pipe && std::fgets(buf, sizeof buf, pipe)) out += buf;
        if (pipe) pclose(pipe);
        size_t at = out.find("code_excess_mhz = ");
        double excess = at == std::string::npos ? kInf : std::atof(out.c_str() + at + 18);
        check(excess < 15.6, std::string(file) + ": code choice, 5 N x (8 + 32) start phases 8 MHz off the decision "
                                                 "points: excess " + num(excess) + " MHz");
    }
}

// ---- a garbled or missing parameter file fails ----
void test_bad_params(const std::string& sbmodel, const std::string& cases) {
    struct Case { std::string file, expect; };
    std::vector<Case> bad = {
        {cases + "/model_params_garbled.json", "JSON"},
        {cases + "/model_params_missing_key.json", "missing key lpf.c1_f"},
        {cases + "/model_params_short_table.json", "64 numbers"},
        {cases + "/no_such_file.json", "cannot read"},
    };
    for (const auto& c : bad) {
        std::string cmd = sbmodel + " " + c.file + " figures 2>&1";
        std::FILE* pipe = popen(cmd.c_str(), "r");
        std::string out;
        char buf[256];
        while (pipe && std::fgets(buf, sizeof buf, pipe)) out += buf;
        int rc = pipe ? pclose(pipe) : -1;
        bool ok = rc != 0 && out.find(c.expect) != std::string::npos && out.find(" = ") == std::string::npos;
        check(ok, "bad parameters " + c.file.substr(c.file.rfind('/') + 1) + ": exit status " + std::to_string(rc) +
                      ", message has \"" + c.expect + "\"");
    }
}

// ---- jitter: integrals of known spectra ----
void test_noise_integral() {
    std::vector<double> f = log_grid(1e4, 1e8, kJitterPerDecade);
    const double s0 = 3e-13, a = 2e-2, f0 = 5e9;
    std::vector<double> white(f.size(), s0), inv2, inv1;
    for (double x : f) { inv2.push_back(a / (x * x)); inv1.push_back(a * 1e-8 / x); }
    double w = integrate(f, white), exact_w = s0 * (1e8 - 1e4);
    check(std::fabs(w / exact_w - 1) < 1e-12, "jitter: white " + num(s0) + " rad^2/Hz integrates to " + num(w));
    double j = jitter_s(f, white, f0), exact_j = std::sqrt(exact_w) / (2 * M_PI * f0);
    check(std::fabs(j / exact_j - 1) < 1e-12,
          "jitter: a white source of 3e-13 rad^2/Hz gives " + num(j * 1e12) + " ps, known " + num(exact_j * 1e12));
    double i2 = integrate(f, inv2), e2 = a * (1 / 1e4 - 1 / 1e8);
    check(std::fabs(i2 / e2 - 1) < 1e-9, "jitter: 1/f^2 integrates to " + num(i2) + ", known " + num(e2));
    double i1 = integrate(f, inv1), e1 = a * 1e-8 * std::log(1e4);
    check(std::fabs(i1 / e1 - 1) < 1e-9, "jitter: 1/f integrates to " + num(i1) + ", known " + num(e1));
    // a factor of 2 in the spectrum moves the jitter by sqrt(2), not 2 or 1
    std::vector<double> twice(f.size(), 2 * s0);
    double r = jitter_s(f, twice, f0) / j;
    check(std::fabs(r - std::sqrt(2.0)) < 1e-12, "jitter: twice the spectrum, " + num(r) + " x the jitter");
    // a table between its points: power law
    std::vector<double> tf = {1e4, 1e6}, ts = {1e-2, 1e-6};
    double mid = loglog(tf, ts, 1e5);
    check(std::fabs(mid / 1e-4 - 1) < 1e-12, "jitter: 1/f^2 table read at 100 kHz " + num(mid));
}

// ---- jitter: the loop's transfer functions at their limits ----
void test_noise_loop() {
    const double icp = 50e-6, r1 = 13.8e3, c1 = 5.88e-12, c2 = 0.235e-12, kv = 1.75e9, n = 20, T = 4e-9;
    OpenLoop ol{icp, r1, c1, c2, kv, n, T};
    NoiseLoop lp{ol};
    bool same = true;
    for (double fx : {1e4, 1e6, 1e7, 3e7, 1e8}) {
        double w = 2 * M_PI * fx;
        auto l = lp.loop(w);
        double d = std::remainder(std::arg(l) * 180 / M_PI + 180 - ol.phase_deg(w), 360.0);
        same = same && std::fabs(std::abs(l) / ol.mag(w) - 1) < 1e-9 && std::fabs(d) < 1e-6;
    }
    check(same, "jitter: L(j w) has OpenLoop's magnitude and phase from 10 kHz to 100 MHz");
    double w_lo = 2 * M_PI * 1e4, w_hi = 2 * M_PI * 1e9;
    double pump_lo = lp.pump(w_lo), pump_known = std::pow(2 * M_PI * n / icp, 2);
    check(std::fabs(pump_lo / pump_known - 1) < 1e-3,
          "jitter: pump to phase at 10 kHz " + num(pump_lo) + " rad^2/A^2, in band (2 pi N / Icp)^2 " + num(pump_known));
    check(lp.ring(w_lo) < 1e-6 && std::fabs(lp.ring(w_hi) - 1) < 0.02,
          "jitter: ring high-passed: " + num(lp.ring(w_lo)) + " at 10 kHz, " + num(lp.ring(w_hi)) + " at 1 GHz");
    double v_hi = lp.vctrl(w_hi), v_known = std::pow(2 * M_PI * kv / w_hi, 2);
    check(std::fabs(v_hi / v_known - 1) < 0.02, "jitter: vctrl to phase at 1 GHz " + num(v_hi) + ", open (Kv/f)^2 " +
                                                    num(v_known));
    double w1 = 2 * M_PI * 1e4, ratio = lp.r1(w1) / lp.vctrl(w1), c_ratio = std::pow(c1 / (c1 + c2), 2);
    check(std::fabs(ratio / c_ratio - 1) < 1e-3, "jitter: R1's noise at 10 kHz is vctrl's x (C1/(C1+C2))^2: " + num(ratio));
}

// a noise section with every source 0 on a three-point grid, the supply's K_s, H and vdd noise set
NoiseParams quiet(double ks, double h_re, double h_im, double vdd_rms) {
    NoiseParams nz;
    nz.present = true;
    nz.f_hz = {1e4, 1e6, 1e8};
    nz.ring_sphi = nz.ring_white = nz.ring_flicker = {0, 0, 0};
    nz.vcovi_sv = nz.bias_sv = nz.cp_si = nz.bias_si = nz.vreg_sv = nz.vref_sv = {0, 0, 0};
    nz.ks_hz_v = ks;
    nz.h_re = {h_re, h_re, h_re};
    nz.h_im = {h_im, h_im, h_im};
    nz.vdd_rms_v = vdd_rms;
    return nz;
}

// ---- jitter: the budget of a known white ring with a loop too weak to act ----
void test_noise_budget() {
    NoiseParams nz = quiet(1e10, 0.1, 0, 1e-3);
    nz.ring_sphi = {1e-12, 1e-12, 1e-12};
    nz.ring_white = nz.ring_sphi;
    OpenLoop weak{1e-15, 13.8e3, 5.88e-12, 0.235e-12, 1e-3, 20, 4e-9};
    Budget b = budget(nz, weak, 125.0, 5e9);
    // R1's thermal noise, through a loop this weak, adds under 1e-9 of the ring's
    double known = std::sqrt(1e-12 * (1e8 - 1e4)) / (2 * M_PI * 5e9);
    check(std::fabs(b.jitter_s / known - 1) < 1e-6 && b.sources.size() == 6 && b.sources[0].name == "ring",
          "jitter: a white ring of 1e-12 rad^2/Hz, loop open: " + num(b.jitter_s * 1e12) + " ps, known " +
              num(known * 1e12));
    check(std::fabs(b.r1_sv / (4 * 1.380649e-23 * 398.15 * 13.8e3) - 1) < 1e-12, "jitter: R1's 4 k T R at 125 C");
    NoiseParams none;
    bool threw = false;
    try { budget(none, weak, 25, 5e9); } catch (const ParamError&) { threw = true; }
    check(threw, "jitter: no noise section is an error");
}

// ---- jitter: the supply line and vreg's own noise, closed forms with a loop too weak to act ----
// Flat |H| = h0 and K_s: S_phi = (K_s / f)^2 h0^2 S_vdd, S_vdd = v^2 / (f2 - f1), so the integral over f1 .. f2 is
// K_s^2 h0^2 S_vdd (1 / f1 - 1 / f2) and jitter = sqrt of it / (2 pi f0). vreg's flat output noise S_v: the same
// with h0^2 S_vdd -> S_v. A factor of 2 in K_s or in H must move the line by exactly 2.
void test_noise_supply() {
    const double f1 = 1e4, f2 = 1e8, f0 = 5e9, v = 1e-3, ks = 1.3e10, s_v = 2.5e-17;
    const double h_re = 0.06, h_im = -0.08;          // |H| = 0.1 (-20 dB), a phase of its own
    OpenLoop weak{1e-15, 13.8e3, 5.88e-12, 0.235e-12, 1e-3, 20, 4e-9};
    auto line = [&](double k, double re, double im) { return budget(quiet(k, re, im, v), weak, 125.0, f0); };
    Budget b = line(ks, h_re, h_im);
    double svdd = v * v / (f2 - f1);
    double known = ks * 0.1 * std::sqrt(svdd * (1 / f1 - 1 / f2)) / (2 * M_PI * f0);
    check(std::fabs(b.svdd / svdd - 1) < 1e-12, "supply: S_vdd " + num(b.svdd) + " V^2/Hz, known " + num(svdd));
    check(std::fabs(b.supply.jitter_s / known - 1) < 1e-6,
          "supply: K_s 13 GHz/V, |H| 0.1, 1 mV rms: " + num(b.supply.jitter_s * 1e12) + " ps, known " +
              num(known * 1e12) + " ps");
    double r_k = line(2 * ks, h_re, h_im).supply.jitter_s / b.supply.jitter_s;
    double r_h = line(ks, 2 * h_re, 2 * h_im).supply.jitter_s / b.supply.jitter_s;
    check(std::fabs(r_k - 2) < 1e-9 && std::fabs(r_h - 2) < 1e-9,
          "supply: twice K_s moves the line " + num(r_k) + " x, twice H " + num(r_h) + " x (both 2)");
    double r_p = line(ks, 0.1, 0).supply.jitter_s / b.supply.jitter_s;
    check(std::fabs(r_p - 1) < 1e-9, "supply: H's phase does not move the line (" + num(r_p) + ")");
    // the direct path adds to K_s H as complex numbers: |K_s H + K_d| = |1.3e10 (0.06 - 0.08 j) + 2e8| = 1.3e9 x
    // sqrt(0.06^2 + 0.08^2 + 2 x 0.06 x 2e8 / 1.3e10 + (2e8 / 1.3e10)^2)
    NoiseParams nd = quiet(ks, h_re, h_im, v);
    nd.kd_hz_v = 2e8;
    double k_abs = std::abs(ks * std::complex<double>(h_re, h_im) + 2e8);
    double r_d = budget(nd, weak, 125.0, f0).supply.jitter_s / b.supply.jitter_s;
    check(std::fabs(r_d - k_abs / (ks * 0.1)) < 1e-9,
          "supply: K_d of 0.2 GHz/V with K_s H moves the line " + num(r_d) + " x, known " + num(k_abs / (ks * 0.1)));
    // the supply line stays out of the total: here only R1 through a loop too weak to act is left in it
    bool apart = b.sources.size() == 6 && b.jitter_s < 1e-6 * b.supply.jitter_s;
    for (const auto& src : b.sources) apart = apart && src.name != "supply";
    check(apart, "supply: the line is not a source of jitter_ps (total " + num(b.jitter_s * 1e12) + " ps)");
    // vreg's own noise: a source of the total through K_s
    NoiseParams nz = quiet(ks, h_re, h_im, v);
    nz.vreg_sv = {0.6 * s_v, 0.6 * s_v, 0.6 * s_v};
    nz.vref_sv = {0.4 * s_v, 0.4 * s_v, 0.4 * s_v};
    Budget bv = budget(nz, weak, 125.0, f0);
    double known_v = ks * std::sqrt(s_v * (1 / f1 - 1 / f2)) / (2 * M_PI * f0);
    const Source& src = bv.sources.back();
    check(src.name == "vreg" && std::fabs(src.jitter_s / known_v - 1) < 1e-6 &&
              std::fabs(bv.jitter_s / known_v - 1) < 1e-6,
          "vreg: its own flat 5 nV/rtHz through K_s: " + num(src.jitter_s * 1e12) + " ps (in the total " +
              num(bv.jitter_s * 1e12) + "), known " + num(known_v * 1e12) + " ps");
    // through a real loop: the supply is shaped as vctrl is, with K_s in place of Kv
    OpenLoop ol{50e-6, 13.8e3, 5.88e-12, 0.235e-12, 1.75e9, 20, 4e-9};
    NoiseLoop lp{ol};
    bool same = true;
    for (double fx : {1e4, 1e6, 1e7, 1e8}) {
        double w = 2 * M_PI * fx;
        same = same && std::fabs(lp.freq(w, 2 * ol.kv) / (4 * lp.vctrl(w)) - 1) < 1e-12;
    }
    check(same, "supply: the loop shapes K_s as it shapes Kv (twice the gain, four times the density)");
}

// ---- jitter mode on parameter files: known levels, and broken noise sections fail ----
void test_noise_files(const std::string& sbmodel, const std::string& cases) {
    struct Case { std::string file, expect; bool ok; };
    std::vector<Case> all = {
        {"noise_params.json", "jitter_ps = ", true},
        {"noise_params_short.json", "not as long as noise.f_hz", false},
        {"noise_params_negative.json", "negative density", false},
        {"noise_params_missing.json", "missing key noise.vctrl_v2_hz", false},
        {"noise_params_no_supply.json", "missing key noise.supply", false},
        {"noise_params_h_short.json", "h_re or h_im is not as long", false},
        {"model_params_synthetic.json", "no noise section", false},
    };
    for (const auto& c : all) {
        std::string cmd = sbmodel + " " + cases + "/" + c.file + " jitter 2>&1";
        std::FILE* pipe = popen(cmd.c_str(), "r");
        std::string out;
        char buf[256];
        while (pipe && std::fgets(buf, sizeof buf, pipe)) out += buf;
        int rc = pipe ? pclose(pipe) : -1;
        bool rows = out.find("jitter_ps = ") != std::string::npos;
        bool good = c.ok ? (rc == 0 && rows && out.find("jitter_ring_ps = ") != std::string::npos &&
                            out.find("jitter_vreg_ps = ") != std::string::npos &&
                            out.find("jitter_supply_ps = ") != std::string::npos)
                         : (rc != 0 && !rows && out.find(c.expect) != std::string::npos);
        if (c.ok && good) {
            double j = std::atof(out.c_str() + out.find("jitter_ps = ") + 12);
            good = j > 2.15 && j < 2.35;   // the synthetic file's sources: 2.25 ps
            check(good, c.file + ": jitter " + num(j) + " ps, the synthetic sources' 2.25 ps");
        } else {
            check(good, c.file + ": exit status " + std::to_string(rc) + ", message has \"" + c.expect + "\"");
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model SBMODEL CASES_DIR\n");
        return 2;
    }
    test_filter();
    test_pfd_charge();
    test_open_loop();
    test_step_response();
    test_count();
    test_divider();
    test_cal_err(argv[1], argv[2]);
    test_code_choice(argv[1], argv[2]);
    test_bad_params(argv[1], argv[2]);
    test_noise_integral();
    test_noise_loop();
    test_noise_budget();
    test_noise_supply();
    test_noise_files(argv[1], argv[2]);
    std::printf("%d failed\n", failures);
    return failures == 0 ? 0 : 1;
}
