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

// Edge count and charge sign

std::size_t count_errors(const std::vector<double>& ref, const std::vector<double>& fb, double period,
                         double start, std::size_t count, double end)
{
    if (!(period > 0.0))
        throw MeasureError("count: period must be positive");
    const double half = 0.5 * period;
    std::size_t judged = 0;
    std::size_t wrong = 0;
    for (double edge : ref) {
        if (edge < start)
            continue;
        if (judged == count)
            break;
        if (edge + half > end)
            throw MeasureError("count: the run ends " + format_time(end) + " before reference cycle " +
                               std::to_string(judged) + " is complete");
        const auto first = std::lower_bound(fb.begin(), fb.end(), edge - half);
        const auto last = std::lower_bound(fb.begin(), fb.end(), edge + half);
        if (last - first != 1)
            ++wrong;
        ++judged;
    }
    if (judged < count)
        throw MeasureError("count: " + std::to_string(judged) + " reference cycles after the start, " +
                           std::to_string(count) + " needed");
    return wrong;
}

namespace {

double sample(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.empty() || at < time.front() || at > time.back())
        throw MeasureError(format_time(at) + " lies outside the run");
    const std::size_t i = std::lower_bound(time.begin(), time.end(), at) - time.begin();
    if (i == 0)
        return value.front();
    const double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

// Mean of a sampled signal over [from, to], linear between samples
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        return sample(time, value, from);
    std::size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    double area = 0.0;
    double at = from;
    double level = sample(time, value, from);
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (time[i] - at) * (level + value[i]);
        at = time[i];
        level = value[i];
    }
    area += 0.5 * (to - at) * (level + sample(time, value, to));
    return area / (to - from);
}

}  // namespace

SignCheck sign_errors(const std::vector<Cycle>& cycles, const std::vector<double>& time,
                      const std::vector<double>& vctrl, const std::vector<double>& vc1, double c1,
                      double c2, double period, std::size_t count, double floor, double settled)
{
    if (!std::isfinite(settled))
        throw MeasureError("sign: the settled error is not a number");
    if (time.size() != vctrl.size() || time.size() != vc1.size())
        throw MeasureError("sign: time, vctrl and vc1 differ in length");
    if (!(c1 > 0.0) || !(c2 > 0.0) || !(period > 0.0))
        throw MeasureError("sign: capacitances and period must be positive");
    if (cycles.size() < count)
        throw MeasureError("sign: " + std::to_string(cycles.size()) + " reference cycles, " +
                           std::to_string(count) + " needed");

    // Average the charge at each end over half a period, which holds whole periods of the ring at
    // lock. Its ripple on vctrl (up to 1.9 mV at ff, 0.33 fC on C2) moves with the feedback phase and
    // adds up to 0.1 fC to a cycle sampled at one instant, more than twice the charge of a 1 ps error.
    const double span = 0.25 * period;
    auto charge = [&](double at) {
        if (at > time.back())
            throw MeasureError(format_time(at) + " lies outside the run");
        const double from = std::max(at - span, time.front());
        const double to = std::max(std::min(at + span, time.back()), time.front());
        return c1 * mean_over(time, vc1, from, to) + c2 * mean_over(time, vctrl, from, to);
    };
    SignCheck check;
    for (std::size_t k = 0; k < count; ++k) {
        const Cycle& cycle = cycles[k];
        const double delta = charge(cycle.ref + 0.5 * period) - charge(cycle.ref - 0.5 * period);
        check.charges.push_back(delta);
        const double error = cycle.error - settled;
        if (cycle.missing) {
            ++check.wrong;
        } else if (std::fabs(error) < floor) {
            check.unjudged_cycles.push_back(k);
        } else if ((error > 0.0) != (delta > 0.0)) {
            ++check.wrong;
        }
    }
    return check;
}

WindowCheck window_misses(const std::vector<double>& ref, const std::vector<double>& time,
                          const std::vector<double>& inwin, const std::vector<double>& arm, double level,
                          double start, double strike_time)
{
    if (time.size() != inwin.size() || time.size() != arm.size())
        throw MeasureError("window: time, inwin and arm differ in length");
    if (time.empty() || strike_time < time.front() || strike_time > time.back())
        throw MeasureError("window: the strike at " + format_time(strike_time) + " lies outside the run");

    WindowCheck check;
    std::size_t judged = 0;
    for (double edge : ref) {
        if (edge < start || edge > time.back())
            continue;
        ++judged;
        if (sample(time, inwin, edge) < level)
            ++check.misses;
    }
    if (judged == 0)
        throw MeasureError("window: no reference edges after " + format_time(start));
    check.armed_at_strike = sample(time, arm, strike_time) >= level;
    check.inwin_at_strike = sample(time, inwin, strike_time) >= level;
    return check;
}

