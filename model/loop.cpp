// The loop (the architecture, sections 3 and 5): line, detector, pump, loop capacitor, samplers, vcmon, div2/div16.
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "Vhaktap_logic.h"
#include "verilated.h"

static const double H_AWAKE = 5e-12;     // integration step while the pump can act
static const double H_STBY = 10e-9;      // step of the hold leakage in standby
static const double CLAMP_FLAG = 0.5e-3; // clamp comparators trip this close to their level
static const int N_WAIT = 8;             // reference cycles the detector waits after awake
static const int N_CELLS = 12;           // WS1, WS2, L0..L7, T8, T9: taps 0..9 are cells 2..11

Loop::Loop(const Params& p, double f, bool with_logic, bool div2_slip)
    : P(p), fin(f), Tc(1.0 / f), T(2.0 / f), logic_(with_logic), slip_(div2_slip || p.div2_slip) {
    vc = vb = vr = P.vc_top;
    grid0 = Tc;  // q rises on the odd ckin edges
    if (logic_ && !P.has_samplers) throw std::runtime_error("the logic needs the samplers' offsets, which these params lack");
    if (logic_ && !P.has_vcrst) throw std::runtime_error("the logic needs the Vc reset's time, which these params lack");
    if (logic_ && !P.has_div2) throw std::runtime_error("the logic needs div2's restart, which these params lack");
    if (logic_) {
        ctx_.reset(new VerilatedContext);
        L_.reset(new Vhaktap_logic{ctx_.get()});
        L_->clk = 0;
        L_->stby = 0;
        L_->we = 0;
        L_->addr = 0;
        L_->wdata = 0;
        rst_n_ = true;  // power-up: rst_n falls at t = 0, asserting every flip-flop
        drive_inputs();
        L_->eval();
        rst_n_ = false;
        drive_inputs();
        L_->eval();
        apply();
    }
    push(CK, Tc, 1);
}

Loop::~Loop() {
    if (L_) L_->final();
}

void Loop::preset(int band, double v) {
    preset_mode_ = true;
    preset_.band = band;
    preset_.vcrst = false;
    preset_.pfd_en = false;
    preset_.awake = true;
    st = preset_;
    P.delay(band, v);  // refuses a Vc outside the table
    vc = vb = vr = vc_mid_ = v;
    if (P.has_servo) xs = servo_eq();  // the loop run presets tp - tn at the servo's equilibrium
    push(PFD_EN, 1e-9);
}

void Loop::push(int kind, double when, int a, int b) { evq_.push(Ev{when, seq_++, kind, a, b}); }

double Loop::dscale() const {
    if (t <= r0_ || r1_ <= r0_) return t <= r0_ ? ds0_ : ds1_;
    if (t >= r1_) return ds1_;
    return ds0_ + (ds1_ - ds0_) * (t - r0_) / (r1_ - r0_);
}

// cell delay: an eighth of the tap0-to-tap8 delay at the bias node's level
double Loop::cell_delay() const { return P.delay(st.band, vb) * dscale() / 8; }

// current into C: I_up or -I_dn while one pulse is on; the overlap's net charge spread over the reset pulse.
// Rails off Vc by vr - Vc: up's headroom grows by that, down's shrinks; I_up (1 + k_up (vr - Vc)), I_dn (1 - k_dn (vr - Vc))
double Loop::pump_current() const {
    if (!awake_ || !(up_ || dn_)) return 0;
    int b = st.band;
    if (!P.has_band[b]) throw OutOfTable("band " + std::to_string(b) + " is not in the tables");
    double xu = std::max(P.rail_k_up * (vr - vc), -1.0), xd = std::max(-P.rail_k_dn * (vr - vc), -1.0);
    double iu = P.i_up[b].at(vc), id = P.i_dn[b].at(vc);
    if (up_ && dn_) return P.q_ovl[b].at(vc) / P.reset + iu * xu - id * xd;
    return up_ ? iu * (1 + xu) : -id * (1 + xd);
}

