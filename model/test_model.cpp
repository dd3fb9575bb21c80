// Known-answer tests for the loop model
#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "loop.h"

using namespace model;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

int passed = 0;
int failed = 0;
std::string cases;

void check(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << '\n';
    }
}

bool near(double value, double expected, double tol)
{
    return std::fabs(value - expected) <= tol;
}

std::string show(double value, double expected)
{
    std::ostringstream text;
    text.precision(10);
    text << "got " << value << ", expected " << expected;
    return text.str();
}

bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const ModelError&) {
        return true;
    }
    return false;
}

std::string typed_text()
{
    std::ifstream in(cases + "/model_params_tt.txt");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Params typed()
{
    return read_params(cases + "/model_params_tt.txt");
}

Table flat(const Table& table, double value)
{
    Table result = table;
    for (double& y : result.y)
        y = value;
    return result;
}

// Typed-in parameters with flat pump tables, so that charges have exact answers
Params flat_pump(double icp)
{
    Params p = typed();
    p.cp_up = flat(p.cp_up, icp);
    p.cp_dn = flat(p.cp_dn, icp);
    p.cp_both = flat(p.cp_both, 0.0);
    p.cp_off = flat(p.cp_off, 0.0);
    return p;
}

double charge(const Params& p, const Loop& loop)
{
    return p.c1 * loop.vc1() + p.c2 * loop.vctrl();
}

Codes quiet_codes()
{
    Codes codes;
    codes.pfd_en = false;
    codes.en = false;
    return codes;
}

// Filter

void test_filter_rc()
{
    Params p = flat_pump(0.0);
    Loop loop(p);
    loop.set_codes(quiet_codes());
    loop.set_filter(0.40, 0.30);
    double t = 5 * ns;
    loop.run_until(t);

    double tau = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2);
    double settled = (p.c1 * 0.30 + p.c2 * 0.40) / (p.c1 + p.c2);
    double expected = settled + (0.40 - settled) * std::exp(-t / tau);
    check(near(loop.vctrl(), expected, 1e-9), "filter relaxes through R1 as an RC", show(loop.vctrl(), expected));
    check(near(charge(p, loop), p.c1 * 0.30 + p.c2 * 0.40, 1e-24), "filter keeps its charge");
}

void test_filter_current()
{
    Params p = flat_pump(0.0);
    double current = 1e-6;
    p.cp_off = flat(p.cp_off, current);
    Loop loop(p);
    loop.set_codes(quiet_codes());
    loop.set_filter(0.30, 0.30);
    double t = 40 * ns;
    loop.run_until(t);

    double tau = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2);
    double difference = current * p.r1 * p.c1 / (p.c1 + p.c2) * (1 - std::exp(-t / tau));
    check(near(loop.vctrl() - loop.vc1(), difference, 1e-9), "held current across R1",
          show(loop.vctrl() - loop.vc1(), difference));
    check(near(charge(p, loop) - 0.30 * (p.c1 + p.c2), current * t, 1e-21), "held current charges the filter",
          show(charge(p, loop) - 0.30 * (p.c1 + p.c2), current * t));
}

// Ring and dividers

void test_ring_frequency()
{
    Params p = flat_pump(0.0);
    p.ring_drive = flat(p.ring_drive, 2e-4);
    Codes codes = quiet_codes();
    codes.en = true;
    codes.band = 5;
    codes.m = 12;
    Loop loop(p);
    loop.set_codes(codes);
    loop.set_filter(0.325, 0.325);
    loop.set_first_fb(1 * ns);
    loop.run_until(40 * ns);

    double frequency = 2e-4 / (p.ring_cap0 + p.ring_cap_bits[0] + p.ring_cap_bits[2]);
    check(near(p.frequency(0.325, 5), frequency, 1.0), "frequency from the fit");
    const auto& edges = loop.fb_edges();
    check(edges.size() >= 5, "fb edges at a flat drive");
    if (edges.size() >= 5) {
        check(near(edges[0], 1 * ns, 1e-16), "first fb edge where placed", show(edges[0], 1 * ns));
        double period = 24.0 / frequency;
        double worst = 0.0;
        for (std::size_t k = 1; k < edges.size(); ++k)
            worst = std::max(worst, std::fabs(edges[k] - edges[k - 1] - period));
        check(worst < 1e-16, "fb period is 2M ring cycles", show(worst, 0.0));
    }
    Loop again(p);
    again.set_codes(codes);
    again.set_filter(0.325, 0.325);
    again.set_first_fb(1 * ns);
    double start = again.phase();
    again.run_until(40 * ns);
    check(near(again.phase() - start, frequency * 40 * ns, 1e-6), "ring phase grows at f",
          show(again.phase() - start, frequency * 40 * ns));
}