double edge_match(const std::vector<double>& a, const std::vector<double>& b, double offset, double from,
                  double to)
{
    if (b.empty())
        throw MeasureError("match: the second run has no edges");
    double worst = 0.0;
    std::size_t compared = 0;
    for (double edge : a) {
        if (edge < from || edge > to)
            continue;
        const auto next = std::lower_bound(b.begin(), b.end(), edge - offset);
        double nearest = std::numeric_limits<double>::infinity();
        if (next != b.end())
            nearest = std::fabs(*next + offset - edge);
        if (next != b.begin())
            nearest = std::min(nearest, std::fabs(*(next - 1) + offset - edge));
        worst = std::max(worst, nearest);
        ++compared;
    }
    if (compared == 0)
        throw MeasureError("match: no edges of the first run between " + format_time(from) + " and " +
                           format_time(to));
    return worst;
}

// Model against schematic

double agreement_pct(const std::vector<double>& schematic, const std::vector<double>& model)
{
    if (schematic.empty() || schematic.size() != model.size())
        throw MeasureError("agreement: " + std::to_string(schematic.size()) + " schematic cycles against " +
                           std::to_string(model.size()) + " model cycles");
    double square = 0.0;
    double difference = 0.0;
    double peak = 0.0;
    double peak_difference = 0.0;
    for (std::size_t k = 0; k < schematic.size(); ++k) {
        const double delta = model[k] - schematic[k];
        square += schematic[k] * schematic[k];
        difference += delta * delta;
        peak = std::max(peak, std::fabs(schematic[k]));
        peak_difference = std::max(peak_difference, std::fabs(delta));
    }
    if (!(peak > 0.0))
        throw MeasureError("agreement: the schematic run has no phase error to compare against");
    return 100.0 * std::max(std::sqrt(difference / square), peak_difference / peak);
}

std::vector<double> table_errors(const std::string& path, std::size_t first, std::size_t count)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::vector<double> errors;
    std::string line;
    std::size_t row = 0;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        double cycle = 0.0;
        double time = 0.0;
        std::string error;
        std::string rest;
        if (!(fields >> cycle >> time >> error) || (fields >> rest))
            throw MeasureError(path + ":" + std::to_string(number) + ": expected cycle, time and error");
        if (row++ < first)
            continue;
        if (errors.size() == count)
            break;
        char* end = nullptr;
        const double value = std::strtod(error.c_str(), &end);
        if (*end != '\0' || !std::isfinite(value))
            throw MeasureError(path + ":" + std::to_string(number) + ": no phase error ('" + error + "')");
        errors.push_back(value * 1e-12);
    }
    if (errors.size() < count)
        throw MeasureError(path + ": " + std::to_string(errors.size()) + " cycles from row " +
                           std::to_string(first) + ", " + std::to_string(count) + " needed");
    return errors;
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
                             double tol, const std::vector<const Waveform*>& quiet)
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
    for (const Waveform* wave : quiet)
        figures.quiet_fires += fires(*wave, std::numeric_limits<double>::infinity());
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
    "                  --level V --period S --start S --strike-time S [--tol S] [--band V]\n"
    "                  [--quiet F]\n"
    "  loopmeas count --wave F --ref NAME --fb NAME --level V --period S --start S --cycles N [--band V]\n"
    "  loopmeas sign --wave F --ref NAME --fb NAME --vctrl NAME --vc1 NAME --c1 F --c2 F\n"
    "                --level V --period S --start S --cycles N --settled S [--floor S] [--band V]\n"
    "                [--table FILE]\n"
    "  loopmeas window --armed-pos F --armed-neg F --ref NAME --inwin NAME --arm NAME --level V\n"
    "                  --start S --strike-time S [--band V] [--disabled fail|report]\n"
    "  loopmeas compare --a F --b F --offset S --signals NAME,NAME --level V --from S --to S [--band V]\n"
    "  loopmeas agree --schematic F --model F --cycles N [--first N]\n";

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
                          {"tol", "band", "quiet", "tables"});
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

    std::vector<Waveform> extra;
    if (options.has("quiet"))
        extra.push_back(Waveform::load(options.text("quiet")));
    std::vector<const Waveform*> quiet;
    for (const Waveform& wave : extra)
        quiet.push_back(&wave);

    const StrikeFigures figures =
        strike_figures({twin, armed_pos, held_pos, armed_neg, held_neg}, probe, strike_time, tol, quiet);

    // Each struck run's shift against the twin from the strike's cycle on, for the model comparison
    if (options.has("tables")) {
        auto cycles_of = [&](const Waveform& wave) {
            return phase_errors(edges(wave, probe.ref, probe.level, probe.band, Slope::rising),
                                edges(wave, probe.fb, probe.level, probe.band, Slope::rising), probe.period,
                                probe.start, wave.end_time());
        };
        const std::vector<Cycle> twin_cycles = cycles_of(twin);
        const std::vector<std::pair<std::string, const Waveform*>> runs = {
            {"armed_pos", &armed_pos}, {"held_pos", &held_pos}, {"armed_neg", &armed_neg}, {"held_neg", &held_neg}};
        for (const auto& [name, wave] : runs) {
            const std::vector<Cycle> shift = phase_error_shift(twin_cycles, cycles_of(*wave), strike_time);
            const std::string path = options.text("tables") + "_" + name + ".txt";
            std::ofstream table(path);
            table << "# cycle time_s shift_ps, from the strike's reference cycle\n";
            std::size_t row = 0;
            for (const Cycle& cycle : shift) {
                if (cycle.ref < strike_time - 0.5 * probe.period)
                    continue;
                table << row++ << ' ' << std::setprecision(10) << cycle.ref << ' ';
                if (cycle.missing)
                    table << "missing\n";
                else
                    table << ps(cycle.error) << '\n';
            }
            if (!table)
                throw MeasureError(path + ": write failed");
        }
    }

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