void Loop::advance(double t1) {
    while (t < t1) {
        if (!awake_) {  // standby: vcap alone, hold leakage; Cs holds x but for its drift
            double h = std::min(t1 - t, H_STBY);
            vc += P.leak.at(vc) * h / P.c_loop;
            if (P.has_servo) xs += P.servo_drift.at(xs) * h;
            t += h;
            continue;
        }
        double i = pump_current();
        bool rst = st.vcrst;
        double h = (i == 0 && !rst) ? t1 - t : std::min(t1 - t, H_AWAKE);
        double v0 = vc, v1 = vc + i * h / P.c_loop;
        if (rst) v1 += (P.vc_top - v0) * (1 - std::exp(-h / P.vcrst_tau));
        if (rst && P.has_servo) xs *= std::exp(-h / P.servo_rst_tau);  // the reset switch across Cs
        // the pump is gated at the clamp levels: dn below vc_floor, up above vc_top
        if (v1 > v0 && v1 > P.vc_top) v1 = std::max(v0, P.vc_top);
        if (v1 < v0 && v1 < P.vc_floor) v1 = std::min(v0, P.vc_floor);
        // bias node and pump rails behind their poles, driven by a ramp of Vc over the step
        double s = (v1 - v0) / h, tb = P.bias_tau;
        vb = v0 + s * h - s * tb + (vb - v0 + s * tb) * std::exp(-h / tb);
        rail_step(h, s, i);
        vc = v1;
        t += h;
    }
}

// the rail servo over a step of h with Vc ramping at s and the pump's current i drawn from the reservoirs:
// vr' = (Vc - vr) / tau_r + wr - i / (2 C_r), wr' = wn^2 (Vc - vr). With u = s + i / (2 C_r), e = Vc - vr and
// d = wr - u the system is linear and unforced, [e, d]' = A [e, d], so it is advanced by exp(A h).
void Loop::rail_step(double h, double s, double i) {
    double tr = P.rail_tau, wn2 = P.rail_wn * P.rail_wn;
    double u = s + (P.rail_c > 0 ? i / (2 * P.rail_c) : 0);
    double e = vc - vr;  // vc is still the step's start
    if (wn2 == 0) {      // direct path alone: e tends to u tau_r
        e = u * tr + (e - u * tr) * std::exp(-h / tr);
        vr = vc + s * h - e;
        return;
    }
    double d = wr - u;
    // A = [[-1/tau_r, -1], [wn^2, 0]]: exp(A h) = c I + g (A - mu I), c = exp(mu h) cos(nu h) and
    // g = exp(mu h) sin(nu h) / nu, mu = -1/(2 tau_r), nu^2 = wn^2 - mu^2 (cosh, sinh where nu^2 < 0)
    double mu = -0.5 / tr, nu2 = wn2 - mu * mu, c, g;
    if (nu2 > 0) {
        double w = std::sqrt(nu2), f = std::exp(mu * h);
        c = f * std::cos(w * h);
        g = f * std::sin(w * h) / w;
    } else if (nu2 < 0) {  // overdamped: both exponents mu +- w are negative
        double w = std::sqrt(-nu2), fp = std::exp((mu + w) * h), fm = std::exp((mu - w) * h);
        c = (fp + fm) / 2;
        g = (fp - fm) / (2 * w);
    } else {
        c = std::exp(mu * h);
        g = h * c;
    }
    double e1 = c * e + g * ((-1 / tr - mu) * e - d);
    double d1 = c * d + g * (wn2 * e - mu * d);
    vr = vc + s * h - e1;
    wr = d1 + u;
}

void Loop::run_until(double t_end, const std::function<bool()>& stop) {
    while (!evq_.empty() && evq_.top().t <= t_end) {
        Ev e = evq_.top();
        evq_.pop();
        advance(e.t);
        switch (e.kind) {
            case CK: on_ck(e.a); break;
            case CELL: on_cell(e.a, e.b); break;
            case PFD_RESET:
                if (e.a == gen_) up_ = dn_ = rst_pend_ = false;
                break;
            case PFD_EN:
                preset_.pfd_en = st.pfd_en = true;
                set_active(true);
                break;
        }
        if (stop && stop()) return;
    }
    advance(t_end);
}

// ckin edge n: div2 toggles while enabled (en retimed on ck), and q's rising edges clock div16
void Loop::on_ck(long n) {
    if (!st.awake) {
        div2_stopped_ = true;
        return;
    }
    q_ = !q_;
    n_last_ = n;
    double d = cell_delay() + servo_shift(q_);
    if (!(d > 0)) throw std::runtime_error("the servo's shift of WS1's edge exceeds the cell's delay");
    push(CELL, t + d, 0, q_);
    if (q_) {
        div16_ = (div16_ + 1) & 15;
        if (logic_ && div16_ == 0) clock(true);
        if (logic_ && div16_ == 8) clock(false);
    }
    push(CK, (n + 1) * Tc, (int)(n + 1));
}

