// haktap_model: cold lock, sleep and wake, the phase step, the temperature ramp, and scripted cases for the logic bench.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "loop.h"
#include "measure.h"
#include "params.h"
#include "verilated.h"

static const double T_RESET = 40e-9;     // reset held from power-up
static const double T_COLD_MAX = 20e-6;  // a search that takes longer has failed
static const double T_AFTER = 300e-9;    // run on after lock for the final error
static const double T_STBY = 10e-6;      // standby (the specification, section 5)
static const double T_WAKE_RUN = 1.5e-6; // observed after wake
static const double TOL_WAKE = 1e-12;    // the phase within 1 ps of its locked value
static const double HOLD_WAKE = 300e-9;  // ... for at least this long
static const int N_STEP = 8 + 2 + 80;    // the loop run's cycles: the detector's wait, then 80
static const int N_FINAL = 20;           // cycles of the final value
static const double H_TEMP = 2e-9;       // the ramp's tables blended anew this often
static const double T_HOT = 2e-6;        // held at the hot end after the ramp
static const int CTRL = 0, SEARCH_EN = 1, HOP = 8;  // the CTRL register and its bits

struct Args {
    std::string params, params_hot, run, trace, ticks, script, tau_of, settle_of, servo, servo_start = "zero";
    std::vector<double> fins;
    int band = -1;
    double vc = NAN, t0_ns = NAN, stop_ns = NAN, ramp_us = NAN;
    bool slip = false, hop = false;
};

[[noreturn]] static void usage(const std::string& why) {
    std::fprintf(stderr,
                 "haktap_model: %s\nusage: haktap_model --params P.json --run cold|wake|step|script|ramp [--fin HZ[,HZ..]]\n"
                 "       [--band B] [--vc V] [--trace FILE] [--script FILE [--ticks FILE]] [--stop-ns T] [--div2-slip]\n"
                 "       [--params-hot P2.json --ramp-us U [--hop]] [--servo lo|hi [--servo-start zero|eq]]\n"
                 "       haktap_model --tau-of TRACE [--t0-ns T] | --settle-of TRACE --t0-ns T\n",
                 why.c_str());
    std::exit(1);
}

static double num(const std::string& s, const char* what) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end || !std::isfinite(v)) usage(std::string("bad ") + what + " '" + s + "'");
    return v;
}

static Args parse(int argc, char** argv) {
    Args a;
    for (int i = 1; i < argc; i++) {
        std::string k = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) usage(k + " needs a value");
            return argv[++i];
        };
        if (k == "--params") a.params = val();
        else if (k == "--run") a.run = val();
        else if (k == "--trace") a.trace = val();
        else if (k == "--script") a.script = val();
        else if (k == "--ticks") a.ticks = val();
        else if (k == "--tau-of") a.tau_of = val();
        else if (k == "--settle-of") a.settle_of = val();
        else if (k == "--band") a.band = (int)num(val(), "band");
        else if (k == "--vc") a.vc = num(val(), "Vc");
        else if (k == "--t0-ns") a.t0_ns = num(val(), "t0");
        else if (k == "--stop-ns") a.stop_ns = num(val(), "stop time");
        else if (k == "--div2-slip") a.slip = true;
        else if (k == "--params-hot") a.params_hot = val();
        else if (k == "--ramp-us") a.ramp_us = num(val(), "ramp time");
        else if (k == "--hop") a.hop = true;
        else if (k == "--servo") {
            a.servo = val();
            if (a.servo != "lo" && a.servo != "hi") usage("--servo takes lo or hi");
        } else if (k == "--servo-start") {
            a.servo_start = val();
            if (a.servo_start != "zero" && a.servo_start != "eq") usage("--servo-start takes zero or eq");
        }
        else if (k == "--fin") {
            std::stringstream ss(val());
            std::string f;
            while (std::getline(ss, f, ',')) {
                double v = num(f, "fin");
                if (v <= 0) usage("fin must be positive");
                a.fins.push_back(v);
            }
        } else usage("unknown option " + k);
    }
    return a;
}

// the servo's equilibrium the run takes, the range end at tp - tn low (lo) or high (hi), and its state at
// power-up: tp = tn (zero), or already at its equilibrium (eq: a reset while running, which Cs holds through)
static void servo_setup(Loop& L, const Args& a) {
    L.servo_end = a.servo.empty() ? Loop::SERVO_NONE : a.servo == "lo" ? Loop::SERVO_LO : Loop::SERVO_HI;
    if (!a.servo.empty() && a.servo_start == "eq") L.xs = L.servo_eq();
}

