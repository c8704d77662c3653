// ----------------------------------------------------------------------------
// noise: phase noise by source through the loop; jitter
// ----------------------------------------------------------------------------
// The loop of OpenLoop (loop.hpp) at one lock point, the reference ideal. Phases in rad, Kv in Hz/V.
//   Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s tp)),  tp = R1 C1 C2 / (C1 + C2)
//   G(s) = 2 pi Kv Z(s) / s                pump current into vctrl (A) -> output phase (rad), loop open
//   L(s) = Icp Kv Z(s) / (N s) exp(-s T/2)  the open loop, as OpenLoop
//   ring:   phi = phi_ring / (1 + L)                            high-passed
//   vctrl:  phi = 2 pi Kv / s / (1 + L) v                        a voltage at the oscillator's input
//   R1:     v = e C1 / (C1 + C2) / (1 + s tp), then as vctrl      R1's 4 k T R1 in series with R1
//   pump:   phi = G(s) / (1 + L) i                               low-passed, N / Icp 2 pi in band
//   vreg:   phi = 2 pi K_s / s / (1 + L) v                        vreg's own noise at the ring's supply
// The supply line, apart from the budget: white vdd noise of v_rms over f1 .. f2, S_vdd = v_rms^2 / (f2 - f1),
//   through vreg's rejection H(f) = vreg / vdd and the ring's supply sensitivity K_s = df / dvreg, and the direct
//   path K_d = df / dvdd with vreg held (vco_vi's tuning outputs, the phase buffers' output stages, the bank's bits):
//   S_phi,supply = |2 pi / s / (1 + L)|^2 |K_s H + K_d|^2 S_vdd
// jitter = sqrt(integral of S_phi from f1 to f2) / (2 pi f0), single-sided S_phi.
#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"

namespace sb {

constexpr double kBoltzmann = 1.380649e-23;
constexpr double kJitterF1 = 1e4, kJitterF2 = 1e8;   // the row's band
constexpr int kJitterPerDecade = 40;                 // the shaped spectra's grid

// ---- the loop's transfer functions ----
struct NoiseLoop {
    OpenLoop ol;
    using cd = std::complex<double>;

