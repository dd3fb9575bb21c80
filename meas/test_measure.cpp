// Known-answer tests for waveform reading, loop measurements and the loopmeas command line
#include <dirent.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "duty.h"
#include "measure.h"
#include "noise.h"
#include "spur.h"

using namespace meas;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 0.7;
constexpr double level = 0.35;
constexpr double band = 0.05;
constexpr double ramp = 20 * ps;
constexpr double step = 5 * ps;

// Scratch folder

std::string folder;

std::string path_of(const std::string& name)
{
    return folder + "/" + name;
}

std::string write_text(const std::string& name, const std::string& text)
{
    const std::string path = path_of(name);
    std::ofstream file(path);
    file << text;
    return path;
}

void remove_folder()
{
    if (folder.empty())
        return;
    if (DIR* dir = opendir(folder.c_str())) {
        while (dirent* entry = readdir(dir)) {
            const std::string name = entry->d_name;
            if (name != "." && name != "..")
                std::remove(path_of(name).c_str());
        }
        closedir(dir);
    }
    rmdir(folder.c_str());
}

// Piecewise-linear signals

struct Pwl {
    std::vector<double> t;
    std::vector<double> v;

    void add(double time, double value)
    {
        t.push_back(time);
        v.push_back(value);
    }

    double at(double x) const
    {
        if (x <= t.front())
            return v.front();
        if (x >= t.back())
            return v.back();
        const std::size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
        const double fraction = (x - t[i - 1]) / (t[i] - t[i - 1]);
        return v[i - 1] + fraction * (v[i] - v[i - 1]);
    }
};

// Pulses from 0 to vdd whose rising edges cross mid-supply at the given times
Pwl pulses(const std::vector<double>& rises, double width)
{
    Pwl wave;
    wave.add(-1.0, 0.0);
    for (double rise : rises) {
        wave.add(rise - 0.5 * ramp, 0.0);
        wave.add(rise + 0.5 * ramp, vdd);
        wave.add(rise + width - 0.5 * ramp, vdd);
        wave.add(rise + width + 0.5 * ramp, 0.0);
    }
    return wave;
}

std::vector<double> grid(double end)
{
    std::vector<double> time;
    const long count = std::lround(end / step);
    for (long k = 0; k <= count; ++k)
        time.push_back(k * step);
    return time;
}

// Written the way ngspice writes wrdata with wr_singlescale and wr_vecnames
std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<double>& time, const std::vector<std::vector<double>>& columns)
{
    std::ostringstream text;
    text << " " << std::string("time") + std::string(12, ' ');
    for (const std::string& column : names)
        text << "    " << column << std::string(column.size() < 12 ? 12 - column.size() : 1, ' ');
    text << "\n";
    char field[32];
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::snprintf(field, sizeof field, "% .8e ", time[i]);
        text << field;
        for (const std::vector<double>& column : columns) {
            std::snprintf(field, sizeof field, " % .8e ", column[i]);
            text << field;
        }
        text << "\n";
    }
    return write_text(name, text.str());
}

std::string write_signals(const std::string& name, const std::vector<std::string>& names,
                          const std::vector<Pwl>& signals, double end)
{
    const std::vector<double> time = grid(end);
    std::vector<std::vector<double>> columns;
    for (const Pwl& signal : signals) {
        columns.emplace_back();
        for (double t : time)
            columns.back().push_back(signal.at(t));
    }
    return write_wave(name, names, time, columns);
}

std::vector<double> every(double first, double period, int count)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(first + k * period);
    return times;
}

// Case runner

int passed = 0;
int failed = 0;

void run_case(const std::string& name, const std::function<std::string()>& body)
{
    std::string detail;
    try {
        detail = body();
    } catch (const std::exception& error) {
        detail = std::string("unexpected error: ") + error.what();
    }
    if (detail.empty()) {
        ++passed;
        std::cout << "ok " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << ": " << detail << "\n";
    }
}

std::string expect_error(const std::function<void()>& body, const std::string& fragment)
{
    try {
        body();
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        if (message.find(fragment) == std::string::npos)
            return "error '" + message + "' does not mention '" + fragment + "'";
        return "";
    }
    return "no error, expected one about '" + fragment + "'";
}

std::string expect_near(const std::string& what, double value, double expected, double tol)
{
    if (std::fabs(value - expected) <= tol)
        return "";
    std::ostringstream text;
    text.precision(12);
    text << what << " = " << value << ", expected " << expected << " within " << tol;
    return text.str();
}

std::string expect_count(const std::string& what, std::size_t value, std::size_t expected)
{
    if (value == expected)
        return "";
    return what + " = " + std::to_string(value) + ", expected " + std::to_string(expected);
}

// First failure of a list of checks
std::string first(const std::vector<std::string>& checks)
{
    for (const std::string& check : checks)
        if (!check.empty())
            return check;
    return "";
}

std::string load_error(const std::string& name, const std::string& text, const std::string& fragment)
{
    const std::string path = write_text(name, text);
    return expect_error([&] { Waveform::load(path); }, fragment);
}

// Loop runs

constexpr double ref_period = 4 * ns;

// Reference at 4 ns and feedback with a given error in every cycle
std::string write_loop(const std::string& name, const std::vector<double>& errors, double first_edge,
                       double end)
{
    const std::vector<double> ref = every(first_edge, ref_period, static_cast<int>(errors.size()));
    std::vector<double> fb;
    for (std::size_t k = 0; k < ref.size(); ++k)
        fb.push_back(ref[k] + errors[k]);
    return write_signals(name, {"v(ref)", "v(fb)"}, {pulses(ref, 2 * ns), pulses(fb, 2 * ns)}, end);
}

struct Command {
    int status;
    std::string out;
    std::string err;
};

Command loopmeas(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_loopmeas(args, out, err);
    return {status, out.str(), err.str()};
}

std::string expect_fails(const std::vector<std::string>& args, const std::string& fragment)
{
    const Command result = loopmeas(args);
    if (result.status == 0)
        return "exit status 0 for a bad command";
    if (!result.out.empty())
        return "figures printed by a failing command: " + result.out;
    if (result.err.find(fragment) == std::string::npos)
        return "stderr '" + result.err + "' does not mention '" + fragment + "'";
    return "";
}

// Value of a name = value line
bool figure(const std::string& out, const std::string& name, double& value)
{
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, name.size() + 3, name + " = ") == 0) {
            value = std::stod(line.substr(name.size() + 3));
            return true;
        }
    return false;
}

std::string expect_figure(const std::string& out, const std::string& name, double expected, double tol)
{
    double value = 0.0;
    if (!figure(out, name, value))
        return "no line for " + name + " in: " + out;
    return expect_near(name, value, expected, tol);
}

// Strike runs
//
// The reference period is shortened to 1 ns with clk_out at 250 ps to keep the files small.
// The twin carries its own preset transient on fb and clk_out, so any figure that is not
// taken against the twin comes out wrong.

constexpr double strike_period = 1 * ns;
constexpr double clk_period = 250 * ps;
constexpr int strike_cycles = 24;
constexpr int strike_cycle = 8;
constexpr double strike_first = 0.25 * ns;
constexpr double strike_time = strike_first + strike_cycle * strike_period;
constexpr double strike_end = strike_cycles * strike_period;

struct StrikeRun {
    double peak = 0.0;
    double decay_first = 0.0;
    double decay_ratio = 0.0;
    double clk_before = 0.0;
    double error_before = 0.0;
    std::vector<double> fire_p;
    std::vector<double> fire_n;
};

std::string write_strike(const std::string& name, const StrikeRun& run)
{
    std::vector<double> ref = every(strike_first, strike_period, strike_cycles);
    std::vector<double> fb;
    for (int k = 0; k < strike_cycles; ++k) {
        double error = 3 * ps * std::pow(0.9, k);
        const int after = k - strike_cycle;
        if (after >= 1)
            error += run.decay_first * std::pow(run.decay_ratio, after - 1);
        if (k == 3)
            error += run.error_before;
        fb.push_back(ref[k] + error);
    }

    std::vector<double> clk;
    int first_after = -1;
    const int clk_count = static_cast<int>(strike_end / clk_period) - 1;
    for (int m = 0; m < clk_count; ++m) {
        const double twin_edge = 0.1 * ns + m * clk_period + 2 * ps * std::sin(0.3 * m);
        double edge = twin_edge;
        if (twin_edge >= strike_time && first_after < 0)
            first_after = m;
        if (first_after >= 0) {
            const int j = m - first_after;
            const double shape = j < 4 ? (j + 1) / 4.0 : std::pow(0.9, j - 3);
            edge += run.peak * shape;
        }
        if (m == 5)
            edge += run.clk_before;
        clk.push_back(edge);
    }

    return write_signals(name, {"v(ref)", "v(fb)", "v(clk_out)", "v(fire_p)", "v(fire_n)"},
                         {pulses(ref, 0.5 * ns), pulses(fb, 0.5 * ns), pulses(clk, 0.5 * clk_period),
                          pulses(run.fire_p, 100 * ps), pulses(run.fire_n, 100 * ps)},
                         strike_end);
}

LoopProbe strike_probe()
{
    LoopProbe probe;
    probe.ref = "v(ref)";
    probe.fb = "v(fb)";
    probe.clk = "v(clk_out)";
    probe.fire_p = "v(fire_p)";
    probe.fire_n = "v(fire_n)";
    probe.level = level;
    probe.band = band;
    probe.period = strike_period;
    probe.start = 0.0;
    return probe;
}

struct StrikeSet {
    std::string twin;
    std::string armed_pos;
    std::string held_pos;
    std::string armed_neg;
    std::string held_neg;
};

// Twin with one fire, armed runs with one fire before and one after the strike each
StrikeSet write_strike_set(const std::string& prefix, double armed_pos_peak, double armed_pos_decay,
                           double armed_neg_peak, double armed_neg_decay)
{
    StrikeRun twin;
    twin.fire_p = {15 * ns};

    StrikeRun armed_pos;
    armed_pos.peak = armed_pos_peak;
    armed_pos.decay_first = 10 * ps;
    armed_pos.decay_ratio = armed_pos_decay;
    armed_pos.fire_n = {4 * ns};
    armed_pos.fire_p = {9 * ns};

    StrikeRun held_pos;
    held_pos.peak = 32 * ps;
    held_pos.decay_first = 30 * ps;
    held_pos.decay_ratio = 0.8;
    held_pos.fire_p = {3 * ns};

    StrikeRun armed_neg;
    armed_neg.peak = armed_neg_peak;
    armed_neg.decay_first = -12 * ps;
    armed_neg.decay_ratio = armed_neg_decay;
    armed_neg.fire_p = {12 * ns};
    armed_neg.fire_n = {2 * ns};

    StrikeRun held_neg;
    held_neg.peak = -30 * ps;
    held_neg.decay_first = -30 * ps;
    held_neg.decay_ratio = 0.7;

    return {write_strike(prefix + "_twin.txt", twin), write_strike(prefix + "_armed_pos.txt", armed_pos),
            write_strike(prefix + "_held_pos.txt", held_pos),
            write_strike(prefix + "_armed_neg.txt", armed_neg),
            write_strike(prefix + "_held_neg.txt", held_neg)};
}

StrikeFigures figures_of(const StrikeSet& set)
{
    const Waveform twin = Waveform::load(set.twin);
    const Waveform armed_pos = Waveform::load(set.armed_pos);
    const Waveform held_pos = Waveform::load(set.held_pos);
    const Waveform armed_neg = Waveform::load(set.armed_neg);
    const Waveform held_neg = Waveform::load(set.held_neg);
    return strike_figures({twin, armed_pos, held_pos, armed_neg, held_neg}, strike_probe(), strike_time,
                          2 * ps);
}

std::vector<std::string> strike_args(const StrikeSet& set)
{
    return {"strike",        "--twin",      set.twin,      "--armed-pos", set.armed_pos,
            "--held-pos",    set.held_pos,  "--armed-neg", set.armed_neg, "--held-neg",
            set.held_neg,    "--ref",       "v(ref)",      "--fb",        "v(fb)",
            "--clk",         "v(clk_out)",  "--fire-p",    "v(fire_p)",   "--fire-n",
            "v(fire_n)",     "--level",     "0.35",        "--period",    "1e-9",
            "--start",       "0",           "--strike-time", "8.25e-9"};
}


// Noise measurements

constexpr double two_pi = 6.283185307179586;
constexpr double kick_period = 100 * ps;
constexpr double kick_charge = 2e-15;

// Edges every kick_period (rising at k T, falling half a period later), with each kick's shift
// added to every edge after it
std::vector<EdgePair> kicked_edges(const std::vector<Kick>& kicks, const std::vector<double>& steps, int cycles)
{
    EdgePair rising, falling;
    for (int k = 0; k < cycles; ++k)
        for (EdgePair* pair : {&rising, &falling}) {
            const double twin = k * kick_period + (pair == &falling ? 0.5 * kick_period : 0.0);
            double shift = 0.0;
            for (std::size_t j = 0; j < kicks.size(); ++j)
                if (kicks[j].time < twin)
                    shift += steps[j];
            pair->twin.push_back(twin);
            pair->kicked.push_back(twin + shift);
        }
    return {rising, falling};
}