static double wrap(double x, double T) { return x - T * std::round(x / T); }

// p0's place on the ckin/2 grid and d8b's offset, averaged over the last n cycles
struct Phase {
    double phi0 = NAN, err = NAN;
};
static Phase phase_now(const Loop& L, size_t n) {
    Phase p;
    if (L.cycles.size() < n) return p;
    double ref = L.cycles[L.cycles.size() - n].phi0, s = 0;
    for (size_t k = L.cycles.size() - n; k < L.cycles.size(); k++) s += wrap(L.cycles[k].phi0 - ref, L.T);
    p.phi0 = ref + s / n;
    p.err = L.err_mean(n);
    return p;
}

// per cycle after wake: the larger move of p0 and of d8b from their locked places, on the old grid
static Trace wake_trace(const Loop& L, const Phase& lk, double t_w) {
    Trace tr;
    for (const Cycle& c : L.cycles) {
        if (c.t_p0 < t_w) continue;
        double d0 = wrap(c.phi0 - lk.phi0, L.T);
        double d8 = wrap(c.phi0 + c.err - lk.phi0 - lk.err, L.T);
        tr.t.push_back(c.t_p0);
        tr.e.push_back(std::fabs(d0) > std::fabs(d8) ? d0 : d8);
    }
    return tr;
}

static Trace err_trace(const Loop& L) {
    Trace tr;
    for (const Cycle& c : L.cycles) {
        tr.t.push_back(c.t_p0);
        tr.e.push_back(c.err);
        tr.v.push_back(c.vc);
    }
    return tr;
}

struct Cold {
    bool locked = false;
    double t_lock = NAN, err = NAN, xs_gap = NAN;  // xs_gap: the servo's x_eq - x as locked rose (s)
    int band = -1;
};

// reset held, released, run to the lock flag (band search included), then on for the final error
static Cold cold(Loop& L, double vc0) {
    L.vc = L.vb = L.vr = vc0;
    L.run_until(T_RESET);
    L.set_rst_n(true);
    double t_rel = L.t;
    L.run_until(t_rel + T_COLD_MAX, [&] { return L.st.locked; });
    Cold c;
    c.locked = L.st.locked;
    c.band = L.st.band;
    if (!c.locked) return c;
    c.t_lock = L.t_locked - t_rel;
    if (L.P.has_servo) c.xs_gap = L.servo_eq() - L.xs;
    L.run_until(L.t + T_AFTER);
    c.err = L.err_mean(32);
    return c;
}

static int run_cold(const Params& P, const Args& a, double vc0) {
    std::vector<double> t;
    std::vector<Cold> r;
    for (double f : a.fins) {
        Loop L(P, f, true, a.slip);
        servo_setup(L, a);
        Cold c = cold(L, vc0);
        std::printf("# fin %.4g GHz: locked %d, band %d, cold lock %.4f us, error %.3f ps, Vc %.2f %% short of vc_top "
                    "at the end of a Vc reset at most\n", f * 1e-9, c.locked, c.band, c.t_lock * 1e6, c.err * 1e12,
                    100 * L.vcrst_short);
        if (P.has_servo)
            std::printf("# fin %.4g GHz: servo toward %+.2f ps of A - B, %+.4f ps short of it as locked rose\n", f * 1e-9,
                        L.servo_eq() * 1e12, c.xs_gap * 1e12);
        if (!c.locked) {
            std::printf("locked = 0\nband = %d\n", c.band);
            std::fprintf(stderr, "haktap_model: no lock within %.0f us at %.4g GHz\n", T_COLD_MAX * 1e6, f * 1e-9);
            return 2;
        }
        t.push_back(c.t_lock);
        r.push_back(c);
    }
    size_t w = worst_of(t);
    std::printf("cold_lock_us = %.4f\nband = %d\nlocked = 1\nerr_ps = %.3f\n", r[w].t_lock * 1e6, r[w].band,
                r[w].err * 1e12);
    return 0;
}

