#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace meas {

namespace {

std::string format_time(double seconds)
{
    std::ostringstream text;
    text << std::setprecision(6) << seconds * 1e9 << " ns";
    return text.str();
}

std::string format_ps(double seconds)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << seconds * 1e12 << " ps";
    return text.str();
}

std::size_t last_outside(const std::vector<Cycle>& cycles, std::size_t first, double tol,
                         bool& found)
{
    found = false;
    std::size_t last = 0;
    for (std::size_t k = first; k < cycles.size(); ++k)
        if (!inside(cycles[k], tol)) {
            last = k;
            found = true;
        }
    return last;
}

}  // namespace

// Edges

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double level, double band, Slope slope)
{
    if (time.size() != value.size())
        throw MeasureError("edges: time and value differ in length");
    if (!(band >= 0.0))
        throw MeasureError("edges: hysteresis band must not be negative");

    // Work on the rising case by mirroring falling signals about zero
    const double sign = slope == Slope::rising ? 1.0 : -1.0;
    const double threshold = sign * level;

    std::vector<double> found;
    if (value.empty())
        return found;

    bool armed = sign * value.front() < threshold - band;
    for (std::size_t i = 1; i < value.size(); ++i) {
        const double before = sign * value[i - 1];
        const double after = sign * value[i];
        if (armed && before < threshold && after >= threshold) {
            const double fraction = (threshold - before) / (after - before);
            found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            armed = false;
        }
        if (after < threshold - band)
            armed = true;
    }
    return found;
}

std::vector<double> edges(const Waveform& wave, const std::string& name, double level, double band,
                          Slope slope)
{
    return edges(wave.time(), wave.column(name), level, band, slope);
}

// Phase error

std::vector<Cycle> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb,
                                double period, double start, double end)
{
    if (!(period > 0.0))
        throw MeasureError("phase error: period must be positive");

    const double window = 0.5 * period;
    std::vector<Cycle> cycles;
    for (double edge : ref) {
        if (edge < start)
            continue;

        Cycle cycle;
        cycle.ref = edge;
        cycle.missing = true;
        double nearest = window;
        auto next = std::lower_bound(fb.begin(), fb.end(), edge);
        if (next != fb.end() && *next - edge <= nearest) {
            nearest = *next - edge;
            cycle.error = nearest;
            cycle.missing = false;
        }
        if (next != fb.begin()) {
            const double before = *(next - 1);
            if (edge - before <= window && (cycle.missing || edge - before < nearest)) {
                cycle.error = before - edge;
                cycle.missing = false;
            }
        }

        // Near the end of the run a nearer or a late feedback edge may lie past the data, so
        // such a cycle is left out rather than read as missing or with the wrong edge.
        const double reach = cycle.missing ? window : std::fabs(cycle.error);
        if (edge + reach > end)
            continue;
        cycles.push_back(cycle);
    }
    return cycles;
}

bool inside(const Cycle& cycle, double tol)
{
    return !cycle.missing && std::fabs(cycle.error) <= tol;
}

std::size_t settling_cycles(const std::vector<Cycle>& cycles, double tol)
{
    if (cycles.empty())
        throw MeasureError("settling: no reference cycles to judge");
    bool found = false;
    const std::size_t last = last_outside(cycles, 0, tol, found);
    return found ? last + 1 : 0;
}

// Strike against twin

