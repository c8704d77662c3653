// ----------------------------------------------------------------------------
// params: the loop's parameters from the bench's JSON file
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "json.hpp"

namespace sb {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// log: every assumption once, every case line
class Log {
public:
    explicit Log(std::FILE* out = stderr) : out_(out) {}
    void line(const std::string& s) { std::fprintf(out_, "%s\n", s.c_str()); std::fflush(out_); }
    void assume(const std::string& s) {
        if (said_.insert(s).second) line("assumption: " + s);
    }
private:
    std::FILE* out_;
    std::set<std::string> said_;
};

// noise (optional): the jitter budget's sources at the N = 20 lock point, on one log-spaced grid (bench/sb/noise.py)
struct NoiseParams {
    bool present = false;
    int n = 20, code = -1;
    double vctrl_v = 0, f0_hz = 0, pump_on_fraction = 0;
    std::vector<double> f_hz;                  // rising, > 0
    std::vector<double> ring_sphi, ring_white, ring_flicker;  // rad^2/Hz, the free-running ring
    std::vector<double> vcovi_sv, bias_sv;     // V^2/Hz, referred to vctrl
    std::vector<double> cp_si, bias_si;        // A^2/Hz into vctrl, averaged by the pump's on fraction
    // the ring's supply (noise.supply, noise.vreg_v2_hz)
    double ks_hz_v = 0;                        // K_s = df / dvreg at the lock point, Hz/V
    double kd_hz_v = 0;                        // K_d = df / dvdd with vreg held: the direct path, Hz/V
    double vdd_rms_v = 0;                      // the supply line's white vdd noise over 10 kHz .. 100 MHz, V rms
    std::vector<double> h_re, h_im;            // H = vreg / vdd
    std::vector<double> vreg_sv, vref_sv;      // V^2/Hz at vreg: vreg's own devices, the bias's (vref)
};

struct Params {
    std::string corner;
    double vdd = 0, temp = 0, fref_hz = 0;
    int n_default = 20, k_default = 16;

    // osc
    double vcal_v = 0;
    std::vector<double> f_vcal_hz;             // codes 0..63 at vcal
    std::vector<double> window_vctrl_v;        // grid
    std::map<int, std::vector<double>> window_f_hz;  // code -> f at each grid point

    // pump
    int pump_isel = 1;
    std::vector<double> pump_vctrl_v, i_up_a, i_dn_a;

    // pfd
    double t_reset_s = 0, t_ld_s = 0;

    // divider
    double div_delay_s = 0;

    // lpf
    double r1_ohm = 0, c1_f = 0, c2_f = 0, ron_vctrl_ohm = 0, ron_c1_ohm = 0, r_vcal_ohm = 0;

    // settle (optional)
    bool has_bank_step = false;
    double bank_step_hz = 0;