static int run_wake(const Params& P, const Args& a, double vc0) {
    std::vector<double> s;
    bool all_settled = true;
    for (double f : a.fins) {
        Loop L(P, f, true, a.slip);
        servo_setup(L, a);
        Cold c = cold(L, vc0);
        if (!c.locked) {
            std::fprintf(stderr, "haktap_model: no lock before standby at %.4g GHz\n", f * 1e-9);
            return 2;
        }
        L.run_until(L.t + 200e-9);
        Phase lk = phase_now(L, 32);
        double vc_lock = L.vc;
        L.set_stby(true);
        L.run_until(L.t + 2e-6, [&] { return !L.st.awake; });
        if (L.st.awake) {
            std::fprintf(stderr, "haktap_model: the logic did not go to sleep\n");
            return 2;
        }
        double xs_sleep = L.xs;
        L.run_until(L.t_asleep + T_STBY);
        double vc_stby = L.vc;
        if (P.has_servo)
            std::printf("# fin %.4g GHz: servo at %+.4f ps of A - B as awake fell, %+.4f ps after standby (equilibrium %+.2f ps)\n",
                        f * 1e-9, xs_sleep * 1e12, L.xs * 1e12, L.servo_eq() * 1e12);
        L.set_stby(false);
        double t_w = L.t;
        L.run_until(t_w + T_WAKE_RUN);
        Trace tr = wake_trace(L, lk, t_w);
        if (!a.trace.empty()) write_trace(a.trace, tr);
        double ts;
        bool settled = true;
        try {
            ts = settle_time(tr, t_w, TOL_WAKE, HOLD_WAKE);
        } catch (NotSettled& e) {
            // not back within the run after wake: settling takes at least the run less the hold time
            ts = T_WAKE_RUN - HOLD_WAKE;
            settled = all_settled = false;
            std::printf("# fin %.4g GHz: %s within the %.0f ns run after wake; counted as %.0f ns, a lower bound\n",
                        f * 1e-9, e.what(), T_WAKE_RUN * 1e9, ts * 1e9);
        }
        std::printf("# fin %.4g GHz: band %d, Vc %.4f V at lock, %.4f V after standby, %s %.2f ns after wake at %.3f ns\n",
                    f * 1e-9, L.st.band, vc_lock, vc_stby, settled ? "settled" : "not settled", ts * 1e9, t_w * 1e9);
        s.push_back(ts);
    }
    std::printf("wake_settled = %d\nwake_settle_ns = %.3f\n", all_settled ? 1 : 0, s[worst_of(s)] * 1e9);
    return 0;
}

static int run_step(const Params& P, const Args& a) {
    if (a.fins.size() != 1) usage("step takes one --fin");
    if (a.band < 0 || a.band > 7) usage("step needs --band 0..7");
    if (std::isnan(a.vc)) usage("step needs --vc");
    Loop L(P, a.fins[0], false, false);
    servo_setup(L, a);
    L.preset(a.band, a.vc);
    L.run_until(N_STEP * L.T);
    Trace tr = err_trace(L);
    if (!a.trace.empty()) write_trace(a.trace, tr);
    size_t i0 = 0;
    while (i0 < L.cycles.size() && L.cycles[i0].t_p0 < L.t_release) i0++;
    if (L.t_release < 0 || i0 >= L.cycles.size()) {
        std::fprintf(stderr, "haktap_model: the detector never acted\n");
        return 2;
    }
    double tau = tau_1e(tr, i0, N_FINAL);
    std::printf("tau_ns = %.4f\nt0_ns = %.4f\nt_release_ns = %.4f\n", tau * 1e9, tr.t[i0] * 1e9, L.t_release * 1e9);
    std::printf("start_err_ps = %.4f\nfinal_err_ps = %.4f\nvc_final_v = %.6f\n", tr.e[i0] * 1e12,
                L.err_mean(N_FINAL) * 1e12, L.vc);
    std::printf("# start error %.3f ps at %.3f ns, final %.3f ps; a = %.4f a cycle\n", tr.e[i0] * 1e12, tr.t[i0] * 1e9,
                L.err_mean(N_FINAL) * 1e12, 1 - std::exp(-L.T / tau));
    return 0;
}

// every rising edge of the logic clock: the clamp flags given, locked and lost after it
static void write_ticks(const std::string& path, const std::vector<Tick>& ticks) {
    std::ofstream f(path);
    if (!f) throw std::runtime_error("can't write " + path);
    f << "t_ns,clamp_lo,clamp_hi,locked,lost\n";
    char b[96];
    for (const Tick& k : ticks) {
        std::snprintf(b, sizeof b, "%.4f,%d,%d,%d,%d\n", k.t * 1e9, k.clamp_lo, k.clamp_hi, k.locked, k.lost);
        f << b;
    }
    if (!f) throw std::runtime_error("can't write " + path);
}

