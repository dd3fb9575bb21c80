// boret_model: comparison runs for the loop bench and the loop's figures at one corner
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <deque>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "loop.h"

using namespace model;

namespace {

constexpr double ps = 1e-12;
constexpr double us = 1e-6;
constexpr double first_fb = 2e-9;
constexpr double lock_tol = 5e-12;
constexpr double jitter_low = 10e3;
constexpr double jitter_high = 125e6;
constexpr unsigned noise_seed = 1;
constexpr long noise_cycles = 100000;
constexpr double offset_tol = 0.05e-12;
constexpr double window_floor = 5.0;

const char* usage =
    "usage: boret_model lock PARAMS [--band B] [--m M] [--vctrl V|lock] [--late S] [--cycles N] [--arm 0|1] [--table FILE]\n"
    "       boret_model step PARAMS [...] --step half|S [--sign +1|-1] [--step-cycle K] [--cycles N]\n"
    "       boret_model strike PARAMS [...] --arm 0|1 --sign +1|-1|0 [--strike-cycle K] [--cycles N]\n"
    "       boret_model figures PARAMS\n"
    "       boret_model noise PARAMS [--table FILE]\n"
    "       boret_model hold PARAMS [--m M] [--cycles N] [--jitter RMS_S] [--noise 0|1] [--seed S]\n";

class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& allowed)
    {
        for (int k = first; k < argc; k += 2) {
            std::string name = argv[k];
            if (name.rfind("--", 0) != 0 || !allowed.count(name.substr(2)))
                throw ModelError("unknown option " + name);
            if (k + 1 >= argc)
                throw ModelError(name + " needs a value");
            values[name.substr(2)] = argv[k + 1];
        }
    }

    bool has(const std::string& name) const { return values.count(name) != 0; }
    std::string text(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? values.at(name) : fallback;
    }
    double number(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(values.at(name), &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != values.at(name).size())
            throw ModelError("--" + name + ": '" + values.at(name) + "' is not a number");
        return value;
    }
    int integer(const std::string& name, int fallback) const
    {
        double value = number(name, fallback);
        if (value != std::round(value))
            throw ModelError("--" + name + " must be a whole number");
        return int(value);
    }

private:
    std::map<std::string, std::string> values;
};

struct Point {
    int band;
    int m;
    double vctrl;
};

Point lock_point(const Params& p, int m, int band = -1)
{
    if (m < 8 || m > 16)
        throw ModelError("M = " + std::to_string(m) + " outside 8 to 16");
    if (band < 0)
        band = lock_band(p, m);
    if (band < 0)
        throw ModelError("no band locks M = " + std::to_string(m) + " inside 0.20 to 0.45 V");
    double vctrl = lock_vctrl(p, band, m, 0.0, p.vdd());
    if (vctrl < 0)
        throw ModelError("band " + std::to_string(band) + " does not reach M = " + std::to_string(m));
    return {band, m, vctrl};
}

Point point_from(const Params& p, const Options& options)
{
    int m = options.integer("m", 16);
    Point point = lock_point(p, m, options.integer("band", -1));
    std::string vctrl = options.text("vctrl", "lock");
    if (vctrl != "lock")
        point.vctrl = options.number("vctrl", 0.0);
    return point;
}

// Fixed codes at the lock point, the first fb edge at first_fb and the reference late after it
void start_locked(Loop& loop, const Params& p, const Point& point, double late, bool arm)
{
    Codes codes;
    codes.band = point.band;
    codes.m = point.m;
    codes.arm = arm;
    codes.tp = p.trim_p;
    codes.tn = p.trim_n;
    loop.set_filter(point.vctrl, point.vctrl);
    loop.set_codes(codes);
    loop.set_window(true);
    loop.set_first_fb(first_fb);
    loop.set_reference(first_fb + late);
}

double ref_edge(const Params& p, double late, int cycle)
{
    return first_fb + late + cycle * p.ref_period;
}

void write_table(const std::vector<CycleRecord>& records, const std::string& path)
{
    std::ofstream file;
    if (path != "-") {
        file.open(path);
        if (!file)
            throw ModelError(path + ": cannot write");
    }
    std::ostream& out = path == "-" ? std::cout : file;
    out << "# cycle t_ref_s t_fb_s error_s\n" << std::setprecision(12);
    for (const CycleRecord& record : records) {
        out << record.cycle << ' ' << record.t_ref << ' ';
        if (record.fb_found)
            out << record.t_fb << ' ' << record.error << '\n';
        else
            out << "missing missing\n";
    }
    if (!out)
        throw ModelError(path + ": write failed");
}

