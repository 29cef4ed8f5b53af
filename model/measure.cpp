// Settling figures and the worst-of pick.
#include "measure.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

double tau_1e(const Trace& tr, size_t i0, size_t n_final) {
    size_t n = tr.t.size();
    if (n != tr.e.size()) throw std::runtime_error("tau: time and error columns differ in length");
    if (i0 + n_final + 1 >= n) throw std::runtime_error("tau: too few cycles after the start");
    double e_inf = 0;
    for (size_t k = n - n_final; k < n; k++) e_inf += tr.e[k];
    e_inf /= n_final;
    double d0 = std::fabs(tr.e[i0] - e_inf);
    if (d0 < 1e-15) throw std::runtime_error("tau: the start is already at the final value");
    double goal = d0 / std::exp(1.0);
    for (size_t k = i0 + 1; k < n; k++) {
        double dk = std::fabs(tr.e[k] - e_inf);
        if (dk <= goal) {
            double dp = std::fabs(tr.e[k - 1] - e_inf);
            double tc = tr.t[k - 1] + (dp - goal) / (dp - dk) * (tr.t[k] - tr.t[k - 1]);
            return tc - tr.t[i0];
        }
    }
    throw std::runtime_error("tau: the error never comes within 1/e of its final value");
}

double settle_time(const Trace& tr, double t_wake, double tol, double hold) {
    size_t n = tr.t.size();
    if (n != tr.e.size()) throw std::runtime_error("settle: time and error columns differ in length");
    long first = -1, last_bad = -1;
    for (size_t k = 0; k < n; k++) {
        if (tr.t[k] < t_wake) continue;
        if (first < 0) first = (long)k;
        if (std::fabs(tr.e[k]) > tol) last_bad = (long)k;
    }
    if (first < 0) throw std::runtime_error("settle: no cycle after wake");
    size_t start = (last_bad < 0) ? (size_t)first : (size_t)last_bad + 1;
    if (start >= n || tr.t[n - 1] - tr.t[start] < hold)
        throw NotSettled("settle: the phase does not stay within its tolerance");
    return tr.t[start] - t_wake;
}

size_t worst_of(const std::vector<double>& v) {
    if (v.empty()) throw std::runtime_error("worst: no values");
    size_t k = 0;
    for (size_t i = 1; i < v.size(); i++)
        if (v[i] > v[k]) k = i;
    return k;
}

Trace read_trace(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw std::runtime_error("trace: can't read " + path);
    std::string line;
    if (!std::getline(f, line) || line.rfind("cycle,time_ns,error_ps", 0) != 0)
        throw std::runtime_error("trace: " + path + " lacks the header cycle,time_ns,error_ps");
    Trace tr;
    int no = 1;
    while (std::getline(f, line)) {
        no++;
        if (line.find_first_not_of(" \r\t") == std::string::npos) continue;
        double c, t, e;
        char a, b;
        std::istringstream is(line);
        if (!(is >> c >> a >> t >> b >> e) || a != ',' || b != ',' || !std::isfinite(t) || !std::isfinite(e))
            throw std::runtime_error("trace: " + path + " line " + std::to_string(no) + " is not three numbers");
        std::string rest;
        if (is >> rest) throw std::runtime_error("trace: " + path + " line " + std::to_string(no) + " has extra text");
        if (!tr.t.empty() && t * 1e-9 <= tr.t.back())
            throw std::runtime_error("trace: " + path + " time does not rise at line " + std::to_string(no));
        tr.t.push_back(t * 1e-9);
        tr.e.push_back(e * 1e-12);
    }
    if (tr.t.size() < 2) throw std::runtime_error("trace: " + path + " has fewer than two cycles");
    return tr;
}

void write_trace(const std::string& path, const Trace& tr) {
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("trace: can't write " + path);
    bool vc = !tr.v.empty();
    if (vc && tr.v.size() != tr.t.size()) throw std::runtime_error("trace: " + path + " has Vc for some cycles only");
    std::fprintf(f, vc ? "cycle,time_ns,error_ps,vc_v\n" : "cycle,time_ns,error_ps\n");
    for (size_t k = 0; k < tr.t.size(); k++) {
        std::fprintf(f, "%zu,%.5f,%.5f", k, tr.t[k] * 1e9, tr.e[k] * 1e12);
        if (vc) std::fprintf(f, ",%.6f", tr.v[k]);
        std::fprintf(f, "\n");
    }
    std::fclose(f);
}