EdgeShift edge_shift(const std::vector<double>& twin, const std::vector<double>& strike,
                     double strike_time)
{
    const std::size_t count = std::min(twin.size(), strike.size());
    const std::size_t extra = std::max(twin.size(), strike.size()) - count;

    // One edge more or less at the end is normal for a shifted run. More than that means
    // slipped cycles or a stopped ring, which index matching cannot measure.
    if (extra > 1)
        throw MeasureError("edge counts of strike run and twin differ by " + std::to_string(extra) +
                           " (" + std::to_string(strike.size()) + " against " +
                           std::to_string(twin.size()) + ")");

    EdgeShift result;
    bool checked = false;
    bool measured = false;
    for (std::size_t k = 0; k < count; ++k) {
        const double shift = strike[k] - twin[k];
        result.time.push_back(twin[k]);
        result.shift.push_back(shift);
        if (twin[k] < strike_time) {
            if (std::fabs(shift) > twin_match)
                throw MeasureError("strike run and twin differ by " + format_ps(shift) +
                                   " at edge " + std::to_string(k) + " (" + format_time(twin[k]) +
                                   "), before the strike, so they did not start from the same point");
            checked = true;
        } else {
            result.peak = std::max(result.peak, std::fabs(shift));
            measured = true;
        }
    }
    if (!checked)
        throw MeasureError("no edges before the strike to check the twin against");
    if (!measured)
        throw MeasureError("no edges after the strike");
    return result;
}

std::vector<Cycle> phase_error_shift(const std::vector<Cycle>& twin, const std::vector<Cycle>& strike,
                                     double strike_time)
{
    // Either run may lose its last cycle to the end rule of phase_errors
    const std::size_t count = std::min(twin.size(), strike.size());
    if (std::max(twin.size(), strike.size()) - count > 1)
        throw MeasureError("strike run has " + std::to_string(strike.size()) +
                           " reference cycles and its twin " + std::to_string(twin.size()));

    std::vector<Cycle> shift(count);
    for (std::size_t k = 0; k < count; ++k) {
        shift[k].ref = twin[k].ref;
        shift[k].missing = twin[k].missing || strike[k].missing;
        if (!shift[k].missing)
            shift[k].error = strike[k].error - twin[k].error;
        if (twin[k].ref >= strike_time)
            continue;

        const double ref_shift = strike[k].ref - twin[k].ref;
        const bool one_missing = twin[k].missing != strike[k].missing;
        if (std::fabs(ref_shift) > twin_match || one_missing ||
            std::fabs(shift[k].error) > twin_match)
            throw MeasureError("strike run and twin differ at reference cycle " + std::to_string(k) +
                               " (" + format_time(twin[k].ref) +
                               "), before the strike, so they did not start from the same point");
    }
    return shift;
}

std::size_t return_cycles(const std::vector<Cycle>& shift, double strike_time, double period,
                          double tol)
{
    std::size_t strike_cycle = shift.size();
    double nearest = 0.5 * period;
    for (std::size_t k = 0; k < shift.size(); ++k) {
        const double distance = std::fabs(shift[k].ref - strike_time);
        if (distance <= nearest) {
            nearest = distance;
            strike_cycle = k;
        }
    }
    if (strike_cycle == shift.size())
        throw MeasureError("no reference edge within half a period of the strike at " +
                           format_time(strike_time));
    if (strike_cycle + 1 == shift.size())
        throw MeasureError("no reference cycles after the strike");

    bool found = false;
    const std::size_t last = last_outside(shift, strike_cycle + 1, tol, found);
    return found ? last - strike_cycle : 0;
}

// Power

double average_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                        double vdd, double from, double to)
{
    if (time.size() != current.size() || time.size() < 2)
        throw MeasureError("power: need at least two samples of time and current");
    if (!(from < to))
        throw MeasureError("power: window must end after it starts");
    if (from < time.front() - window_slack || to > time.back() + window_slack)
        throw MeasureError("power: window " + format_time(from) + " to " + format_time(to) +
                           " lies outside the run (" + format_time(time.front()) + " to " +
                           format_time(time.back()) + ")");

    // A stop time rounded in the deck can leave the window a little past the data
    from = std::max(from, time.front());
    to = std::min(to, time.back());
    if (!(from < to))
        throw MeasureError("power: window lies outside the run");

    auto at = [&](std::size_t i, double t) {
        const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return current[i - 1] + fraction * (current[i] - current[i - 1]);
    };

    double charge = 0.0;
    const std::size_t first = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (std::size_t i = std::max<std::size_t>(first, 1); i < time.size(); ++i) {
        const double a = std::max(time[i - 1], from);
        const double b = std::min(time[i], to);
        if (b > a)
            charge += 0.5 * (at(i, a) + at(i, b)) * (b - a);
        if (time[i] >= to)
            break;
    }

    // ngspice reports a source's current as negative while it delivers power
    return -vdd * charge / (to - from) * 1e3;
}