// Cycles before |error| stays under tol to the end
int settling(const std::vector<CycleRecord>& records, double tol)
{
    int last = -1;
    for (const CycleRecord& record : records)
        if (!record.fb_found || std::fabs(record.error) >= tol)
            last = int(record.cycle);
    return last + 1;
}

struct StepResult {
    long fires = 0;
    double relock = 0.0;   // s from the step to locked again
    bool relocked = false;
    double settled = 0.0;  // phase error before the step, s
    double shift = 0.0;    // the step taken, s
};

// Cold start with the logic, the loop released from reset and set to M
std::unique_ptr<Loop> logic_loop(const Params& p, int m, double& release)
{
    auto loop = std::make_unique<Loop>(p, make_logic());
    loop->set_filter(0.0, 0.0);
    release = 2.0 * p.ref_period;
    if (m != 16)
        loop->write_register(release + 2 * p.ref_period, NDIV, m);
    return loop;
}

// Cold start with the logic, a reference step once the compensator is armed, and the fires and
// relock that follow within the given cycles. The step is given as a function of the settled
// phase error (t_fb - t_ref, the mean of the last four cycles before the step).
StepResult logic_step(const Params& p, int m, const std::function<double(double)>& shift_of, long after)
{
    double release = 0.0;
    std::unique_ptr<Loop> owner = logic_loop(p, m, release);
    Loop& loop = *owner;
    loop.keep_records(false);

    bool armed = false, dropped = false;
    double step_time = -1.0;
    long since = 0;
    std::deque<double> recent;
    StepResult result;
    loop.on_cycle([&](Loop&, const CycleRecord& record) {
        bool locked = (record.rdata & 0x1) && record.codes.m == m;
        if (!armed) {
            armed = locked && record.codes.arm && record.t_ref > release + 8 * p.ref_period;
            if (record.fb_found) {
                recent.push_back(record.error);
                if (recent.size() > 4)
                    recent.pop_front();
            }
            return;
        }
        if (step_time < 0 || record.t_ref < step_time)
            return;
        ++since;
        if (!locked)
            dropped = true;
        if (dropped && locked && !result.relocked) {
            result.relocked = true;
            result.relock = record.t_ref - step_time;
        }
    });
    loop.run_while(release + 20 * us, [&] { return !armed; });
    if (!armed)
        throw ModelError("compensator not armed within 20 us at M = " + std::to_string(m));
    if (recent.size() < 4)
        throw ModelError("no settled phase error before the step at M = " + std::to_string(m));
    for (double error : recent)
        result.settled += error / recent.size();

    // the step lands on the reference edge after next
    result.shift = shift_of(result.settled);
    step_time = loop.time() + p.ref_period;
    loop.step_reference(step_time, result.shift);
    long before = loop.fires_p() + loop.fires_n();
    loop.run_while(1.0, [&] { return since < after; });
    result.fires = loop.fires_p() + loop.fires_n() - before;
    if (!dropped)
        result.relocked = true;
    return result;
}

StepResult logic_step(const Params& p, int m, double shift, long after)
{
    return logic_step(p, m, [shift](double) { return shift; }, after);
}

// Peak of the output's edge shift against the strike-free twin, in s
double strike_excursion(const Params& p, const Point& point, bool arm, int sign, int strike_cycle, int cycles,
                        double late, std::vector<CycleRecord>* table)
{
    double strike_time = ref_edge(p, late, strike_cycle);
    double end = ref_edge(p, late, cycles);
    std::vector<std::pair<double, double>> phases[2];
    for (int run = 0; run < 2; ++run) {
        Loop loop(p);
        start_locked(loop, p, point, late, arm);
        if (run == 1)
            loop.add_strike(Strike{strike_time, sign});
        loop.sample_phase(strike_time - 1e-9, end, 2e-12);
        loop.run_cycles(cycles);
        phases[run] = loop.samples();
        if (run == 1 && table)
            *table = loop.records();
    }
    std::size_t count = std::min(phases[0].size(), phases[1].size());
    double frequency = 2.0 * point.m / p.ref_period;
    double peak = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        if (std::fabs(phases[0][k].first - phases[1][k].first) > 1e-15)
            throw ModelError("strike run and twin sampled at different times");
        peak = std::max(peak, std::fabs(phases[1][k].second - phases[0][k].second) / frequency);
    }
    return peak;
}

