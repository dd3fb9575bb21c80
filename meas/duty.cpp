// Duty cycle of a clock waveform
#include "duty.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include "measure.h"
#include "waveform.h"

namespace meas {

namespace {

std::string at_time(double seconds)
{
    std::ostringstream text;
    text << std::setprecision(6) << seconds << " s";
    return text.str();
}

// Time average of a sampled signal over [from, to], linear between samples
double average(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double left = std::max(time[i - 1], from);
        const double right = std::min(time[i], to);
        if (right <= left)
            continue;
        const double slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
        const double middle = 0.5 * (left + right);
        area += (right - left) * (value[i - 1] + slope * (middle - time[i - 1]));
    }
    return area / (to - from);
}

// Mean time from the last crossing of from_level before each mid-level edge to the first
// crossing of to_level after it, which must come before the limit that follows the edge
double edge_time(const std::vector<double>& time, const std::vector<double>& value,
                 const std::vector<double>& mids, const std::vector<double>& limits, double from_level,
                 double to_level, Slope slope)
{
    const std::vector<double> starts = edges(time, value, from_level, 0.0, slope);
    const std::vector<double> ends = edges(time, value, to_level, 0.0, slope);
    double total = 0.0;
    for (double mid : mids) {
        auto start = std::upper_bound(starts.begin(), starts.end(), mid);
        auto end = std::lower_bound(ends.begin(), ends.end(), mid);
        auto limit = std::upper_bound(limits.begin(), limits.end(), mid);
        if (start == starts.begin() || end == ends.end() || (limit != limits.end() && *end > *limit))
            throw MeasureError("the edge at " + at_time(mid) + " does not swing from 10 to 90 % of vdd");
        total += *end - *(start - 1);
    }
    return total / static_cast<double>(mids.size());
}

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& required,
            const std::set<std::string>& optional)
    {
        for (std::size_t i = 1; i < args.size(); i += 2) {
            const std::string& key = args[i];
            if (key.size() < 3 || key.compare(0, 2, "--") != 0)
                throw MeasureError("expected an option, found '" + key + "'");
            const std::string name = key.substr(2);
            if (!required.count(name) && !optional.count(name))
                throw MeasureError("unknown option " + key + " for duty");
            if (i + 1 >= args.size())
                throw MeasureError("option " + key + " needs a value");
            if (!values_.emplace(name, args[i + 1]).second)
                throw MeasureError("option " + key + " given twice");
        }
        for (const std::string& name : required)
            if (!values_.count(name))
                throw MeasureError("duty needs --" + name);
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const { return values_.at(name); }

    double number(const std::string& name, double fallback = 0.0) const
    {
        if (!has(name))
            return fallback;
        const std::string& given = values_.at(name);
        char* end = nullptr;
        const double value = std::strtod(given.c_str(), &end);
        if (given.empty() || *end != '\0' || !std::isfinite(value))
            throw MeasureError("--" + name + " takes a number, not '" + given + "'");
        return value;
    }

    std::size_t count(const std::string& name, std::size_t fallback) const
    {
        const double value = number(name, static_cast<double>(fallback));
        if (value < 0.0 || value != std::floor(value))
            throw MeasureError("--" + name + " takes a whole number, not '" + text(name) + "'");
        return static_cast<std::size_t>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

}  // namespace

Duty duty_cycle(const std::vector<double>& time, const std::vector<double>& value, double level,
                double band, double start, double stop, std::size_t count, std::size_t min_cycles,
                double vdd)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("duty: no waveform");
    if (!(stop > start))
        throw MeasureError("duty: the window ends before it starts");

    // a flat or stuck signal
    double low = value.front();
    double high = value.front();
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < start || time[i] > stop)
            continue;
        low = std::min(low, value[i]);
        high = std::max(high, value[i]);
    }
    if (!(high > level + band && low < level - band))
        throw MeasureError("duty: the signal does not swing through " + std::to_string(level) +
                           " V after " + at_time(start));

    std::vector<double> rises;
    for (double edge : edges(time, value, level, band, Slope::rising))
        if (edge >= start && edge <= stop)
            rises.push_back(edge);
    const std::vector<double> falls = edges(time, value, level, band, Slope::falling);

    const std::size_t whole = rises.empty() ? 0 : rises.size() - 1;
    if (count > 0) {
        if (whole < count)
            throw MeasureError("duty: " + std::to_string(whole) + " whole cycles after " + at_time(start) +
                               ", fewer than " + std::to_string(count));
        rises.resize(count + 1);
    } else if (whole < std::max<std::size_t>(min_cycles, 1)) {
        throw MeasureError("duty: " + std::to_string(whole) + " whole cycles after " + at_time(start) +
                           ", fewer than " + std::to_string(std::max<std::size_t>(min_cycles, 1)));
    }

    // a glitch splits a cycle in two, each with a falling edge of its own
    std::vector<double> periods;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k)
        periods.push_back(rises[k + 1] - rises[k]);
    std::vector<double> sorted = periods;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double median = sorted[sorted.size() / 2];
    for (std::size_t k = 0; k < periods.size(); ++k)
        if (std::fabs(periods[k] - median) > 0.25 * median)
            throw MeasureError("duty: the cycle at " + at_time(rises[k]) + " lasts " + at_time(periods[k]) +
                               ", more than 25 % off the median period");

    Duty result;
    std::vector<double> cycle_falls;
    double high_time = 0.0;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        auto first = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        auto last = std::lower_bound(falls.begin(), falls.end(), rises[k + 1]);
        if (last - first != 1)
            throw MeasureError("duty: the cycle at " + at_time(rises[k]) + " holds " +
                               std::to_string(last - first) + " falling edges, not one");
        high_time += *first - rises[k];
        cycle_falls.push_back(*first);
    }
    const double span = rises.back() - rises.front();
    result.cycles = rises.size() - 1;
    result.duty = high_time / span;
    result.period = span / static_cast<double>(result.cycles);
    result.mean = average(time, value, rises.front(), rises.back());

    if (vdd > 0.0) {
        const std::vector<double> rising(rises.begin(), rises.end() - 1);
        result.rise = edge_time(time, value, rising, cycle_falls, 0.1 * vdd, 0.9 * vdd, Slope::rising);
        result.fall = edge_time(time, value, cycle_falls, rises, 0.9 * vdd, 0.1 * vdd, Slope::falling);
    }
    return result;
}