std::size_t cycles_option(const Options& options)
{
    const double cycles = options.positive("cycles");
    if (cycles != std::floor(cycles))
        throw UsageError("--cycles must be a whole number");
    return static_cast<std::size_t>(cycles);
}

void count_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"wave", "ref", "fb", "level", "period", "start", "cycles"}, {"band"});
    const double level = options.number("level");
    const double band = band_option(options);
    const Waveform wave = Waveform::load(options.text("wave"));
    const std::size_t wrong =
        count_errors(edges(wave, options.text("ref"), level, band, Slope::rising),
                     edges(wave, options.text("fb"), level, band, Slope::rising), options.positive("period"),
                     options.number("start"), cycles_option(options), wave.end_time());
    out << "count_errors = " << wrong << '\n';
}

void sign_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"wave", "ref", "fb", "vctrl", "vc1", "c1", "c2", "level", "period", "start",
                                 "cycles", "settled"},
                          {"floor", "band", "table"});
    const double level = options.number("level");
    const double band = band_option(options);
    const double period = options.positive("period");
    const double floor = options.number("floor", 0.5e-12);
    if (floor < 0.0)
        throw UsageError("--floor must not be negative");
    const Waveform wave = Waveform::load(options.text("wave"));
    const std::vector<Cycle> cycles =
        phase_errors(edges(wave, options.text("ref"), level, band, Slope::rising),
                     edges(wave, options.text("fb"), level, band, Slope::rising), period,
                     options.number("start"), wave.end_time());
    const double settled = options.number("settled");
    const std::size_t count = cycles_option(options);
    const SignCheck check =
        sign_errors(cycles, wave.time(), wave.column(options.text("vctrl")), wave.column(options.text("vc1")),
                    options.positive("c1"), options.positive("c2"), period, count, floor, settled);

    // per-cycle table, written before judging
    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        if (!table)
            throw MeasureError(options.text("table") + ": cannot write table");
        table << "# cycle time_s error_ps judged_ps charge_fC\n";
        for (std::size_t k = 0; k < count; ++k) {
            table << k << ' ' << std::setprecision(10) << cycles[k].ref << ' ';
            if (cycles[k].missing)
                table << "missing missing";
            else
                table << ps(cycles[k].error) << ' ' << ps(cycles[k].error - settled);
            table << ' ' << std::setprecision(6) << check.charges[k] * 1e15 << '\n';
        }
        if (!table)
            throw MeasureError(options.text("table") + ": write failed");
    }

    if (count - check.unjudged() < std::min(count, sign_min_judged)) {
        std::ostringstream list;
        for (std::size_t k : check.unjudged_cycles)
            list << ' ' << k << " (" << ps(cycles[k].error) << " ps)";
        throw MeasureError(wave.source() + ": " + std::to_string(count - check.unjudged()) + " of " +
                           std::to_string(count) + " cycles judged, at least " +
                           std::to_string(std::min(count, sign_min_judged)) + " needed; within " + ps(floor) +
                           " ps of the settled error " + ps(settled) + " ps:" + list.str());
    }
    out << "sign_errors = " << check.wrong << '\n';
    out << "sign_unjudged = " << check.unjudged() << '\n';
    out << "sign_settled_error_ps = " << ps(settled) << '\n';
    for (std::size_t k : check.unjudged_cycles)
        out << "sign_unjudged_cycle_" << k << "_ps = " << ps(cycles[k].error) << '\n';
}