struct TwoStrikes {
    double first = 0.0;        // armed peaks of the output's edge shift against the twin, s
    double second = 0.0;
    double held = 0.0;         // the second strike alone, with the pulls held off
    long arm_low = 0;          // cycles from the first strike to the second with arm low
    long inwin_low = 0;
    long fires = 0;
};

// Two strikes of one sign, gap reference cycles apart, with the logic driving arm, against the
// strike-free twin. The first lands on the reference edge two cycles after the compensator is
// armed; the run goes on for after cycles past the second.
TwoStrikes two_strikes(const Params& p, int m, int sign, int gap, int after)
{
    constexpr double sample_every = 2e-12;
    double release = 0.0;
    double first = -1.0;
    std::unique_ptr<Loop> twin = logic_loop(p, m, release);
    twin->keep_records(false);
    twin->on_cycle([&](Loop&, const CycleRecord& record) {
        bool locked = (record.rdata & 0x1) && record.codes.m == m;
        if (first < 0 && locked && record.codes.arm && record.t_ref > release + 8 * p.ref_period)
            first = record.t_ref + 2 * p.ref_period;
    });
    twin->run_while(release + 20 * us, [&] { return first < 0; });
    if (first < 0)
        throw ModelError("compensator not armed within 20 us at M = " + std::to_string(m));
    double second = first + gap * p.ref_period;
    double end = second + after * p.ref_period;
    twin->sample_phase(first - 1e-9, end, sample_every);
    twin->run_until(end);

    auto struck = [&](bool both, bool held) {
        std::unique_ptr<Loop> loop = logic_loop(p, m, release);
        if (both)
            loop->add_strike(Strike{first, sign});
        loop->add_strike(Strike{second, sign});
        if (held)
            loop->hold_off(true);
        loop->sample_phase(first - 1e-9, end, sample_every);
        loop->run_until(end);
        return loop;
    };
    std::unique_ptr<Loop> armed = struck(true, false);
    std::unique_ptr<Loop> held = struck(false, true);

    double frequency = 2.0 * m / p.ref_period;
    auto peak = [&](const Loop& loop, double from, double to) {
        const auto& a = twin->samples();
        const auto& b = loop.samples();
        if (a.size() != b.size() || a.empty())
            throw ModelError("two-strike run and twin sampled differently");
        double largest = 0.0;
        for (std::size_t k = 0; k < a.size(); ++k) {
            if (std::fabs(a[k].first - b[k].first) > 1e-15)
                throw ModelError("two-strike run and twin sampled at different times");
            if (a[k].first < first - 1e-12 && std::fabs(a[k].second - b[k].second) > 1e-9)
                throw ModelError("two-strike run left its twin before the first strike");
            if (a[k].first >= from && a[k].first < to)
                largest = std::max(largest, std::fabs(b[k].second - a[k].second) / frequency);
        }
        return largest;
    };

    TwoStrikes result;
    result.first = peak(*armed, first, second);
    result.second = peak(*armed, second, end + 1e-9);
    result.held = peak(*held, second, end + 1e-9);
    if (!(result.held > 0))
        throw ModelError("held-off strike moved the output by nothing");
    for (const CycleRecord& record : armed->records())
        if (record.t_ref > first && record.t_ref <= second) {
            result.arm_low += record.codes.arm ? 0 : 1;
            result.inwin_low += record.inwin ? 0 : 1;
        }
    result.fires = armed->fires_p() + armed->fires_n();
    return result;
}