    // noise (optional)
    bool has_temp = false;
    NoiseParams noise;
};

namespace detail {

inline const json::Value& need(const json::Value& obj, const std::string& key, const std::string& where) {
    if (!obj.is_object()) throw ParamError("parameters: " + where + " is not an object");
    auto it = obj.obj.find(key);
    if (it == obj.obj.end()) throw ParamError("parameters: missing key " + where + "." + key);
    return it->second;
}

inline double number(const json::Value& obj, const std::string& key, const std::string& where) {
    const json::Value& v = need(obj, key, where);
    if (!v.is_number() || !std::isfinite(v.num))
        throw ParamError("parameters: " + where + "." + key + " is not a finite number");
    return v.num;
}

inline double positive(const json::Value& obj, const std::string& key, const std::string& where) {
    double x = number(obj, key, where);
    if (!(x > 0)) throw ParamError("parameters: " + where + "." + key + " must be > 0");
    return x;
}

inline std::vector<double> numbers(const json::Value& v, const std::string& name) {
    if (!v.is_array()) throw ParamError("parameters: " + name + " is not an array");
    std::vector<double> out;
    for (const auto& e : v.arr) {
        if (!e.is_number() || !std::isfinite(e.num))
            throw ParamError("parameters: " + name + " holds a value that is not a finite number");
        out.push_back(e.num);
    }
    return out;
}

inline void rising_grid(const std::vector<double>& g, const std::string& name) {
    if (g.size() < 2) throw ParamError("parameters: " + name + " needs at least two points");
    for (size_t i = 1; i < g.size(); ++i)
        if (!(g[i] > g[i - 1])) throw ParamError("parameters: " + name + " is not strictly rising");
}

inline void all_positive(const std::vector<double>& v, const std::string& name) {
    for (double x : v)
        if (!(x > 0)) throw ParamError("parameters: " + name + " holds a value that is not > 0");
}

inline std::vector<double> densities(const json::Value& obj, const std::string& key, const std::string& where,
                                     size_t len) {
    std::vector<double> v = numbers(need(obj, key, where), where + "." + key);
    if (v.size() != len) throw ParamError("parameters: " + where + "." + key + " is not as long as noise.f_hz");
    for (double x : v)
        if (x < 0) throw ParamError("parameters: " + where + "." + key + " holds a negative density");
    return v;
}

inline void parse_noise(const json::Value& nz, NoiseParams& n) {
    n.present = true;
    n.n = static_cast<int>(number(nz, "n", "noise"));
    if (n.n < 16 || n.n > 20) throw ParamError("parameters: noise.n must be 16..20");
    n.code = static_cast<int>(number(nz, "code", "noise"));
    if (n.code < 0 || n.code > 63) throw ParamError("parameters: noise.code must be 0..63");
    n.vctrl_v = number(nz, "vctrl_v", "noise");
    n.f0_hz = positive(nz, "f0_hz", "noise");
    n.pump_on_fraction = positive(nz, "pump_on_fraction", "noise");
    if (n.pump_on_fraction >= 1) throw ParamError("parameters: noise.pump_on_fraction must be below 1");
    n.f_hz = numbers(need(nz, "f_hz", "noise"), "noise.f_hz");
    rising_grid(n.f_hz, "noise.f_hz");
    all_positive(n.f_hz, "noise.f_hz");
    if (n.f_hz.front() > 1e4 * (1 + 1e-9) || n.f_hz.back() < 1e8 * (1 - 1e-9))
        throw ParamError("parameters: noise.f_hz does not span 10 kHz .. 100 MHz");
    const size_t len = n.f_hz.size();
    const json::Value& ring = need(nz, "ring", "noise");
    n.ring_sphi = densities(ring, "sphi_rad2_hz", "noise.ring", len);
    n.ring_white = densities(ring, "white_rad2_hz", "noise.ring", len);
    n.ring_flicker = densities(ring, "flicker_rad2_hz", "noise.ring", len);
    const json::Value& sv = need(nz, "vctrl_v2_hz", "noise");
    n.vcovi_sv = densities(sv, "vcovi", "noise.vctrl_v2_hz", len);
    n.bias_sv = densities(sv, "bias", "noise.vctrl_v2_hz", len);
    const json::Value& si = need(nz, "pump_a2_hz", "noise");
    n.cp_si = densities(si, "cp", "noise.pump_a2_hz", len);
    n.bias_si = densities(si, "bias", "noise.pump_a2_hz", len);
    const json::Value& sup = need(nz, "supply", "noise");
    n.ks_hz_v = number(sup, "ks_hz_v", "noise.supply");
    if (n.ks_hz_v == 0) throw ParamError("parameters: noise.supply.ks_hz_v must not be 0");
    n.kd_hz_v = number(sup, "kd_hz_v", "noise.supply");
    n.vdd_rms_v = positive(sup, "vdd_rms_v", "noise.supply");
    n.h_re = numbers(need(sup, "h_re", "noise.supply"), "noise.supply.h_re");
    n.h_im = numbers(need(sup, "h_im", "noise.supply"), "noise.supply.h_im");
    if (n.h_re.size() != len || n.h_im.size() != len)
        throw ParamError("parameters: noise.supply.h_re or h_im is not as long as noise.f_hz");
    for (size_t i = 0; i < len; ++i)
        if (!(n.h_re[i] * n.h_re[i] + n.h_im[i] * n.h_im[i] > 0))
            throw ParamError("parameters: noise.supply holds an H of 0 (vreg / vdd)");
    const json::Value& sr = need(nz, "vreg_v2_hz", "noise");
    n.vreg_sv = densities(sr, "vreg", "noise.vreg_v2_hz", len);
    n.vref_sv = densities(sr, "vref", "noise.vreg_v2_hz", len);
}

}  // namespace detail

inline Params parse_params(const std::string& text) {
    using namespace detail;
    json::Value root;
    try {
        root = json::parse(text);
    } catch (const json::Error& e) {
        throw ParamError(std::string("parameters: ") + e.what());
    }
    if (!root.is_object()) throw ParamError("parameters: the document is not an object");

    Params p;
    const json::Value& corner = need(root, "corner", "top");
    if (corner.kind != json::Value::Kind::String) throw ParamError("parameters: corner is not a string");
    p.corner = corner.str;
    p.vdd = positive(root, "vdd", "top");
    if (!(root.has("temp") && root.obj.at("temp").kind == json::Value::Kind::Null)) {
        p.temp = number(root, "temp", "top");  // R1's thermal noise; null allowed
        p.has_temp = true;
    }
    p.fref_hz = positive(root, "fref_hz", "top");
    p.n_default = static_cast<int>(number(root, "n_default", "top"));
    p.k_default = static_cast<int>(number(root, "k_default", "top"));

    // osc
    const json::Value& osc = need(root, "osc", "top");
    p.vcal_v = positive(osc, "vcal_v", "osc");
    p.f_vcal_hz = numbers(need(osc, "f_vcal_hz", "osc"), "osc.f_vcal_hz");
    if (p.f_vcal_hz.size() != 64) throw ParamError("parameters: osc.f_vcal_hz needs 64 numbers, codes 0..63");
    all_positive(p.f_vcal_hz, "osc.f_vcal_hz");
    const json::Value& win = need(osc, "window", "osc");
    p.window_vctrl_v = numbers(need(win, "vctrl_v", "osc.window"), "osc.window.vctrl_v");
    rising_grid(p.window_vctrl_v, "osc.window.vctrl_v");
    const json::Value& fw = need(win, "f_hz", "osc.window");
    if (!fw.is_object() || fw.obj.empty()) throw ParamError("parameters: osc.window.f_hz needs at least one code");
    for (const auto& [key, val] : fw.obj) {
        char* end = nullptr;
        long code = std::strtol(key.c_str(), &end, 10);
        if (key.empty() || *end != '\0' || code < 0 || code > 63)
            throw ParamError("parameters: osc.window.f_hz key \"" + key + "\" is not a code 0..63");
        std::vector<double> f = numbers(val, "osc.window.f_hz." + key);
        if (f.size() != p.window_vctrl_v.size())
            throw ParamError("parameters: osc.window.f_hz." + key + " is not as long as the vctrl grid");
        all_positive(f, "osc.window.f_hz." + key);
        p.window_f_hz[static_cast<int>(code)] = f;
    }

    // pump
    const json::Value& pump = need(root, "pump", "top");
    p.pump_isel = static_cast<int>(number(pump, "isel", "pump"));
    if (p.pump_isel < 0 || p.pump_isel > 3) throw ParamError("parameters: pump.isel must be 0..3");
    p.pump_vctrl_v = numbers(need(pump, "vctrl_v", "pump"), "pump.vctrl_v");
    rising_grid(p.pump_vctrl_v, "pump.vctrl_v");
    p.i_up_a = numbers(need(pump, "i_up_a", "pump"), "pump.i_up_a");
    p.i_dn_a = numbers(need(pump, "i_dn_a", "pump"), "pump.i_dn_a");
    if (p.i_up_a.size() != p.pump_vctrl_v.size() || p.i_dn_a.size() != p.pump_vctrl_v.size())
        throw ParamError("parameters: pump.i_up_a and pump.i_dn_a must be as long as pump.vctrl_v");
    // inside the control window both currents flow the right way; at the rails they may not
    for (size_t i = 0; i < p.pump_vctrl_v.size(); ++i) {
        double v = p.pump_vctrl_v[i];
        if (v < 0.2 - 1e-9 || v > p.vdd - 0.2 + 1e-9) continue;
        if (!(p.i_up_a[i] > 0) || !(p.i_dn_a[i] > 0))
            throw ParamError("parameters: pump current not > 0 at vctrl = " + std::to_string(v) +
                             " V, inside the control window");
    }

    // pfd
    const json::Value& pfd = need(root, "pfd", "top");
    p.t_reset_s = positive(pfd, "t_reset_s", "pfd");
    p.t_ld_s = positive(pfd, "t_ld_s", "pfd");

    // divider
    const json::Value& div = need(root, "divider", "top");
    p.div_delay_s = number(div, "delay_s", "divider");
    if (p.div_delay_s < 0) throw ParamError("parameters: divider.delay_s must be >= 0");

    // lpf
    const json::Value& lpf = need(root, "lpf", "top");
    p.r1_ohm = positive(lpf, "r1_ohm", "lpf");
    p.c1_f = positive(lpf, "c1_f", "lpf");
    p.c2_f = positive(lpf, "c2_f", "lpf");
    p.ron_vctrl_ohm = positive(lpf, "ron_vctrl_ohm", "lpf");
    p.ron_c1_ohm = positive(lpf, "ron_c1_ohm", "lpf");
    p.r_vcal_ohm = number(lpf, "r_vcal_ohm", "lpf");
    if (p.r_vcal_ohm < 0) throw ParamError("parameters: lpf.r_vcal_ohm must be >= 0");

    // settle (optional)
    if (root.has("settle")) {
        const json::Value& st = root.obj.at("settle");
        if (st.has("bank_step_hz")) {
            p.has_bank_step = true;
            p.bank_step_hz = number(st, "bank_step_hz", "settle");
        }
    }

    // noise (optional)
    if (root.has("noise")) parse_noise(root.obj.at("noise"), p.noise);

    // ranges the model relies on
    if (p.n_default < 16 || p.n_default > 20) throw ParamError("parameters: n_default must be 16..20");
    if (p.k_default < 1 || p.k_default > 31) throw ParamError("parameters: k_default must be 1..31");
    if (p.vcal_v >= p.vdd) throw ParamError("parameters: osc.vcal_v must lie below vdd");
    return p;
}

inline Params load_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError("parameters: cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_params(ss.str());
}

}  // namespace sb