// The ring's phase under a moving vctrl, against a fine Runge-Kutta integration of the
// filter and the ring over a strike pulse
void test_ring_integration()
{
    Params p = flat_pump(0.0);
    Codes codes = quiet_codes();
    codes.en = true;
    codes.band = 96;
    codes.m = 16;
    int sign = +1;
    double strike_time = 3 * ns;
    double charge_value = 4 * p.strike_charge();
    Loop loop(p);
    loop.set_codes(codes);
    loop.set_filter(0.30, 0.30);
    loop.set_first_fb(1 * ns);
    loop.add_strike(Strike{strike_time, sign, charge_value});
    double start_phase = loop.phase();
    loop.run_until(30 * ns);

    double h = 0.01 * ps;
    double v2 = 0.30, v1 = 0.30, phase = start_phase, t = 0.0;
    double cap = p.band_cap(96);
    double scale = charge_value / (100 * ps - 10 * ps);
    auto derivative = [&](double time, double a2, double a1, double& d2, double& d1, double& dphase) {
        double age = time - strike_time;
        double current = age > 0 ? scale * (std::exp(-age / (100 * ps)) - std::exp(-age / (10 * ps))) : 0.0;
        double through = (a2 - a1) / p.r1;
        d2 = (current - through) / p.c2;
        d1 = through / p.c1;
        dphase = p.ring_drive(a2) / cap;
    };
    std::vector<double> crossings;
    double target = start_phase + p.frequency(0.30, 96) * (1 * ns - p.div_delay);
    while (t < 30 * ns) {
        double k2[4], k1[4], kp[4];
        derivative(t, v2, v1, k2[0], k1[0], kp[0]);
        derivative(t + h / 2, v2 + h / 2 * k2[0], v1 + h / 2 * k1[0], k2[1], k1[1], kp[1]);
        derivative(t + h / 2, v2 + h / 2 * k2[1], v1 + h / 2 * k1[1], k2[2], k1[2], kp[2]);
        derivative(t + h, v2 + h * k2[2], v1 + h * k1[2], k2[3], k1[3], kp[3]);
        double step_phase = h / 6 * (kp[0] + 2 * kp[1] + 2 * kp[2] + kp[3]);
        if (phase + step_phase >= target) {
            crossings.push_back(t + h * (target - phase) / step_phase + p.div_delay);
            target += 32.0;
        }
        v2 += h / 6 * (k2[0] + 2 * k2[1] + 2 * k2[2] + k2[3]);
        v1 += h / 6 * (k1[0] + 2 * k1[1] + 2 * k1[2] + k1[3]);
        phase += step_phase;
        t += h;
    }
    const auto& edges = loop.fb_edges();
    check(edges.size() == crossings.size() && edges.size() >= 6, "fb edges under a strike, count");
    double worst = 0.0;
    for (std::size_t k = 0; k < std::min(edges.size(), crossings.size()); ++k)
        worst = std::max(worst, std::fabs(edges[k] - crossings[k]));
    check(worst < 0.01 * ps, "fb edges under a strike against Runge-Kutta", show(worst, 0.0));
    double moved = edges.size() > 6 ? (edges[6] - edges[0]) - 6 * 32.0 / p.frequency(0.30, 96) : 0.0;
    check(std::fabs(moved) > 5 * ps, "strike moves the fb edges", show(moved, 0.0));
}

// The same half-period step with every segment capped at 0.1 ps
void test_step_accuracy()
{
    Params p = typed();
    auto edges = [&](double cap) {
        Loop loop(p);
        Codes codes;
        codes.band = lock_band(p, 16);
        codes.m = 16;
        loop.set_codes(codes);
        double v = lock_vctrl(p, codes.band, 16, 0.0, 0.7);
        loop.set_filter(v, v);
        loop.set_window(true);
        loop.set_first_fb(2 * ns);
        loop.set_reference(2 * ns);
        loop.step_reference(8 * ns, 2 * ns);
        if (cap > 0)
            loop.set_max_step(cap);
        loop.run_until(60 * ns);
        return loop.fb_edges();
    };
    auto coarse = edges(0.0);
    auto fine = edges(0.1 * ps);
    double worst = 0.0;
    for (std::size_t k = 0; k < std::min(coarse.size(), fine.size()); ++k)
        worst = std::max(worst, std::fabs(coarse[k] - fine[k]));
    check(coarse.size() == fine.size() && coarse.size() > 10, "half-period step, fb edge count");
    check(worst < 0.01 * ps, "half-period step against 0.1 ps segments", show(worst, 0.0));
}

// PFD and pump

void test_pfd_charge()
{
    double icp = 40e-6;
    Params p = flat_pump(icp);
    p.ring_drive = flat(p.ring_drive, 2e-4);
    for (double offset : {100 * ps, -100 * ps, 30 * ps}) {
        Codes codes;
        codes.band = 96;
        codes.m = 16;
        Loop loop(p);
        loop.set_codes(codes);
        loop.set_filter(0.30, 0.30);
        loop.set_first_fb(2 * ns);
        loop.set_reference(2 * ns - offset);
        double before = charge(p, loop);
        loop.run_until(3.5 * ns);
        double expected = icp * offset;
        check(near(charge(p, loop) - before, expected, 1e-19),
              "PFD charge for fb " + std::to_string(int(std::round(offset / ps))) + " ps late",
              show(charge(p, loop) - before, expected));
    }
}

// Strikes and the compensator

void test_strike_charge()
{
    Params p = flat_pump(0.0);
    for (int sign : {+1, -1}) {
        Loop loop(p);
        loop.set_codes(quiet_codes());
        loop.set_filter(0.30, 0.30);
        loop.add_strike(Strike{1 * ns, sign});
        double before = charge(p, loop);
        loop.run_until(1.05 * ns);
        double early = charge(p, loop) - before;
        loop.run_until(5 * ns);
        double expected = sign * 0.05 * p.c2;
        check(near(charge(p, loop) - before, expected, 1e-6 * std::fabs(expected)),
              "strike charge is 50 mV x C2, sign " + std::to_string(sign), show(charge(p, loop) - before, expected));
        check(std::fabs(early) < 0.5 * std::fabs(expected) && early * sign > 0, "strike charge still arriving at 50 ps");
    }
}

void test_compensator()
{
    Params p = typed();
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    for (int sign : {+1, -1})
        for (int mode = 0; mode < 3; ++mode) {
            bool arm = mode != 1;
            Loop loop(p);
            Codes codes;
            codes.band = band;
            codes.m = 16;
            codes.arm = arm;
            codes.tp = p.trim_p;
            codes.tn = p.trim_n;
            loop.set_codes(codes);
            loop.set_filter(v, v);
            loop.set_window(true);
            loop.set_first_fb(2 * ns);
            loop.set_reference(2 * ns);
            loop.add_strike(Strike{2 * ns + 10 * 4 * ns, sign});
            // the third run is armed but held off from just before the strike
            if (mode == 2)
                loop.at(2 * ns + 10 * 4 * ns - 1 * ns, [](Loop& l) { l.hold_off(true); });
            loop.run_cycles(30);
            const char* names[] = {"armed", "disarmed", "armed and held off"};
            std::string name = std::string(names[mode]) + " strike, sign " + std::to_string(sign);
            long right = sign > 0 ? loop.fires_p() : loop.fires_n();
            long wrong = sign > 0 ? loop.fires_n() : loop.fires_p();
            check(right == (mode == 0 ? 1 : 0) && wrong == 0, name + " fires the right pull once",
                  std::to_string(right) + " and " + std::to_string(wrong));
        }
}