// Cold start from reset with the Verilated logic, in s from reset release to locked
double cold_start(const Params& p, int m, int& band)
{
    Loop loop(p, make_logic());
    loop.set_filter(0.0, 0.0);
    double release = 0.5 * p.ref_period + 1.5 * p.ref_period;
    if (m != 16)
        loop.write_register(release + 2 * p.ref_period, NDIV, m);
    loop.keep_records(false);
    double locked_at = -1.0;
    bool unreachable = false;
    loop.on_cycle([&](Loop&, const CycleRecord& record) {
        if (record.t_ref < release + 8 * p.ref_period || locked_at >= 0)
            return;
        if (record.rdata & 0x4)
            unreachable = true;
        if ((record.rdata & 0x1) && record.codes.m == m)
            locked_at = record.t_ref;
    });
    loop.run_while(release + 20 * us, [&] { return locked_at < 0 && !unreachable; });
    if (unreachable)
        throw ModelError("logic flagged M = " + std::to_string(m) + " unreachable");
    if (locked_at < 0)
        throw ModelError("no lock within 20 us at M = " + std::to_string(m));
    band = loop.codes().band;
    return locked_at - release;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << std::setprecision(6) << value << '\n';
}

int noise_figures(const Params& p, const Point& top, const std::string& table);

// The loop's settled t(fb) - t(ref) with fixed codes at the lock point and no noise
double settled_error(const Params& p, const Point& point, double skew)
{
    Loop loop(p);
    loop.set_pfd_skew(skew);
    start_locked(loop, p, point, 0.0, false);
    loop.run_cycles(400);
    const auto& records = loop.records();
    double sum = 0.0;
    for (std::size_t k = records.size() - 100; k < records.size(); ++k) {
        if (!records[k].fb_found)
            throw ModelError("no fb edge near a reference edge while settling");
        sum += records[k].error;
    }
    return sum / 100;
}

struct Offset {
    double target = 0.0;    // cp bench at the lock point's vctrl
    double own = 0.0;       // the model's tables alone
    double skew = 0.0;      // dn's extra delay that takes the model to the target
    double settled = 0.0;   // the model with that skew
};

// The pump tables give the offset of the up and dn mismatch over the reset pulse and of the
// leakage, but not of the switches' skew, which the cp bench's static offset includes. The rest is
// put into the PFD as a delay of dn, which moves the settled error by as much the other way.
Offset static_offset(const Params& p, const Point& point)
{
    const Table& table = p.static_offset;
    if (table.x.size() < 2)
        throw ModelError("cp.static_offset and cp.offset_vctrl missing");
    double at = std::clamp(point.vctrl, table.x.front(), table.x.back());
    if (at != point.vctrl)
        std::cerr << "boret_model: note: static offset read at " << at << " V, the end of its table, for a lock point at "
                  << point.vctrl << " V\n";
    Offset result;
    result.target = table(at);
    result.own = settled_error(p, point, 0.0);
    result.skew = result.own - result.target;
    result.settled = settled_error(p, point, result.skew);
    return result;
}