// Strike figures

StrikeFigures strike_figures(const StrikeRuns& runs, const LoopProbe& probe, double strike_time,
                             double tol)
{
    if (!(strike_time > probe.start))
        throw MeasureError("strike time must come after the start time");
    if (!(tol > 0.0))
        throw MeasureError("return tolerance must be positive");

    const Waveform& twin = runs.twin;
    auto rising = [&](const Waveform& wave, const std::string& name) {
        return edges(wave, name, probe.level, probe.band, Slope::rising);
    };
    auto after_start = [&](std::vector<double> list) {
        list.erase(list.begin(), std::lower_bound(list.begin(), list.end(), probe.start));
        return list;
    };
    auto cycles = [&](const Waveform& wave) {
        return phase_errors(rising(wave, probe.ref), rising(wave, probe.fb), probe.period,
                            probe.start, wave.end_time());
    };

    const std::vector<double> twin_clk = after_start(rising(twin, probe.clk));
    const std::vector<Cycle> twin_cycles = cycles(twin);

    struct Result {
        double peak;
        std::size_t back;
    };
    auto measure = [&](const Waveform& run, const char* label) {
        try {
            if (std::fabs(run.start_time() - twin.start_time()) > twin_match ||
                std::fabs(run.end_time() - twin.end_time()) > twin_match)
                throw MeasureError("run and twin do not span the same time");
            const EdgeShift clk = edge_shift(twin_clk, after_start(rising(run, probe.clk)), strike_time);
            const std::vector<Cycle> shift = phase_error_shift(twin_cycles, cycles(run), strike_time);
            return Result{clk.peak, return_cycles(shift, strike_time, probe.period, tol)};
        } catch (const MeasureError& error) {
            throw MeasureError(std::string(label) + " (" + run.source() + "): " + error.what());
        }
    };

    const Result armed_pos = measure(runs.armed_pos, "armed positive strike");
    const Result held_pos = measure(runs.held_pos, "held-off positive strike");
    const Result armed_neg = measure(runs.armed_neg, "armed negative strike");
    const Result held_neg = measure(runs.held_neg, "held-off negative strike");

    // A held-off run with no excursion means the strike never reached the filter
    if (held_pos.peak <= 0.0)
        throw MeasureError("held-off positive strike (" + runs.held_pos.source() +
                           ") shows no clk excursion, so the ratio has no reference");
    if (held_neg.peak <= 0.0)
        throw MeasureError("held-off negative strike (" + runs.held_neg.source() +
                           ") shows no clk excursion, so the ratio has no reference");

    StrikeFigures figures;
    figures.peak_armed_pos = armed_pos.peak;
    figures.peak_held_pos = held_pos.peak;
    figures.peak_armed_neg = armed_neg.peak;
    figures.peak_held_neg = held_neg.peak;
    figures.ratio_pos = armed_pos.peak / held_pos.peak;
    figures.ratio_neg = armed_neg.peak / held_neg.peak;
    figures.ratio = std::max(figures.ratio_pos, figures.ratio_neg);
    figures.return_pos = armed_pos.back;
    figures.return_neg = armed_neg.back;
    figures.return_held_pos = held_pos.back;
    figures.return_held_neg = held_neg.back;
    figures.return_worst = std::max(figures.return_pos, figures.return_neg);

    // Quiet fires
    auto fires = [&](const Waveform& wave, double until) {
        std::size_t count = 0;
        for (const std::string& name : {probe.fire_p, probe.fire_n})
            for (double edge : rising(wave, name))
                if (edge < until)
                    ++count;
        return count;
    };
    figures.quiet_fires = fires(twin, std::numeric_limits<double>::infinity()) + fires(runs.armed_pos, strike_time) +
                          fires(runs.armed_neg, strike_time);
    return figures;
}