// A reference step to 0.5 ps inside the window keeps inwin, and one to 0.5 ps outside drops it
void test_window_edge_step()
{
    Params p = typed();
    check(near(window_edge_step(p, -2.8 * ps, +1, 0.5 * ps), -2.8 * ps - p.window + 0.5 * ps, 1e-18) &&
              near(window_edge_step(p, -2.8 * ps, -1, 0.5 * ps), -2.8 * ps + p.window - 0.5 * ps, 1e-18),
          "window edge step from a settled -2.8 ps");
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    for (int side : {+1, -1})
        for (double inset : {0.5 * ps, -0.5 * ps}) {
            Loop loop(p);
            Codes codes;
            codes.band = band;
            codes.m = 16;
            loop.set_codes(codes);
            loop.set_filter(v, v);
            loop.set_window(true);
            loop.set_first_fb(2 * ns);
            loop.set_reference(2 * ns + 0.5 * ps);
            loop.run_cycles(2);
            double settled = loop.records().back().error;
            // edge 2 is already scheduled, so the step lands on edge 3
            loop.step_reference(loop.time(), window_edge_step(p, settled, side, inset));
            loop.run_cycles(3);
            const CycleRecord& stepped = loop.records()[3];
            std::string name = "step to " + std::to_string(inset / ps) + " ps inside the window, side " +
                               std::to_string(side);
            check(near(stepped.error, side * (p.window - inset), 0.2 * ps), name + " lands there",
                  show(stepped.error, side * (p.window - inset)));
            check(loop.records()[4].inwin == (inset > 0), name + (inset > 0 ? " keeps inwin" : " drops inwin"));
        }
}

// Pull dynamics

void test_lag()
{
    double tau = 30 * ps;
    double time = 70 * ps;

    // steps both ways, read at the 1/e time
    std::array<double, 2> falling = {1.0, 1.0};
    lag_advance(falling, two_pole_tau(time), time, 0.0, 0.0);
    check(near(falling[1], std::exp(-1.0), 1e-12), "falling step reaches 1/e at its time", show(falling[1], std::exp(-1.0)));
    std::array<double, 2> rising = {-2.0, -2.0};
    lag_advance(rising, two_pole_tau(time), time, 1.0, 1.0);
    check(near(rising[1], 1.0 - 3.0 * std::exp(-1.0), 1e-12), "rising step from below",
          show(rising[1], 1.0 - 3.0 * std::exp(-1.0)));

    // first stage alone, and the second against (1 + x) exp(-x)
    std::array<double, 2> step = {0.0, 0.0};
    lag_advance(step, tau, 2 * tau, 1.0, 1.0);
    check(near(step[0], 1.0 - std::exp(-2.0), 1e-12), "first lag of a step", show(step[0], 1.0 - std::exp(-2.0)));
    check(near(step[1], 1.0 - 3.0 * std::exp(-2.0), 1e-12), "second lag of a step", show(step[1], 1.0 - 3.0 * std::exp(-2.0)));

    // a ramp from rest: y = s (t - 2 tau) + s (2 tau + t) exp(-t / tau)
    double slope = 1e9;
    double t = 3 * tau;
    std::array<double, 2> ramp = {0.0, 0.0};
    lag_advance(ramp, tau, t, 0.0, slope * t);
    double expected = slope * (t - 2 * tau) + slope * (2 * tau + t) * std::exp(-t / tau);
    check(near(ramp[1], expected, 1e-12), "ramp through both lags", show(ramp[1], expected));

    // the ramp taken in 7 pieces lands on the same value
    std::array<double, 2> pieces = {0.0, 0.0};
    for (int k = 0; k < 7; ++k)
        lag_advance(pieces, tau, t / 7, slope * t * k / 7, slope * t * (k + 1) / 7);
    check(near(pieces[1], expected, 1e-12), "ramp in pieces", show(pieces[1], expected));

    std::array<double, 2> none = {0.5, 0.5};
    lag_advance(none, 0.0, 1 * ps, 0.2, 0.3);
    check(none[0] == 0.3 && none[1] == 0.3, "no lag follows the input");
}

void test_pull_static()
{
    Params p = typed();
    for (double& y : p.pull_n.y)
        y *= 0.5;
    check(near(p.pull_static(0, 0.025), 30e-6, 1e-12), "pull p above zero", show(p.pull_static(0, 0.025), 30e-6));
    check(near(p.pull_static(1, -0.025), 15e-6, 1e-12), "pull n below zero", show(p.pull_static(1, -0.025), 15e-6));
    check(p.pull_static(0, -0.02) == p.pull_p(0.0), "pull p cut off below zero");
    check(p.pull_static(1, 0.02) == p.pull_n(0.0), "pull n cut off above zero");
    check(p.pull_static(0, 0.2) == p.pull_p(0.1) && p.pull_static(1, -0.2) == p.pull_n(0.1), "pulls saturate past the table");

    // a filter placed across R1 starts with the pulls' gates settled, and they follow it down
    Loop loop(p);
    loop.set_codes(quiet_codes());
    loop.set_filter(0.33, 0.30);
    check(near(loop.pull_gate_p(), 36e-6, 1e-12) && loop.pull_gate_n() == p.pull_n(0.0), "pull gates start settled",
          show(loop.pull_gate_p(), 36e-6));

    // the difference relaxes as exp(-t / T), which two lags of tau pass as x / (1 - tau / T)^2
    loop.set_max_step(5 * ps);
    loop.run_until(1 * ns);
    double relax = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2);
    double tau = two_pole_tau(p.pull_tau[0]);
    double difference = loop.vctrl() - loop.vc1();
    double expected = 1.2e-3 * difference / ((1 - tau / relax) * (1 - tau / relax));
    check(difference > 0.02 && near(loop.pull_gate_p(), expected, 1e-3 * expected), "pull gate lags a falling difference",
          show(loop.pull_gate_p(), expected));
}