int figures(const Params& measured, const std::string& noise_table)
{
    int status = 0;

    // every run settles at the cp bench's static offset, not at the pump tables' own
    Params p = measured;
    p.pfd_skew = static_offset(measured, lock_point(measured, 16)).skew;

    // cold start with the logic in the loop, which also gives the bands in use
    std::vector<Point> points;
    std::vector<Point> in_use;
    double cold_worst = 0.0;
    for (int m = 8; m <= 16; ++m) {
        Point nearest = lock_point(p, m);
        points.push_back(nearest);
        in_use.push_back(nearest);
        int band = -1;
        double time = cold_start(p, m, band);
        cold_worst = std::max(cold_worst, time);
        print("cold_start_m" + std::to_string(m) + "_us", time / us);
        if (band != nearest.band) {
            std::cerr << "boret_model: note: the logic chose band " << band << " at M = " << m
                      << ", the lock point nearest 0.325 V is in band " << nearest.band << "\n";
            in_use.push_back(lock_point(p, m, band));
        }
    }
    print("cold_start_us", cold_worst / us);

    // linearised loop over the lock points in use and Icp at its bounds
    double icp_low = 1.0, icp_high = 0.0;
    for (double v = 0.20; v <= 0.45 + 1e-9; v += 0.05)
        for (const Table* table : {&p.cp_up, &p.cp_dn}) {
            icp_low = std::min(icp_low, (*table)(v));
            icp_high = std::max(icp_high, (*table)(v));
        }
    double pm_min = 1e9, kvco_low = 1e30, kvco_high = 0.0, unity_low = 1e30, unity_high = 0.0;
    int settle_worst = 0, settle_best = 1 << 30;
    for (const Point& point : in_use) {
        int m = point.m;
        double kvco = p.gain(point.vctrl, point.band);
        kvco_low = std::min(kvco_low, kvco);
        kvco_high = std::max(kvco_high, kvco);
        double icp_here = 0.5 * (p.cp_up(point.vctrl) + p.cp_dn(point.vctrl));
        double unity = LinearLoop{icp_here, kvco, 2 * m, p.r1, p.c1, p.c2, p.ref_period}.unity_hz();
        unity_low = std::min(unity_low, unity);
        unity_high = std::max(unity_high, unity);
        for (double icp : {icp_low, icp_high}) {
            LinearLoop linear{icp, kvco, 2 * m, p.r1, p.c1, p.c2, p.ref_period};
            pm_min = std::min(pm_min, linear.phase_margin_deg());
            int cycles = linear.settling_cycles(100 * ps, lock_tol);
            settle_worst = std::max(settle_worst, cycles);
            settle_best = std::min(settle_best, cycles);
        }
    }
    const Point& top = points.back();
    double icp_nominal = 0.5 * (p.cp_up(top.vctrl) + p.cp_dn(top.vctrl));
    LinearLoop nominal{icp_nominal, p.gain(top.vctrl, top.band), 32, p.r1, p.c1, p.c2, p.ref_period};

    print("pm_min_deg", pm_min);
    print("settle_cycles", settle_worst);
    print("settle_cycles_best", settle_best);
    print("kvco_min_ghz_v", kvco_low / 1e9);
    print("kvco_max_ghz_v", kvco_high / 1e9);
    print("icp_min_ua", icp_low / 1e-6);
    print("icp_max_ua", icp_high / 1e-6);
    print("unity_mhz", nominal.unity_hz() / 1e6);
    print("unity_min_mhz", unity_low / 1e6);
    print("unity_max_mhz", unity_high / 1e6);
    print("bw_mhz", nominal.closed_loop_3db_hz() / 1e6);
    print("c1_c2", p.c1 / p.c2);

    // lock from 100 ps at N = 32, fixed codes
    {
        Loop loop(p);
        start_locked(loop, p, top, 100 * ps, false);
        loop.run_cycles(64);
        print("lock_cycles", settling(loop.records(), lock_tol));
    }

    // half-period steps, both signs, every ratio, armed by the logic
    long step_fires = 0;
    double relock_worst = 0.0;
    for (const Point& point : points)
        for (int sign : {+1, -1}) {
            StepResult result = logic_step(p, point.m, sign * 0.5 * p.ref_period, 1500);
            step_fires += result.fires;
            if (!result.relocked) {
                std::cerr << "boret_model: no relock within 1500 cycles after a half-period step at M = "
                          << point.m << ", sign " << sign << "\n";
                status = 1;
                relock_worst = std::max(relock_worst, 1500 * p.ref_period);
            } else {
                relock_worst = std::max(relock_worst, result.relock);
            }
        }
    print("step_fires", double(step_fires));
    print("step_relock_us", relock_worst / us);

    // small armed steps, and steps to 0.5 ps inside the window on either side, which must not fire
    long small_fires = 0, edge_fires = 0;
    double edge_largest = 0.0;
    for (int m : {8, 16}) {
        for (int sign : {+1, -1})
            for (int size = 5; size <= 50; size += 5)
            {
                long fired = logic_step(p, m, sign * size * ps, 100).fires;
                if (fired)
                    std::cerr << "boret_model: armed step of " << sign * size << " ps at M = " << m << ": " << fired << " fires\n";
                small_fires += fired;
            }
        for (int side : {+1, -1}) {
            auto shift = [&p, side](double settled) { return window_edge_step(p, settled, side, 0.5 * ps); };
            StepResult result = logic_step(p, m, shift, 100);
            edge_fires += result.fires;
            edge_largest = std::max(edge_largest, std::fabs(result.shift));
            std::cerr << "boret_model: armed step of " << result.shift / ps << " ps at M = " << m
                      << " from a settled error of " << result.settled / ps << " ps: " << result.fires << " fires\n";
        }
    }
    print("armed_step_fires", double(small_fires + edge_fires));
    print("armed_edge_fires", double(edge_fires));
    print("armed_edge_step_ps", edge_largest / ps);

    // strikes at the reference edge of cycle 10, N = 32
    double ratio = 0.0, armed_peak = 0.0, held_peak = 0.0;
    for (int sign : {+1, -1}) {
        double armed = strike_excursion(p, top, true, sign, 10, 42, 0.0, nullptr);
        double held = strike_excursion(p, top, false, sign, 10, 42, 0.0, nullptr);
        if (!(held > 0))
            throw ModelError("held-off strike moved the output by nothing");
        if (armed / held > ratio) {
            ratio = armed / held;
            armed_peak = armed;
            held_peak = held;
        }
    }
    print("strike_ratio", ratio);
    print("strike_armed_ps", armed_peak / ps);
    print("strike_held_ps", held_peak / ps);

    // two strikes 20 cycles apart with the logic driving arm, N = 32
    TwoStrikes worst;
    double second_ratio = -1.0;
    long arm_low = 0, inwin_low = 0;
    for (int sign : {+1, -1}) {
        TwoStrikes result = two_strikes(p, 16, sign, 20, 30);
        std::cerr << "boret_model: two strikes of sign " << sign << ": first " << result.first / ps << " ps, second "
                  << result.second / ps << " ps armed and " << result.held / ps << " ps held off, arm low "
                  << result.arm_low << " cycles, inwin low " << result.inwin_low << ", " << result.fires << " fires\n";
        arm_low = std::max(arm_low, result.arm_low);
        inwin_low = std::max(inwin_low, result.inwin_low);
        if (result.second / result.held > second_ratio) {
            second_ratio = result.second / result.held;
            worst = result;
        }
    }
    print("second_strike_ratio", second_ratio);
    print("second_strike_armed_ps", worst.second / ps);
    print("second_strike_held_ps", worst.held / ps);
    print("second_strike_arm_low_cycles", double(arm_low));
    print("second_strike_inwin_low_cycles", double(inwin_low));

    std::cout.flush();
    if (noise_figures(p, top, noise_table))
        status = 1;
    return status;
}