static int level_at(const std::deque<std::pair<double, int>>& h, double ts) {
    for (auto it = h.rbegin(); it != h.rend(); ++it)
        if (it->first <= ts) return it->second;
    return 0;
}

void Loop::on_cell(int idx, int level) {
    if (idx + 1 < N_CELLS) {
        double tn = t + cell_delay();
        push(CELL, tn, idx + 1, level);
        // taps 8 and 9 are known when they leave the cell before: the samplers may look a little ahead
        if (idx + 1 == 10 || idx + 1 == 11) {
            auto& h = (idx + 1 == 10) ? tap8_ : tap9_;
            h.emplace_back(tn, level);
            if (h.size() > 8) h.pop_front();
        }
    }
    int tap = idx - 2;
    if (tap == 0 && !level) vc_mid_ = vc;  // half a period before the next pair's p0: before its pulse
    if (tap == 0 && level) on_p0_rise();
    if (tap == 0 && !level && active_ && wait_ >= N_WAIT && !released_) {
        released_ = true;  // on ref's falling edge (the architecture, section 3)
        t_release = t;
    }
    if (tap == 1 && level) on_p1_rise();
    if (tap == 8 && !level) on_d8b_rise();
}

// early = d9b sampled at p0's rise, as the data stood early_offset before it
void Loop::on_p0_rise() {
    if (pending_fb_ >= 0) {
        cycles.push_back({t, pending_fb_ - t, std::fmod(t - grid0 + 64 * T, T), vc_mid_});
        pending_fb_ = -1;
    }
    last_p0_ = t;
    servo_cycle();
    early_ = !level_at(tap9_, t - P.early_off);
    early_n[early_]++;
    if (active_) {
        if (wait_ < N_WAIT) wait_++;
        if (released_) pfd_edge(true);
    }
}

// late = d8 sampled at p1's rise
void Loop::on_p1_rise() {
    late_ = level_at(tap8_, t - P.late_off);
    late_n[late_]++;
}

void Loop::on_d8b_rise() {
    if (last_p0_ >= 0 && t - last_p0_ <= T / 2)
        cycles.push_back({last_p0_, t - last_p0_, std::fmod(last_p0_ - grid0 + 64 * T, T), vc_mid_});
    else
        pending_fb_ = t;
    if (active_ && released_) pfd_edge(false);
}

// tri-state detector: each edge sets its flip-flop; both set start the reset pulse
void Loop::pfd_edge(bool ref) {
    if (rst_pend_) return;
    (ref ? up_ : dn_) = true;
    if (up_ && dn_) {
        rst_pend_ = true;
        push(PFD_RESET, t + P.reset, (int)gen_);
    }
}

// the servo's equilibrium: the range end picked, the largest correction it can be asked for
double Loop::servo_eq() const {
    if (servo_end == SERVO_NONE) throw std::runtime_error("the params carry the servo: pick its equilibrium, lo or hi");
    return servo_end == SERVO_LO ? P.servo_lo : P.servo_hi;
}

// once a reference cycle: the count of eight after awake (the detector's done), then x_eq - x shrinks by a_s
void Loop::servo_cycle() {
    if (!P.has_servo || !awake_) return;
    if (servo_wait_ < N_WAIT) {
        servo_wait_++;
        return;
    }
    xs += P.servo_a_s * (servo_eq() - xs);
}

// WS1's actuator: the edges that make p0 rise move by p0_pull x, the others (d8b's) by (p0_pull + pull) x
double Loop::servo_shift(int level) const {
    if (!P.has_servo) return 0;
    return (level ? P.servo_p0_pull : P.servo_p0_pull + P.servo_pull) * xs;
}

void Loop::set_active(bool on) {
    bool a = on && st.pfd_en && awake_;
    if (a == active_) return;
    active_ = a;
    if (!a) {
        up_ = dn_ = rst_pend_ = released_ = false;
        wait_ = 0;
        gen_++;
    }
}

void Loop::drive_inputs() {
    L_->rst_n = rst_n_;
    L_->stby = stby_;
    L_->early = early_;
    L_->late = late_;
    L_->vc_lo = vc_lo_;
    L_->vc_hi = vc_hi_;
    L_->clamp_lo = awake_ && vc <= P.vc_floor + CLAMP_FLAG;
    L_->clamp_hi = awake_ && vc >= P.vc_top - CLAMP_FLAG;
}