// A falling pull's lag, on pull tables straight in the difference (1 uA a mV) so that the steps'
// 1/e levels are 8 + 22 / e and 3 + 5 / e uA
void test_pull_fall_tau()
{
    Params p = typed();
    for (Table* table : {&p.pull_p, &p.pull_n})
        for (std::size_t k = 0; k < table->x.size(); ++k)
            table->y[k] = 1e-3 * table->x[k];
    p.pull_steps = {0.03, 0.008, 0.003};
    p.pull_tau = {60 * ps, 50 * ps};
    p.pull_tau_low = {120 * ps, 200 * ps};
    double high = 8e-6 + 22e-6 / std::exp(1.0);
    double low = 3e-6 + 5e-6 / std::exp(1.0);
    for (int side : {0, 1}) {
        std::string name = side == 0 ? "pull p" : "pull n";
        double fast = p.pull_tau[side], slow = p.pull_tau_low[side];
        check(near(p.pull_fall_tau(side, high), fast, 1e-3 * ps) && near(p.pull_fall_tau(side, 40e-6), fast, 1e-3 * ps),
              name + " falls at pull_tau from the upper 1/e level up", show(p.pull_fall_tau(side, high), fast));
        check(near(p.pull_fall_tau(side, low), slow, 1e-3 * ps), name + " falls at pull_tau_low at the lower 1/e level",
              show(p.pull_fall_tau(side, low), slow));
        double power = std::log(slow / fast) / std::log(high / low);
        double expected = fast * std::pow(high / 1e-6, power);
        check(near(p.pull_fall_tau(side, 1e-6), expected, 1e-3 * ps), name + " lag follows a power of the current",
              show(p.pull_fall_tau(side, 1e-6), expected));
        check(p.pull_fall_tau(side, 1e-9) == p.pull_fall_tau(side, 0.1 * low), name + " lag held below a tenth");
    }
    Params faster = p;
    faster.pull_tau_low = {30 * ps, 30 * ps};
    check(faster.pull_fall_tau(0, 1e-6) == 60 * ps, "a faster low step leaves the lag at pull_tau");

    // the slower lag holds a falling gate up and leaves a rising one alone; a small R1 lets the
    // difference fall within 0.2 ns
    p.r1 = 1e3;
    auto gate = [](const Params& q, double vctrl, double vc1, bool strike) {
        Loop loop(q);
        loop.set_codes(quiet_codes());
        loop.set_filter(vctrl, vc1);
        loop.set_max_step(2 * ps);
        if (strike)
            loop.add_strike(Strike{0.1 * ns, +1});
        loop.run_until(strike ? 0.16 * ns : 0.4 * ns);
        return loop.pull_gate_p();
    };
    Params equal = p;
    equal.pull_tau_low = p.pull_tau;
    check(gate(p, 0.308, 0.30, false) > 1.5 * gate(equal, 0.308, 0.30, false), "falling gate held up at low current",
          show(gate(p, 0.308, 0.30, false), gate(equal, 0.308, 0.30, false)));
    check(gate(p, 0.30, 0.30, true) == gate(equal, 0.30, 0.30, true), "rising gate takes pull_tau");
}

// The charge a pull's source node drains into vctrl as its switch opens, p and n unequal
void test_switch_kick()
{
    Params p = typed();
    for (int sign : {+1, -1}) {
        double charges[2];
        for (int kicked = 0; kicked < 2; ++kicked) {
            Params q = p;
            q.switch_kick = kicked ? std::array<double, 2>{0.1e-15, 0.25e-15} : std::array<double, 2>{0.0, 0.0};
            Loop loop(q);
            Codes codes = quiet_codes();
            codes.arm = true;
            codes.tp = q.trim_p;
            codes.tn = q.trim_n;
            loop.set_codes(codes);
            loop.set_filter(0.325, 0.325);
            loop.set_window(true);
            loop.add_strike(Strike{1 * ns, sign});
            loop.run_until(6 * ns);
            check((sign > 0 ? loop.fires_p() : loop.fires_n()) == 1 && !loop.fire_p() && !loop.fire_n(),
                  "struck pull fires once and releases, sign " + std::to_string(sign));
            charges[kicked] = charge(q, loop);
        }
        double expected = sign > 0 ? -0.1e-15 : 0.25e-15;
        check(near(charges[1] - charges[0], expected, 1e-3 * std::fabs(expected)),
              "release kick drains the source node into vctrl, sign " + std::to_string(sign),
              show(charges[1] - charges[0], expected));
    }
}

// Times at which fire and the pull current's switch change, scanned in 0.25 ps steps around a strike
struct SwitchTimes {
    double fire_on = -1, fire_off = -1, switch_on = -1, switch_off = -1;
};

SwitchTimes switch_times(const Params& p, int sign)
{
    int band = lock_band(p, 16);
    Loop loop(p);
    Codes codes;
    codes.band = band;
    codes.m = 16;
    codes.arm = true;
    codes.tp = p.trim_p;
    codes.tn = p.trim_n;
    loop.set_codes(codes);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    loop.set_filter(v, v);
    loop.set_window(true);
    loop.set_first_fb(2 * ns);
    loop.set_reference(2 * ns);
    double strike = 2 * ns + 10 * 4 * ns;
    loop.add_strike(Strike{strike, sign});
    SwitchTimes times;
    bool fire = false, on = false;
    for (double t = strike; t < strike + 2 * ns; t += 0.25 * ps)
        loop.at(t, [&, sign](Loop& l) {
            bool fire_now = sign > 0 ? l.fire_p() : l.fire_n();
            bool on_now = sign > 0 ? l.pull_switched_p() : l.pull_switched_n();
            if (fire_now != fire)
                (fire_now ? times.fire_on : times.fire_off) = l.time();
            if (on_now != on)
                (on_now ? times.switch_on : times.switch_off) = l.time();
            fire = fire_now;
            on = on_now;
        });
    loop.run_until(strike + 2 * ns);
    return times;
}

void test_pull_switch()
{
    Params p = typed();
    p.switch_on = {40 * ps, 15 * ps};
    p.switch_off = {3 * ps, 11 * ps};
    for (int sign : {+1, -1}) {
        SwitchTimes times = switch_times(p, sign);
        int side = sign > 0 ? 0 : 1;
        std::string name = sign > 0 ? "pull p" : "pull n";
        bool seen = times.fire_on > 0 && times.fire_off > 0 && times.switch_on > 0 && times.switch_off > 0;
        check(seen, name + " fires and releases within 2 ns of the strike");
        if (!seen)
            continue;
        check(near(times.switch_on - times.fire_on, p.switch_on[side], 0.3 * ps), name + " switches on after fire",
              show(times.switch_on - times.fire_on, p.switch_on[side]));
        check(near(times.switch_off - times.fire_off, p.switch_off[side], 0.3 * ps), name + " switches off after fire",
              show(times.switch_off - times.fire_off, p.switch_off[side]));
    }
}

// Parameters and tables