struct Hold {
    long cycles = 0;
    long misses = 0;
    long arm_drops = 0;
    long armed = 0;
    long fires = 0;
    long unmatched = 0;     // reference edges with no fb edge within half a period
    double mean = 0.0;
    double rms = 0.0;       // about the mean
    double cpu = 0.0;
};

// Cold start with the logic, then cycles in lock: window misses, arm drops and fires, and the
// phase error's spread. The noise is either the device noise or a Gaussian jitter on every fb
// edge, each from a fixed seed.
Hold hold_run(const Params& p, int m, long cycles, const Noise* noise, double skew, double jitter, unsigned seed)
{
    Loop loop(p, make_logic());
    if (jitter > 0)
        loop.set_fb_jitter(jitter, seed);
    loop.set_pfd_skew(skew);
    loop.set_filter(0.0, 0.0);
    double release = 2.0 * p.ref_period;
    if (m != 16)
        loop.write_register(release + 2 * p.ref_period, NDIV, m);
    loop.keep_records(false);
    Hold result;
    bool locked = false, armed = false;
    double sum = 0.0, square = 0.0;
    long found = 0;
    // the noise starts at lock, because R1's noise voltage would take a discharged filter below 0 V
    loop.on_cycle([&](Loop& running, const CycleRecord& record) {
        if (!locked) {
            locked = record.t_ref > release + 8 * p.ref_period && (record.rdata & 0x1) && record.codes.m == m;
            if (locked && noise)
                running.set_noise(*noise, seed);
            return;
        }
        ++result.cycles;
        if (!record.inwin)
            ++result.misses;
        if (armed && !record.codes.arm)
            ++result.arm_drops;
        armed = record.codes.arm;
        result.armed += armed ? 1 : 0;
        if (!record.fb_found) {
            ++result.unmatched;
            return;
        }
        ++found;
        sum += record.error;
        square += record.error * record.error;
    });
    loop.run_while(release + 20 * us, [&] { return !locked; });
    if (!locked)
        throw ModelError("no lock within 20 us at M = " + std::to_string(m));
    long fires_before = loop.fires_p() + loop.fires_n();
    std::clock_t start = std::clock();
    loop.run_while(1.0, [&] { return result.cycles < cycles; });
    result.cpu = double(std::clock() - start) / CLOCKS_PER_SEC;
    result.fires = loop.fires_p() + loop.fires_n() - fires_before;
    if (found > 0) {
        result.mean = sum / found;
        result.rms = std::sqrt(std::max(0.0, square / found - result.mean * result.mean));
    }
    return result;
}