void window_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"armed-pos", "armed-neg", "ref", "inwin", "arm", "level", "start", "strike-time"},
                          {"band", "disabled"});
    const double level = options.number("level");
    const double band = band_option(options);
    const double start = options.number("start");
    const double strike_time = options.number("strike-time");

    // A strike with arm or inwin low fails, or with --disabled report prints their levels at the strike
    const std::string disabled = options.has("disabled") ? options.text("disabled") : "fail";
    if (disabled != "fail" && disabled != "report")
        throw UsageError("--disabled takes fail or report, not '" + disabled + "'");

    std::size_t worst = 0;
    std::ostringstream figures;
    for (const char* run : {"armed-pos", "armed-neg"}) {
        const Waveform wave = Waveform::load(options.text(run));
        const WindowCheck check =
            window_misses(edges(wave, options.text("ref"), level, band, Slope::rising), wave.time(),
                          wave.column(options.text("inwin")), wave.column(options.text("arm")), level, start,
                          strike_time);
        const std::string side = std::string(run) == "armed-pos" ? "pos" : "neg";
        if (disabled == "report")
            figures << "armed_at_strike_" << side << " = " << check.armed_at_strike << '\n'
                    << "inwin_at_strike_" << side << " = " << check.inwin_at_strike << '\n';
        else if (!check.armed_at_strike || !check.inwin_at_strike)
            throw MeasureError(wave.source() + ": the compensator is not enabled at the strike (" +
                               format_time(strike_time) + "): " + options.text(check.armed_at_strike ? "inwin" : "arm") +
                               " is low");
        worst = std::max(worst, check.misses);
        figures << "window_misses_" << side << " = " << check.misses << '\n';
    }
    out << figures.str() << "window_misses = " << worst << '\n';
}

void compare_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"a", "b", "offset", "signals", "level", "from", "to"}, {"band"});
    const double level = options.number("level");
    const double band = band_option(options);
    const Waveform a = Waveform::load(options.text("a"));
    const Waveform b = Waveform::load(options.text("b"));
    std::vector<std::string> names;
    std::istringstream list(options.text("signals"));
    for (std::string name; std::getline(list, name, ',');)
        if (!name.empty())
            names.push_back(name);
    if (names.empty())
        throw UsageError("--signals names no signal");
    double worst = 0.0;
    for (const std::string& name : names)
        worst = std::max(worst, edge_match(edges(a, name, level, band, Slope::rising),
                                           edges(b, name, level, band, Slope::rising), options.number("offset"),
                                           options.number("from"), options.number("to")));
    out << "restart_match_ps = " << ps(worst) << '\n';
}

void agree_command(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"schematic", "model", "cycles"}, {"first"});
    const std::size_t count = cycles_option(options);
    const double first = options.number("first", 0.0);
    if (first < 0.0 || first != std::floor(first))
        throw UsageError("--first must be a whole number");
    const std::size_t skip = static_cast<std::size_t>(first);
    const double error = agreement_pct(table_errors(options.text("schematic"), skip, count),
                                       table_errors(options.text("model"), skip, count));
    out << "model_err_pct = " << std::fixed << std::setprecision(3) << error << '\n';
}

}  // namespace

int run_loopmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }

    return run_command<UsageError>(
        [&](std::ostream& figures) {
            const std::string& command = args[0];
            if (command == "lock")
                lock_command(args, figures);
            else if (command == "power")
                power_command(args, figures);
            else if (command == "strike")
                strike_command(args, figures);
            else if (command == "count")
                count_command(args, figures);
            else if (command == "sign")
                sign_command(args, figures);
            else if (command == "window")
                window_command(args, figures);
            else if (command == "compare")
                compare_command(args, figures);
            else if (command == "agree")
                agree_command(args, figures);
            else
                throw UsageError("unknown subcommand '" + command + "'");
        },
        out, err, usage);
}

}  // namespace meas