void test_params()
{
    check(!throws([] { typed(); }), "typed-in parameters read");
    check(throws([] { read_params(cases + "/model_params_none.txt"); }), "missing params file fails");
    check(throws([] { read_params(cases + "/model_params_garbled.txt"); }), "garbled params file fails");

    std::string text = typed_text();
    auto variant = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        auto at = changed.find(from);
        if (at == std::string::npos)
            return false;
        changed.replace(at, from.size(), to);
        std::istringstream in(changed);
        return throws([&] { parse_params(in, "variant"); });
    };
    check(variant("lpf.c2 = 2.2e-13", ""), "missing name fails");
    check(variant("lpf.c2 = 2.2e-13", "lpf.c2 = 2.2e-13x"), "unparsed number fails");
    check(variant("lpf.c2 = 2.2e-13", "lpf.c2 2.2e-13"), "line without '=' fails");
    check(variant("comp.thr_p = 0.0053 0.0053", "comp.thr_p = 0.0053"), "short list fails");
    check(variant("cp.i_off = ", "cp.i_off = 0 "), "table of the wrong length fails");
    check(variant("lpf.r1 = 13400", "lpf.r1 = 13400\nlpf.r1 = 13400"), "repeated name fails");
    check(variant("comp.thr_n = -0.0053 -0.0053", "comp.thr_n = 0.0053 -0.0053"), "threshold of the wrong sign fails");
    check(variant("comp.pull_tau = 7e-11 6.5e-11", "comp.pull_tau = 7e-11"), "one pull lag fails");
    check(variant("comp.switch_on = 4.5e-11 1.5e-11", "comp.switch_on = -4.5e-11 1.5e-11"), "negative switch delay fails");
    check(variant("comp.pull_steps = 0.03 0.008 0.003", "comp.pull_steps = 0.03 0.003 0.008"), "rising pull steps fail");
    check(variant("comp.pull_steps = 0.03 0.008 0.003", "comp.pull_steps = 0.03 0.008"), "two pull steps fail");
    check(variant("comp.switch_kick = 0 0", "comp.switch_kick = 0"), "one switch kick fails");

    Params read = typed();
    check(read.pull_tau[0] == 7e-11 && read.pull_tau[1] == 6.5e-11 && read.switch_on[0] == 4.5e-11 &&
              read.switch_off[1] == 1.1e-11,
          "pull dynamics read in p, n order");
    for (const char* name : {"comp.pull_tau", "comp.switch_on", "comp.switch_off", "comp.pull_tau_low",
                             "comp.pull_steps", "comp.switch_kick"}) {
        std::string without = text;
        auto at = without.find(name);
        without.erase(at, without.find('\n', at) - at + 1);
        std::istringstream in(without);
        check(throws([&] { parse_params(in, "without"); }), std::string("missing ") + name + " fails");
    }
}

void test_table_range()
{
    Params p = typed();
    check(throws([&] { p.cp_up(-0.01); }), "pump table below 0 V fails");
    check(throws([&] { p.cp_up(0.71); }), "pump table above vdd fails");
    check(throws([&] { p.pull_p(0.11); }), "pull table past 0.1 V fails");
    check(!throws([&] { p.cp_up(0.7); }), "pump table at vdd reads");
    check(near(p.cp_up(0.575), 0.5 * (p.cp_up(0.55) + p.cp_up(0.6)), 1e-15), "table interpolates");

    Params pushed = flat_pump(0.0);
    pushed.cp_off = flat(pushed.cp_off, 50e-6);
    Loop loop(pushed);
    loop.set_codes(quiet_codes());
    loop.set_filter(0.6, 0.6);
    check(throws([&] { loop.run_until(100 * ns); }), "vctrl pushed past its table stops the model");
}

// Whole loop and its linearisation

void test_lock()
{
    Params p = typed();
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    check(near(p.frequency(v, band), 8e9, 1.0), "lock point runs at 8 GHz");
    Loop loop(p);
    Codes codes;
    codes.band = band;
    codes.m = 16;
    loop.set_codes(codes);
    loop.set_filter(v, v);
    loop.set_first_fb(2 * ns);
    loop.set_reference(2 * ns + 100 * ps);
    loop.run_cycles(64);
    const auto& records = loop.records();
    check(records.size() == 64 && near(records[0].error, -100 * ps, 0.01 * ps), "lock run starts 100 ps late");
    int last = -1;
    for (const auto& record : records)
        if (std::fabs(record.error) >= 5 * ps)
            last = int(record.cycle);
    // the transistor lock run at tt settles in 36 cycles
    check(last + 1 >= 33 && last + 1 <= 39, "lock settles near the transistor run's 36 cycles",
          std::to_string(last + 1));

    // 63.5 degrees without the sampling delay, less 5.7 for 2 ns at 7.9 MHz
    LinearLoop linear{37.5e-6, 3.2e9, 32, 13.4e3, 4.5e-12, 0.22e-12, 4e-9};
    check(near(linear.phase_margin_deg(), 57.8, 1.0), "phase margin of the first loop",
          show(linear.phase_margin_deg(), 57.8));
    check(near(linear.unity_hz(), 7.9e6, 0.3e6), "crossover of the first loop", show(linear.unity_hz(), 7.9e6));
    LinearLoop weaker = linear;
    weaker.icp *= 0.5;
    check(weaker.unity_hz() < linear.unity_hz() && weaker.settling_cycles(100 * ps, 5 * ps) >
                                                       linear.settling_cycles(100 * ps, 5 * ps),
          "half the pump current is slower");
}