// L(f) by source at the ring output, 20 points a decade
void write_phase_noise(const LinearLoop& loop, const Noise& noise, double on_time, const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw ModelError(path + ": cannot write");
    file << "# L(f) at clk_out, N = " << loop.n << ", dBc/Hz: an estimate from simulated sensitivities and device "
            "noise (model)\n# offset_hz ring cp r1 total\n";
    int points = int(std::round(20 * std::log10(jitter_high / jitter_low)));
    for (int k = 0; k <= points; ++k) {
        double hz = jitter_low * std::pow(jitter_high / jitter_low, double(k) / points);
        PhaseNoise point = output_phase_noise(loop, noise, on_time, hz);
        file << std::setprecision(6) << hz << ' ' << std::fixed << std::setprecision(2) << dbc(point.ring) << ' '
             << dbc(point.cp) << ' ' << dbc(point.r1) << ' ' << dbc(point.total()) << '\n' << std::defaultfloat;
    }
    if (!file)
        throw ModelError(path + ": write failed");
}

std::string beside(const std::string& path, const std::string& name)
{
    auto slash = path.rfind('/');
    return slash == std::string::npos ? name : path.substr(0, slash + 1) + name;
}

// Jitter from the linearised loop at N = 32, then 100 000 cycles in lock with the same noise in
// the time domain and the cp bench's static offset. All of it is an estimate from simulated
// sensitivities and device noise.
int noise_figures(const Params& p, const Point& top, const std::string& table)
{
    Noise noise = checked_noise(p);
    double ring_hz = 2.0 * top.m / p.ref_period;
    if (std::fabs(noise.f0 / ring_hz - 1) > 0.01)
        std::cerr << "boret_model: note: noise.f0 is " << noise.f0 / 1e9 << " GHz, the ring's noise is scaled to "
                  << ring_hz / 1e9 << " GHz\n";

    double icp = 0.5 * (p.cp_up(top.vctrl) + p.cp_dn(top.vctrl));
    LinearLoop loop{icp, p.gain(top.vctrl, top.band), 2 * top.m, p.r1, p.c1, p.c2, p.ref_period};
    Jitter jitter = integrated_jitter(loop, noise, p.pfd_reset, jitter_low, jitter_high);
    print("jitter_ps", jitter.total / ps);
    print("jitter_ring_ps", jitter.ring / ps);
    print("jitter_cp_ps", jitter.cp / ps);
    print("jitter_r1_ps", jitter.r1 / ps);
    write_phase_noise(loop, noise, p.pfd_reset, table);
    std::cerr << "boret_model: L(f) by source written to " << table
              << "; jitter and L(f) are estimates from simulated sensitivities and device noise\n";

    Offset offset = static_offset(p, top);
    print("static_offset_target_ps", offset.target / ps);
    print("static_offset_own_ps", offset.own / ps);
    print("static_offset_ps", offset.settled / ps);
    print("pfd_skew_ps", offset.skew / ps);
    int status = 0;
    if (std::fabs(offset.settled - offset.target) > offset_tol) {
        std::cerr << "boret_model: the model settles at " << offset.settled / ps << " ps against the cp bench's "
                  << offset.target / ps << " ps\n";
        status = 1;
    }

    Hold hold = hold_run(p, top.m, noise_cycles, &noise, offset.skew, 0.0, noise_seed);
    print("noise_cycles", double(hold.cycles));
    print("noise_window_misses", double(hold.misses));
    print("noise_arm_drops", double(hold.arm_drops));
    print("noise_armed_cycles", double(hold.armed));
    print("noise_fires", double(hold.fires));
    print("noise_unmatched_edges", double(hold.unmatched));
    print("noise_error_mean_ps", hold.mean / ps);
    print("noise_error_rms_ps", hold.rms / ps);
    double margin = hold.rms > 0 ? (p.window - std::fabs(hold.mean)) / hold.rms : 0.0;
    print("window_margin", margin);
    print("window_needed_ps", (std::fabs(hold.mean) + window_floor * hold.rms) / ps);
    print("noise_cpu_s", hold.cpu);
    if (!(hold.rms > 0)) {
        std::cerr << "boret_model: the noise left the phase error without spread\n";
        status = 1;
    }
    if (hold.armed == 0) {
        std::cerr << "boret_model: arm never rose in the noise run\n";
        status = 1;
    }
    return status;
}

