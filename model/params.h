// Block figures of one corner, as bench/fit.py writes them (SI units inside the model).
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

// a Vc the line table does not cover (DR-3)
struct OutOfTable : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// piecewise-linear, held at its ends
struct Curve {
    std::vector<double> x, y;
    double at(double v) const;
};

// monotone cubic (Fritsch-Carlson): the line's delay, so Kdl is continuous and keeps its sign
struct MonoCurve {
    std::vector<double> x, y, m;
    void build();
    double at(double v) const;
};

struct Params {
    double vdd, temp_c, vc_floor, vc_top, th_lo, th_hi;
    double c_loop;            // F
    double reset;             // s, detector reset pulse
    double early_off, late_off;  // s, sampler decision offsets (data lead needed)
    double bias_tau;          // s
    double vcrst_tau = 0;     // s; the Vc reset's 1/e time, measured (R4-2): none in the loop bench's fit
    double rail_tau;          // s, the rail servo's direct path: the pump rails' common mode follows Vc
    double rail_wn;           // rad/s, the rail servo's integrating path (0: none)
    double rail_k_up, rail_k_dn;  // 1/V, each pump current's share per volt of its rail's headroom (0: none)
    double rail_c;            // F, the rails' reservoir that the pump's charge comes from (0: none)
    bool has_band[8] = {};    // bands in the tables
    MonoCurve line[8];        // tap0-to-tap8 delay D (s) against Vc
    double line_lo, line_hi;  // Vc range every band covers
    Curve i_up[8], i_dn[8], q_ovl[8];  // A, A, C
    bool has_samplers = true;  // the samplers' offsets: none in the loop bench's fit (logic held)
    bool has_vcrst = true;     // the Vc reset's time: likewise
    bool has_div2 = true;      // div2's restart after standby: likewise
    bool div2_slip = false;    // div2 restarts off its old ckin/2 grid after a hold of some length (R2-3)
    bool has_hold = false;    // the hold table: none in the loop bench's fit (no standby)
    Curve leak, wake_step;    // A into vcap in standby, V at wake
    // the inversion servo's state x: its move of A - B (s) from tp = tn (S-13); none in the loop bench's fit
    bool has_servo = false;
    double servo_a_s = 0;      // share of x_eq - x the servo takes a reference cycle while done
    double servo_pull = 0;     // d8b against p0 per unit of x
    double servo_p0_pull = 0;  // p0 against ckin per unit of x
    double servo_lo = 0, servo_hi = 0;  // x at the range's ends, tp - tn low and high (s)
    double servo_rst_tau = 0;  // s, x's 1/e time toward 0 through the reset switch while vcrst is high
    Curve servo_drift;         // dx/dt (s/s) in standby against x
    std::string source;

    double delay(int band, double vc) const;  // D(band, Vc); throws OutOfTable
};

Params load_params(const std::string& path);

// the tables a share f of the way from a (cold) to b (hot), every entry and every block figure moved
// linearly in temperature: the temperature ramp's approximation between two fitted ends (DR-4). Each
// table's Vc points are the ladder's levels at its temperature, so a point is blended with its partner;
// a and b must have the same bands, points and flags.
Params blend(const Params& a, const Params& b, double f);