void Loop::clock(bool rise) {
    drive_inputs();
    if (rise && wr_) {
        L_->addr = wr_addr_;
        L_->wdata = wr_data_;
        L_->we = 1;
    }
    L_->clk = rise;
    L_->eval();
    if (rise && wr_) {
        L_->we = 0;
        wr_ = false;
        L_->eval();
    }
    apply();
    if (rise) ticks.push_back({t, (bool)L_->clamp_lo, (bool)L_->clamp_hi, st.locked, st.lost});
    if (rise && awake_) {  // vcmon decides on the clock edge; the logic takes it at the next
        vc_lo_ = vc < P.th_lo;
        vc_hi_ = vc > P.th_hi;
    }
}

// the logic's outputs to the loop; awake's edges open and close the hold switch, bias and div2
void Loop::apply() {
    Status s;
    s.band = L_->band;
    s.vcrst = L_->vcrst;
    s.pfd_en = L_->pfd_en;
    s.sleep = L_->sleep;
    s.asleep = L_->asleep;
    s.awake = L_->awake;
    s.locked = L_->locked;
    s.lost = L_->lost;
    s.cal_fail = L_->cal_fail;
    s.drift = L_->drift;
    s.searching = L_->searching;
    const char* names[] = {"band", "vcrst", "pfd_en", "sleep", "asleep", "awake", "locked", "lost", "cal_fail", "drift", "searching"};
    int olds[] = {st.band, st.vcrst, st.pfd_en, st.sleep, st.asleep, st.awake, st.locked, st.lost, st.cal_fail, st.drift, st.searching};
    int news[] = {s.band, s.vcrst, s.pfd_en, s.sleep, s.asleep, s.awake, s.locked, s.lost, s.cal_fail, s.drift, s.searching};
    bool first = log.empty();
    for (int k = 0; k < 11; k++) {
        if (olds[k] != news[k] || first) {
            char b[96];
            std::snprintf(b, sizeof b, "%.3f %s %d", t * 1e9, names[k], news[k]);
            log.push_back(b);
        }
    }
    if (s.locked && !st.locked) {
        t_locked = t;
        if (t_locked_first < 0) t_locked_first = t;
    }
    if (st.vcrst && !s.vcrst && awake_) vcrst_short = std::max(vcrst_short, (P.vc_top - vc) / (P.vc_top - P.vc_floor));
    bool was = st.awake;
    st = s;
    if (was && !s.awake) {  // standby: hold switch open, bias and detector off
        if (!P.has_hold) throw std::runtime_error("standby needs the hold table, which these params lack");
        awake_ = false;
        t_asleep = t;
        servo_wait_ = 0;  // awake low clears done at once
    } else if (!was && s.awake) {  // wake: hold switch closes with its net step, bias restarts
        awake_ = true;
        t_wake = t;
        vc += P.wake_step.at(vc);
        vb = P.vc_floor;  // bias starting from off, the slowest characterised point
        vr = vc;          // rails at Vc: the wake bench's step holds their restart
        wr = 0;
        last_p0_ = pending_fb_ = -1;
        if (div2_stopped_) {  // div2 restarts in its old parity of ckin/2 (R2-3); a slip (bench or flag): the other
            long n = (long)std::floor(t / Tc) + 2;
            if (((n - n_last_) % 2 == 1) == slip_) n++;
            div2_stopped_ = false;
            push(CK, n * Tc, (int)n);
        }
    }
    set_active(true);
}

void Loop::set_rst_n(bool v) {
    rst_n_ = v;
    drive_inputs();
    L_->eval();
    apply();
}

void Loop::set_stby(bool v) {
    stby_ = v;
    drive_inputs();
    L_->eval();
    apply();
}

void Loop::write_reg(int addr, int data) {
    wr_ = true;
    wr_addr_ = addr;
    wr_data_ = data;
}

int Loop::read_reg(int addr) {
    L_->addr = addr;
    L_->eval();
    return L_->rdata;
}

void Loop::set_dscale(double s) {
    ds0_ = ds1_ = s;
    r0_ = r1_ = t;
}

void Loop::ramp_dscale(double s, double dur) {
    ds0_ = dscale();
    ds1_ = s;
    r0_ = t;
    r1_ = t + dur;
}

void Loop::kick(double dv) { vc += dv; }

double Loop::err_mean(size_t n) const {
    if (cycles.size() < n || n == 0) return NAN;
    double s = 0;
    for (size_t k = cycles.size() - n; k < cycles.size(); k++) s += cycles[k].err;
    return s / n;
}