// scripted case: "TIME_NS ACTION ARGS" lines, reset asserted from t = 0
static int run_script(const Params& P, const Args& a, double vc0) {
    if (a.fins.size() != 1) usage("script takes one --fin");
    std::ifstream f(a.script);
    if (!f) usage("can't read script " + a.script);
    Loop L(P, a.fins[0], true, a.slip);
    servo_setup(L, a);
    L.vc = L.vb = L.vr = vc0;
    double t_rel = -1;
    Phase lk;
    std::string line;
    int no = 0;
    auto status = [&](const char* tag) {
        std::printf("%s t_ns=%.3f band=%d locked=%d lost=%d cal_fail=%d drift=%d searching=%d asleep=%d awake=%d "
                    "vcrst=%d pfd_en=%d early=%d late=%d n_early=%ld n_late=%ld vc_v=%.5f err_ps=%.3f\n",
                    tag, L.t * 1e9, L.st.band, L.st.locked, L.st.lost, L.st.cal_fail, L.st.drift, L.st.searching,
                    L.st.asleep, L.st.awake, L.st.vcrst, L.st.pfd_en, L.early(), L.late(), L.early_n[1], L.late_n[1], L.vc, L.err_mean(16) * 1e12);
    };
    while (std::getline(f, line)) {
        no++;
        std::istringstream is(line);
        std::string ts, act;
        if (!(is >> ts) || ts[0] == '#') continue;
        if (!(is >> act)) usage("script line " + std::to_string(no) + " has no action");
        double tn = num(ts, "script time") * 1e-9;
        if (tn < L.t) usage("script line " + std::to_string(no) + " goes back in time");
        L.run_until(tn);
        std::string x, y;
        is >> x >> y;
        if (act == "rst") {
            L.set_rst_n(num(x, "rst") != 0);
            if (L.st.awake && num(x, "rst") != 0) t_rel = L.t;
        } else if (act == "stby") {
            if (num(x, "stby") != 0) lk = phase_now(L, 32);
            L.set_stby(num(x, "stby") != 0);
        } else if (act == "write") {
            L.write_reg((int)num(x, "addr"), (int)num(y, "data"));
        } else if (act == "read") {
            int r = (int)num(x, "addr");
            std::printf("read t_ns=%.3f addr=%d value=%d\n", L.t * 1e9, r, L.read_reg(r));
        } else if (act == "dscale") {
            L.set_dscale(num(x, "scale"));
        } else if (act == "dramp") {
            L.ramp_dscale(num(x, "scale"), num(y, "ramp time") * 1e-9);
        } else if (act == "kick") {
            L.kick(num(x, "kick") * 1e-3);
        } else if (act == "probe") {
            status(("probe " + x).c_str());
        } else if (act == "end") {
            break;
        } else {
            usage("script line " + std::to_string(no) + ": unknown action " + act);
        }
    }
    for (const std::string& l : L.log) std::printf("at %s\n", l.c_str());
    if (!a.ticks.empty()) write_ticks(a.ticks, L.ticks);
    status("final");
    std::printf("band = %d\nlocked = %d\nlost = %d\ncal_fail = %d\ndrift = %d\n", L.st.band, L.st.locked, L.st.lost,
                L.st.cal_fail, L.st.drift);
    std::printf("err_ps = %.4f\nvc_v = %.5f\n", L.err_mean(16) * 1e12, L.vc);
    std::printf("vcrst_short_pct = %.4f\n", 100 * L.vcrst_short);
    std::printf("early_1 = %ld\nearly_0 = %ld\nlate_1 = %ld\nlate_0 = %ld\n", L.early_n[1], L.early_n[0], L.late_n[1],
                L.late_n[0]);
    if (t_rel >= 0 && L.t_locked_first > t_rel) std::printf("cold_lock_us = %.4f\n", (L.t_locked_first - t_rel) * 1e6);
    if (L.t_wake > 0 && !std::isnan(lk.phi0)) {
        Trace tr = wake_trace(L, lk, L.t_wake);
        if (!a.trace.empty()) write_trace(a.trace, tr);
        try {
            double s = settle_time(tr, L.t_wake, TOL_WAKE, HOLD_WAKE);
            std::printf("wake_settled = 1\nwake_settle_ns = %.3f\n", s * 1e9);
        } catch (std::exception& e) {
            std::printf("wake_settled = 0\n# %s\n", e.what());
        }
    }
    return 0;
}

