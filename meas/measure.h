// Loop bench measurements on ngspice waveforms
#pragma once

#include <cstddef>
#include <exception>
#include <ostream>
#include <sstream>
#include <string>
#include <type_traits>
#include <vector>

#include "waveform.h"

namespace meas {

// Largest difference allowed between a strike run and its twin before the strike
constexpr double twin_match = 1e-12;

// How far a power window may reach past the ends of the run
constexpr double window_slack = 1e-12;

enum class Slope { rising, falling };

// Crossings of level, interpolated between samples. After an edge the signal must go back
// past level by more than band (below level - band for rising edges) before the next one counts.
std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double level, double band, Slope slope);
std::vector<double> edges(const Waveform& wave, const std::string& name, double level, double band,
                          Slope slope);

struct Cycle {
    double ref = 0.0;
    double error = 0.0;
    bool missing = false;
};

// One cycle for every reference edge at or after start, with error = t(fb) - t(ref) of the
// nearest feedback edge. A cycle with no feedback edge within half a period is missing, and
// a cycle that the data end before it can be judged is left out.
std::vector<Cycle> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb,
                                double period, double start, double end);

bool inside(const Cycle& cycle, double tol);

// Cycles before the error stays inside tol to the end of the run
std::size_t settling_cycles(const std::vector<Cycle>& cycles, double tol);

struct EdgeShift {
    std::vector<double> time;
    std::vector<double> shift;
    double peak = 0.0;
};

// Strike run minus twin, edges matched by index. The peak is taken over twin edges at or
// after strike_time, and the runs must agree within twin_match before it.
EdgeShift edge_shift(const std::vector<double>& twin, const std::vector<double>& strike,
                     double strike_time);

// Strike run minus twin, cycle by cycle, with the same check before strike_time
std::vector<Cycle> phase_error_shift(const std::vector<Cycle>& twin, const std::vector<Cycle>& strike,
                                     double strike_time);

// Cycles after the strike's reference cycle before the shift stays inside tol
std::size_t return_cycles(const std::vector<Cycle>& shift, double strike_time, double period,
                          double tol);

// Reference cycles, of the first count at or after start, whose window of half a period each way
// holds other than exactly one feedback edge
std::size_t count_errors(const std::vector<double>& ref, const std::vector<double>& fb, double period,
                         double start, std::size_t count, double end);

struct SignCheck {
    std::size_t wrong = 0;
    std::vector<std::size_t> unjudged_cycles;
    std::vector<double> charges;
    std::size_t unjudged() const { return unjudged_cycles.size(); }
};

// Net charge on the filter (c1 vc1 + c2 vctrl) from half a period before each reference edge to
// half a period after, against the sign of that cycle's phase error less the loop's settled error.
// A feedback edge later than in the settled loop needs charge in (up). Cycles within floor of the
// settled error are unjudged, and a missing feedback edge counts as wrong. The charge at each end
// is its mean over a quarter period either side, clipped to the run, and an end that the run
// does not reach fails. A span wholly before the run takes the run's first point, since the PFD
// is idle before the first reference edge. charges holds each cycle's charge.
SignCheck sign_errors(const std::vector<Cycle>& cycles, const std::vector<double>& time,
                      const std::vector<double>& vctrl, const std::vector<double>& vc1, double c1,
                      double c2, double period, std::size_t count, double floor, double settled = 0.0);

// Fewer judged cycles than this in a sign check fails it
constexpr std::size_t sign_min_judged = 6;

struct WindowCheck {
    std::size_t misses = 0;
    bool armed_at_strike = false;
    bool inwin_at_strike = false;
};

// Reference edges at or after start where inwin is below level, and arm and inwin at the strike
WindowCheck window_misses(const std::vector<double>& ref, const std::vector<double>& time,
                          const std::vector<double>& inwin, const std::vector<double>& arm, double level,
                          double start, double strike_time);

// Largest difference between edges of a and the nearest edges of b shifted by offset, over a's
// edges in [from, to]
double edge_match(const std::vector<double>& a, const std::vector<double>& b, double offset, double from,
                  double to);

// Model against schematic on one run's per-cycle phase errors, in %: the worse of the rms of the
// difference over the schematic's rms and the peak difference over the schematic's peak
double agreement_pct(const std::vector<double>& schematic, const std::vector<double>& model);

// Per-cycle errors of a table written by loopmeas (cycle, time in s, error in ps; '#' comments),
// rows first to first + count - 1, in s
std::vector<double> table_errors(const std::string& path, std::size_t first, std::size_t count);

// Time average of -vdd * i over [from, to], in mW
double average_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                        double vdd, double from, double to);

struct LoopProbe {
    std::string ref;
    std::string fb;
    std::string clk;
    std::string fire_p;
    std::string fire_n;
    double level = 0.35;
    double band = 0.05;
    double period = 4e-9;
    double start = 0.0;
};

struct StrikeRuns {
    const Waveform& twin;
    const Waveform& armed_pos;
    const Waveform& held_pos;
    const Waveform& armed_neg;
    const Waveform& held_neg;
};

struct StrikeFigures {
    double peak_armed_pos = 0.0;
    double peak_held_pos = 0.0;
    double peak_armed_neg = 0.0;
    double peak_held_neg = 0.0;
    double ratio_pos = 0.0;
    double ratio_neg = 0.0;
    double ratio = 0.0;
    std::size_t return_pos = 0;
    std::size_t return_neg = 0;
    std::size_t return_held_pos = 0;
    std::size_t return_held_neg = 0;
    std::size_t return_worst = 0;
    std::size_t quiet_fires = 0;
};

// quiet: further strike-free runs whose fires all count as quiet fires
StrikeFigures strike_figures(const StrikeRuns& runs, const LoopProbe& probe, double strike_time,
                             double tol, const std::vector<const Waveform*>& quiet = {});

// One loopmeas subcommand. command writes its figures to the stream it is given, and they reach out
// only when the whole command succeeds. An exception of type Usage returns 2 with usage after the
// message, and any other exception returns 1. Without a Usage type every exception returns 1.
template <class Usage = void, class Command>
int run_command(Command&& command, std::ostream& out, std::ostream& err, const char* usage = "",
                const char* prefix = "loopmeas: ")
{
    std::ostringstream figures;
    try {
        if constexpr (std::is_void_v<Usage>) {
            command(figures);
        } else {
            try {
                command(figures);
            } catch (const Usage& error) {
                err << prefix << error.what() << '\n' << usage;
                return 2;
            }
        }
    } catch (const std::exception& error) {
        err << prefix << error.what() << '\n';
        return 1;
    }
    out << figures.str();
    out.flush();
    return out ? 0 : 1;
}

// The loopmeas command line. Prints name = value lines on out only when the whole command
// succeeds, and returns non-zero after writing the reason to err.
int run_loopmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