// The margin against the filter's own phase at the crossover less w T / 2
void test_sampling_delay()
{
    const double pi = 3.14159265358979323846;
    for (double kvco : {3.2e9, 6.5e9}) {
        LinearLoop linear{40e-6, kvco, 32, 13.4e3, 4.5e-12, 0.22e-12, 4e-9};
        double w = 2 * pi * linear.unity_hz();
        double pole = linear.r1 * linear.c1 * linear.c2 / (linear.c1 + linear.c2);
        double filter = std::atan(w * linear.r1 * linear.c1) - std::atan(w * pole);
        double expected = (filter - w * 2e-9) * 180.0 / pi;
        std::string at = " at " + std::to_string(kvco / 1e9) + " GHz/V";
        check(near(linear.phase_margin_deg(), expected, 0.05), "margin includes half a period of delay" + at,
              show(linear.phase_margin_deg(), expected));

        // a delay of a whole period, or none, moves the margin by w T / 2 either way
        LinearLoop slower = linear;
        slower.period = 8e-9;
        double shift = linear.phase_margin_deg() - slower.phase_margin_deg();
        check(near(shift, w * 2e-9 * 180.0 / pi, 0.05) && near(slower.unity_hz(), linear.unity_hz(), 1.0),
              "doubling the period doubles the delay's phase, not the crossover" + at,
              show(shift, w * 2e-9 * 180.0 / pi));
        check(linear.open_loop_phase_deg(linear.unity_hz()) < -180.0 + filter * 180.0 / pi - 1.0,
              "the delay lags the phase" + at);
    }

    // past -180 degrees the phase keeps falling instead of folding back
    LinearLoop linear{40e-6, 3.2e9, 32, 13.4e3, 4.5e-12, 0.22e-12, 4e-9};
    double w = 2 * pi * 200e6;
    double pole = linear.r1 * linear.c1 * linear.c2 / (linear.c1 + linear.c2);
    double expected = -180.0 + (std::atan(w * linear.r1 * linear.c1) - std::atan(w * pole) - w * 2e-9) * 180.0 / pi;
    check(expected < -270.0 && near(linear.open_loop_phase_deg(200e6), expected, 0.01), "delay's phase is unwrapped",
          show(linear.open_loop_phase_deg(200e6), expected));
}

// Noise

// Proportional gain alone (C1 huge, C2 negligible) and no sampling delay give G = f_c / (j f), so
// each source's integral has a closed form
LinearLoop first_order_loop()
{
    LinearLoop loop{40e-6, 5e9, 32, 1e4, 1.0, 1e-30, 4e-9};
    loop.sampled = false;
    return loop;
}

Noise noise_of(double ring_white, double ring_flicker, double cp_white, double cp_flicker, double temp_k)
{
    Noise noise;
    noise.f0 = 8e9;
    noise.ring_white = ring_white;
    noise.ring_flicker = ring_flicker;
    noise.cp_white = cp_white;
    noise.cp_flicker = cp_flicker;
    noise.temp_k = temp_k;
    return noise;
}

bool relative(double value, double expected, double tol)
{
    return std::fabs(value - expected) <= tol * std::fabs(expected);
}

void test_jitter_closed_form()
{
    const double pi = 3.14159265358979323846;
    const double boltzmann = 1.380649e-23;
    LinearLoop loop = first_order_loop();
    double carrier = loop.n / loop.period;
    double fc = loop.icp * loop.kvco * loop.r1 / (2 * pi * loop.n);
    auto arcs = [fc](double low, double high) { return std::atan(high / fc) - std::atan(low / fc); };
    auto seconds = [&](double variance) { return std::sqrt(variance) / (2 * pi * carrier); };
    double on = 40 * ps;

    // white FM ring: a / f^2 x f^2 / (f^2 + fc^2)
    double a = 400.0;
    Noise ring = noise_of(a, 0.0, 0.0, 0.0, 0.0);
    double expected = seconds(a / fc * arcs(10e3, 125e6));
    Jitter got = integrated_jitter(loop, ring, on, 10e3, 125e6);
    check(relative(got.ring, expected, 1e-4) && got.cp == 0 && got.r1 == 0, "white FM ring in a first-order loop",
          show(got.ring, expected));
    check(relative(got.total, got.ring, 1e-12), "total of the ring alone");

    // the upper limit matters
    double narrow = seconds(a / fc * arcs(10e3, 20e6));
    Jitter narrower = integrated_jitter(loop, ring, on, 10e3, 20e6);
    check(relative(narrower.ring, narrow, 1e-4) && narrow < 0.9 * expected, "ring integrated to 20 MHz",
          show(narrower.ring, narrow));

    // flicker FM: b / (f (f^2 + fc^2)), whose integral grows as the lower limit falls
    double b = 4e8;
    Noise flicker = noise_of(0.0, b, 0.0, 0.0, 0.0);
    auto flicker_variance = [&](double low, double high) {
        auto primitive = [&](double f) { return (std::log(f) - 0.5 * std::log(f * f + fc * fc)) * b / (fc * fc); };
        return primitive(high) - primitive(low);
    };
    for (double low : {10e3, 1e3}) {
        double want = seconds(flicker_variance(low, 125e6));
        double have = integrated_jitter(loop, flicker, on, low, 125e6).ring;
        check(relative(have, want, 1e-4), "flicker FM ring from " + std::to_string(int(low)) + " Hz", show(have, want));
    }
    check(seconds(flicker_variance(1e3, 125e6)) > 1.1 * seconds(flicker_variance(10e3, 125e6)),
          "flicker's integral depends on the lower limit");

    // white pump: (2 pi N / Icp)^2 x S on / T x fc^2 / (f^2 + fc^2)
    double s = 1e-23;
    Noise pump = noise_of(0.0, 0.0, s, 0.0, 0.0);
    double gain = 2 * pi * loop.n / loop.icp;
    double want_cp = seconds(gain * gain * s * on / loop.period * fc * arcs(10e3, 125e6));
    Jitter pumped = integrated_jitter(loop, pump, on, 10e3, 125e6);
    check(relative(pumped.cp, want_cp, 1e-4) && pumped.ring == 0, "white pump over its reset pulse",
          show(pumped.cp, want_cp));
    Jitter longer = integrated_jitter(loop, pump, 2 * on, 10e3, 125e6);
    check(relative(longer.cp, std::sqrt(2.0) * want_cp, 1e-4), "twice the reset pulse, sqrt 2 the pump's jitter",
          show(longer.cp, std::sqrt(2.0) * want_cp));

    // R1: 4 k T R1 x Kvco^2 / (f^2 + fc^2)
    Noise resistor = noise_of(0.0, 0.0, 0.0, 0.0, 300.0);
    double want_r1 = seconds(4 * boltzmann * 300.0 * loop.r1 * loop.kvco * loop.kvco / fc * arcs(10e3, 125e6));
    Jitter thermal = integrated_jitter(loop, resistor, on, 10e3, 125e6);
    check(relative(thermal.r1, want_r1, 1e-4) && thermal.ring == 0 && thermal.cp == 0, "R1's thermal noise",
          show(thermal.r1, want_r1));

    // the ring's noise taken at 4 GHz is referred to the loop's 8 GHz
    Noise lower = ring;
    lower.f0 = 4e9;
    check(relative(integrated_jitter(loop, lower, on, 10e3, 125e6).ring, 2 * got.ring, 1e-9),
          "ring noise scales with the square of its frequency");
    check(throws([&] { integrated_jitter(loop, ring, on, 125e6, 10e3); }), "band running downwards fails");
}

