// The loop around the logic, event-driven over ckin edges, cell outputs, detector pulses and logic clock edges.
#pragma once
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "params.h"

class Vhaktap_logic;
class VerilatedContext;

// the logic's outputs as the loop sees them
struct Status {
    int band = 0;
    bool vcrst = true, pfd_en = false, sleep = false, asleep = false, awake = true;
    bool locked = false, lost = false, cal_fail = false, drift = false, searching = false;
};

// one reference cycle: p0's rising edge, d8b's offset from it, p0 against the ckin/2 grid, Vc
struct Cycle {
    double t_p0, err, phi0, vc;  // vc: Vc at tap 0's falling edge before the pair, ahead of its pulse
};

// one rising edge of the logic clock: the clamp flags given to the logic, its lock flags after the edge
struct Tick {
    double t;
    bool clamp_lo, clamp_hi, locked, lost;
};

class Loop {
  public:
    Loop(const Params& p, double fin, bool with_logic, bool div2_slip);
    ~Loop();

    void preset(int band, double vc);  // codes held: band, vcrst low, awake, pfd_en high after 1 ns
    void run_until(double t_end, const std::function<bool()>& stop = nullptr);

    void set_rst_n(bool v);
    void set_stby(bool v);
    void write_reg(int addr, int data);  // taken at the next rising clock edge
    int read_reg(int addr);
    void set_dscale(double s);
    void ramp_dscale(double s, double dur);
    void kick(double dv);  // charge step on the loop capacitor

    double err_mean(size_t n) const;
    bool early() const { return early_; }
    bool late() const { return late_; }  // mean d8b - p0 of the last n cycles (s)

    const Params& P;  // read at every use: the temperature ramp blends them anew between run_until calls
    double fin, Tc, T;
    double t = 0, vc, vb, vr, wr = 0;  // Vc, the bias node, the pump rails' common mode, its servo's integral
    Status st;
    std::vector<Cycle> cycles;
    std::vector<Tick> ticks;
    std::vector<std::string> log;  // "t_ns name value" of every output change
    long early_n[2] = {0, 0}, late_n[2] = {0, 0};
    double t_release = -1;     // the detector's last release (s)
    double t_locked = -1;      // locked's last rise
    double t_locked_first = -1;
    double vcrst_short = 0;    // the largest share of [vc_floor, vc_top] below vc_top as vcrst fell
    double t_asleep = -1;      // awake's last fall
    double t_wake = -1;        // awake's last rise
    double grid0;              // a ckin edge on which q rises: the ckin/2 grid
    // the inversion servo (S-13): x, its move of A - B from tp = tn (s), toward the range end servo_end picks
    enum { SERVO_NONE, SERVO_LO, SERVO_HI };
    int servo_end = SERVO_NONE;
    double xs = 0;             // 0 at power-up; the reset switch pulls it there only while vcrst is high
    double servo_eq() const;

  private:
    struct Ev {
        double t;
        long seq;
        int kind, a, b;
        bool operator<(const Ev& o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    enum { CK, CELL, PFD_RESET, PFD_EN };
    void push(int kind, double when, int a = 0, int b = 0);
    void advance(double t1);
    void rail_step(double h, double s, double i);
    double pump_current() const;
    double dscale() const;
    double cell_delay() const;
    void on_ck(long n);
    void on_cell(int idx, int level);
    void on_p0_rise();
    void on_p1_rise();
    void on_d8b_rise();
    void pfd_edge(bool ref);
    void clock(bool rise);
    void drive_inputs();
    void apply();
    void set_active(bool on);
    void servo_cycle();
    double servo_shift(int level) const;

    std::priority_queue<Ev> evq_;
    long seq_ = 0;
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vhaktap_logic> L_;
    bool logic_, slip_;
    // preset codes when there is no logic
    Status preset_;
    bool preset_mode_ = false;
    // analog
    bool awake_ = true;        // hold switch closed, bias on, div2 enabled
    double ds0_ = 1, ds1_ = 1, r0_ = 0, r1_ = 0;
    // div2, div16
    bool q_ = false, div2_stopped_ = false;
    long n_last_ = 0;
    int div16_ = 15;
    // detector
    bool active_ = false, released_ = false, up_ = false, dn_ = false, rst_pend_ = false;
    int wait_ = 0;
    long gen_ = 0;
    int servo_wait_ = 0;       // the detector's count after awake, whose done runs the servo
    // samplers, vcmon, clamp flags
    bool early_ = false, late_ = false, vc_lo_ = false, vc_hi_ = false;
    std::deque<std::pair<double, int>> tap8_, tap9_;
    // logic inputs
    bool rst_n_ = false, stby_ = false, wr_ = false;
    int wr_addr_ = 0, wr_data_ = 0;
    // pairing
    double last_p0_ = -1, pending_fb_ = -1;
    double vc_mid_ = 0;  // Vc at tap 0's last falling edge
};