// locked from cold on the cold tables, then every table moved linearly in temperature from the cold fit to
// the hot one over the ramp, then held hot (DR-4). The blend between the two fitted ends is an approximation:
// nothing is measured between them. A die warms over milliseconds or longer; the ramp takes microseconds,
// still thousands of the loop's 1/e times, so the loop tracks both quasi-statically.
static int run_ramp(const Params& Pc, const Args& a, double vc0) {
    if (a.fins.size() != 1) usage("ramp takes one --fin");
    if (a.params_hot.empty()) usage("ramp needs --params-hot");
    if (!(a.ramp_us > 0)) usage("ramp needs --ramp-us, positive");
    double fin = a.fins[0], t_ramp = a.ramp_us * 1e-6;
    Params Ph = load_params(a.params_hot);
    if (!(Ph.temp_c > Pc.temp_c)) throw std::runtime_error("ramp: the hot tables are not hotter than the cold ones");
    Params Pt = blend(Pc, Ph, 0);  // the loop reads these; re-blended along the ramp
    Loop L(Pt, fin, true, a.slip);
    servo_setup(L, a);
    Cold c = cold(L, vc0);
    if (!c.locked) {
        std::fprintf(stderr, "haktap_model: no lock at %g C before the ramp\n", Pc.temp_c);
        return 2;
    }
    if (a.hop) {
        L.write_reg(CTRL, SEARCH_EN | HOP);
        L.run_until(L.t + 100e-9);
        if (L.read_reg(CTRL) != (SEARCH_EN | HOP)) throw std::runtime_error("ramp: CTRL did not take the hop bit");
    }
    if (!L.st.locked) {
        std::fprintf(stderr, "haktap_model: lock lost before the ramp\n");
        return 2;
    }
    const double t0 = L.t, T_logic = 32 * L.Tc;
    const Status st0 = L.st;
    const double vc_start = L.vc;
    // what the ramp shows, followed event by event
    size_t seen = L.cycles.size();
    double err_all = 0, err_locked = 0, t_unlocked = -1, relock = 0, t_lost = -1;
    double t_drift = -1, vc_drift = NAN, guard_drift = NAN, temp_drift = NAN;
    int hops = 0, band = st0.band, unlocks = 0;
    bool relocked = true;
    Trace tr;
    auto temp = [&](double t) { return Pc.temp_c + (Ph.temp_c - Pc.temp_c) * std::min(1.0, (t - t0) / t_ramp); };
    auto follow = [&]() {
        for (; seen < L.cycles.size(); seen++) {
            const Cycle& y = L.cycles[seen];
            if (y.t_p0 < t0) continue;
            err_all = std::max(err_all, std::fabs(y.err));
            if (L.st.locked) err_locked = std::max(err_locked, std::fabs(y.err));
            tr.t.push_back(y.t_p0);
            tr.e.push_back(y.err);
        }
        if (L.st.drift && t_drift < 0) {
            t_drift = L.t;
            vc_drift = L.vc;
            guard_drift = L.vc < (Pt.th_lo + Pt.th_hi) / 2 ? Pt.th_lo : Pt.th_hi;
            temp_drift = temp(L.t);
        }
        if (L.st.lost && t_lost < 0) t_lost = L.t;
        if (L.st.band != band) {
            hops++;
            band = L.st.band;
        }
        if (!L.st.locked && t_unlocked < 0) {
            t_unlocked = L.t;
            unlocks++;
            relocked = false;
        } else if (L.st.locked && t_unlocked >= 0) {
            relock = std::max(relock, L.t - t_unlocked);
            t_unlocked = -1;
            relocked = true;
        }
        return false;
    };
    long n_steps = (long)std::ceil(t_ramp / H_TEMP);
    for (long k = 0; k < n_steps; k++) {  // each step's tables at its middle
        double ta = t0 + k * H_TEMP, tb = std::min(t0 + (k + 1) * H_TEMP, t0 + t_ramp);
        Pt = blend(Pc, Ph, ((ta + tb) / 2 - t0) / t_ramp);
        L.run_until(tb, follow);
    }
    Pt = Ph;
    L.run_until(t0 + t_ramp + T_HOT, follow);
    if (!a.trace.empty()) write_trace(a.trace, tr);
    if (!relocked) relock = std::max(relock, L.t - t_unlocked);  // still unlocked at the end: a lower bound
    std::printf("# fin %.4g GHz: locked at %g C in band %d in %.4f us, Vc %.4f V, error %.3f ps; then %g to %g C "
                "over %g us, every table blended linearly in temperature between the two fits, and %g us at %g C; "
                "hop %s\n", fin * 1e-9, Pc.temp_c, st0.band, c.t_lock * 1e6, vc_start, c.err * 1e12, Pc.temp_c,
                Ph.temp_c, t_ramp * 1e6, T_HOT * 1e6, Ph.temp_c, a.hop ? "on" : "off");
    if (t_drift >= 0)
        std::printf("# drift rose %.3f us into the ramp at %.1f C, Vc %.4f V against the guard at %.4f V\n",
                    (t_drift - t0) * 1e6, temp_drift, vc_drift, guard_drift);
    for (const std::string& l : L.log) {
        double tn;
        if (std::sscanf(l.c_str(), "%lf", &tn) == 1 && tn * 1e-9 >= t0) std::printf("at %s\n", l.c_str());
    }
    std::printf("ramp_t0_ns = %.3f\nramp_us = %g\nhot_us = %g\nlogic_cycle_ns = %.4f\n", t0 * 1e9, t_ramp * 1e6,
                T_HOT * 1e6, T_logic * 1e9);
    std::printf("band_before = %d\nband_after = %d\nhops = %d\n", st0.band, L.st.band, hops);
    std::printf("drift = %d\n", t_drift >= 0 ? 1 : 0);
    if (t_drift >= 0)
        std::printf("drift_temp_c = %.2f\ndrift_vc_v = %.5f\ndrift_guard_v = %.5f\n", temp_drift, vc_drift, guard_drift);
    std::printf("lost = %d\nlock_held = %d\nlocked = %d\nunlocks = %d\nrelocked = %d\n", t_lost >= 0 ? 1 : 0,
                t_lost < 0 ? 1 : 0, L.st.locked, unlocks, relocked ? 1 : 0);
    std::printf("relock_ns = %.3f\nrelock_cycles = %.2f\n", relock * 1e9, relock / T_logic);
    std::printf("ramp_err_ps = %.4f\nramp_err_locked_ps = %.4f\n", err_all * 1e12, err_locked * 1e12);
    std::printf("cal_fail = %d\nerr_ps = %.4f\nvc_start_v = %.5f\nvc_v = %.5f\n", L.st.cal_fail, L.err_mean(32) * 1e12,
                vc_start, L.vc);
    return 0;
}