// On the typed-in loop with its sampling delay: a factor of 2 in each PSD shows as sqrt 2
void test_jitter_scaling()
{
    Params p = typed();
    Noise noise = checked_noise(p);
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    LinearLoop loop{0.5 * (p.cp_up(v) + p.cp_dn(v)), p.gain(v, band), 32, p.r1, p.c1, p.c2, p.ref_period};
    Jitter base = integrated_jitter(loop, noise, p.pfd_reset, 10e3, 125e6);
    check(base.ring > 0 && base.cp > 0 && base.r1 > 0, "every source adds jitter");
    check(relative(base.total * base.total, base.ring * base.ring + base.cp * base.cp + base.r1 * base.r1, 1e-9),
          "sources add in power");

    Noise doubled = noise;
    doubled.ring_white *= 2;
    doubled.ring_flicker *= 2;
    doubled.cp_white *= 2;
    doubled.cp_flicker *= 2;
    doubled.temp_k *= 2;
    Jitter twice = integrated_jitter(loop, doubled, p.pfd_reset, 10e3, 125e6);
    check(relative(twice.ring, std::sqrt(2.0) * base.ring, 1e-9) && relative(twice.cp, std::sqrt(2.0) * base.cp, 1e-9) &&
              relative(twice.r1, std::sqrt(2.0) * base.r1, 1e-9),
          "twice each PSD gives sqrt 2 the jitter", show(twice.ring / base.ring, std::sqrt(2.0)));

    // L(f) of -95 dBc/Hz is S_phi = 2 x 10^-9.5
    check(near(dbc(2 * std::pow(10.0, -9.5)), -95.0, 1e-9), "L(f) from S_phi");
    PhaseNoise far = output_phase_noise(loop, noise, p.pfd_reset, 1e9);
    check(near(far.ring, noise.ring_white / 1e18 + noise.ring_flicker / 1e27, 0.2 * far.ring),
          "far from the loop the ring runs free");
}

void test_noise_keys()
{
    check(!throws([] { checked_noise(typed()); }), "typed-in noise keys read");
    std::string text = typed_text();
    for (const char* name : {"noise.f0", "noise.ring_white", "noise.ring_flicker", "noise.cp_white", "noise.cp_flicker",
                             "noise.temp_k"}) {
        std::string without = text;
        auto at = without.find(name);
        without.erase(at, without.find('\n', at) - at + 1);
        std::istringstream in(without);
        Params p = parse_params(in, "without");
        check(throws([&] { checked_noise(p); }), std::string("missing ") + name + " fails");
        for (const char* value : {" = 0\n", " = -1\n", " = nan\n", " = 1 2\n"}) {
            std::istringstream bad(without + name + value);
            check(throws([&] { parse_params(bad, "bad"); }), std::string(name) + value + " fails");
        }
    }
    Params read = typed();
    check(read.static_offset.x.size() == 3 && near(read.static_offset(0.325), 1.2e-13, 1e-18), "static offset table read");
    std::string changed = text;
    auto at = changed.find("cp.static_offset = ");
    changed.replace(at, changed.find('\n', at) - at, "cp.static_offset = 1.6e-13 1.2e-13");
    std::istringstream short_table(changed);
    check(throws([&] { parse_params(short_table, "short"); }), "static offset of the wrong length fails");
}

// One-sided PSD of x sampled at rate, averaged over Hann-windowed halves that overlap by half
std::vector<double> welch(const std::vector<double>& x, double rate, std::size_t length)
{
    const double pi = 3.14159265358979323846;
    std::vector<double> window(length), sum(length / 2 + 1, 0.0);
    double power = 0.0;
    for (std::size_t k = 0; k < length; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * k / length);
        power += window[k] * window[k];
    }
    int segments = 0;
    for (std::size_t start = 0; start + length <= x.size(); start += length / 2) {
        std::vector<std::complex<double>> data(length);
        for (std::size_t k = 0; k < length; ++k)
            data[k] = x[start + k] * window[k];
        // radix-2 FFT
        for (std::size_t i = 1, j = 0; i < length; ++i) {
            std::size_t bit = length >> 1;
            for (; j & bit; bit >>= 1)
                j ^= bit;
            j ^= bit;
            if (i < j)
                std::swap(data[i], data[j]);
        }
        for (std::size_t size = 2; size <= length; size <<= 1) {
            std::complex<double> turn = std::polar(1.0, -2 * pi / size);
            for (std::size_t i = 0; i < length; i += size) {
                std::complex<double> w = 1.0;
                for (std::size_t k = 0; k < size / 2; ++k) {
                    std::complex<double> u = data[i + k], v = data[i + k + size / 2] * w;
                    data[i + k] = u + v;
                    data[i + k + size / 2] = u - v;
                    w *= turn;
                }
            }
        }
        for (std::size_t k = 0; k <= length / 2; ++k)
            sum[k] += std::norm(data[k]) * (k == 0 || k == length / 2 ? 1.0 : 2.0) / (rate * power);
        ++segments;
    }
    for (double& value : sum)
        value /= segments;
    return sum;
}