int run_duty(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command(
        [&](std::ostream& figures) {
            const Options options(args, {"wave", "signal", "level", "from"},
                                  {"to", "band", "cycles", "min-cycles", "vdd"});
            const double band = options.number("band", 0.05);
            if (band < 0.0)
                throw MeasureError("--band must not be negative");
            const double vdd = options.number("vdd", 0.0);
            if (vdd < 0.0)
                throw MeasureError("--vdd must not be negative");

            const Waveform wave = Waveform::load(options.text("wave"));
            const Duty duty = duty_cycle(wave.time(), wave.column(options.text("signal")), options.number("level"),
                                         band, options.number("from"), options.number("to", wave.end_time()),
                                         options.count("cycles", 0), options.count("min-cycles", 2), vdd);

            figures << std::setprecision(8);
            figures << "duty_pct = " << 100.0 * duty.duty << "\n";
            figures << "mean_v = " << duty.mean << "\n";
            figures << "period_ps = " << 1e12 * duty.period << "\n";
            figures << "cycles = " << duty.cycles << "\n";
            if (vdd > 0.0) {
                figures << "rise_ps = " << 1e12 * duty.rise << "\n";
                figures << "fall_ps = " << 1e12 * duty.fall << "\n";
            }
        },
        out, err, "", "loopmeas duty: ");
}

}  // namespace meas