// Command line

namespace {

const char* const usage =
    "usage:\n"
    "  loopmeas lock --wave F --ref NAME --fb NAME --level V --period S --start S --tol S\n"
    "                [--band V] [--table FILE]\n"
    "  loopmeas power --wave F --current NAME --vdd V --from S --to S\n"
    "  loopmeas strike --twin F --armed-pos F --held-pos F --armed-neg F --held-neg F\n"
    "                  --ref NAME --fb NAME --clk NAME --fire-p NAME --fire-n NAME\n"
    "                  --level V --period S --start S --strike-time S [--tol S] [--band V]\n";

class UsageError : public MeasureError {
public:
    using MeasureError::MeasureError;
};

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& required,
            const std::set<std::string>& optional)
    {
        for (std::size_t i = 1; i < args.size(); i += 2) {
            const std::string& key = args[i];
            if (key.size() < 3 || key.compare(0, 2, "--") != 0)
                throw UsageError("expected an option, found '" + key + "'");
            const std::string name = key.substr(2);
            if (!required.count(name) && !optional.count(name))
                throw UsageError("unknown option " + key + " for " + args[0]);
            if (i + 1 >= args.size())
                throw UsageError("option " + key + " needs a value");
            if (!values_.emplace(name, args[i + 1]).second)
                throw UsageError("option " + key + " given twice");
        }
        for (const std::string& name : required)
            if (!values_.count(name))
                throw UsageError(args[0] + " needs --" + name);
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const { return values_.at(name); }

    double number(const std::string& name) const
    {
        const std::string& given = values_.at(name);
        char* end = nullptr;
        const double value = std::strtod(given.c_str(), &end);
        if (given.empty() || *end != '\0' || !std::isfinite(value))
            throw UsageError("--" + name + " takes a number, not '" + given + "'");
        return value;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    double positive(const std::string& name) const
    {
        const double value = number(name);
        if (!(value > 0.0))
            throw UsageError("--" + name + " must be positive");
        return value;
    }

private:
    std::map<std::string, std::string> values_;
};

double band_option(const Options& options)
{
    const double band = options.number("band", 0.05);
    if (band < 0.0)
        throw UsageError("--band must not be negative");
    return band;
}

std::string ps(double seconds)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << seconds * 1e12;
    return text.str();
}

void lock_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"wave", "ref", "fb", "level", "period", "start", "tol"},
                          {"band", "table"});
    const double level = options.number("level");
    const double band = band_option(options);
    const double period = options.positive("period");
    const double start = options.number("start");
    const double tol = options.positive("tol");

    const Waveform wave = Waveform::load(options.text("wave"));
    const std::vector<Cycle> cycles =
        phase_errors(edges(wave, options.text("ref"), level, band, Slope::rising),
                     edges(wave, options.text("fb"), level, band, Slope::rising), period, start,
                     wave.end_time());
    if (cycles.empty())
        throw MeasureError(wave.source() + ": no complete reference cycles after --start");

    // Write the table before judging, so a failing run can still be inspected
    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        if (!table)
            throw MeasureError(options.text("table") + ": cannot write table");
        table << "# cycle time_s error_ps\n";
        for (std::size_t k = 0; k < cycles.size(); ++k) {
            table << k << ' ' << std::setprecision(10) << cycles[k].ref << ' ';
            if (cycles[k].missing)
                table << "missing\n";
            else
                table << ps(cycles[k].error) << '\n';
        }
        if (!table)
            throw MeasureError(options.text("table") + ": write failed");
    }

    const Cycle& last = cycles.back();
    if (last.missing)
        throw MeasureError(wave.source() + ": no feedback edge within half a period of the last "
                           "reference edge (" + format_time(last.ref) + ")");

    out << "lock_cycles = " << settling_cycles(cycles, tol) << '\n';
    out << "lock_final_error_ps = " << ps(last.error) << '\n';
}

