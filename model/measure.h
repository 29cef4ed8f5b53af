// Figures from per-cycle traces (times in s, errors in s); each throws where it can't measure.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

struct Trace {
    std::vector<double> t, e, v;  // v: Vc at each cycle (V), where the run gives it
};

// 1/e settling time of e from sample i0 towards the mean of its last n_final samples
double tau_1e(const Trace& tr, size_t i0, size_t n_final);

// the trace ends before |e| has stayed within tol for hold: settling takes at least its length less hold
struct NotSettled : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// time from t_wake until |e| stays within tol, held for at least hold to the end of the trace
double settle_time(const Trace& tr, double t_wake, double tol, double hold);

// index of the largest value (the worst of several runs); ties keep the first
size_t worst_of(const std::vector<double>& v);

// cycle,time_ns,error_ps, with its header line (and vc_v where the trace carries Vc)
Trace read_trace(const std::string& path);
void write_trace(const std::string& path, const Trace& tr);