int hold(const Params& p, int m, long cycles, double jitter, bool noisy, unsigned seed)
{
    Noise noise;
    double skew = 0.0;
    if (noisy) {
        noise = checked_noise(p);
        skew = static_offset(p, lock_point(p, m)).skew;
    }
    Hold result = hold_run(p, m, cycles, noisy ? &noise : nullptr, skew, jitter, seed);
    print("hold_cycles", double(result.cycles));
    print("hold_window_misses", double(result.misses));
    print("hold_arm_drops", double(result.arm_drops));
    print("hold_fires", double(result.fires));
    print("hold_error_mean_ps", result.mean / ps);
    print("hold_error_rms_ps", result.rms / ps);
    print("hold_cpu_s", result.cpu);
    return 0;
}

int run(int argc, char** argv)
{
    if (argc < 3)
        throw ModelError(usage);
    std::string mode = argv[1];
    Params p = read_params(argv[2]);

    if (mode == "figures") {
        if (argc != 3)
            throw ModelError(usage);
        return figures(p, beside(argv[2], "phase_noise.txt"));
    }

    if (mode == "noise") {
        Options options(argc, argv, 3, {"table"});
        return noise_figures(p, lock_point(p, 16), options.text("table", beside(argv[2], "phase_noise.txt")));
    }

    if (mode == "hold") {
        Options options(argc, argv, 3, {"m", "cycles", "jitter", "noise", "seed"});
        return hold(p, options.integer("m", 16), options.integer("cycles", 100000), options.number("jitter", 0.0),
                    options.integer("noise", 0) != 0, unsigned(options.integer("seed", 1)));
    }

    std::set<std::string> allowed = {"band", "m", "vctrl", "late", "cycles", "arm", "table"};
    if (mode == "step")
        allowed.insert({"step", "sign", "step-cycle"});
    else if (mode == "strike")
        allowed.insert({"sign", "strike-cycle"});
    else if (mode != "lock")
        throw ModelError("unknown mode " + mode + "\n" + usage);
    Options options(argc, argv, 3, allowed);
    Point point = point_from(p, options);
    p.pfd_skew = static_offset(p, point).skew;
    bool arm = options.integer("arm", 0) != 0;
    std::string table = options.text("table", "-");

    if (mode == "lock") {
        Loop loop(p);
        start_locked(loop, p, point, options.number("late", 100 * ps), arm);
        loop.run_cycles(options.integer("cycles", 64));
        write_table(loop.records(), table);
        if (table != "-")
            print("lock_cycles", settling(loop.records(), lock_tol));
        return 0;
    }

    if (mode == "step") {
        double late = options.number("late", 0.0);
        std::string size = options.text("step", "half");
        double shift = size == "half" ? 0.5 * p.ref_period : options.number("step", 0.0);
        int sign = options.integer("sign", +1);
        if (sign != 1 && sign != -1)
            throw ModelError("--sign must be +1 or -1");
        int step_cycle = options.integer("step-cycle", 2);
        Loop loop(p);
        start_locked(loop, p, point, late, arm);
        loop.step_reference(ref_edge(p, late, step_cycle) - 0.5 * p.ref_period, sign * shift);
        loop.run_cycles(options.integer("cycles", 20));
        write_table(loop.records(), table);
        if (table != "-")
            print("fires", double(loop.fires_p() + loop.fires_n()));
        return 0;
    }

    int sign = options.integer("sign", +1);
    if (sign < -1 || sign > 1)
        throw ModelError("--sign must be +1, -1 or 0");
    int strike_cycle = options.integer("strike-cycle", 10);
    int cycles = options.integer("cycles", 42);
    if (!options.has("arm"))
        throw ModelError("strike needs --arm 0 or 1");
    double late = options.number("late", 0.0);
    std::vector<CycleRecord> records;
    if (sign == 0) {
        Loop loop(p);
        start_locked(loop, p, point, late, arm);
        loop.run_cycles(cycles);
        records = loop.records();
    } else {
        double peak = strike_excursion(p, point, arm, sign, strike_cycle, cycles, late, &records);
        if (table != "-")
            print("excursion_ps", peak / ps);
    }
    write_table(records, table);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "boret_model: " << error.what() << '\n';
        return 1;
    }
}