int main(int argc, char** argv) {
    Args a = parse(argc, argv);
    try {
        if (!a.tau_of.empty()) {
            Trace tr = read_trace(a.tau_of);
            size_t i0 = 0;
            if (!std::isnan(a.t0_ns))
                while (i0 < tr.t.size() && tr.t[i0] < a.t0_ns * 1e-9) i0++;
            std::printf("tau_ns = %.4f\n", tau_1e(tr, i0, N_FINAL) * 1e9);
            return 0;
        }
        if (!a.settle_of.empty()) {
            if (std::isnan(a.t0_ns)) usage("--settle-of needs --t0-ns (the wake)");
            Trace tr = read_trace(a.settle_of);
            std::printf("settle_ns = %.4f\n", settle_time(tr, a.t0_ns * 1e-9, TOL_WAKE, HOLD_WAKE) * 1e9);
            return 0;
        }
        if (a.params.empty()) usage("--params is required");
        if (a.fins.empty()) a.fins = {4.8e9};
        Params P = load_params(a.params);
        double vc0 = std::isnan(a.vc) ? P.vc_floor : a.vc;
        P.delay(a.run == "step" && a.band >= 0 && a.band < 8 ? a.band : 0, vc0);  // refuses a start outside the table (DR-3)
        if (P.has_servo && a.servo.empty()) usage("the params carry the servo: --servo lo or hi picks its equilibrium");
        if (!P.has_servo && !a.servo.empty()) usage("--servo: these params carry no servo");
        if (a.servo.empty() && a.servo_start != "zero") usage("--servo-start needs --servo");
        if (!a.ticks.empty() && a.run != "script") usage("--ticks is for --run script");
        if (a.run == "cold") return run_cold(P, a, vc0);
        if (a.run == "wake") return run_wake(P, a, vc0);
        if (a.run == "step") return run_step(P, a);
        if (a.run == "script") return run_script(P, a, vc0);
        if (a.run == "ramp") return run_ramp(P, a, vc0);
        usage("--run must be cold, wake, step, script or ramp");
    } catch (OutOfTable& e) {
        std::fprintf(stderr, "haktap_model: refused: %s\n", e.what());
        return 3;
    } catch (std::exception& e) {
        std::fprintf(stderr, "haktap_model: %s\n", e.what());
        return 2;
    }
}
