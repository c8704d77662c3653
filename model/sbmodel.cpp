// ----------------------------------------------------------------------------
// sbmodel: the loop model's program and its modes
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cases.hpp"
#include "noise.hpp"

using namespace sb;

namespace {

const char* kUsage =
    "usage: sbmodel PARAMS.json figures [--log FILE]\n"
    "       sbmodel PARAMS.json jitter [--csv FILE] [--log FILE]\n"
    "       sbmodel PARAMS.json step --n N --code C --vctrl V --phase-ps PS --periods P [--csv FILE] [--log FILE]\n"
    "       sbmodel PARAMS.json coldstart --n N --k K [--phase P] [--csv FILE] [--log FILE]\n"
    "       sbmodel PARAMS.json refloss --n N --level high|low [--shift-ps S] [--csv FILE] [--log FILE]\n"
    "       sbmodel TABLE.json calsearch --n N --k K [--phase P] [--log FILE]\n";

struct Args {
    std::map<std::string, std::string> opt;
    bool has(const std::string& k) const { return opt.count(k) != 0; }
    double num(const std::string& k) const {
        auto it = opt.find(k);
        if (it == opt.end()) throw std::runtime_error("missing option --" + k);
        char* end = nullptr;
        double x = std::strtod(it->second.c_str(), &end);
        if (it->second.empty() || *end != '\0' || !std::isfinite(x))
            throw std::runtime_error("option --" + k + " is not a number: " + it->second);
        return x;
    }
    double num(const std::string& k, double dflt) const { return has(k) ? num(k) : dflt; }
    int integer(const std::string& k, int lo, int hi) const {
        double x = num(k);
        if (x != std::floor(x) || x < lo || x > hi)
            throw std::runtime_error("option --" + k + " must be an integer " + std::to_string(lo) + ".." + std::to_string(hi));
        return static_cast<int>(x);
    }
};

void row(const char* name, double x) { std::printf("%s = %.4f\n", name, x); }

// ---- jitter: the budget at the noise section's lock point (N = 20, the code its runs were made at) ----
void jitter_rows(const Params& P, Log& log, const std::string& csv_path) {
    const NoiseParams& nz = P.noise;
    if (!nz.present) throw ParamError("parameters: no noise section (bench model's noise runs)");
    if (!P.has_temp) throw ParamError("parameters: temp is null: R1's thermal noise needs the temperature");
    Osc osc(P, log);
    Pump pump(P, log);
    const double f0 = nz.n * P.fref_hz;
    LockPoint lp = lock_point(osc, pump, P, nz.code, f0, P.pump_isel);
    if (!lp.ok) throw std::runtime_error("jitter: code " + std::to_string(nz.code) + " does not reach " +
                                         fmt("%.4f", f0 / 1e9) + " GHz for vctrl in 0..vdd");
    OpenLoop ol = open_loop(P, lp, nz.n);
    Budget b = budget(nz, ol, P.temp, f0);
    log.assume("jitter: the reference is ideal; the pfd, the divider and the phase buffers add no noise");
    log.line("jitter: N " + std::to_string(nz.n) + ", code " + std::to_string(nz.code) + ", lock point vctrl " +
             fmt("%.4f", lp.v) + " V" + (lp.outside_window ? " (OUTSIDE the control window)" : "") +
             " (noise runs at " + fmt("%.4f", nz.vctrl_v) + " V, ring at " +
             fmt("%.5f", nz.f0_hz / 1e9) + " GHz), Kv " + fmt("%.4g", lp.kv) + " Hz/V, Icp " + fmt("%.4g", lp.icp) +
             " A, fc " + fmt("%.3f", ol.fc_hz() / 1e6) + " MHz, pm " + fmt("%.2f", ol.pm_deg()) + " deg; R1 " +
             fmt("%.1f", P.r1_ohm) + " ohm at " + fmt("%.1f", P.temp) + " C: " + fmt("%.4g", b.r1_sv) +
             " V^2/Hz; pump on fraction " + fmt("%.5f", nz.pump_on_fraction));
    std::string parts;
    for (const auto& s : b.sources)
        parts += " " + s.name + " " + fmt("%.4f", s.jitter_s * 1e12) + " ps (" +
                 fmt("%.1f", 100 * s.jitter_s * s.jitter_s / (b.jitter_s * b.jitter_s)) + "%)";
    log.line("jitter budget, 10 kHz .. 100 MHz, by source (share of the variance):" + parts);
    log.line("jitter_ps: estimate from simulated ISF and .noise device noise, not a noiseless run's jitter: " +
             fmt("%.4f", b.jitter_s * 1e12) + " ps");
    std::string rej;
    for (double fx : {1e6, 1e7, 3e7, 1e8}) {
        size_t i = std::lower_bound(nz.f_hz.begin(), nz.f_hz.end(), fx * (1 - 1e-9)) - nz.f_hz.begin();
        rej += " " + fmt("%.2f", 10 * std::log10(nz.h_re[i] * nz.h_re[i] + nz.h_im[i] * nz.h_im[i]));
    }
    log.line("jitter: the ring's supply: K_s " + fmt("%.4g", nz.ks_hz_v) + " Hz/V (" +
             fmt("%.4f", nz.ks_hz_v / f0) + " /V of f0), the direct path K_d " + fmt("%.4g", nz.kd_hz_v) +
             " Hz/V, Kv " + fmt("%.4g", lp.kv) + " Hz/V; vreg / vdd at 1, 10, 30, 100 MHz (dB):" + rej);
    log.line("jitter_supply_ps: the supply line, apart from jitter_ps: white vdd noise of " +
             fmt("%.3g", nz.vdd_rms_v * 1e3) + " mV rms over 10 kHz .. 100 MHz (" + fmt("%.4g", b.svdd) +
             " V^2/Hz) through K_s vreg / vdd + K_d, shaped by 1 / (1 + L): " + fmt("%.4f", b.supply.jitter_s * 1e12) +
             " ps, " + fmt("%.4f", b.supply.jitter_s * 1e12 / (nz.vdd_rms_v * 1e3)) + " ps per mV rms");
    for (double fx : {1e4, 1e5, 1e6, 1e7, 1e8}) {
        std::string at = "phase noise at " + fmt("%.0f", fx) + " Hz, dBc/Hz (L = S_phi / 2):";
        size_t i = std::lower_bound(b.f.begin(), b.f.end(), fx * (1 - 1e-9)) - b.f.begin();
        for (const auto& s : b.sources) at += " " + s.name + " " + fmt("%.1f", 10 * std::log10(s.sphi[i] / 2));
        at += " total " + fmt("%.1f", 10 * std::log10(b.total[i] / 2)) + ", ring free-running " +
              fmt("%.1f", 10 * std::log10(b.ring_free[i] / 2)) + "; supply line " +
              fmt("%.1f", 10 * std::log10(b.supply.sphi[i] / 2));
        log.line(at);
    }
    if (!csv_path.empty()) {
        std::FILE* csv = std::fopen(csv_path.c_str(), "w");
        if (!csv) throw std::runtime_error("cannot write " + csv_path);
        std::fprintf(csv, "f_hz");
        for (const auto& s : b.sources) std::fprintf(csv, ",%s", s.name.c_str());
        std::fprintf(csv, ",total,ring_free,supply\n");
        for (size_t i = 0; i < b.f.size(); ++i) {
            std::fprintf(csv, "%.6g", b.f[i]);
            for (const auto& s : b.sources) std::fprintf(csv, ",%.6g", s.sphi[i]);
            std::fprintf(csv, ",%.6g,%.6g,%.6g\n", b.total[i], b.ring_free[i], b.supply.sphi[i]);
        }
        std::fclose(csv);
    }
    row("jitter_ps", b.jitter_s * 1e12);
    for (const auto& s : b.sources) row(("jitter_" + s.name + "_ps").c_str(), s.jitter_s * 1e12);
    row("jitter_supply_ps", b.supply.jitter_s * 1e12);
}

// ---- figures ----
int figures(const Params& P, Log& log) {
    const double T = 1 / P.fref_hz;
    int status = 0;
    log.line("figures: corner " + P.corner + ", f_ref " + fmt("%.6g", P.fref_hz) + " Hz");

    // cold starts: N = 16..20, eight start phases, k = 16
    double lock_worst = 0, excess_worst = 0, cal_worst = 0;
    bool lock_all = true, cal_missing = false;
    std::map<int, std::set<int>> chosen;  // N -> codes
    for (int n = 16; n <= 20; ++n) {
        double target = n * P.fref_hz;
        double best_err = kInf;
        for (int c = 0; c < 64; ++c) best_err = std::min(best_err, std::fabs(P.f_vcal_hz[c] - target));
        for (int ph = 0; ph < 8; ++ph) {
            ColdStart cs;
            cs.n = n;
            cs.k = 16;
            cs.phase = ph / 8.0;
            run_cold(cs, P, log);
            double excess = cs.code >= 0 ? std::fabs(P.f_vcal_hz[cs.code] - target) - best_err : kInf;
            double lock_ns = cs.lock.ok ? cs.lock.t * 1e9 : cs.t_end * 1e9;
            log.line("cold start N " + std::to_string(n) + " phase " + fmt("%.3f", cs.phase) + ": code " +
                     std::to_string(cs.code) + ", excess " + fmt("%.2f", excess / 1e6) + " MHz, cal " +
                     fmt("%.1f", cs.cal_s * 1e9) + " ns, lock " +
                     (cs.lock.ok ? fmt("%.1f", lock_ns) + " ns" : "none (" + cs.lock.why + ")") +
                     (cs.cal_err ? ", cal_err" : ""));
            if (!cs.lock.ok) lock_all = false;
            lock_worst = std::max(lock_worst, lock_ns);
            excess_worst = std::max(excess_worst, excess);
            if (std::isfinite(cs.cal_s)) cal_worst = std::max(cal_worst, cs.cal_s * 1e9);
            else cal_missing = true;
            if (cs.code >= 0 && !cs.cal_err) chosen[n].insert(cs.code);
        }
    }
    if (!lock_all) log.line("lock_ns: some cold start did not lock; the figure is that run's length");

    // code choice: N = 16..20, 32 start phases, k = 16, each run until the loop closes
    for (int n = 16; n <= 20; ++n) {
        double target = n * P.fref_hz;
        double best_err = kInf;
        for (int c = 0; c < 64; ++c) best_err = std::min(best_err, std::fabs(P.f_vcal_hz[c] - target));
        std::string codes;
        for (int ph = 0; ph < 32; ++ph) {
            CodeChoice cc;
            cc.n = n;
            cc.phase = ph / 32.0;
            run_code_choice(cc, P, log);
            double excess = cc.closed ? std::fabs(P.f_vcal_hz[cc.code] - target) - best_err : kInf;
            excess_worst = std::max(excess_worst, excess);
            if (cc.closed) chosen[n].insert(cc.code);
            codes += " " + (cc.closed ? std::to_string(cc.code) : std::string(cc.cal_err ? "cal_err" : "none"));
        }
        log.line("code choice N " + std::to_string(n) + ", 32 start phases: codes" + codes);
    }

    // reference losses: 1 us, held high and low, four phases, N = 16..20
    double relock_worst = 0;
    for (int n = 16; n <= 20; ++n)
        for (bool high : {true, false})
            for (int ph = 0; ph < 4; ++ph) {
                RefLoss rl;
                rl.n = n;
                rl.held_high = high;
                rl.shift = ph * T / 4;
                run_loss(rl, P, log);
                double ns = rl.relock.ok ? (rl.relock.t - rl.t_back) * 1e9 : rl.t_after * 1e9;
                if (!rl.locked_before) ns = rl.t_after * 1e9;
                log.line("reference loss N " + std::to_string(n) + (high ? " held high" : " held low") +
                         " shift " + fmt("%.0f", rl.shift * 1e12) + " ps: " +
                         (rl.locked_before ? "" : "not locked before the loss; ") +
                         (rl.relock.ok ? "relock " + fmt("%.1f", ns) + " ns" : "no relock (" + rl.relock.why + ")") +
                         (rl.searched ? ", a new search" : "") + (rl.band_kept ? "" : ", band changed"));
                relock_worst = std::max(relock_worst, ns);
            }

    row("lock_ns", lock_worst);
    row("relock_ns", relock_worst);
    row("code_excess_mhz", excess_worst / 1e6);
    if (cal_missing) {
        log.line("cal_ns: not printed, a calibration did not close the loop");
        status = 3;
    } else {
        row("cal_ns", cal_worst);
    }

    // bandwidth and margin at each N's lock points
    Osc osc(P, log);
    Pump pump(P, log);
    const int isel = P.pump_isel;
    double bw_min = kInf, bw_max = 0, pm_min = kInf;
    bool bw_all = true;
    int lp_n = 0, lp_out = 0;
    for (int n = 16; n <= 20; ++n) {
        if (chosen[n].empty()) {
            log.line("bandwidth N " + std::to_string(n) + ": no code chosen by a cold start");
            bw_all = false;
            continue;
        }
        for (int code : chosen[n]) {
            LockPoint lp = lock_point(osc, pump, P, code, n * P.fref_hz, isel);
            if (!lp.ok) {
                log.line("bandwidth N " + std::to_string(n) + " code " + std::to_string(code) +
                         ": f = N f_ref not reached for vctrl in 0..vdd");
                bw_all = false;
                continue;
            }
            OpenLoop ol = open_loop(P, lp, n);
            double fc = ol.fc_hz(), pm = ol.pm_deg();
            ++lp_n;
            lp_out += lp.outside_window;
            log.line("lock point N " + std::to_string(n) + " code " + std::to_string(code) + ": vctrl " +
                     fmt("%.4f", lp.v) + " V" + (lp.outside_window ? " (OUTSIDE the control window)" : "") +
                     ", Kv " + fmt("%.4g", lp.kv) + " Hz/V, Icp " + fmt("%.3g", lp.icp) + " A, fc " +
                     fmt("%.3f", fc / 1e6) + " MHz, pm " + fmt("%.2f", pm) + " deg, closed-loop -3 dB " +
                     fmt("%.3f", ol.f3db_hz() / 1e6) + " MHz");
            bw_min = std::min(bw_min, fc);
            bw_max = std::max(bw_max, fc);
            pm_min = std::min(pm_min, pm);
        }
    }
    log.line("lock points of the chosen codes outside the control window " + fmt("%.2f", osc.window_lo()) + " .. " +
             fmt("%.2f", osc.window_hi()) + " V: " + std::to_string(lp_out) + " of " + std::to_string(lp_n));
    if (bw_all) {
        row("bw_min_mhz", bw_min / 1e6);
        row("bw_max_mhz", bw_max / 1e6);
        row("pm_min_deg", pm_min);
    } else {
        log.line("bw_min_mhz, bw_max_mhz, pm_min_deg: not printed, a lock point is missing");
        status = 3;
    }

    // span: every band with a decision point in 3.95..5.05 GHz, from its lower to its upper decision point
    // +- 7.8 MHz; N taken as f / f_ref
    const double half_step = P.fref_hz / 16 / 2;  // 7.8 MHz at 250 MHz
    double sbw_min = kInf, sbw_max = 0, spm_min = kInf, g_min = kInf, g_max = 0;
    int n_points = 0, n_out = 0;
    std::string codes, at_bw_min, at_bw_max, at_pm_min, at_g_min, at_g_max;
    for (int c = 1; c <= 62; ++c) {
        double dp_hi = 0.5 * (P.f_vcal_hz[c - 1] + P.f_vcal_hz[c]);  // with the faster neighbour
        double dp_lo = 0.5 * (P.f_vcal_hz[c] + P.f_vcal_hz[c + 1]);  // with the slower neighbour
        bool in_range = (dp_hi >= 3.95e9 && dp_hi <= 5.05e9) || (dp_lo >= 3.95e9 && dp_lo <= 5.05e9);
        if (!in_range) continue;
        codes += " " + std::to_string(c);
        double f_lo = dp_lo - half_step, f_hi = dp_hi + half_step;
        for (int i = 0; i <= 8; ++i) {
            double f = f_lo + (f_hi - f_lo) * i / 8.0;
            LockPoint lp = lock_point(osc, pump, P, c, f, isel);
            if (!lp.ok || lp.outside_window) { ++n_out; continue; }
            OpenLoop ol = open_loop(P, lp, f / P.fref_hz);
            double fc = ol.fc_hz(), pm = ol.pm_deg(), g = lp.icp * P.r1_ohm * lp.kv / f;
            auto where = [&](double x, const char* unit) {
                return fmt("%.3f ", x) + unit + " at code " + std::to_string(c) + ", f " + fmt("%.4f", f / 1e9) +
                       " GHz, vctrl " + fmt("%.4f", lp.v) + " V";
            };
            if (fc < sbw_min) at_bw_min = where(fc / 1e6, "MHz");
            if (fc > sbw_max) at_bw_max = where(fc / 1e6, "MHz");
            if (pm < spm_min) at_pm_min = where(pm, "deg");
            if (g < g_min) at_g_min = where(g, "");
            if (g > g_max) at_g_max = where(g, "");
            sbw_min = std::min(sbw_min, fc); sbw_max = std::max(sbw_max, fc); spm_min = std::min(spm_min, pm);
            g_min = std::min(g_min, g); g_max = std::max(g_max, g);
            ++n_points;
        }
    }
    log.line("span: codes" + codes + "; " + std::to_string(n_points) + " lock points, " + std::to_string(n_out) +
             " outside the control window " + fmt("%.2f", osc.window_lo()) + " .. " + fmt("%.2f", osc.window_hi()) +
             " V (left to the band-headroom row)");
    if (n_points > 0) {
        log.line("span: least fc " + at_bw_min + "; greatest fc " + at_bw_max + "; least margin " + at_pm_min);
        log.line("span: least gain " + at_g_min + "; greatest gain " + at_g_max);
        row("span_bw_min_mhz", sbw_min / 1e6);
        row("span_bw_max_mhz", sbw_max / 1e6);
        row("span_pm_min_deg", spm_min);
        row("gain_span_min", g_min);
        row("gain_span_max", g_max);
    } else {
        log.line("span rows: not printed, no lock point inside the measured window");
        status = 3;
    }
    if (P.noise.present) jitter_rows(P, log, "");
    else log.line("jitter rows: not printed, the parameter file has no noise section (bench model adds it)");
    return status;
}

// ---- step: the loop held locked, from vctrl V at code C, fb phase-ps behind ref ----
int step(const Params& P, const Args& a, Log& log) {
    int n = a.integer("n", 16, 20), code = a.integer("code", 0, 63), periods = a.integer("periods", 1, 100000);
    double v = a.num("vctrl"), phase = a.num("phase-ps") * 1e-12;
    Params Q = P;
    Q.n_default = n;
    HeldLocked logic(code, n, P.pump_isel);
    Loop L(Q, logic, log);
    double T = 1 / P.fref_hz;
    L.ref.period = T;
    L.ref.t_first_rise = T;
    L.set_state(v, v, 0.0);
    L.start();
    L.set_divider_running_at(T + phase);
    L.run(T * (periods + 0.5));
    const Record& r = L.record();
    // the open loop's crossing and margin at this lock point, as the bw rows read them (figures)
    Osc osc(P, log);
    Pump pump(P, log);
    LockPoint lp = lock_point_at(osc, pump, code, v, P.pump_isel);
    OpenLoop ol = open_loop(P, lp, n);
    std::printf("# crossing: fc_mhz = %.4f pm_deg = %.2f (open loop at code %d, vctrl %.4f V: Kv %.4g Hz/V, "
                "Icp %.4g A, N %d)\n", ol.fc_hz() / 1e6, ol.pm_deg(), code, v, lp.kv, lp.icp, n);
    std::FILE* csv = a.has("csv") ? std::fopen(a.opt.at("csv").c_str(), "w") : nullptr;
    if (a.has("csv") && !csv) throw std::runtime_error("cannot write " + a.opt.at("csv"));
    if (csv) std::fprintf(csv, "period,t_ref_ns,fb_minus_ref_ps\n");
    std::printf("# period t_ref_ns fb_minus_ref_ps\n");
    for (size_t i = 0; i < r.ref_rise.size(); ++i) {
        double t_ref = r.ref_rise[i];
        // the fb edge nearest this reference edge
        auto it = std::lower_bound(r.fb_rise.begin(), r.fb_rise.end(), t_ref);
        double e = kInf;
        if (it != r.fb_rise.end()) e = *it - t_ref;
        if (it != r.fb_rise.begin() && std::fabs(*(it - 1) - t_ref) < std::fabs(e)) e = *(it - 1) - t_ref;
        std::printf("%zu %.4f %.4f\n", i, t_ref * 1e9, e * 1e12);
        if (csv) std::fprintf(csv, "%zu,%.6f,%.6f\n", i, t_ref * 1e9, e * 1e12);
    }
    if (csv) std::fclose(csv);
    return 0;
}

// fb - ref of the fb edge nearest a reference edge (empty when fb has no edge within a period)
double nearest_fb(const Record& r, double t_ref, double period) {
    auto it = std::lower_bound(r.fb_rise.begin(), r.fb_rise.end(), t_ref);
    double e = kInf;
    if (it != r.fb_rise.end()) e = *it - t_ref;
    if (it != r.fb_rise.begin() && std::fabs(*(it - 1) - t_ref) < std::fabs(e)) e = *(it - 1) - t_ref;
    return std::fabs(e) < period ? e : std::nan("");
}

void write_traces(const std::string& path, const std::vector<Trace>& tr, const Record& r, double period) {
    std::FILE* csv = std::fopen(path.c_str(), "w");
    if (!csv) throw std::runtime_error("cannot write " + path);
    std::fprintf(csv, "t_ns,vctrl_v,v_c1_v,f_ghz,band,cal,lock,ref_lost,fb_minus_ref_ps\n");
    for (const auto& t : tr)
        std::fprintf(csv, "%.4f,%.6f,%.6f,%.6f,%d,%d,%d,%d,%.3f\n", t.t * 1e9, t.vctrl, t.v1, t.f_hz / 1e9, t.band,
                     t.cal, t.lock, t.ref_lost, nearest_fb(r, t.t, period) * 1e12);
    std::fclose(csv);
}

// ---- refloss: one 1 us reference loss after a cold start, traces at each reference edge ----
int refloss(const Params& P, const Args& a, Log& log) {
    RefLoss rl;
    rl.n = a.integer("n", 16, 20);
    std::string level = a.opt.count("level") ? a.opt.at("level") : "";
    if (level != "high" && level != "low") throw std::runtime_error("option --level must be high or low");
    rl.held_high = level == "high";
    rl.shift = a.num("shift-ps", 0.0) * 1e-12;
    std::vector<Trace> tr;
    run_loss(rl, P, log, [&](const Trace& t) { tr.push_back(t); });
    if (a.has("csv")) write_traces(a.opt.at("csv"), tr, rl.rec, 1 / P.fref_hz);
    std::printf("locked_before = %d\n", rl.locked_before ? 1 : 0);
    std::printf("t_back_ns = %.4f\n", rl.t_back * 1e9);
    std::printf("searched = %d\n", rl.searched ? 1 : 0);
    std::printf("band_kept = %d\n", rl.band_kept ? 1 : 0);
    if (rl.locked_before && rl.relock.ok) {
        std::printf("relock_ns = %.4f\n", (rl.relock.t - rl.t_back) * 1e9);
        return 0;
    }
    log.line("refloss: no relock (" + (rl.locked_before ? rl.relock.why : "not locked before the loss") + ")");
    return 1;
}

// ---- coldstart: one cold start, traces at each reference edge ----
int coldstart(const Params& P, const Args& a, Log& log) {
    ColdStart cs;
    cs.n = a.integer("n", 16, 20);
    cs.k = a.integer("k", 1, 31);
    cs.phase = a.num("phase", 0.0);
    std::vector<Trace> tr;
    run_cold(cs, P, log, [&](const Trace& t) { tr.push_back(t); });
    if (a.has("csv")) write_traces(a.opt.at("csv"), tr, cs.rec, 1 / P.fref_hz);
    std::printf("code = %d\n", cs.code);
    std::printf("cal_ns = %.4f\n", cs.cal_s * 1e9);
    std::printf("cal_err = %d\n", cs.cal_err ? 1 : 0);
    if (cs.lock.ok) {
        std::printf("lock_ns = %.4f\n", cs.lock.t * 1e9);
        return 0;
    }
    log.line("coldstart: no lock (" + cs.lock.why + ")");
    return 1;
}

// ---- calsearch: the calibration alone on a band table, vctrl held at vcal (bench cal) ----
// TABLE.json: {"corner", "vdd", "fref_hz", "vcal_v", "f_vcal_hz": 64 numbers, codes 0..63}. f(code, vctrl) is
// the table's f at vcal for every vctrl (flat window tables: the lpf's cal switches hold vctrl at vcal). The
// pump, pfd, divider and filter values below take no part in the search: cal = 1 keeps the pump off and the
// pfd and divider held, and no f depends on vctrl; they are only the loop's required values.
Params band_table_params(const std::string& path, int n, int k) {
    using namespace detail;
    std::ifstream in(path);
    if (!in) throw ParamError("band table: cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    json::Value root;
    try {
        root = json::parse(ss.str());
    } catch (const json::Error& e) {
        throw ParamError(std::string("band table: ") + e.what());
    }
    Params p;
    const json::Value& corner = need(root, "corner", "top");
    if (corner.kind != json::Value::Kind::String) throw ParamError("band table: corner is not a string");
    p.corner = corner.str;
    p.vdd = positive(root, "vdd", "top");
    p.fref_hz = positive(root, "fref_hz", "top");
    p.vcal_v = positive(root, "vcal_v", "top");
    if (p.vcal_v >= p.vdd) throw ParamError("band table: vcal_v must lie below vdd");
    p.f_vcal_hz = numbers(need(root, "f_vcal_hz", "top"), "f_vcal_hz");
    if (p.f_vcal_hz.size() != 64) throw ParamError("band table: f_vcal_hz needs 64 numbers, codes 0..63");
    all_positive(p.f_vcal_hz, "f_vcal_hz");
    p.n_default = n;
    p.k_default = k;
    p.window_vctrl_v = {0.0, p.vdd};
    for (int c = 0; c < 64; ++c) p.window_f_hz[c] = {p.f_vcal_hz[c], p.f_vcal_hz[c]};
    p.pump_isel = 1;
    p.pump_vctrl_v = {0.0, p.vdd};
    p.i_up_a = {50e-6, 50e-6};
    p.i_dn_a = {50e-6, 50e-6};
    p.t_reset_s = 50e-12;
    p.t_ld_s = 100e-12;
    p.div_delay_s = 0.0;
    p.r1_ohm = 13.8e3;
    p.c1_f = 5.88e-12;
    p.c2_f = 0.235e-12;
    p.ron_vctrl_ohm = 500;
    p.ron_c1_ohm = 100;
    p.r_vcal_ohm = 0;
    return p;
}

int calsearch(const std::string& path, const Args& a, Log& log) {
    CodeChoice cc;
    cc.n = a.integer("n", 16, 20);
    cc.k = a.integer("k", 1, 31);
    cc.phase = a.num("phase", 0.0);
    Params P = band_table_params(path, cc.n, cc.k);
    log.line("calsearch: band table " + path + " (corner " + P.corner + "), N " + std::to_string(cc.n) + ", k " +
             std::to_string(cc.k) + ", phase " + fmt("%.4f", cc.phase) + "; f at vcal for every vctrl");
    run_code_choice(cc, P, log);
    std::printf("code = %d\n", cc.code);
    std::printf("closed = %d\n", cc.closed ? 1 : 0);
    std::printf("cal_err = %d\n", cc.cal_err ? 1 : 0);
    return cc.closed ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    std::string path = argv[1], mode = argv[2];
    Args a;
    for (int i = 3; i < argc; ++i) {
        if (std::strncmp(argv[i], "--", 2) != 0 || i + 1 >= argc) {
            std::fprintf(stderr, "sbmodel: bad argument %s\n%s", argv[i], kUsage);
            return 2;
        }
        a.opt[argv[i] + 2] = argv[i + 1];
        ++i;
    }
    std::FILE* logf = stderr;
    if (a.has("log")) {
        logf = std::fopen(a.opt["log"].c_str(), "w");
        if (!logf) {
            std::fprintf(stderr, "sbmodel: cannot write %s\n", a.opt["log"].c_str());
            return 2;
        }
    }
    Log log(logf);
    try {
        if (mode == "calsearch") return calsearch(path, a, log);
        Params P = load_params(path);
        log.line("parameters: " + path + " (corner " + P.corner + ")");
        if (mode == "figures") return figures(P, log);
        if (mode == "jitter") {
            jitter_rows(P, log, a.has("csv") ? a.opt.at("csv") : "");
            return 0;
        }
        if (mode == "step") return step(P, a, log);
        if (mode == "coldstart") return coldstart(P, a, log);
        if (mode == "refloss") return refloss(P, a, log);
        std::fprintf(stderr, "sbmodel: unknown mode %s\n%s", mode.c_str(), kUsage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "sbmodel: %s\n", e.what());
        if (logf != stderr) log.line(std::string("error: ") + e.what());
        return 2;
    }
}