    cd z(double w) const {
        double c = ol.c1 + ol.c2, tp = ol.r1 * ol.c1 * ol.c2 / c;
        cd s(0, w);
        return (1.0 + s * ol.r1 * ol.c1) / (s * c * (1.0 + s * tp));
    }
    cd loop(double w) const {
        cd s(0, w);
        return ol.icp * ol.kv * z(w) / (ol.n * s) * std::exp(-s * ol.t_ref / 2.0);
    }
    cd one_plus_l(double w) const { return 1.0 + loop(w); }
    // |H|^2 from each kind of source to the output phase (rad)
    double ring(double w) const { return 1.0 / std::norm(one_plus_l(w)); }
    // a voltage that moves the oscillator by k Hz/V: vctrl (k = Kv), the ring's supply (k = K_s)
    double freq(double w, double k) const { return std::norm(2 * M_PI * k / cd(0, w) / one_plus_l(w)); }
    double vctrl(double w) const { return freq(w, ol.kv); }
    double r1(double w) const {
        double c = ol.c1 + ol.c2, tp = ol.r1 * ol.c1 * ol.c2 / c;
        return vctrl(w) * std::norm(ol.c1 / c / (1.0 + cd(0, w * tp)));
    }
    double pump(double w) const { return std::norm(2 * M_PI * ol.kv * z(w) / cd(0, w) / one_plus_l(w)); }
};

// ---- tables and integrals ----
// a table at f, power law between its points (straight line where a value is 0), held at its ends
inline double loglog(const std::vector<double>& f, const std::vector<double>& s, double x) {
    if (x <= f.front()) return s.front();
    if (x >= f.back()) return s.back();
    size_t i = std::upper_bound(f.begin(), f.end(), x) - f.begin();
    double fa = f[i - 1], fb = f[i], sa = s[i - 1], sb = s[i];
    if (sa <= 0 || sb <= 0) return sa + (sb - sa) * (x - fa) / (fb - fa);
    return sa * std::pow(sb / sa, std::log(x / fa) / std::log(fb / fa));
}

// integral of a spectrum given at f, exact for a power law between points
inline double integrate(const std::vector<double>& f, const std::vector<double>& s) {
    double sum = 0;
    for (size_t i = 1; i < f.size(); ++i) {
        double fa = f[i - 1], fb = f[i], sa = s[i - 1], sb = s[i];
        if (sa <= 0 || sb <= 0) {
            sum += 0.5 * (sa + sb) * (fb - fa);
            continue;
        }
        double k = std::log(sb / sa) / std::log(fb / fa);
        if (std::fabs(k + 1) < 1e-9) sum += sa * fa * std::log(fb / fa);
        else sum += sa * fa / (k + 1) * (std::pow(fb / fa, k + 1) - 1);
    }
    return sum;
}

inline std::vector<double> log_grid(double f1, double f2, int per_decade) {
    int n = static_cast<int>(std::lround(std::log10(f2 / f1) * per_decade));
    std::vector<double> f(n + 1);
    for (int i = 0; i <= n; ++i) f[i] = f1 * std::pow(10.0, static_cast<double>(i) / per_decade);
    f[n] = f2;
    return f;
}

// jitter (s) of a single-sided phase spectrum (rad^2/Hz) at a carrier f0
inline double jitter_s(const std::vector<double>& f, const std::vector<double>& sphi, double f0) {
    return std::sqrt(integrate(f, sphi)) / (2 * M_PI * f0);
}

// ---- the budget ----
struct Source {
    std::string name;   // the row: jitter_NAME_ps
    std::vector<double> sphi;  // output phase noise on the budget's grid (rad^2/Hz)
    double jitter_s = 0;
};

struct Budget {
    std::vector<double> f;     // the budget's grid
    std::vector<Source> sources;
    std::vector<double> total, ring_free;
    double jitter_s = 0, f0 = 0, r1_sv = 0;
    Source supply;             // the supply line: not a source of the total
    double svdd = 0;           // its white vdd noise, V^2/Hz
};


// The sources of noise.hpp's header on a grid of kJitterPerDecade points a decade over the row's band.
// temp_c: R1's temperature. f0: the carrier (N f_ref).
inline Budget budget(const NoiseParams& nz, const OpenLoop& ol, double temp_c, double f0) {
    if (!nz.present) throw ParamError("parameters: no noise section (bench model's noise runs)");
    NoiseLoop lp{ol};
    Budget b;
    b.f = log_grid(kJitterF1, kJitterF2, kJitterPerDecade);
    b.f0 = f0;
    b.r1_sv = 4 * kBoltzmann * (temp_c + 273.15) * ol.r1;
    auto shaped = [&](const std::string& name, auto fn) {
        Source s;
        s.name = name;
        for (double x : b.f) s.sphi.push_back(fn(x, 2 * M_PI * x));
        s.jitter_s = jitter_s(b.f, s.sphi, f0);
        b.sources.push_back(s);
    };
    const auto& F = nz.f_hz;
    shaped("ring", [&](double x, double w) { return lp.ring(w) * loglog(F, nz.ring_sphi, x); });
    shaped("vcovi", [&](double x, double w) { return lp.vctrl(w) * loglog(F, nz.vcovi_sv, x); });
    shaped("bias", [&](double x, double w) {
        return lp.vctrl(w) * loglog(F, nz.bias_sv, x) + lp.pump(w) * loglog(F, nz.bias_si, x);
    });
    shaped("cp", [&](double x, double w) { return lp.pump(w) * loglog(F, nz.cp_si, x); });
    shaped("r1", [&](double, double w) { return lp.r1(w) * b.r1_sv; });
    shaped("vreg", [&](double x, double w) {
        return lp.freq(w, nz.ks_hz_v) * (loglog(F, nz.vreg_sv, x) + loglog(F, nz.vref_sv, x));
    });
    // the supply line: |K_s H + K_d|^2 (Hz/V)^2 read as a power law between the table's points
    b.svdd = nz.vdd_rms_v * nz.vdd_rms_v / (kJitterF2 - kJitterF1);
    std::vector<double> k2;
    for (size_t i = 0; i < F.size(); ++i)
        k2.push_back(std::norm(nz.ks_hz_v * std::complex<double>(nz.h_re[i], nz.h_im[i]) + nz.kd_hz_v));
    b.supply.name = "supply";
    for (double x : b.f) b.supply.sphi.push_back(lp.freq(2 * M_PI * x, 1.0) * loglog(F, k2, x) * b.svdd);
    b.supply.jitter_s = jitter_s(b.f, b.supply.sphi, f0);
    b.total.assign(b.f.size(), 0.0);
    for (const auto& s : b.sources)
        for (size_t i = 0; i < b.f.size(); ++i) b.total[i] += s.sphi[i];
    for (double x : b.f) b.ring_free.push_back(loglog(F, nz.ring_sphi, x));
    b.jitter_s = jitter_s(b.f, b.total, f0);
    return b;
}

}  // namespace sb