std::vector<Kick> kicks_at(const std::vector<double>& cycles, const std::string& node = "v(s1)")
{
    std::vector<Kick> kicks;
    for (double cycle : cycles)
        kicks.push_back({cycle * kick_period, kick_charge, node});
    return kicks;
}

Command noisemeas(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_noisemeas(args, out, err);
    return {status, out.str(), err.str()};
}

std::string expect_noise_fails(const std::vector<std::string>& args, const std::string& fragment)
{
    const Command result = noisemeas(args);
    if (result.status == 0)
        return "exit status 0 for a bad command";
    if (!result.out.empty())
        return "figures printed by a failing command: " + result.out;
    if (result.err.find(fragment) == std::string::npos)
        return "stderr '" + result.err + "' does not mention '" + fragment + "'";
    return "";
}

// Ripple on a control line

constexpr double spur_frequency = 250e6;
constexpr double spur_offset = 0.3;

// Sample times from 0 to end with steps from 1 to 40 ps in a fixed irregular order
std::vector<double> uneven_grid(double end)
{
    std::vector<double> time = {0.0};
    unsigned state = 12345;
    while (time.back() < end) {
        state = state * 1103515245u + 12345u;
        time.push_back(time.back() + (1.0 + (state >> 16) % 40) * ps);
    }
    return time;
}

// Offset, a fundamental of amplitude a1 and a second harmonic of amplitude a2, plus a ramp
std::vector<double> ripple(const std::vector<double>& time, double a1, double a2, double ramp_per_s = 0.0)
{
    const double w = 2 * 3.14159265358979323846 * spur_frequency;
    std::vector<double> value;
    for (double t : time)
        value.push_back(spur_offset + a1 * std::sin(w * t + 0.4) + a2 * std::cos(2 * w * t - 1.1) + ramp_per_s * t);
    return value;
}

Command spur(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_spur(args, out, err);
    return {status, out.str(), err.str()};
}

std::string expect_spur_fails(const std::vector<std::string>& args, const std::string& fragment)
{
    const Command result = spur(args);
    if (result.status == 0)
        return "exit status 0 for a bad command";
    if (!result.out.empty())
        return "figures printed by a failing command: " + result.out;
    if (result.err.find(fragment) == std::string::npos)
        return "stderr '" + result.err + "' does not mention '" + fragment + "'";
    return "";
}

// A square wave of period 200 ps whose edges move by each kick's step after the kick
std::string write_kicked(const std::string& name, const std::vector<double>& kick_times,
                         const std::vector<double>& steps, double early = 0.0)
{
    std::vector<double> rises;
    for (int k = 0; k < 12; ++k) {
        double rise = 100 * ps + k * 200 * ps + early;
        for (std::size_t j = 0; j < kick_times.size(); ++j)
            if (kick_times[j] < rise)
                rise += steps[j];
        rises.push_back(rise);
    }
    return write_signals(name, {"v(a)"}, {pulses(rises, 100 * ps)}, 2.6 * ns);
}

// ngspice's noise density column: frequency, then V/sqrt(Hz)
std::string write_spectrum(const std::string& name, double white, double flicker)
{
    std::ostringstream text;
    text << " frequency      onoise_spectrum\n";
    text.precision(12);
    for (double f = 1e3; f <= 1.0001e9; f *= std::pow(10.0, 0.2))
        text << ' ' << f << ' ' << std::sqrt(white + flicker / f) << '\n';
    return write_text(name, text.str());
}

}  // namespace