void power_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"wave", "current", "vdd", "from", "to"}, {});
    const double vdd = options.positive("vdd");
    const double from = options.number("from");
    const double to = options.number("to");

    const Waveform wave = Waveform::load(options.text("wave"));
    const double power = average_power_mw(wave.time(), wave.column(options.text("current")), vdd,
                                          from, to);
    out << "power_mw = " << std::fixed << std::setprecision(4) << power << '\n';
}

void strike_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args,
                          {"twin", "armed-pos", "held-pos", "armed-neg", "held-neg", "ref", "fb",
                           "clk", "fire-p", "fire-n", "level", "period", "start", "strike-time"},
                          {"tol", "band"});
    LoopProbe probe;
    probe.ref = options.text("ref");
    probe.fb = options.text("fb");
    probe.clk = options.text("clk");
    probe.fire_p = options.text("fire-p");
    probe.fire_n = options.text("fire-n");
    probe.level = options.number("level");
    probe.band = band_option(options);
    probe.period = options.positive("period");
    probe.start = options.number("start");
    const double strike_time = options.number("strike-time");
    const double tol = options.number("tol", 2e-12);
    if (!(tol > 0.0))
        throw UsageError("--tol must be positive");

    const Waveform twin = Waveform::load(options.text("twin"));
    const Waveform armed_pos = Waveform::load(options.text("armed-pos"));
    const Waveform held_pos = Waveform::load(options.text("held-pos"));
    const Waveform armed_neg = Waveform::load(options.text("armed-neg"));
    const Waveform held_neg = Waveform::load(options.text("held-neg"));

    const StrikeFigures figures =
        strike_figures({twin, armed_pos, held_pos, armed_neg, held_neg}, probe, strike_time, tol);

    auto ratio = [](double value) {
        std::ostringstream text;
        text << std::fixed << std::setprecision(5) << value;
        return text.str();
    };
    out << "strike_ratio = " << ratio(figures.ratio) << '\n';
    out << "strike_ratio_pos = " << ratio(figures.ratio_pos) << '\n';
    out << "strike_ratio_neg = " << ratio(figures.ratio_neg) << '\n';
    out << "strike_peak_armed_pos_ps = " << ps(figures.peak_armed_pos) << '\n';
    out << "strike_peak_held_pos_ps = " << ps(figures.peak_held_pos) << '\n';
    out << "strike_peak_armed_neg_ps = " << ps(figures.peak_armed_neg) << '\n';
    out << "strike_peak_held_neg_ps = " << ps(figures.peak_held_neg) << '\n';
    out << "strike_return_cycles = " << figures.return_worst << '\n';
    out << "strike_return_pos_cycles = " << figures.return_pos << '\n';
    out << "strike_return_neg_cycles = " << figures.return_neg << '\n';
    out << "strike_return_held_pos_cycles = " << figures.return_held_pos << '\n';
    out << "strike_return_held_neg_cycles = " << figures.return_held_neg << '\n';
    out << "quiet_fires = " << figures.quiet_fires << '\n';
}

}  // namespace

int run_loopmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }

    // Collect the output first, so a failing command prints no figures at all
    std::ostringstream figures;
    try {
        const std::string& command = args[0];
        if (command == "lock")
            lock_command(args, figures);
        else if (command == "power")
            power_command(args, figures);
        else if (command == "strike")
            strike_command(args, figures);
        else
            throw UsageError("unknown subcommand '" + command + "'");
    } catch (const UsageError& error) {
        err << "loopmeas: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "loopmeas: " << error.what() << '\n';
        return 1;
    }

    out << figures.str();
    out.flush();
    return out ? 0 : 1;
}

}  // namespace meas