// The ring's per-cycle frequency offsets, accumulated into phase, against the PSD they were built
// from: each octave from 20 kHz to 40 MHz within 1 dB (2^20 cycles at 4 ns)
void test_ring_noise_psd()
{
    const double pi = 3.14159265358979323846;
    double period = 4e-9;
    for (double corner : {1e6, 1e-3}) {
        double a = 316.2;
        Noise noise = noise_of(a, a * corner, 1e-23, 1e-17, 300.0);
        CycleNoise source(noise, 8e9, period, 40e-12, 1e4, 7);
        std::size_t count = std::size_t(1) << 20;
        std::vector<double> steps(count);
        for (double& step : steps)
            step = 2 * pi * source.ring_offset_hz() * period;
        std::size_t length = std::size_t(1) << 16;
        std::vector<double> psd = welch(steps, 1 / period, length);
        double bin = 1 / (period * length);
        double worst = 0.0;
        for (double low = 20e3; low < 40e6; low *= 2) {
            double measured = 0.0, target = 0.0;
            for (std::size_t k = std::size_t(std::ceil(low / bin)); k * bin < 2 * low; ++k) {
                double f = k * bin;
                // a step held for a period, sampled at its end: |1 - z^-1|^2 against S_phi
                double shape = 4 * std::pow(std::sin(pi * f * period), 2);
                measured += psd[k];
                target += shape * (a / (f * f) + a * corner / (f * f * f));
            }
            worst = std::max(worst, std::fabs(10 * std::log10(measured / target)));
        }
        check(worst < 1.0, "ring phase noise PSD within 1 dB from 20 kHz to 40 MHz, flicker corner " +
                               std::to_string(corner) + " Hz",
              show(worst, 0.0));
    }

    // per-cycle pump charge and R1 voltage
    Noise noise = noise_of(316.2, 3.162e8, 1e-23, 1e-30, 300.0);
    CycleNoise source(noise, 8e9, period, 40e-12, 1e4, 3);
    double charge = 0.0, volts = 0.0;
    int count = 200000;
    for (int k = 0; k < count; ++k) {
        double q = source.pump_charge(), v = source.r1_volts();
        charge += q * q;
        volts += v * v;
    }
    double want_charge = 1e-23 / 2 * 40e-12, want_volts = 2 * 1.380649e-23 * 300.0 * 1e4 / period;
    check(relative(charge / count, want_charge, 0.02), "pump charge variance is S / 2 x on time",
          show(charge / count, want_charge));
    check(relative(volts / count, want_volts, 0.02), "R1 voltage variance is 2 k T R1 / T", show(volts / count, want_volts));
}

// Fixed codes at the lock point, the loop locked
void start_at_lock(Loop& loop, const Params& p)
{
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    Codes codes;
    codes.band = band;
    codes.m = 16;
    loop.set_codes(codes);
    loop.set_filter(v, v);
    loop.set_window(true);
    loop.set_first_fb(2 * ns);
    loop.set_reference(2 * ns);
}

double mean_error(const Loop& loop, std::size_t last)
{
    const auto& records = loop.records();
    double sum = 0.0;
    for (std::size_t k = records.size() - last; k < records.size(); ++k)
        sum += records[k].error;
    return sum / last;
}

void test_pfd_skew()
{
    Params p = typed();
    double settled[2];
    for (int k = 0; k < 2; ++k) {
        Loop loop(p);
        start_at_lock(loop, p);
        loop.set_pfd_skew(k ? 1 * ps : -0.5 * ps);
        loop.run_cycles(400);
        settled[k] = mean_error(loop, 100);
    }
    check(near(settled[0] - settled[1], 1.5 * ps, 0.01 * ps), "dn's skew moves the settled error the other way",
          show(settled[0] - settled[1], 1.5 * ps));
    Loop loop(p);
    start_at_lock(loop, p);
    check(throws([&] { loop.set_pfd_skew(-p.pfd_delay); }), "skew that cancels dn's delay fails");

    // a skew in the parameters reaches every loop built from them
    Params skewed = p;
    skewed.pfd_skew = 1 * ps;
    Loop from_params(skewed);
    start_at_lock(from_params, skewed);
    from_params.run_cycles(400);
    check(near(mean_error(from_params, 100), settled[1], 0.01 * ps), "the parameters' skew is the loop's",
          show(mean_error(from_params, 100), settled[1]));
}

// The loop's phase error at the PFD under its device noise, against S_phi of the linearised loop
// integrated from 1 / (the run) to f_ref / 2: within 10 % on the typed-in loop, both sources
// scaled so that each dominates in turn
void test_noise_in_loop()
{
    const double pi = 3.14159265358979323846;
    Params p = typed();
    Noise noise = checked_noise(p);
    int band = lock_band(p, 16);
    double v = lock_vctrl(p, band, 16, 0.0, 0.7);
    LinearLoop linear{0.5 * (p.cp_up(v) + p.cp_dn(v)), p.gain(v, band), 32, p.r1, p.c1, p.c2, p.ref_period};
    const long cycles = 20000;
    for (int mix = 0; mix < 2; ++mix) {
        Noise scaled = noise;
        (mix ? scaled.temp_k : scaled.ring_white) *= 100;
        Loop loop(p);
        start_at_lock(loop, p);
        loop.run_cycles(100);
        loop.set_noise(scaled, 5);
        loop.run_cycles(200);
        loop.keep_records(false);
        double sum = 0.0, square = 0.0;
        long count = 0;
        loop.on_cycle([&](Loop&, const CycleRecord& record) {
            sum += record.error;
            square += record.error * record.error;
            ++count;
        });
        loop.run_cycles(cycles);
        double mean = sum / count;
        double rms = std::sqrt(square / count - mean * mean);
        Jitter jitter = integrated_jitter(linear, scaled, p.pfd_reset, 1 / (cycles * p.ref_period), 0.5 / p.ref_period);
        std::string name = mix ? "R1" : "ring";
        check(relative(rms, jitter.total, 0.10), "time-domain phase error against the linear loop, " + name + " noise",
              show(rms, jitter.total));
        (void)pi;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases";
    const std::pair<const char*, void (*)()> tests[] = {
        {"filter_rc", test_filter_rc},         {"filter_current", test_filter_current},
        {"ring_frequency", test_ring_frequency}, {"ring_integration", test_ring_integration},
        {"step_accuracy", test_step_accuracy}, {"pfd_charge", test_pfd_charge},
        {"strike_charge", test_strike_charge}, {"compensator", test_compensator},
        {"lag", test_lag},                     {"pull_static", test_pull_static},
        {"pull_switch", test_pull_switch},      {"pull_fall_tau", test_pull_fall_tau},
        {"switch_kick", test_switch_kick},
        {"params", test_params},               {"table_range", test_table_range},
        {"lock", test_lock},                   {"sampling_delay", test_sampling_delay},
        {"window_edge_step", test_window_edge_step},
        {"jitter_closed_form", test_jitter_closed_form}, {"jitter_scaling", test_jitter_scaling},
        {"noise_keys", test_noise_keys},       {"ring_noise_psd", test_ring_noise_psd},
        {"pfd_skew", test_pfd_skew},           {"noise_in_loop", test_noise_in_loop},
    };
    for (const auto& test : tests) {
        try {
            test.second();
        } catch (const std::exception& error) {
            check(false, test.first, std::string("threw ") + error.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