int main()
{
    char pattern[] = "/tmp/test_measure.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cout << "FAIL setup: cannot make a temporary folder\n0 passed, 1 failed\n";
        return 1;
    }
    folder = pattern;

    // Waveform files

    run_case("read_ngspice_format", [] {
        const std::string path = write_text(
            "ngspice.txt",
            " time            v(a)            v(b)            i(v1)          \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
            " 1.00000000e-13  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
            " 1.01000000e-10  3.50000000e-02  3.46534653e-04 -3.46534653e-05 \n");
        const Waveform wave = Waveform::load(path);
        if (wave.names() != std::vector<std::string>{"time", "v(a)", "v(b)", "i(v1)"})
            return std::string("wrong vector names");
        return first({expect_count("rows", wave.rows(), 3),
                      expect_near("time[2]", wave.time()[2], 1.01e-10, 1e-22),
                      expect_near("v(a)[2]", wave.column("v(a)")[2], 0.035, 1e-12),
                      expect_near("i(v1)[2]", wave.column("i(v1)")[2], -3.46534653e-05, 1e-15)});
    });

    run_case("read_missing_file", [] {
        return expect_error([] { Waveform::load(path_of("absent.txt")); }, "cannot open");
    });

    run_case("read_empty_file", [] {
        return first({load_error("empty.txt", "", "empty"), load_error("blank.txt", " \n\n  \n", "empty")});
    });

    run_case("read_header_only", [] { return load_error("header.txt", " time v(a)\n", "no data rows"); });

    run_case("read_missing_column", [] {
        const std::string path = write_text("column.txt", " time v(a)\n 0 0\n 1e-12 0.1\n");
        const Waveform wave = Waveform::load(path);
        return expect_error([&] { wave.column("v(b)"); }, "no vector 'v(b)'");
    });

    run_case("read_short_row", [] {
        return load_error("short.txt", " time v(a) v(b)\n 0 0 0\n 1e-12 0.1\n 2e-12 0.2 0.3\n",
                          ":3: expected 3 fields, found 2");
    });

    run_case("read_long_row", [] {
        return load_error("long.txt", " time v(a)\n 0 0\n 1e-12 0.1 0.2\n", ":3: expected 2 fields, found 3");
    });

    run_case("read_not_a_number", [] {
        return first({load_error("garbled.txt", " time v(a)\n 0 0\n 1e-12 0.1x\n", "'0.1x'"),
                      load_error("nan.txt", " time v(a)\n 0 0\n 1e-12 nan\n", "not a finite number")});
    });

    run_case("read_decreasing_time", [] {
        return first({load_error("backward.txt", " time v(a)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n",
                                 ":4: time 1e-12 does not increase"),
                      load_error("repeat.txt", " time v(a)\n 0 0\n 1e-12 0.1\n 1e-12 0.2\n",
                                 "does not increase on the previous row's 1e-12 (set numdgt=15")});
    });

    run_case("read_without_wr_options", [] {
        return first({load_error("novecnames.txt", " 0 0\n 1e-12 0.1\n", "wr_vecnames"),
                      load_error("nosinglescale.txt", " time v(a) time v(b)\n 0 0 0 0\n", "wr_singlescale")});
    });

    // Edges

    run_case("edges_square_wave", [] {
        const std::vector<double> rises = every(1 * ns, ref_period, 5);
        const std::string path = write_signals("square.txt", {"v(ref)"}, {pulses(rises, 1.5 * ns)}, 21 * ns);
        const Waveform wave = Waveform::load(path);
        const std::vector<double> up = edges(wave, "v(ref)", level, band, Slope::rising);
        const std::vector<double> down = edges(wave, "v(ref)", level, band, Slope::falling);
        if (up.size() != 5 || down.size() != 5)
            return "found " + std::to_string(up.size()) + " rising and " + std::to_string(down.size()) +
                   " falling edges, expected 5 of each";
        for (std::size_t k = 0; k < 5; ++k) {
            const std::string check =
                first({expect_near("rising edge " + std::to_string(k), up[k], rises[k], 0.05 * ps),
                       expect_near("falling edge " + std::to_string(k), down[k], rises[k] + 1.5 * ns, 0.05 * ps)});
            if (!check.empty())
                return check;
        }
        return std::string();
    });

    run_case("edges_hysteresis", [] {
        // A dip to 0.32 V stays inside the band, a drop to 0.2 V does not
        Pwl wave;
        wave.add(0.0, 0.7);
        wave.add(1 * ns, 0.7);
        wave.add(1.1 * ns, 0.0);
        wave.add(2 * ns, 0.0);
        wave.add(2.1 * ns, 0.7);
        wave.add(3 * ns, 0.7);
        wave.add(3.1 * ns, 0.32);
        wave.add(3.2 * ns, 0.7);
        wave.add(4 * ns, 0.7);
        wave.add(4.1 * ns, 0.2);
        wave.add(4.2 * ns, 0.7);
        wave.add(5 * ns, 0.7);
        const std::vector<double> with_band = edges(wave.t, wave.v, level, band, Slope::rising);
        const std::vector<double> without = edges(wave.t, wave.v, level, 0.0, Slope::rising);
        return first({expect_count("edges with band", with_band.size(), 2),
                      expect_count("edges without band", without.size(), 3),
                      with_band.size() == 2 ? expect_near("second edge", with_band[1], 4.13 * ns, 1e-18)
                                            : std::string()});
    });

    // Phase error

    run_case("phase_fb_late", [] {
        const Waveform wave = Waveform::load(write_loop("late.txt", std::vector<double>(10, 37.5 * ps), 1 * ns, 41 * ns));
        const std::vector<Cycle> cycles =
            phase_errors(edges(wave, "v(ref)", level, band, Slope::rising),
                         edges(wave, "v(fb)", level, band, Slope::rising), ref_period, 0.0, wave.end_time());
        if (cycles.size() != 10)
            return "judged " + std::to_string(cycles.size()) + " cycles, expected 10";
        for (const Cycle& cycle : cycles)
            if (cycle.missing || std::fabs(cycle.error - 37.5 * ps) > 0.05 * ps)
                return expect_near("error", cycle.error, 37.5 * ps, 0.05 * ps) + (cycle.missing ? " (missing)" : "");
        return std::string();
    });

    run_case("phase_fb_early", [] {
        const Waveform wave = Waveform::load(write_loop("early.txt", std::vector<double>(10, -22.25 * ps), 1 * ns, 41 * ns));
        const std::vector<Cycle> cycles =
            phase_errors(edges(wave, "v(ref)", level, band, Slope::rising),
                         edges(wave, "v(fb)", level, band, Slope::rising), ref_period, 0.0, wave.end_time());
        for (const Cycle& cycle : cycles)
            if (cycle.missing || std::fabs(cycle.error + 22.25 * ps) > 0.05 * ps)
                return expect_near("error", cycle.error, -22.25 * ps, 0.05 * ps);
        return expect_count("cycles", cycles.size(), 10);
    });

    run_case("phase_ignores_falling_fb", [] {
        // fb falls 10 ps after ref rises, and rises 1.19 ns before it
        const std::vector<double> ref = every(1.5 * ns, ref_period, 8);
        std::vector<double> fb;
        for (double edge : ref)
            fb.push_back(edge + 10 * ps - 1.2 * ns);
        const std::string path = write_signals("inverted.txt", {"v(ref)", "v(fb)"},
                                               {pulses(ref, 2 * ns), pulses(fb, 1.2 * ns)}, 34 * ns);
        const Waveform wave = Waveform::load(path);
        const std::vector<Cycle> cycles =
            phase_errors(edges(wave, "v(ref)", level, band, Slope::rising),
                         edges(wave, "v(fb)", level, band, Slope::rising), ref_period, 0.0, wave.end_time());
        for (const Cycle& cycle : cycles)
            if (cycle.missing || std::fabs(cycle.error + 1190 * ps) > 0.05 * ps)
                return expect_near("error", cycle.error, -1190 * ps, 0.05 * ps);
        return expect_count("cycles", cycles.size(), 8);
    });

    run_case("phase_missing_edge", [] {
        std::vector<double> ref = every(1 * ns, ref_period, 10);
        std::vector<double> fb = ref;
        fb.erase(fb.begin() + 6);
        std::vector<Cycle> cycles = phase_errors(ref, fb, ref_period, 0.0, 50 * ns);
        if (cycles.size() != 10 || !cycles[6].missing)
            return std::string("cycle 6 was not read as missing");
        const std::string middle = expect_count("settling with a missing cycle", settling_cycles(cycles, 1 * ps), 7);

        fb.pop_back();
        cycles = phase_errors(ref, fb, ref_period, 0.0, 50 * ns);
        return first({middle, expect_count("settling with the last cycle missing", settling_cycles(cycles, 1 * ps), 10)});
    });

    run_case("phase_end_of_run", [] {
        // The run ends 1 ns after the last reference edge, short of half a period
        const std::vector<double> ref = every(1 * ns, ref_period, 10);
        const double end = ref.back() + 1 * ns;
        const std::vector<double> fb_lost(ref.begin(), ref.end() - 1);
        std::vector<double> fb_late = ref;
        fb_late.back() += 0.5 * ns;
        std::vector<double> fb_past = ref;
        fb_past.back() += 1.5 * ns;
        std::vector<double> fb_early = ref;
        fb_early.back() -= 1.5 * ns;

        const std::vector<Cycle> lost = phase_errors(ref, fb_lost, ref_period, 0.0, end);
        const std::vector<Cycle> late = phase_errors(ref, fb_late, ref_period, 0.0, end);
        const std::vector<Cycle> past = phase_errors(ref, fb_past, ref_period, 0.0, end);
        const std::vector<Cycle> early = phase_errors(ref, fb_early, ref_period, 0.0, end);
        for (const std::vector<Cycle>* cycles : {&lost, &late, &past, &early})
            for (const Cycle& cycle : *cycles)
                if (cycle.missing)
                    return std::string("a cycle was read as missing");
        return first({expect_count("cycles with the last fb lost", lost.size(), 9),
                      expect_count("cycles with the last fb 0.5 ns late", late.size(), 10),
                      late.size() == 10 ? expect_near("last error", late.back().error, 0.5 * ns, 1e-18) : "",
                      expect_count("cycles with the last fb past the end", past.size(), 9),
                      expect_count("cycles with the last fb 1.5 ns early", early.size(), 9)});
    });

    run_case("phase_start_time", [] {
        const std::vector<double> ref = every(1 * ns, ref_period, 10);
        const std::vector<Cycle> cycles = phase_errors(ref, ref, ref_period, 9 * ns, 50 * ns);
        return first({expect_count("cycles", cycles.size(), 8),
                      cycles.empty() ? "no cycles" : expect_near("first cycle", cycles[0].ref, 9 * ns, 1e-18)});
    });

    // Settling

    run_case("settling_decay", [] {
        // 100 ps * 0.8^k drops to 2 ps or less at k = 18, once with alternating sign
        std::vector<double> decay;
        std::vector<double> ringing;
        for (int k = 0; k < 40; ++k) {
            decay.push_back(100 * ps * std::pow(0.8, k));
            ringing.push_back(100 * ps * std::pow(-0.8, k));
        }
        std::string checks;
        for (const auto& [name, errors] : {std::make_pair("decay.txt", decay), std::make_pair("ringing.txt", ringing)}) {
            const Waveform wave = Waveform::load(write_loop(name, errors, 1 * ns, 162 * ns));
            const std::vector<Cycle> cycles =
                phase_errors(edges(wave, "v(ref)", level, band, Slope::rising),
                             edges(wave, "v(fb)", level, band, Slope::rising), ref_period, 0.0, wave.end_time());
            const std::string check = expect_count(std::string(name) + " settling", settling_cycles(cycles, 2 * ps), 18);
            if (!check.empty())
                return check;
        }
        return std::string();
    });

    run_case("settling_bounds", [] {
        std::vector<Cycle> cycles(12);
        for (Cycle& cycle : cycles)
            cycle.error = 0.5 * ps;
        const std::string all_inside = expect_count("all inside", settling_cycles(cycles, 2 * ps), 0);
        cycles.back().error = -3 * ps;
        return first({all_inside, expect_count("last outside", settling_cycles(cycles, 2 * ps), 12),
                      expect_error([] { settling_cycles({}, 2 * ps); }, "no reference cycles")});
    });

    // Strike against twin

    run_case("shift_peak", [] {
        const std::vector<double> twin = every(0.1 * ns, clk_period, 40);
        std::vector<double> strike = twin;
        strike[20] -= 7 * ps;
        strike[21] += 4 * ps;
        strike[5] += 0.6 * ps;
        const EdgeShift shift = edge_shift(twin, strike, 4 * ns);
        return first({expect_near("peak", shift.peak, 7 * ps, 1e-18),
                      expect_near("shift 20", shift.shift[20], -7 * ps, 1e-18),
                      expect_near("shift 21", shift.shift[21], 4 * ps, 1e-18)});
    });

    run_case("shift_disagrees_before_strike", [] {
        const std::vector<double> twin = every(0.1 * ns, clk_period, 40);
        std::vector<double> strike = twin;
        strike[5] += 1.5 * ps;
        std::vector<double> short_run(twin.begin(), twin.end() - 2);
        return first({expect_error([&] { edge_shift(twin, strike, 4 * ns); }, "did not start from the same point"),
                      expect_error([&] { edge_shift(twin, short_run, 4 * ns); }, "edge counts")});
    });

    run_case("strike_positive_worse", [] {
        const StrikeSet set = write_strike_set("a", 8 * ps, 0.8, -3 * ps, 0.6);
        const StrikeFigures figures = figures_of(set);
        return first({expect_near("peak armed pos", figures.peak_armed_pos, 8 * ps, 0.05 * ps),
                      expect_near("peak held pos", figures.peak_held_pos, 32 * ps, 0.05 * ps),
                      expect_near("peak armed neg", figures.peak_armed_neg, 3 * ps, 0.05 * ps),
                      expect_near("peak held neg", figures.peak_held_neg, 30 * ps, 0.05 * ps),
                      expect_near("ratio pos", figures.ratio_pos, 0.25, 0.002),
                      expect_near("ratio neg", figures.ratio_neg, 0.1, 0.002),
                      expect_near("ratio", figures.ratio, figures.ratio_pos, 0.0),
                      expect_count("return pos", figures.return_pos, 8),
                      expect_count("return neg", figures.return_neg, 4),
                      expect_count("return held pos", figures.return_held_pos, 13),
                      expect_count("return held neg", figures.return_held_neg, 8),
                      expect_count("return", figures.return_worst, 8),
                      expect_count("quiet fires", figures.quiet_fires, 3)});
    });

    run_case("strike_negative_worse", [] {
        const StrikeSet set = write_strike_set("b", 4 * ps, 0.5, -9 * ps, 0.6);
        const StrikeFigures figures = figures_of(set);
        return first({expect_near("ratio pos", figures.ratio_pos, 0.125, 0.002),
                      expect_near("ratio neg", figures.ratio_neg, 0.3, 0.002),
                      expect_near("ratio", figures.ratio, figures.ratio_neg, 0.0),
                      expect_count("return pos", figures.return_pos, 3),
                      expect_count("return neg", figures.return_neg, 4),
                      expect_count("return", figures.return_worst, 4)});
    });

    run_case("strike_zero_charge", [] {
        const StrikeSet base = write_strike_set("z", 8 * ps, 0.8, -3 * ps, 0.6);
        StrikeSet set = base;
        std::ifstream original(base.twin);
        std::ostringstream copy;
        copy << original.rdbuf();
        set.armed_pos = write_text("z_copy.txt", copy.str());
        const StrikeFigures figures = figures_of(set);

        const Waveform twin = Waveform::load(base.twin);
        const std::vector<double> clk = edges(twin, "v(clk_out)", level, band, Slope::rising);
        const std::vector<Cycle> cycles = phase_errors(edges(twin, "v(ref)", level, band, Slope::rising),
                                                       edges(twin, "v(fb)", level, band, Slope::rising),
                                                       strike_period, 0.0, twin.end_time());
        const std::vector<Cycle> shift = phase_error_shift(cycles, cycles, strike_time);
        return first({expect_near("armed pos peak", figures.peak_armed_pos, 0.0, 0.2 * ps),
                      expect_count("armed pos return", figures.return_pos, 0),
                      expect_near("ratio pos", figures.ratio_pos, 0.0, 0.01),
                      expect_near("twin against itself", edge_shift(clk, clk, strike_time).peak, 0.0, 0.2 * ps),
                      expect_count("twin return", return_cycles(shift, strike_time, strike_period, 2 * ps), 0)});
    });

    run_case("strike_twin_disagrees", [] {
        StrikeSet clk_off = write_strike_set("d", 8 * ps, 0.8, -3 * ps, 0.6);
        StrikeRun run;
        run.peak = 8 * ps;
        run.decay_first = 10 * ps;
        run.decay_ratio = 0.8;
        run.clk_before = 1.5 * ps;
        clk_off.armed_pos = write_strike("d_clk_before.txt", run);

        StrikeSet fb_off = clk_off;
        run.clk_before = 0.0;
        run.error_before = -1.5 * ps;
        fb_off.armed_neg = write_strike("d_fb_before.txt", run);
        fb_off.armed_pos = clk_off.twin;
        return first({expect_error([&] { figures_of(clk_off); }, "did not start from the same point"),
                      expect_error([&] { figures_of(fb_off); }, "did not start from the same point")});
    });

    run_case("strike_held_off_zero", [] {
        StrikeSet set = write_strike_set("h", 8 * ps, 0.8, -3 * ps, 0.6);
        set.held_neg = set.twin;
        return expect_error([&] { figures_of(set); }, "no clk excursion");
    });

    run_case("strike_return_needs_strike_cycle", [] {
        std::vector<Cycle> shift(10);
        for (int k = 0; k < 10; ++k)
            shift[k].ref = k * strike_period;
        return first({expect_error([&] { return_cycles(shift, 30 * strike_period, strike_period, 2 * ps); },
                                   "no reference edge within half a period"),
                      expect_error([&] { return_cycles(shift, 9 * strike_period, strike_period, 2 * ps); },
                                   "no reference cycles after"),
                      expect_count("return", return_cycles(shift, 3.2 * strike_period, strike_period, 2 * ps), 0)});
    });

    // Power

    run_case("power_constant", [] {
        const std::vector<double> time = {0.0, 0.1 * ns, 0.15 * ns, 0.9 * ns, 1.0 * ns, 2.5 * ns};
        const std::vector<double> current(time.size(), -1e-3);
        return first({expect_near("power", average_power_mw(time, current, 0.7, 0.12 * ns, 2.2 * ns), 0.7, 1e-9),
                      expect_near("absorbed", average_power_mw(time, std::vector<double>(time.size(), 2e-3), 0.7, 0.0, 1 * ns),
                                  -1.4, 1e-9)});
    });

    run_case("power_square", [] {
        // -2 mA for 0.4 ns plus two 50 ps ramps in every 1 ns, so 0.9 mA on average
        std::vector<double> time;
        std::vector<double> current;
        for (int k = 0; k < 8; ++k) {
            const double base = k * ns;
            for (auto [t, i] : {std::make_pair(0.0, 0.0), std::make_pair(0.1, 0.0), std::make_pair(0.15, -2e-3),
                                std::make_pair(0.55, -2e-3), std::make_pair(0.6, 0.0)}) {
                time.push_back(base + t * ns);
                current.push_back(i);
            }
        }
        return first({expect_near("aligned", average_power_mw(time, current, 0.7, 0.0, 5 * ns), 0.63, 1e-9),
                      expect_near("inside ramps", average_power_mw(time, current, 0.7, 0.12 * ns, 6.12 * ns), 0.63, 1e-9),
                      expect_near("plateau", average_power_mw(time, current, 0.7, 2.2 * ns, 2.5 * ns), 1.4, 1e-9)});
    });

    run_case("power_window_outside", [] {
        const std::vector<double> time = {0.0, 1 * ns};
        const std::vector<double> current = {-1e-3, -1e-3};
        return first({expect_error([&] { average_power_mw(time, current, 0.7, 0.5 * ns, 2 * ns); }, "outside the run"),
                      expect_error([&] { average_power_mw(time, current, 0.7, 0.5 * ns, 1 * ns + 2 * ps); }, "outside the run"),
                      expect_near("slack", average_power_mw(time, current, 0.7, -0.5 * ps, 1 * ns + 0.5 * ps), 0.7, 1e-9),
                      expect_error([&] { average_power_mw(time, current, 0.7, 0.5 * ns, 0.5 * ns); }, "window")});
    });

    // Command line

    run_case("cli_lock", [] {
        std::vector<double> errors;
        for (int k = 0; k < 40; ++k)
            errors.push_back(100 * ps * std::pow(0.8, k));
        const std::string wave = write_loop("cli_lock.txt", errors, 1 * ns, 162 * ns);
        const std::string table = path_of("cli_lock_table.txt");
        const Command result = loopmeas({"lock", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level",
                                         "0.35", "--period", "4e-9", "--start", "0", "--tol", "2e-12",
                                         "--table", table});
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;

        std::ifstream file(table);
        std::string line;
        std::size_t lines = 0;
        std::string row18;
        while (std::getline(file, line))
            if (lines++ == 19)
                row18 = line;
        const std::string expected_row = "18 7.3e-08 " + std::to_string(100 * std::pow(0.8, 18)).substr(0, 6);
        return first({expect_figure(result.out, "lock_cycles", 18, 0),
                      expect_figure(result.out, "lock_final_error_ps", 100 * std::pow(0.8, 39), 0.05),
                      expect_count("table lines", lines, 41),
                      row18.compare(0, expected_row.size(), expected_row) == 0
                          ? std::string()
                          : "table row '" + row18 + "', expected it to begin '" + expected_row + "'"});
    });

    run_case("cli_lock_missing_final_edge", [] {
        const std::vector<double> ref = every(1 * ns, ref_period, 10);
        const std::vector<double> fb(ref.begin(), ref.end() - 1);
        const std::string wave = write_signals("cli_missing.txt", {"v(ref)", "v(fb)"},
                                               {pulses(ref, 2 * ns), pulses(fb, 2 * ns)}, 40 * ns);
        return expect_fails({"lock", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.35",
                             "--period", "4e-9", "--start", "0", "--tol", "2e-12"},
                            "no feedback edge");
    });

    run_case("cli_power", [] {
        const std::string wave = write_wave("cli_power.txt", {"i(vdd)"}, {0.0, 1 * ns, 3 * ns}, {{-2e-3, -2e-3, -2e-3}});
        const Command result = loopmeas({"power", "--wave", wave, "--current", "i(vdd)", "--vdd", "0.7", "--from",
                                         "0.5e-9", "--to", "2.5e-9"});
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        return result.out == "power_mw = 1.4000\n" ? std::string() : "output '" + result.out + "'";
    });

    run_case("cli_strike", [] {
        const StrikeSet set = write_strike_set("c", 8 * ps, 0.8, -3 * ps, 0.6);
        const Command result = loopmeas(strike_args(set));
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        const std::vector<std::string> names = {
            "strike_ratio", "strike_ratio_pos", "strike_ratio_neg", "strike_peak_armed_pos_ps",
            "strike_peak_held_pos_ps", "strike_peak_armed_neg_ps", "strike_peak_held_neg_ps",
            "strike_return_cycles", "strike_return_pos_cycles", "strike_return_neg_cycles",
            "strike_return_held_pos_cycles", "strike_return_held_neg_cycles", "quiet_fires"};
        std::istringstream lines(result.out);
        std::string line;
        std::size_t count = 0;
        while (std::getline(lines, line)) {
            if (count >= names.size() || line.compare(0, names[count].size() + 3, names[count] + " = ") != 0)
                return "unexpected line '" + line + "'";
            ++count;
        }
        return first({expect_count("lines", count, names.size()),
                      expect_figure(result.out, "strike_ratio", 0.25, 0.002),
                      expect_figure(result.out, "strike_peak_held_pos_ps", 32, 0.05),
                      expect_figure(result.out, "strike_return_cycles", 8, 0),
                      expect_figure(result.out, "quiet_fires", 3, 0)});
    });

    run_case("cli_errors", [] {
        const std::string wave = write_loop("cli_errors.txt", std::vector<double>(4, 0.0), 1 * ns, 17 * ns);
        const std::vector<std::string> lock = {"lock", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)",
                                               "--level", "0.35", "--period", "4e-9", "--start", "0", "--tol", "2e-12"};
        auto with = [&](std::size_t index, const std::string& value) {
            std::vector<std::string> args = lock;
            args[index] = value;
            return args;
        };
        std::vector<std::string> missing_option(lock.begin(), lock.end() - 2);
        std::vector<std::string> unknown = lock;
        unknown.insert(unknown.end(), {"--speed", "1"});
        std::vector<std::string> twice = lock;
        twice.insert(twice.end(), {"--tol", "1e-12"});
        std::vector<std::string> no_value = lock;
        no_value.push_back("--table");

        const StrikeSet set = write_strike_set("e", 8 * ps, 0.8, -3 * ps, 0.6);
        std::vector<std::string> strike = strike_args(set);
        strike[6] = path_of("absent_held.txt");

        return first({expect_fails({}, "usage"),
                      expect_fails({"jitter"}, "unknown subcommand"),
                      expect_fails(missing_option, "needs --tol"),
                      expect_fails(unknown, "unknown option --speed"),
                      expect_fails(twice, "given twice"),
                      expect_fails(no_value, "needs a value"),
                      expect_fails(with(8, "0.35V"), "takes a number"),
                      expect_fails(with(10, "-4e-9"), "must be positive"),
                      expect_fails(with(2, path_of("absent.txt")), "cannot open"),
                      expect_fails(with(2, write_text("cli_empty.txt", "")), "empty"),
                      expect_fails(with(6, "v(fbk)"), "no vector 'v(fbk)'"),
                      expect_fails(with(12, "20e-9"), "no complete reference cycles"),
                      expect_fails(strike, "cannot open")});
    });

    // Edge count, charge sign and restart match

    run_case("count_extra_and_missing_edges", [] {
        const std::vector<double> ref = every(1 * ns, ref_period, 10);
        std::vector<double> fb;
        for (std::size_t k = 0; k < ref.size(); ++k) {
            if (k == 6)
                continue;
            fb.push_back(ref[k] + 10 * ps);
            if (k == 3)
                fb.push_back(ref[k] + 1.5 * ns);
        }
        return first({expect_count("errors", count_errors(ref, fb, ref_period, 0.0, 10, 40 * ns), 2),
                      expect_count("first five", count_errors(ref, fb, ref_period, 0.0, 5, 40 * ns), 1),
                      expect_count("from cycle 4", count_errors(ref, fb, ref_period, 15 * ns, 5, 40 * ns), 1),
                      expect_error([&] { count_errors(ref, fb, ref_period, 0.0, 11, 40 * ns); }, "needed"),
                      expect_error([&] { count_errors(ref, fb, ref_period, 0.0, 10, 38 * ns); }, "before")});
    });

    run_case("sign_of_charge", [] {
        // Five cycles: charge in, out, in, out, out; errors late, early, early, early, 0.2 ps
        const std::vector<double> errors = {10 * ps, -10 * ps, -10 * ps, -5 * ps, 0.2 * ps};
        const std::vector<double> steps = {1e-3, -1e-3, 1e-3, -1e-3, -1e-3};
        std::vector<Cycle> cycles;
        std::vector<double> time = {0.0};
        std::vector<double> vctrl = {0.3};
        for (std::size_t k = 0; k < errors.size(); ++k) {
            Cycle cycle;
            cycle.ref = 2 * ns + k * ref_period;
            cycle.error = errors[k];
            cycles.push_back(cycle);
            time.push_back(cycle.ref - 0.1 * ns);
            vctrl.push_back(vctrl.back());
            time.push_back(cycle.ref + 0.1 * ns);
            vctrl.push_back(vctrl.back() + steps[k]);
        }
        time.push_back(30 * ns);
        vctrl.push_back(vctrl.back());
        const std::vector<double> vc1(time.size(), 0.3);
        const SignCheck check = sign_errors(cycles, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 5, 0.5 * ps);

        // the same charge against errors of the other sign is wrong in every judged cycle
        std::vector<Cycle> flipped = cycles;
        for (Cycle& cycle : flipped)
            cycle.error = -cycle.error;
        const SignCheck inverse = sign_errors(flipped, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 5, 0.5 * ps);

        std::vector<Cycle> missing = cycles;
        missing[1].missing = true;
        const SignCheck lost = sign_errors(missing, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 2, 0.5 * ps);
        return first({expect_count("wrong", check.wrong, 1), expect_count("unjudged", check.unjudged(), 1),
                      expect_count("wrong, errors flipped", inverse.wrong, 3),
                      expect_count("missing edge", lost.wrong, 1),
                      expect_error([&] { sign_errors(cycles, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 6, 0.5 * ps); },
                                   "needed"),
                      expect_error([&] { sign_errors(cycles, {0.0, 1 * ns}, {0.3, 0.3}, {0.3, 0.3}, 4.5e-12, 0.22e-12,
                                                     ref_period, 1, 0.5 * ps); },
                                   "outside the run")});
    });

    run_case("sign_uses_vc1_charge", [] {
        // vctrl falls while the larger C1 gains more: the net charge is in
        Cycle cycle;
        cycle.ref = 2 * ns;
        cycle.error = 5 * ps;
        const std::vector<double> time = {0.0, 1.9 * ns, 2.1 * ns, 10 * ns};
        const std::vector<double> vctrl = {0.3, 0.3, 0.299, 0.299};
        const std::vector<double> vc1 = {0.3, 0.3, 0.3001, 0.3001};
        const SignCheck check = sign_errors({cycle}, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 1, 0.5 * ps);
        return expect_count("wrong", check.wrong, 0);
    });

    run_case("sign_against_settled_error", [] {
        // The loop settles at -1.6 ps. Charge in, in, out, out, out for errors +5, -1.0, -1.4, -4, -6 ps:
        // against the settled error the second cycle is still late and the third is within the floor.
        const std::vector<double> errors = {5 * ps, -1.0 * ps, -1.4 * ps, -4 * ps, -6 * ps};
        const std::vector<double> steps = {1e-3, 1e-3, -1e-3, -1e-3, -1e-3};
        auto cycles_of = [&](double sign) {
            std::vector<Cycle> cycles;
            for (std::size_t k = 0; k < errors.size(); ++k) {
                Cycle cycle;
                cycle.ref = 2 * ns + k * ref_period;
                cycle.error = sign * errors[k];
                cycles.push_back(cycle);
            }
            return cycles;
        };
        auto charge_of = [&](double sign, std::vector<double>& time, std::vector<double>& vctrl) {
            time = {0.0};
            vctrl = {0.3};
            for (std::size_t k = 0; k < steps.size(); ++k) {
                const double edge = 2 * ns + k * ref_period;
                time.push_back(edge - 0.1 * ns);
                vctrl.push_back(vctrl.back());
                time.push_back(edge + 0.1 * ns);
                vctrl.push_back(vctrl.back() + sign * steps[k]);
            }
            time.push_back(30 * ns);
            vctrl.push_back(vctrl.back());
        };
        std::vector<double> time, vctrl, time_mirror, vctrl_mirror;
        charge_of(1.0, time, vctrl);
        charge_of(-1.0, time_mirror, vctrl_mirror);
        const std::vector<double> vc1(time.size(), 0.3);
        auto check = [&](double sign, double settled) {
            return sign > 0 ? sign_errors(cycles_of(1.0), time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, 5, 0.5 * ps,
                                          settled)
                            : sign_errors(cycles_of(-1.0), time_mirror, vctrl_mirror, vc1, 4.5e-12, 0.22e-12, ref_period,
                                          5, 0.5 * ps, settled);
        };
        const SignCheck negative = check(1.0, -1.6 * ps);
        const SignCheck positive = check(-1.0, 1.6 * ps);
        const SignCheck at_zero = check(1.0, 0.0);
        const SignCheck swapped = check(1.0, 1.6 * ps);
        return first({expect_count("wrong, settled -1.6 ps", negative.wrong, 0),
                      expect_count("unjudged, settled -1.6 ps", negative.unjudged(), 1),
                      expect_count("unjudged cycle, settled -1.6 ps",
                                   negative.unjudged_cycles.empty() ? 99 : negative.unjudged_cycles[0], 2),
                      expect_count("wrong, settled +1.6 ps", positive.wrong, 0),
                      expect_count("unjudged, settled +1.6 ps", positive.unjudged(), 1),
                      expect_count("wrong against zero", at_zero.wrong, 1),
                      expect_count("unjudged against zero", at_zero.unjudged(), 0),
                      expect_count("wrong, settled error of the other sign", swapped.wrong, 1),
                      expect_error([&] { check(1.0, std::nan("")); }, "not a number")});
    });

    run_case("sign_averages_ring_ripple", [] {
        // Pump steps of 0.15 mV on C2 (0.033 fC) under a 1.5 mV ripple at the ring's 125 ps period, whose
        // phase slips 5 ps a cycle as the feedback edge moves. Sampled at one instant, the ripple adds up
        // to 0.37 mV to a cycle and turns its sign.
        const std::vector<double> errors = {1 * ps, -1 * ps, 1.5 * ps, -1.5 * ps, 1 * ps, 1 * ps, -1 * ps, -2 * ps,
                                            2 * ps, -1 * ps};
        const double rise = 0.15e-3;
        const std::size_t count = errors.size();
        auto cycles_of = [&](double sign) {
            std::vector<Cycle> cycles;
            for (std::size_t k = 0; k < count; ++k) {
                Cycle cycle;
                cycle.ref = 2 * ns + k * ref_period;
                cycle.error = sign * errors[k];
                cycles.push_back(cycle);
            }
            return cycles;
        };
        std::vector<double> time;
        for (double at = 0.0; at <= 44 * ns; at += 2 * ps)
            time.push_back(at);
        auto vctrl_of = [&](double sign, double steps) {
            Pwl pump;
            pump.add(0.0, 0.3);
            double now = 0.3;
            for (std::size_t k = 0; k < count; ++k) {
                const double edge = 2 * ns + k * ref_period;
                pump.add(edge, now);
                now += steps * (errors[k] * sign > 0.0 ? rise : -rise);
                pump.add(edge + 50 * ps, now);
            }
            std::vector<double> vctrl;
            for (double at : time) {
                const double slip = 5 * ps * at / ref_period;
                vctrl.push_back(pump.at(at) + 1.5e-3 * std::sin(2 * M_PI * (at - slip) / (125 * ps)));
            }
            return vctrl;
        };
        const std::vector<double> vc1(time.size(), 0.3);
        const std::vector<double> late_first = vctrl_of(1.0, 1.0);
        const std::vector<double> early_first = vctrl_of(-1.0, 1.0);
        const std::vector<double> ripple_alone = vctrl_of(1.0, 0.0);
        auto check = [&](const std::vector<Cycle>& cycles, const std::vector<double>& vctrl) {
            return sign_errors(cycles, time, vctrl, vc1, 4.5e-12, 0.22e-12, ref_period, count, 0.5 * ps);
        };
        const SignCheck judged = check(cycles_of(1.0), late_first);
        const SignCheck mirrored = check(cycles_of(-1.0), early_first);
        const SignCheck flipped = check(cycles_of(-1.0), late_first);
        const SignCheck ripple = check(cycles_of(1.0), ripple_alone);

        std::vector<std::string> results = {expect_count("wrong", judged.wrong, 0),
                                            expect_count("wrong, mirrored", mirrored.wrong, 0),
                                            expect_count("wrong, errors flipped", flipped.wrong, count),
                                            expect_count("unjudged", judged.unjudged(), 0)};
        for (std::size_t k = 0; k < count; ++k) {
            const double expected = (errors[k] > 0.0 ? 1.0 : -1.0) * rise * 0.22e-12;
            const std::string cycle = " " + std::to_string(k);
            results.push_back(expect_near("charge" + cycle, judged.charges[k], expected, 0.05 * std::fabs(expected)));
            results.push_back(expect_near("mirrored charge" + cycle, mirrored.charges[k], -expected,
                                          0.05 * std::fabs(expected)));
            results.push_back(expect_near("ripple alone" + cycle, ripple.charges[k], 0.0, 0.05 * std::fabs(expected)));
        }
        return first(results);
    });

    run_case("edge_match", [] {
        const std::vector<double> a = {1 * ns, 2 * ns, 3 * ns, 4 * ns};
        const std::vector<double> b = {0.5 * ns + 0.03 * ps, 1.5 * ns - 0.07 * ps, 2.5 * ns, 3.5 * ns + 0.01 * ps};
        const std::vector<double> b_swapped = {0.5 * ns - 0.07 * ps, 1.5 * ns + 0.03 * ps, 2.5 * ns, 3.5 * ns};
        return first({expect_near("match", edge_match(a, b, 0.5 * ns, 0.0, 5 * ns), 0.07 * ps, 1e-17),
                      expect_near("match, other order", edge_match(a, b_swapped, 0.5 * ns, 0.0, 5 * ns), 0.07 * ps, 1e-17),
                      expect_near("window", edge_match(a, b, 0.5 * ns, 2.5 * ns, 5 * ns), 0.01 * ps, 1e-17),
                      expect_near("wrong offset", edge_match(a, b, 0.4 * ns, 0.0, 5 * ns), 100 * ps, 0.1 * ps),
                      expect_error([&] { edge_match(a, b, 0.5 * ns, 5 * ns, 6 * ns); }, "no edges"),
                      expect_error([&] { edge_match(a, {}, 0.5 * ns, 0.0, 5 * ns); }, "no edges")});
    });

    run_case("cli_count_sign_compare", [] {
        std::vector<double> errors;
        for (int k = 0; k < 12; ++k)
            errors.push_back(20 * ps * std::pow(0.8, k));
        const std::vector<double> ref = every(1 * ns, ref_period, 12);
        std::vector<double> fb;
        for (std::size_t k = 0; k < ref.size(); ++k)
            fb.push_back(ref[k] + errors[k]);
        // vctrl rises by a step at each reference edge, as a late fb asks
        Pwl vctrl;
        vctrl.add(0.0, 0.3);
        double level_now = 0.3;
        for (double edge : ref) {
            vctrl.add(edge, level_now);
            level_now += 0.5e-3;
            vctrl.add(edge + 50 * ps, level_now);
        }
        Pwl vc1;
        vc1.add(0.0, 0.3);
        const std::string wave = write_signals("cli_sign.txt", {"v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"},
                                               {pulses(ref, 2 * ns), pulses(fb, 2 * ns), vctrl, vc1}, 50 * ns);
        const std::vector<std::string> probe = {"--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.35",
                                                "--period", "4e-9", "--start", "0", "--cycles", "10"};
        std::vector<std::string> count = {"count"};
        count.insert(count.end(), probe.begin(), probe.end());
        std::vector<std::string> sign = {"sign"};
        sign.insert(sign.end(), probe.begin(), probe.end());
        sign.insert(sign.end(), {"--vctrl", "v(vctrl)", "--vc1", "v(vc1)", "--c1", "4.5e-12", "--c2", "0.22e-12",
                                 "--settled", "0"});
        std::vector<std::string> sign_garbled = sign;
        sign_garbled[16] = "v(vcx)";
        std::vector<std::string> fractional = count;
        fractional[14] = "2.5";
        const Command counted = loopmeas(count);
        const Command signed_ = loopmeas(sign);
        const Command compared = loopmeas({"compare", "--a", wave, "--b", wave, "--offset", "0", "--signals",
                                           "v(ref),v(fb)", "--level", "0.35", "--from", "0", "--to", "50e-9"});
        if (counted.status != 0 || signed_.status != 0 || compared.status != 0)
            return "exit status: " + counted.err + signed_.err + compared.err;
        return first({expect_figure(counted.out, "count_errors", 0, 0),
                      expect_figure(signed_.out, "sign_errors", 0, 0),
                      expect_figure(signed_.out, "sign_unjudged", 0, 0),
                      expect_figure(compared.out, "restart_match_ps", 0, 0),
                      expect_fails(fractional, "whole number"),
                      expect_fails(sign_garbled, "no vector 'v(vcx)'")});
    });

    run_case("cli_sign_settled", [] {
        // Ten cycles around a settled error of +2 ps with vctrl stepped each cycle as the error
        // against it asks: cycles 2, 5 and 7 sit within 0.5 ps of it and are left unjudged.
        const std::vector<double> errors = {12 * ps, -3 * ps, 2.3 * ps, 6 * ps, -1 * ps, 1.8 * ps, 4 * ps, 2.1 * ps,
                                            -4 * ps, 9 * ps};
        const std::vector<double> ref = every(1 * ns, ref_period, 10);
        std::vector<double> fb;
        Pwl vctrl;
        vctrl.add(0.0, 0.3);
        double now = 0.3;
        for (std::size_t k = 0; k < ref.size(); ++k) {
            fb.push_back(ref[k] + errors[k]);
            vctrl.add(ref[k], now);
            now += errors[k] > 2 * ps ? 0.5e-3 : -0.5e-3;
            vctrl.add(ref[k] + 50 * ps, now);
        }
        Pwl vc1;
        vc1.add(0.0, 0.3);
        const std::string wave = write_signals("cli_settled.txt", {"v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"},
                                               {pulses(ref, 2 * ns), pulses(fb, 2 * ns), vctrl, vc1}, 43 * ns);
        auto sign = [&](const std::string& settled, const std::string& cycles) {
            return std::vector<std::string>{"sign", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.35",
                                            "--period", "4e-9", "--start", "0", "--cycles", cycles, "--vctrl", "v(vctrl)",
                                            "--vc1", "v(vc1)", "--c1", "4.5e-12", "--c2", "0.22e-12", "--settled", settled};
        };
        std::vector<std::string> tabled = sign("2e-12", "10");
        tabled.insert(tabled.end(), {"--table", path_of("cli_sign_table.txt")});
        const Command judged = loopmeas(tabled);
        const Command against_zero = loopmeas(sign("0", "10"));
        if (judged.status != 0 || against_zero.status != 0)
            return "exit status: " + judged.err + against_zero.err;
        std::vector<std::string> no_settled = sign("0", "10");
        no_settled.resize(no_settled.size() - 2);
        std::vector<std::string> unwritable = tabled;
        unwritable.back() = path_of("absent/cli_sign_table.txt");

        // table rows: cycle, edge, error, error less settled, charge (0.5 mV on 0.22 pF each cycle)
        std::ifstream table(path_of("cli_sign_table.txt"));
        std::string line;
        std::vector<std::vector<double>> rows;
        while (std::getline(table, line)) {
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            std::vector<double> row(5, std::nan(""));
            for (double& field : row)
                fields >> field;
            rows.push_back(row);
        }
        if (rows.size() != 10)
            return "table rows: " + std::to_string(rows.size());
        std::string table_check;
        for (std::size_t k = 0; k < rows.size() && table_check.empty(); ++k)
            table_check = first({expect_near("table error " + std::to_string(k), rows[k][2], errors[k] / ps, 1e-3),
                                 expect_near("table judged " + std::to_string(k), rows[k][3], errors[k] / ps - 2, 1e-3),
                                 expect_near("table charge " + std::to_string(k), rows[k][4],
                                             errors[k] > 2 * ps ? 0.11 : -0.11, 1e-4)});
        return first({table_check,
                      expect_fails(unwritable, "cannot write table"),
                      expect_figure(judged.out, "sign_errors", 0, 0),
                      expect_figure(judged.out, "sign_unjudged", 3, 0),
                      expect_figure(judged.out, "sign_settled_error_ps", 2, 1e-4),
                      expect_figure(judged.out, "sign_unjudged_cycle_2_ps", 2.3, 1e-3),
                      expect_figure(judged.out, "sign_unjudged_cycle_5_ps", 1.8, 1e-3),
                      expect_figure(judged.out, "sign_unjudged_cycle_7_ps", 2.1, 1e-3),
                      // against zero, cycle 5 (1.8 ps late, charge out) is wrong
                      expect_figure(against_zero.out, "sign_errors", 1, 0),
                      // five judged of eight is too few
                      expect_fails(sign("2e-12", "8"), "5 of 8 cycles judged, at least 6 needed"),
                      expect_fails(no_settled, "needs --settled"),
                      expect_fails(sign("2ps", "10"), "--settled takes a number")});
    });

    run_case("window_misses", [] {
        const std::vector<double> ref = every(2 * ns, ref_period, 6);
        Pwl inwin;
        inwin.add(0.0, vdd);
        for (double low : {ref[2], ref[4]}) {
            inwin.add(low - 0.3 * ns, vdd);
            inwin.add(low - 0.2 * ns, 0.0);
            inwin.add(low + 0.2 * ns, 0.0);
            inwin.add(low + 0.3 * ns, vdd);
        }
        Pwl arm;
        arm.add(0.0, vdd);
        const std::vector<double> time = grid(24 * ns);
        std::vector<double> inwin_v, arm_v, arm_late;
        for (double t : time) {
            inwin_v.push_back(inwin.at(t));
            arm_v.push_back(arm.at(t));
            arm_late.push_back(t < 15 * ns ? 0.0 : vdd);
        }
        const WindowCheck all = window_misses(ref, time, inwin_v, arm_v, level, 0.0, ref[3]);
        const WindowCheck later = window_misses(ref, time, inwin_v, arm_v, level, ref[3], ref[3]);
        const WindowCheck at_low = window_misses(ref, time, inwin_v, arm_v, level, 0.0, ref[2]);
        const WindowCheck disarmed = window_misses(ref, time, inwin_v, arm_late, level, 0.0, ref[3]);
        return first({expect_count("misses", all.misses, 2), expect_count("misses from cycle 3", later.misses, 1),
                      expect_count("enabled", all.armed_at_strike && all.inwin_at_strike, 1),
                      expect_count("inwin at a low edge", at_low.inwin_at_strike, 0),
                      expect_count("arm low", disarmed.armed_at_strike, 0),
                      expect_error([&] { window_misses(ref, time, inwin_v, arm_v, level, 30 * ns, ref[3]); },
                                   "no reference edges"),
                      expect_error([&] { window_misses(ref, time, inwin_v, arm_v, level, 0.0, 30 * ns); },
                                   "outside the run"),
                      expect_error([&] { window_misses(ref, time, {vdd}, arm_v, level, 0.0, ref[3]); },
                                   "differ in length")});
    });

    run_case("cli_window", [] {
        // Armed runs with inwin low at two and at one reference edge, in both orders
        const std::vector<double> ref = every(2 * ns, ref_period, 6);
        auto run = [&](const std::string& name, const std::vector<int>& lows, double arm_level) {
            Pwl inwin;
            inwin.add(0.0, vdd);
            for (int k : lows) {
                inwin.add(ref[k] - 0.3 * ns, vdd);
                inwin.add(ref[k] - 0.2 * ns, 0.0);
                inwin.add(ref[k] + 0.2 * ns, 0.0);
                inwin.add(ref[k] + 0.3 * ns, vdd);
            }
            Pwl arm;
            arm.add(0.0, arm_level);
            return write_signals(name, {"v(ref)", "v(inwin)", "v(arm)"}, {pulses(ref, 2 * ns), inwin, arm}, 24 * ns);
        };
        const std::string two = run("win_two.txt", {1, 4}, vdd);
        const std::string one = run("win_one.txt", {5}, vdd);
        const std::string at_strike = run("win_strike.txt", {3}, vdd);
        const std::string disarmed = run("win_disarmed.txt", {}, 0.0);
        const std::string garbled = write_text("win_garbled.txt", " time v(ref) v(inwin) v(arm)\n0 0 0.7\n");
        auto window = [&](const std::string& pos, const std::string& neg) {
            return std::vector<std::string>{"window", "--armed-pos", pos, "--armed-neg", neg, "--ref", "v(ref)",
                                            "--inwin", "v(inwin)", "--arm", "v(arm)", "--level", "0.35", "--start", "0",
                                            "--strike-time", "14e-9"};
        };
        const Command forward = loopmeas(window(two, one));
        const Command backward = loopmeas(window(one, two));
        if (forward.status != 0 || backward.status != 0)
            return "exit status: " + forward.err + backward.err;
        std::vector<std::string> no_arm = window(two, one);
        no_arm[10] = "v(armx)";
        return first({expect_figure(forward.out, "window_misses", 2, 0),
                      expect_figure(forward.out, "window_misses_pos", 2, 0),
                      expect_figure(forward.out, "window_misses_neg", 1, 0),
                      expect_figure(backward.out, "window_misses", 2, 0),
                      expect_figure(backward.out, "window_misses_pos", 1, 0),
                      expect_figure(backward.out, "window_misses_neg", 2, 0),
                      expect_fails(window(two, at_strike), "not enabled at the strike"),
                      expect_fails(window(disarmed, one), "v(arm) is low"),
                      expect_fails(window(at_strike, one), "v(inwin) is low"),
                      expect_fails(no_arm, "no vector 'v(armx)'"),
                      expect_fails(window(two, garbled), "fields"),
                      expect_fails(window(two, path_of("none.txt")), "cannot open")});
    });

    run_case("cli_window_report", [] {
        // arm low in one armed run and inwin low at the strike in the other, in both orders
        const std::vector<double> ref = every(2 * ns, ref_period, 6);
        auto run = [&](const std::string& name, bool inwin_low, double arm_level) {
            Pwl inwin;
            inwin.add(0.0, vdd);
            if (inwin_low) {
                inwin.add(ref[3] - 0.3 * ns, vdd);
                inwin.add(ref[3] - 0.2 * ns, 0.0);
                inwin.add(ref[3] + 0.2 * ns, 0.0);
                inwin.add(ref[3] + 0.3 * ns, vdd);
            }
            Pwl arm;
            arm.add(0.0, arm_level);
            return write_signals(name, {"v(ref)", "v(inwin)", "v(arm)"}, {pulses(ref, 2 * ns), inwin, arm}, 24 * ns);
        };
        const std::string disarmed = run("report_disarmed.txt", false, 0.0);
        const std::string outside = run("report_outside.txt", true, vdd);
        const std::string enabled = run("report_enabled.txt", false, vdd);
        auto window = [&](const std::string& pos, const std::string& neg, const std::string& disabled) {
            return std::vector<std::string>{"window", "--armed-pos", pos, "--armed-neg", neg, "--ref", "v(ref)",
                                            "--inwin", "v(inwin)", "--arm", "v(arm)", "--level", "0.35", "--start", "0",
                                            "--strike-time", "14e-9", "--disabled", disabled};
        };
        const Command forward = loopmeas(window(disarmed, outside, "report"));
        const Command backward = loopmeas(window(outside, disarmed, "report"));
        const Command both = loopmeas(window(enabled, enabled, "report"));
        if (forward.status != 0 || backward.status != 0 || both.status != 0)
            return "exit status: " + forward.err + backward.err + both.err;
        return first({expect_figure(forward.out, "armed_at_strike_pos", 0, 0),
                      expect_figure(forward.out, "inwin_at_strike_pos", 1, 0),
                      expect_figure(forward.out, "armed_at_strike_neg", 1, 0),
                      expect_figure(forward.out, "inwin_at_strike_neg", 0, 0),
                      expect_figure(forward.out, "window_misses", 1, 0),
                      expect_figure(backward.out, "armed_at_strike_pos", 1, 0),
                      expect_figure(backward.out, "inwin_at_strike_pos", 0, 0),
                      expect_figure(backward.out, "armed_at_strike_neg", 0, 0),
                      expect_figure(backward.out, "inwin_at_strike_neg", 1, 0),
                      expect_figure(backward.out, "window_misses_pos", 1, 0),
                      expect_figure(both.out, "armed_at_strike_neg", 1, 0),
                      expect_figure(both.out, "inwin_at_strike_pos", 1, 0),
                      expect_figure(both.out, "window_misses", 0, 0),
                      expect_fails(window(disarmed, outside, "fail"), "v(arm) is low"),
                      expect_fails(window(enabled, enabled, "maybe"), "--disabled takes fail or report"),
                      expect_fails(window(enabled, path_of("none.txt"), "report"), "cannot open")});
    });

    run_case("cli_strike_quiet_run", [] {
        const StrikeSet set = write_strike_set("q", 8 * ps, 0.8, -3 * ps, 0.6);
        std::vector<std::string> args = strike_args(set);
        args.insert(args.end(), {"--quiet", set.twin});
        const Command result = loopmeas(args);
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        return expect_figure(result.out, "quiet_fires", 4, 0);
    });

    // Model against schematic

    run_case("agreement", [] {
        const std::vector<double> schematic = {100 * ps, 60 * ps, 30 * ps, 10 * ps};
        const std::vector<double> close = {100 * ps, 62 * ps, 30 * ps, 10 * ps};
        const std::vector<double> half = {50 * ps, 30 * ps, 15 * ps, 5 * ps};
        const std::vector<double> flipped = {-100 * ps, -60 * ps, -30 * ps, -10 * ps};
        const double rms = std::sqrt((100.0 * 100 + 60 * 60 + 30 * 30 + 10 * 10) / 4);
        return first({expect_near("close", agreement_pct(schematic, close), 2.0, 1e-9),
                      expect_near("half", agreement_pct(schematic, half), 50.0, 1e-9),
                      expect_near("half, other order", agreement_pct(half, schematic), 100.0, 1e-9),
                      expect_near("flipped", agreement_pct(schematic, flipped), 200.0, 1e-9),
                      expect_near("rms part", 100 * 0.5 * rms / rms, 50.0, 1e-12),
                      expect_error([&] { agreement_pct(schematic, {1 * ps}); }, "model cycles"),
                      expect_error([&] { agreement_pct({0.0, 0.0}, {1 * ps, 0.0}); }, "no phase error")});
    });

    run_case("cli_agree", [] {
        const std::string schematic = write_text("agree_s.txt", "# cycle time_s error_ps\n0 1e-9 100\n1 5e-9 50\n2 9e-9 20\n");
        const std::string model = write_text("agree_m.txt", "# from the model\n0 1e-9 100\n1 5e-9 55\n2 9e-9 20\n");
        const std::string garbled = write_text("agree_g.txt", "0 1e-9 100\n1 5e-9 missing\n2 9e-9 20\n");
        const Command result = loopmeas({"agree", "--schematic", schematic, "--model", model, "--cycles", "3"});
        const Command later = loopmeas({"agree", "--schematic", schematic, "--model", model, "--cycles", "1",
                                        "--first", "2"});
        if (result.status != 0 || later.status != 0)
            return "exit status: " + result.err + later.err;
        return first({expect_figure(result.out, "model_err_pct", 5.0, 1e-3),
                      expect_figure(later.out, "model_err_pct", 0.0, 1e-3),
                      expect_fails({"agree", "--schematic", schematic, "--model", model, "--cycles", "4"}, "needed"),
                      expect_fails({"agree", "--schematic", schematic, "--model", garbled, "--cycles", "3"},
                                   "no phase error"),
                      expect_fails({"agree", "--schematic", schematic, "--model", path_of("none.txt"), "--cycles", "3"},
                                   "cannot open")});
    });

    run_case("cli_strike_tables", [] {
        const StrikeSet set = write_strike_set("t", 8 * ps, 0.8, -3 * ps, 0.6);
        std::vector<std::string> args = strike_args(set);
        args.insert(args.end(), {"--tables", path_of("shift")});
        const Command result = loopmeas(args);
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        const std::vector<double> held = table_errors(path_of("shift_held_pos.txt"), 0, 3);
        const std::vector<double> armed = table_errors(path_of("shift_armed_neg.txt"), 0, 2);
        return first({expect_near("held first", held[1], 30 * ps, 0.05 * ps),
                      expect_near("armed negative first", armed[1], -12 * ps, 0.05 * ps)});
    });


    // Impulse sensitivity

    run_case("isf_known_steps", [] {
        // a delay is a phase lag, so positive steps give negative sensitivity
        const std::vector<Kick> kicks = kicks_at({3.25, 6.5, 9.75});
        const std::vector<double> steps = {0.5 * ps, -0.3 * ps, 0.1 * ps};
        std::vector<EdgePair> pairs = kicked_edges(kicks, steps, 14);
        // a short first cycle, as the ring's start gives, must not reach the period
        for (EdgePair& pair : pairs) {
            pair.twin[0] += 10 * ps;
            pair.kicked[0] += 10 * ps;
        }
        const ImpulseSensitivity result =
            impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks, kick_period);
        if (result.kicks.size() != 3)
            return std::string("expected three kicks");
        std::vector<std::string> checks = {expect_near("period", result.period, kick_period, 1e-18),
                                           expect_near("twin match", result.twin_match, 0.0, 1e-18),
                                           expect_near("spread", result.spread, 0.0, 1e-18)};
        const double phases[] = {0.25, (0.5 * kick_period - 0.5 * ps) / kick_period,
                                 (0.75 * kick_period - 0.2 * ps) / kick_period};
        for (std::size_t j = 0; j < 3; ++j) {
            const std::string label = "kick " + std::to_string(j);
            checks.push_back(expect_near(label + " sensitivity", result.kicks[j].sensitivity,
                                         -two_pi * steps[j] / kick_period / kick_charge, 1e-6 * 1.6e13));
            checks.push_back(expect_near(label + " phase", result.kicks[j].phase, phases[j], 1e-9));
        }
        return first(checks);
    });

    run_case("isf_charge_sign", [] {
        // the same steps from negative kicks give the opposite sensitivity
        std::vector<Kick> kicks = kicks_at({3.25, 6.5});
        for (Kick& kick : kicks)
            kick.charge = -kick_charge;
        const std::vector<EdgePair> pairs = kicked_edges(kicks, {0.5 * ps, 0.2 * ps}, 10);
        const ImpulseSensitivity result =
            impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks, kick_period);
        return first({expect_near("first", result.kicks[0].sensitivity, two_pi * 5e-3 / kick_charge, 1e3),
                      expect_near("second", result.kicks[1].sensitivity, two_pi * 2e-3 / kick_charge, 1e3)});
    });

    run_case("isf_unsettled_and_twin", [] {
        // a spread inside the window, and edges that differ before the first kick
        const std::vector<Kick> kicks = kicks_at({3.25, 6.5});
        std::vector<EdgePair> pairs = kicked_edges(kicks, {0.5 * ps, 0.2 * ps}, 10);
        pairs[1].kicked[5] += 0.1 * ps;
        pairs[0].kicked[1] += 0.02 * ps;
        const ImpulseSensitivity result =
            impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks, kick_period);
        return first({expect_near("spread", result.spread, 0.1 * ps, 1e-18),
                      expect_near("twin match", result.twin_match, 0.02 * ps, 1e-18)});
    });

    run_case("isf_bad_input", [] {
        const std::vector<Kick> kicks = kicks_at({3.25, 6.5});
        const std::vector<EdgePair> pairs = kicked_edges(kicks, {0.5 * ps, 0.2 * ps}, 10);
        std::vector<EdgePair> short_run = pairs;
        short_run[0].kicked.resize(7);
        return first({expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, {}, kick_period); },
                                   "no kicks"),
                      expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks_at({8.5}),
                                                             kick_period); },
                                   "fewer than two twin cycles"),
                      expect_error([&] { impulse_sensitivity(short_run, pairs[0].twin, pairs[0].kicked, kicks, kick_period); },
                                   "edge counts differ"),
                      expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks_at({3.25, 3.75}),
                                                             kick_period); },
                                   "before its shift settles"),
                      expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks_at({-0.5, 6.5}),
                                                             kick_period); },
                                   "no edges before the first kick"),
                      expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks_at({3.25, 8.5}),
                                                             kick_period); },
                                   "fewer than two settled edges"),
                      expect_error([&] { impulse_sensitivity(pairs, pairs[0].twin, pairs[0].kicked, kicks, 0.0); },
                                   "must be positive")});
    });

    run_case("kick_file", [] {
        const std::string good = write_text("kicks.txt", "# time charge node\n1e-9 2e-15 v(s1)\n2e-9 -2e-15 v(s2)\n");
        const std::vector<Kick> kicks = read_kicks(good);
        if (kicks.size() != 2 || kicks[1].node != "v(s2)")
            return std::string("wrong kicks read");
        return first({expect_near("charge", kicks[1].charge, -2e-15, 1e-27),
                      expect_error([] { read_kicks(path_of("no_kicks.txt")); }, "cannot open"),
                      expect_error([] { read_kicks(write_text("k1.txt", "1e-9 2e-15\n")); }, "expected 3 fields"),
                      expect_error([] { read_kicks(write_text("k2.txt", "1e-9 2fC v(s1)\n")); }, "not a finite number"),
                      expect_error([] { read_kicks(write_text("k3.txt", "1e-9 0 v(s1)\n")); }, "no charge"),
                      expect_error([] { read_kicks(write_text("k4.txt", "2e-9 1e-15 v(s1)\n1e-9 1e-15 v(s1)\n")); },
                                   "must increase"),
                      expect_error([] { read_kicks(write_text("k5.txt", "# nothing\n")); }, "no rows")});
    });

    run_case("periodic_interpolation", [] {
        const std::vector<double> phases = {0.75, 0.25, 0.5};
        const std::vector<double> values = {3.0, 1.0, 2.0};
        return first({expect_near("inside", periodic_interpolate(phases, values, 0.375), 1.5, 1e-12),
                      expect_near("across the wrap", periodic_interpolate(phases, values, 0.0), 2.0, 1e-12),
                      expect_near("below the first", periodic_interpolate(phases, values, 0.125), 1.5, 1e-12),
                      expect_near("next cycle", periodic_interpolate(phases, values, 1.625), 2.5, 1e-12),
                      expect_error([] { periodic_interpolate({0.1}, {1.0}, 0.2); }, "at least two"),
                      expect_error([] { periodic_interpolate({0.25, 1.25}, {1.0, 2.0}, 0.2); }, "appears twice")});
    });

    run_case("linearity_worst", [] {
        std::vector<KickShift> base;
        for (int j = 0; j < 4; ++j) {
            KickShift kick;
            kick.node = "v(s1)";
            kick.phase = j / 4.0;
            kick.sensitivity = std::cos(two_pi * kick.phase) * 1e13;
            base.push_back(kick);
        }
        KickShift near = base[0], far = base[2];
        near.sensitivity *= 1.05;
        far.sensitivity *= 1.10;
        KickShift stray = base[1];
        stray.node = "v(s9)";
        return first({expect_near("near, far", linearity_pct(base, {near, far}), 10.0, 1e-9),
                      expect_near("far, near", linearity_pct(base, {far, near}), 10.0, 1e-9),
                      expect_near("same", linearity_pct(base, base), 0.0, 1e-9),
                      expect_error([&] { linearity_pct(base, {stray}); }, "no sensitivity at node v(s9)"),
                      expect_error([&] { linearity_pct(base, {}); }, "no kicks")});
    });

    run_case("cli_isf", [] {
        // kicks of 2 fC at 0.95, 1.55 and 2.05 ns; edges every 200 ps from 100 ps
        const std::vector<double> times = {0.95 * ns, 1.55 * ns, 2.05 * ns};
        const std::vector<double> steps = {0.4 * ps, -0.6 * ps, 0.2 * ps};
        const std::string twin = write_kicked("isf_twin.txt", times, {0, 0, 0});
        const std::string kicked = write_kicked("isf_kicked.txt", times, steps);
        const std::string doubled = write_kicked("isf_doubled.txt", {0.95 * ns}, {0.8 * ps});
        const std::string early = write_kicked("isf_early.txt", times, steps, 0.05 * ps);
        const std::string kicks = write_text("isf_kicks.txt", "0.95e-9 2e-15 v(a)\n1.55e-9 2e-15 v(a)\n2.05e-9 2e-15 v(a)\n");
        const std::string twice = write_text("isf_twice.txt", "0.95e-9 4e-15 v(a)\n");
        const std::string table = path_of("isf_table.txt");
        const std::vector<std::string> args = {"isf", "--twin", twin, "--kicked", kicked, "--kicks", kicks,
                                               "--signals", "v(a)", "--level", "0.35", "--settle", "150e-12",
                                               "--table", table, "--check", doubled, "--check-kicks", twice};
        const Command result = noisemeas(args);
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        std::vector<std::string> bad = args;
        bad[4] = early;
        bad[14] = path_of("isf_table_bad.txt");
        std::vector<std::string> unpaired(args.begin(), args.end() - 2);
        return first({expect_figure(result.out, "isf_kicks", 3, 0),
                      expect_figure(result.out, "isf_period_s", 200e-12, 1e-20),
                      expect_figure(result.out, "isf_twin_match_ps", 0.0, 1e-4),
                      expect_figure(result.out, "isf_shift_max_ps", 0.4, 1e-4),
                      expect_figure(result.out, "isf_linearity_pct", 0.0, 1e-3),
                      expect_noise_fails(bad, "differ by 0.0500 ps before the first kick"),
                      expect_noise_fails(unpaired, "--check and --check-kicks go together"),
                      expect_noise_fails({"isf", "--twin", twin}, "isf needs"),
                      expect_noise_fails({"isf", "--twin", twin, "--kicked", path_of("none.txt"), "--kicks", kicks,
                                          "--signals", "v(a)", "--level", "0.35", "--settle", "150e-12", "--table", table},
                                         "cannot open")});
    });

    run_case("cli_isf_table", [] {
        // the first kick's 0.4 ps delay over 200 ps and 2 fC, a quarter into the cycle from 0.9 ns
        std::ifstream table(path_of("isf_table.txt"));
        std::string header, node;
        double time = 0, charge = 0, phase = 0, shift = 0, spread = 0, sensitivity = 0;
        std::getline(table, header);
        table >> node >> time >> charge >> phase >> shift >> spread >> sensitivity;
        if (!table || node != "v(a)")
            return std::string("unreadable table row");
        return first({expect_near("phase", phase, 0.25, 1e-9),
                      expect_near("shift", shift, 0.4 * ps, 1e-17),
                      expect_near("sensitivity", sensitivity, -two_pi * 0.4 / 200 / 2e-15, 1e-3 * 6.3e12)});
    });

    // Noise fits

    run_case("noise_fit_known", [] {
        std::vector<double> frequency, power;
        for (double f = 1e2; f <= 1e10; f *= 2) {
            frequency.push_back(f);
            power.push_back(5e-22 + 2e-16 / f);
        }
        const NoiseFit fit = fit_white_flicker(frequency, power, 1e3, 1e9);
        return first({expect_near("white", fit.white, 5e-22, 5e-28),
                      expect_near("flicker", fit.flicker, 2e-16, 2e-22),
                      expect_near("error", fit.error_pct, 0.0, 1e-6)});
    });

    run_case("noise_fit_bad", [] {
        const std::vector<double> frequency = {1e3, 1e4, 1e5, 1e6, 1e7};
        const std::vector<double> white = {0.9e-22, 0.99e-22, 0.999e-22, 1e-22, 1e-22};
        std::vector<double> broken = {1e-19, 1e-20, -1e-21, 1e-22, 1e-22};
        return first({expect_error([&] { fit_white_flicker(frequency, white, 1e3, 1e7); }, "must both be positive"),
                      expect_error([&] { fit_white_flicker(frequency, broken, 1e3, 1e7); }, "is not positive"),
                      expect_error([&] { fit_white_flicker(frequency, white, 1e6, 1e7); }, "fewer than four"),
                      expect_error([&] { fit_white_flicker(frequency, {1e-22}, 1e3, 1e7); }, "differ in length")});
    });

    run_case("cli_noisefit", [] {
        const std::string spectrum = write_spectrum("spectrum.txt", 4e-22, 3e-16);
        const Command result = noisemeas({"noisefit", "--spectrum", spectrum, "--from", "1e3", "--to", "1e9"});
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        const std::string garbled = write_text("spectrum_bad.txt", " frequency onoise_spectrum\n 1e3 1e-10\n 1e4 x\n");
        const std::string wide = write_text("spectrum_wide.txt", " frequency a b\n 1e3 1e-10 1e-10\n");
        return first({expect_figure(result.out, "noise_white", 4e-22, 4e-27),
                      expect_figure(result.out, "noise_flicker", 3e-16, 3e-21),
                      expect_noise_fails({"noisefit", "--spectrum", garbled, "--from", "1e3", "--to", "1e9"}, "'x'"),
                      expect_noise_fails({"noisefit", "--spectrum", wide, "--from", "1e3", "--to", "1e9"},
                                         "one noise density"),
                      expect_noise_fails({"noisefit", "--spectrum", path_of("none.txt"), "--from", "1e3", "--to", "1e9"},
                                         "cannot open"),
                      expect_noise_fails({"noisefit", "--spectrum", spectrum, "--from", "1e9", "--to", "1e3"},
                                         "in order")});
    });

    // Ring phase noise

    run_case("ring_noise_known", [] {
        // h = H cos on s1 with flicker b (1.5 + cos)^2, and a constant h = H on s2
        const double h = 1e13, white = 5e-22, flicker = 2e-16;
        std::vector<KickShift> kicks;
        std::vector<SourceNoise> sources;
        for (int j = 0; j < 8; ++j) {
            const double phase = j / 8.0, c = std::cos(two_pi * phase);
            KickShift one;
            one.node = "v(s1)";
            one.phase = phase;
            one.sensitivity = h * c;
            KickShift two = one;
            two.node = "v(s2)";
            two.sensitivity = h;
            kicks.push_back(one);
            kicks.push_back(two);
            sources.push_back({"v(s1)", phase, white, flicker * (1.5 + c) * (1.5 + c)});
            sources.push_back({"v(s2)", phase, white, flicker});
        }
        const double scale = 4 * 3.14159265358979323846 * 3.14159265358979323846;
        const RingNoise noise = ring_phase_noise(kicks, sources);
        const double expected_white = (h * h * white / 2 + h * h * white) / scale;
        const double expected_flicker = (h * h * flicker / 4 + h * h * flicker) / scale;
        std::vector<KickShift> lone(kicks.begin(), kicks.end());
        lone.push_back(kicks[0]);
        lone.back().node = "v(s3)";
        std::vector<SourceNoise> silent = sources;
        silent[3].white = 0.0;
        return first({expect_near("white", noise.white, expected_white, 1e-9 * expected_white),
                      expect_near("flicker", noise.flicker, expected_flicker, 1e-9 * expected_flicker),
                      expect_near("L(1 MHz)", ssb_dbc({1.0, 0.0}, 1e6), -10 * std::log10(2e12), 1e-9),
                      expect_near("L(10 kHz) flicker", ssb_dbc({0.0, 1.0}, 1e4), -10 * std::log10(2e12), 1e-9),
                      expect_error([&] { ring_phase_noise(lone, sources); }, "v(s3) was kicked but has no noise"),
                      expect_error([&] { ring_phase_noise(kicks, silent); }, "no positive noise"),
                      expect_error([&] { ring_phase_noise(kicks, {}); }, "no noise sources")});
    });

    run_case("cli_ringnoise", [] {
        std::ostringstream isf, sources;
        isf << "# node time_s charge_c phase shift_s spread_s rad_per_c\n";
        sources << "# node phase white flicker\n";
        for (int j = 0; j < 4; ++j) {
            isf << "v(s1) 1e-9 2e-15 " << j / 4.0 << " 0 0 " << (j % 2 ? -2e13 : 2e13) << '\n';
            sources << "v(s1) " << j / 4.0 << " 1e-21 1e-16\n";
        }
        const std::string isf_path = write_text("ring_isf.txt", isf.str());
        const std::string sources_path = write_text("ring_sources.txt", sources.str());
        const Command result = noisemeas({"ringnoise", "--isf", isf_path, "--sources", sources_path});
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        const double white = 4e26 * 1e-21 / (4 * 3.14159265358979323846 * 3.14159265358979323846);
        const std::string garbled = write_text("ring_bad.txt", "v(s1) 0 1e-21\n");
        return first({expect_figure(result.out, "ring_white", white, 1e-5 * white),
                      expect_figure(result.out, "ring_l_1mhz_dbc", 10 * std::log10(white / 1e12 / 2), 0.01),
                      expect_noise_fails({"ringnoise", "--isf", isf_path, "--sources", garbled}, "expected 4 fields"),
                      expect_noise_fails({"ringnoise", "--isf", path_of("none.txt"), "--sources", sources_path},
                                         "cannot open")});
    });

    // Duty cycle

    run_case("duty_known_answers", [] {
        // 100 ps clocks with 20 ps edges, high for 45 % and 55 % of the period at mid-supply
        std::vector<std::string> failures;
        for (double share : {0.45, 0.55}) {
            const Pwl wave = pulses(every(20 * ps, 100 * ps, 50), share * 100 * ps);
            const std::vector<double> time = grid(5 * ns);
            std::vector<double> value;
            for (double t : time)
                value.push_back(wave.at(t));
            const Duty duty = duty_cycle(time, value, level, band, 0.5 * ns, 5 * ns, 0, 2, vdd);
            failures.push_back(expect_near("duty", duty.duty, share, 1e-6));
            failures.push_back(expect_near("mean", duty.mean, share * vdd, 1e-6));
            failures.push_back(expect_near("period", duty.period, 100 * ps, 1e-16));
            failures.push_back(expect_near("rise", duty.rise, 0.8 * ramp, 1e-15));
            failures.push_back(expect_near("fall", duty.fall, 0.8 * ramp, 1e-15));
            failures.push_back(expect_count("cycles", duty.cycles, 44));
        }
        return first(failures);
    });

    run_case("duty_unequal_edges_both_phases", [] {
        // slow rise and fast fall, one copy starting low and the other high
        std::vector<std::string> failures;
        for (double phase : {0.0, 60 * ps}) {
            Pwl wave;
            wave.add(-1.0, phase > 0 ? vdd : 0.0);
            if (phase > 0)
                wave.add(20 * ps, vdd);
            for (int k = 0; k < 40; ++k) {
                const double rise = phase + 40 * ps + k * 125 * ps;
                wave.add(rise - 15 * ps, 0.0);
                wave.add(rise + 15 * ps, vdd);
                wave.add(rise + 50 * ps, vdd);
                wave.add(rise + 60 * ps, 0.0);
            }
            const std::vector<double> time = grid(5 * ns);
            std::vector<double> value;
            for (double t : time)
                value.push_back(wave.at(t));
            const Duty duty = duty_cycle(time, value, level, band, 0.3 * ns, 5 * ns, 4, 2, vdd);
            failures.push_back(expect_near("duty", duty.duty, 0.44, 1e-6));
            failures.push_back(expect_count("cycles", duty.cycles, 4));
            failures.push_back(expect_near("rise", duty.rise, 24 * ps, 1e-15));
            failures.push_back(expect_near("fall", duty.fall, 8 * ps, 1e-15));
        }
        return first(failures);
    });

    run_case("duty_after_settling", [] {
        // 30 % for the first 2 ns, then 60 %: only the cycles after the settling time count
        Pwl wave = pulses(every(20 * ps, 125 * ps, 15), 37.5 * ps);
        const Pwl late = pulses(every(2 * ns + 20 * ps, 125 * ps, 15), 75 * ps);
        for (std::size_t i = 1; i < late.t.size(); ++i)
            wave.add(late.t[i], late.v[i]);
        const std::vector<double> time = grid(4 * ns);
        std::vector<double> value;
        for (double t : time)
            value.push_back(wave.at(t));
        return first({expect_near("late", duty_cycle(time, value, level, band, 2 * ns, 4 * ns, 0, 2).duty, 0.6, 1e-6),
                      expect_near("early", duty_cycle(time, value, level, band, 0, 1.9 * ns, 0, 2).duty, 0.3, 1e-6)});
    });

    run_case("duty_bad_signals", [] {
        const std::vector<double> time = grid(2 * ns);
        const std::vector<double> flat(time.size(), 0.2);
        const std::vector<double> high(time.size(), vdd);
        std::vector<double> clock;
        std::vector<double> runt;
        const Pwl wave = pulses(every(20 * ps, 125 * ps, 16), 60 * ps);
        for (double t : time) {
            clock.push_back(wave.at(t));
            // a dip to 0.2 V inside each high phase
            const double inside = std::fmod(t - 20 * ps + 125 * ps, 125 * ps);
            runt.push_back(inside > 25 * ps && inside < 35 * ps ? 0.2 : wave.at(t));
        }
        return first({expect_error([&] { duty_cycle(time, flat, level, band, 0, 2 * ns, 0, 2); }, "does not swing"),
                      expect_error([&] { duty_cycle(time, high, level, band, 0, 2 * ns, 0, 2); }, "does not swing"),
                      expect_error([&] { duty_cycle(time, clock, level, band, 1.7 * ns, 2 * ns, 0, 4); }, "fewer than 4"),
                      expect_error([&] { duty_cycle(time, clock, level, band, 0, 2 * ns, 40, 2); }, "fewer than 40"),
                      expect_error([&] { duty_cycle(time, runt, level, band, 0, 2 * ns, 0, 2); }, "median period"),
                      expect_error([&] { duty_cycle(time, clock, level, band, 0, 2 * ns, 0, 2, 2 * vdd); }, "10 to 90"),
                      expect_error([&] { duty_cycle(time, clock, level, band, 1 * ns, 0.5 * ns, 0, 2); }, "ends before")});
    });

    run_case("cli_duty", [] {
        Pwl flat;
        flat.add(0.0, 0.3);
        flat.add(1.0, 0.3);
        const std::string path = write_signals("duty.txt", {"v(clk_out)", "v(flat)"},
                                               {pulses(every(20 * ps, 125 * ps, 32), 0.55 * 125 * ps), flat}, 4 * ns);
        std::ostringstream out;
        std::ostringstream err;
        const int status = run_duty({"duty", "--wave", path, "--signal", "v(clk_out)", "--level", "0.35", "--from",
                                     "1e-9", "--vdd", "0.7"},
                                    out, err);
        if (status != 0)
            return "exit status " + std::to_string(status) + ": " + err.str();

        auto fails = [](const std::vector<std::string>& args, const std::string& fragment) -> std::string {
            std::ostringstream bad_out;
            std::ostringstream bad_err;
            if (run_duty(args, bad_out, bad_err) == 0)
                return "exit status 0 for a bad command";
            if (!bad_out.str().empty())
                return "figures printed by a failing command: " + bad_out.str();
            if (bad_err.str().find(fragment) == std::string::npos)
                return "stderr '" + bad_err.str() + "' does not mention '" + fragment + "'";
            return "";
        };
        const std::string wave = path;
        return first({expect_figure(out.str(), "duty_pct", 55.0, 1e-4),
                      expect_figure(out.str(), "period_ps", 125.0, 1e-6),
                      expect_figure(out.str(), "rise_ps", 16.0, 1e-6),
                      fails({"duty", "--wave", wave, "--signal", "v(flat)", "--level", "0.35", "--from", "0"}, "does not swing"),
                      fails({"duty", "--wave", wave, "--signal", "v(none)", "--level", "0.35", "--from", "0"}, "v(none)"),
                      fails({"duty", "--wave", path_of("absent.txt"), "--signal", "v(clk_out)", "--level", "0.35",
                             "--from", "0"}, "cannot open"),
                      fails({"duty", "--wave", wave, "--signal", "v(clk_out)", "--level", "0.35x", "--from", "0"},
                            "takes a number"),
                      fails({"duty", "--wave", wave, "--signal", "v(clk_out)", "--level", "0.35", "--from", "0",
                             "--cycles", "2.5"}, "whole number"),
                      fails({"duty", "--wave", wave, "--signal", "v(clk_out)", "--level", "0.35"}, "needs --from"),
                      fails({"duty", "--wave", wave, "--signal", "v(clk_out)", "--level", "0.35", "--from", "3.8e-9"},
                            "fewer than 2")});
    });
    // Reference spur

    run_case("spur_component_known_answer", [] {
        const std::vector<double> time = uneven_grid(40 * ns);
        const std::vector<double> value = ripple(time, 300e-6, 100e-6);
        const double start = 1.37 * ns;
        return first({expect_near("fundamental", component_amplitude(time, value, spur_frequency, start, 8, false),
                                  300e-6, 1e-6),
                      expect_near("second", component_amplitude(time, value, 2 * spur_frequency, start, 16, false),
                                  100e-6, 1e-6),
                      expect_near("third", component_amplitude(time, value, 3 * spur_frequency, start, 24, false),
                                  0.0, 1e-6),
                      expect_near("detrended", component_amplitude(time, value, spur_frequency, start, 8, true),
                                  300e-6, 1e-6)});
    });

    run_case("spur_component_scales", [] {
        const std::vector<double> time = uneven_grid(20 * ns);
        const double small = component_amplitude(time, ripple(time, 150e-6, 0.0), spur_frequency, 0.0, 4, false);
        const double large = component_amplitude(time, ripple(time, 300e-6, 0.0), spur_frequency, 0.0, 4, false);
        return first({expect_near("150 uV", small, 150e-6, 0.5e-6), expect_near("300 uV", large, 300e-6, 0.5e-6)});
    });

    run_case("spur_triangle_on_its_corners", [] {
        // a triangle of amplitude 1 mV sampled only at its corners: the straight segments are exact
        std::vector<double> time;
        std::vector<double> value;
        const double period = 1 / spur_frequency;
        for (int k = 0; k <= 16; ++k) {
            time.push_back(k * period / 2);
            value.push_back(k % 2 ? 1e-3 : -1e-3);
        }
        const double pi = 3.14159265358979323846;
        return first({expect_near("fundamental", component_amplitude(time, value, spur_frequency, 0.0, 8, false),
                                  8e-3 / (pi * pi), 1e-12),
                      expect_near("second", component_amplitude(time, value, 2 * spur_frequency, 0.0, 16, false),
                                  0.0, 1e-12),
                      expect_near("third", component_amplitude(time, value, 3 * spur_frequency, 0.0, 24, false),
                                  8e-3 / (9 * pi * pi), 1e-12)});
    });

    run_case("spur_ramp_detrended", [] {
        // 2 mV of drift over the window is taken off; left on, it reads as ripple
        const std::vector<double> time = uneven_grid(40 * ns);
        const std::vector<double> value = ripple(time, 300e-6, 0.0, 2e-3 / (32 * ns));
        const double kept = component_amplitude(time, value, spur_frequency, 2 * ns, 8, true);
        const double raw = component_amplitude(time, value, spur_frequency, 2 * ns, 8, false);
        if (std::fabs(raw - 300e-6) < 50e-6)
            return std::string("the ramp did not show without detrending");
        return expect_near("detrended", kept, 300e-6, 1e-6);
    });

    run_case("spur_sideband", [] {
        // 5 GHz/V and 100 uV at 250 MHz: a deviation of 500 kHz, beta = 2e-3, sidebands at beta / 2
        return first({expect_near("sideband", sideband_dbc(5e9, 100e-6, 250e6), -60.0, 1e-9),
                      expect_near("double ripple", sideband_dbc(5e9, 200e-6, 250e6), -60.0 + 20 * std::log10(2.0), 1e-9),
                      expect_error([] { sideband_dbc(-5e9, 100e-6, 250e6); }, "gain"),
                      expect_error([] { sideband_dbc(5e9, 0.0, 250e6); }, "ripple of zero")});
    });

    run_case("spur_too_few_periods", [] {
        const std::vector<double> time = uneven_grid(10 * ns);
        const std::vector<double> value = ripple(time, 300e-6, 0.0);
        return first({expect_error([&] { component_amplitude(time, value, spur_frequency, 0.0, 1, false); },
                                   "too few periods"),
                      expect_error([&] { component_amplitude(time, value, spur_frequency, 1 * ns, 3, false); },
                                   "too few periods"),
                      expect_error([&] { component_amplitude(time, value, spur_frequency, -1 * ns, 2, false); },
                                   "too few periods")});
    });

    run_case("cli_spur", [] {
        const std::vector<double> time = uneven_grid(40 * ns);
        const std::vector<double> value = ripple(time, 300e-6, 100e-6);
        const std::string path = write_wave("spur.txt", {"v(vctrl)"}, time, {value});
        const std::vector<std::string> args = {"spur", "--wave", path, "--signal", "v(vctrl)", "--frequency", "250e6",
                                               "--start", "2e-9", "--periods", "8", "--harmonics", "4", "--gain", "5e9"};
        const Command result = spur(args);
        if (result.status != 0)
            return "exit status " + std::to_string(result.status) + ": " + result.err;
        const double expected_dbc = 20 * std::log10(5e9 * 300e-6 / (2 * 250e6));
        return first({expect_figure(result.out, "ripple_uv", 300.0, 0.5),
                      expect_figure(result.out, "ripple_h2_uv", 100.0, 0.5),
                      expect_figure(result.out, "ripple_h3_uv", 0.0, 0.5),
                      expect_figure(result.out, "ripple_h4_uv", 0.0, 0.5),
                      expect_figure(result.out, "ref_spur_dbc", expected_dbc, 0.02)});
    });

    run_case("cli_spur_bad_input", [] {
        const std::vector<double> time = uneven_grid(12 * ns);
        const std::string path = write_wave("spur_short.txt", {"v(vctrl)"}, time, {ripple(time, 300e-6, 0.0)});
        const std::string garbled = write_text("spur_garbled.txt", " time v(vctrl)\n 0 0.3\n 1e-12 x\n");
        auto command = [&](const std::string& wave, const std::string& signal, const std::string& periods) {
            return std::vector<std::string>{"spur", "--wave", wave, "--signal", signal, "--frequency", "250e6",
                                            "--start", "0", "--periods", periods};
        };
        std::vector<std::string> no_start = command(path, "v(vctrl)", "2");
        no_start.erase(no_start.begin() + 7, no_start.begin() + 9);
        std::vector<std::string> bad_gain = command(path, "v(vctrl)", "2");
        bad_gain.insert(bad_gain.end(), {"--gain", "-1e9"});
        return first({expect_spur_fails(command(path, "v(vc1)", "2"), "no vector 'v(vc1)'"),
                      expect_spur_fails(command(path, "v(vctrl)", "4"), "too few periods"),
                      expect_spur_fails(command(path, "v(vctrl)", "1"), "too few periods"),
                      expect_spur_fails(command(path, "v(vctrl)", "2.5"), "whole number"),
                      expect_spur_fails(command(path_of("absent.txt"), "v(vctrl)", "2"), "cannot open"),
                      expect_spur_fails(command(garbled, "v(vctrl)", "2"), "not a finite number"),
                      expect_spur_fails(no_start, "needs --start"),
                      expect_spur_fails(bad_gain, "gain must be positive")});
    });

    remove_folder();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
