// Reading the fit's JSON and the table curves.
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "json.h"

double Curve::at(double v) const {
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    double f = (v - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + f * (y[k] - y[k - 1]);
}

void MonoCurve::build() {
    size_t n = x.size();
    std::vector<double> s(n - 1);
    for (size_t k = 0; k + 1 < n; k++) s[k] = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    m.assign(n, 0.0);
    m[0] = s[0];
    m[n - 1] = s[n - 2];
    for (size_t k = 1; k + 1 < n; k++) m[k] = (s[k - 1] * s[k] <= 0) ? 0.0 : (s[k - 1] + s[k]) / 2;
    for (size_t k = 0; k + 1 < n; k++) {
        if (s[k] == 0) {
            m[k] = m[k + 1] = 0;
            continue;
        }
        double a = m[k] / s[k], b = m[k + 1] / s[k], h = a * a + b * b;
        if (h > 9) {
            double t = 3 / std::sqrt(h);
            m[k] = t * a * s[k];
            m[k + 1] = t * b * s[k];
        }
    }
}

double MonoCurve::at(double v) const {
    size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    k = std::min(std::max<size_t>(k, 1), x.size() - 1);
    double h = x[k] - x[k - 1], t = (v - x[k - 1]) / h;
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[k - 1] + (t3 - 2 * t2 + t) * h * m[k - 1] + (-2 * t3 + 3 * t2) * y[k] +
           (t3 - t2) * h * m[k];
}

double Params::delay(int band, double vc) const {
    const double tol = 1e-5;
    if (vc < line_lo - tol || vc > line_hi + tol) {
        char msg[160];
        std::snprintf(msg, sizeof msg, "Vc = %.4f V is outside the line table [%.4f, %.4f] V (DR-3)", vc, line_lo,
                      line_hi);
        throw OutOfTable(msg);
    }
    if (!has_band[band]) throw OutOfTable("band " + std::to_string(band) + " is not in the tables");
    return line[band].at(vc);
}

static Curve curve(const std::vector<double>& x, const std::vector<double>& y, double scale) {
    if (x.size() < 2 || x.size() != y.size()) throw std::runtime_error("params: a table has too few or unequal columns");
    Curve c{x, y};
    for (double& v : c.y) v *= scale;
    for (size_t k = 1; k < x.size(); k++)
        if (!(x[k] > x[k - 1])) throw std::runtime_error("params: a table's Vc is not rising");
    return c;
}

Params load_params(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw std::runtime_error("params: can't read " + path);
    std::stringstream ss;
    ss << f.rdbuf();
    Json j = JsonParser(ss.str()).parse();
    Params p;
    p.vdd = j.number("vdd_v");
    p.temp_c = j.number("temp_c");
    p.vc_floor = j.number("vc_floor_v");
    p.vc_top = j.number("vc_top_v");
    p.th_lo = j.number("th_lo_v");
    p.th_hi = j.number("th_hi_v");
    p.c_loop = j.number("c_loop_f");
    p.reset = j.number("reset_ps") * 1e-12;
    // the samplers' decision offsets; the loop bench's fit has none (its logic is held): no logic runs
    p.has_samplers = j.obj.count("early_offset_ps") > 0 && j.obj.count("late_offset_ps") > 0;
    p.early_off = p.has_samplers ? j.number("early_offset_ps") * 1e-12 : 0;
    p.late_off = p.has_samplers ? j.number("late_offset_ps") * 1e-12 : 0;
    p.bias_tau = j.number("bias_tau_ns") * 1e-9;
    p.has_vcrst = j.obj.count("vcrst_tau_ns") > 0;
    p.vcrst_tau = p.has_vcrst ? j.number("vcrst_tau_ns") * 1e-9 : 0;
    p.has_div2 = j.obj.count("div2_slip") > 0;
    if (p.has_div2) {
        double x = j.number("div2_slip");
        if (x != 0 && x != 1) throw std::runtime_error("params: div2_slip is neither 0 nor 1");
        p.div2_slip = x == 1;
    }
    // the rails' slow mode; params of older fits have none: rails that follow Vc
    p.rail_tau = 1e-9;
    p.rail_wn = p.rail_k_up = p.rail_k_dn = p.rail_c = 0;
    if (j.obj.count("rails")) {
        const Json& r = j.at("rails");
        p.rail_tau = r.number("tau_ns") * 1e-9;
        p.rail_wn = r.number("wn_per_ns") * 1e9;
        p.rail_k_up = r.number("k_up_per_v");
        p.rail_k_dn = r.number("k_dn_per_v");
        p.rail_c = r.number("c_f");
    }
    p.source = j.at("source").str;
    if (!(p.vc_floor < p.th_lo && p.th_lo < p.th_hi && p.th_hi < p.vc_top) || p.c_loop <= 0 || p.reset <= 0 ||
        p.bias_tau <= 0 || (p.has_vcrst && p.vcrst_tau <= 0) || p.rail_tau <= 0 || p.rail_wn < 0 || p.rail_k_up < 0 || p.rail_k_dn < 0 ||
        p.rail_c < 0)
        throw std::runtime_error("params: block figures out of order or not positive");
    const Json& line = j.at("line");
    const Json& pump = j.at("pump");
    if (line.arr.size() != 8 || pump.arr.size() != 8) throw std::runtime_error("params: not 8 bands");
    p.line_lo = -1e9;
    p.line_hi = 1e9;
    int n_bands = 0;
    for (int b = 0; b < 8; b++) {
        const Json& l = line.arr[b];
        // a band the tables leave out (the loop bench measures its own band only): refused when reached
        p.has_band[b] = l.kind != Json::NUL;
        if ((pump.arr[b].kind != Json::NUL) != p.has_band[b])
            throw std::runtime_error("params: band " + std::to_string(b) + " is in one of line and pump only");
        if (!p.has_band[b]) continue;
        n_bands++;
        if ((int)l.number("band") != b) throw std::runtime_error("params: line bands out of order");
        Curve c = curve(l.numbers("vc_v"), l.numbers("delay_ps"), 1e-12);
        for (size_t k = 1; k < c.y.size(); k++)
            if (!(c.y[k] < c.y[k - 1])) throw std::runtime_error("params: line delay not falling in Vc, band " + std::to_string(b));
        p.line[b].x = c.x;
        p.line[b].y = c.y;
        p.line[b].build();
        p.line_lo = std::max(p.line_lo, c.x.front());
        p.line_hi = std::min(p.line_hi, c.x.back());
        const Json& u = pump.arr[b];
        if ((int)u.number("band") != b) throw std::runtime_error("params: pump bands out of order");
        p.i_up[b] = curve(u.numbers("vc_v"), u.numbers("i_up_ua"), 1e-6);
        p.i_dn[b] = curve(u.numbers("vc_v"), u.numbers("i_dn_ua"), 1e-6);
        p.q_ovl[b] = curve(u.numbers("vc_v"), u.numbers("q_ovl_fc"), 1e-15);
    }
    if (n_bands == 0) throw std::runtime_error("params: no band in the tables");
    p.has_hold = j.obj.count("hold") > 0;  // the loop bench's fit has none: no standby
    if (p.has_hold) {
        const Json& h = j.at("hold");
        p.leak = curve(h.numbers("vc_v"), h.numbers("i_leak_na"), 1e-9);
        p.wake_step = curve(h.numbers("vc_v"), h.numbers("wake_step_mv"), 1e-3);
    }
    p.has_servo = j.obj.count("servo") > 0;  // the loop bench's fit and older tables have none: no servo
    if (p.has_servo) {
        const Json& s = j.at("servo");
        p.servo_a_s = s.number("a_s");
        p.servo_pull = s.number("pull");
        p.servo_p0_pull = s.number("p0_pull");
        p.servo_lo = s.number("x_lo_ps") * 1e-12;
        p.servo_hi = s.number("x_hi_ps") * 1e-12;
        p.servo_rst_tau = s.number("rst_tau_ns") * 1e-9;
        double r_lo = s.number("drift_lo_ps_per_us") * 1e-6, r_hi = s.number("drift_hi_ps_per_us") * 1e-6;
        if (!(p.servo_a_s > 0 && p.servo_a_s < 1) || !(p.servo_rst_tau > 0) || !(p.servo_lo > 0 && p.servo_hi < 0) ||
            !std::isfinite(p.servo_pull) || !std::isfinite(p.servo_p0_pull) || !std::isfinite(r_lo) || !std::isfinite(r_hi))
            throw std::runtime_error("params: servo figures out of order (a_s in (0, 1), reset time positive, x_lo > 0 > x_hi)");
        p.servo_drift = Curve{{p.servo_hi, p.servo_lo}, {r_hi, r_lo}};
    }
    return p;
}

static double mix(double x, double y, double f) { return x + (y - x) * f; }

static void mix_points(std::vector<double>& x, std::vector<double>& y, const std::vector<double>& xb,
                       const std::vector<double>& yb, double f, const std::string& what) {
    if (x.size() != xb.size()) throw std::runtime_error("blend: " + what + " has other points at the two ends");
    for (size_t k = 0; k < x.size(); k++) {
        x[k] = mix(x[k], xb[k], f);
        y[k] = mix(y[k], yb[k], f);
    }
}

static Curve mix(const Curve& a, const Curve& b, double f, const std::string& what) {
    Curve c = a;
    mix_points(c.x, c.y, b.x, b.y, f, what);
    return c;
}

Params blend(const Params& a, const Params& b, double f) {
    if (!(f >= 0 && f <= 1)) throw std::runtime_error("blend: share outside [0, 1]");
    if (a.vdd != b.vdd) throw std::runtime_error("blend: the two ends have other supplies");
    if (a.has_samplers != b.has_samplers || a.has_vcrst != b.has_vcrst || a.has_div2 != b.has_div2 ||
        a.div2_slip != b.div2_slip || a.has_hold != b.has_hold || a.has_servo != b.has_servo)
        throw std::runtime_error("blend: the two ends differ in what their tables hold");
    Params p = a;
    for (double Params::*m : {&Params::temp_c, &Params::vc_floor, &Params::vc_top, &Params::th_lo, &Params::th_hi,
                              &Params::c_loop, &Params::reset, &Params::early_off, &Params::late_off,
                              &Params::bias_tau, &Params::vcrst_tau, &Params::rail_tau, &Params::rail_wn,
                              &Params::rail_k_up, &Params::rail_k_dn, &Params::rail_c, &Params::servo_a_s,
                              &Params::servo_pull, &Params::servo_p0_pull, &Params::servo_lo, &Params::servo_hi,
                              &Params::servo_rst_tau})
        p.*m = mix(a.*m, b.*m, f);
    p.line_lo = -1e9;
    p.line_hi = 1e9;
    for (int k = 0; k < 8; k++) {
        if (a.has_band[k] != b.has_band[k]) throw std::runtime_error("blend: band " + std::to_string(k) + " at one end only");
        if (!a.has_band[k]) continue;
        std::string band = " band " + std::to_string(k);
        mix_points(p.line[k].x, p.line[k].y, b.line[k].x, b.line[k].y, f, "the line table's" + band);
        p.line[k].build();
        p.line_lo = std::max(p.line_lo, p.line[k].x.front());
        p.line_hi = std::min(p.line_hi, p.line[k].x.back());
        p.i_up[k] = mix(a.i_up[k], b.i_up[k], f, "I_up's" + band);
        p.i_dn[k] = mix(a.i_dn[k], b.i_dn[k], f, "I_dn's" + band);
        p.q_ovl[k] = mix(a.q_ovl[k], b.q_ovl[k], f, "the overlap charge's" + band);
    }
    if (p.has_hold) {
        p.leak = mix(a.leak, b.leak, f, "the hold leakage");
        p.wake_step = mix(a.wake_step, b.wake_step, f, "the wake step");
    }
    if (p.has_servo) p.servo_drift = mix(a.servo_drift, b.servo_drift, f, "the servo's drift");
    p.source = a.source + " to " + b.source;
    return p;
}
