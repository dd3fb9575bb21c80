#include "spur.h"

#include <cmath>
#include <cstdlib>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include "measure.h"
#include "waveform.h"

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

double interpolate(const std::vector<double>& time, const std::vector<double>& value, std::size_t upper,
                   double at)
{
    const double share = (at - time[upper - 1]) / (time[upper] - time[upper - 1]);
    return value[upper - 1] + share * (value[upper] - value[upper - 1]);
}

}  // namespace

double component_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                           double frequency, double start, int periods, bool detrend)
{
    if (time.size() != value.size())
        throw MeasureError("time and value columns differ in length");
    if (!(frequency > 0.0) || !std::isfinite(frequency))
        throw MeasureError("the frequency must be positive");
    if (periods < spur_min_periods)
        throw MeasureError("too few periods: " + std::to_string(periods) + ", at least " +
                           std::to_string(spur_min_periods) + " needed");
    const double span = periods / frequency;
    const double stop = start + span;
    if (time.size() < 2 || start < time.front() || stop > time.back()) {
        std::ostringstream message;
        message.precision(6);
        const double held = time.size() < 2 ? 0.0 : (time.back() - std::max(start, time.front())) * frequency;
        message << "too few periods in the record: " << periods << " asked from " << start << " s, "
                << std::floor(held) << " whole periods held";
        throw MeasureError(message.str());
    }

    // samples inside the window, with its ends interpolated
    std::vector<double> t;
    std::vector<double> v;
    std::size_t k = 1;
    while (time[k] < start)
        ++k;
    t.push_back(0.0);
    v.push_back(time[k] == start ? value[k] : interpolate(time, value, k, start));
    for (; k < time.size() && time[k] < stop; ++k)
        if (time[k] > start) {
            t.push_back(time[k] - start);
            v.push_back(value[k]);
        }
    t.push_back(span);
    v.push_back(time[k] == stop ? value[k] : interpolate(time, value, k, stop));

    // offset and trend off, for precision and for a drifting record
    const double first = v.front();
    const double slope = detrend ? (v.back() - first) / span : 0.0;
    for (std::size_t i = 0; i < v.size(); ++i)
        v[i] -= first + slope * t[i];

    // Exact integral of a straight segment against cos and sin: with v = a + b t,
    // the primitives are v sin(wt)/w + b cos(wt)/w^2 and -v cos(wt)/w + b sin(wt)/w^2.
    const double w = 2 * pi * frequency;
    double in_phase = 0.0;
    double quadrature = 0.0;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        const double b = (v[i + 1] - v[i]) / (t[i + 1] - t[i]);
        const double c0 = std::cos(w * t[i]), s0 = std::sin(w * t[i]);
        const double c1 = std::cos(w * t[i + 1]), s1 = std::sin(w * t[i + 1]);
        in_phase += (v[i + 1] * s1 - v[i] * s0) / w + b * (c1 - c0) / (w * w);
        quadrature += -(v[i + 1] * c1 - v[i] * c0) / w + b * (s1 - s0) / (w * w);
    }
    return 2.0 / span * std::hypot(in_phase, quadrature);
}

double sideband_dbc(double gain, double amplitude, double frequency)
{
    if (!(gain > 0.0) || !std::isfinite(gain))
        throw MeasureError("the oscillator gain must be positive");
    if (!(frequency > 0.0) || !std::isfinite(frequency))
        throw MeasureError("the frequency must be positive");
    if (!(amplitude > 0.0) || !std::isfinite(amplitude))
        throw MeasureError("a ripple of zero gives no sideband");
    return 20.0 * std::log10(gain * amplitude / (2.0 * frequency));
}

// Command line

namespace {

const char* const spur_usage =
    "usage:\n"
    "  loopmeas spur --wave F --signal NAME --frequency HZ --start S --periods N\n"
    "                [--harmonics N] [--gain HZ_PER_V] [--detrend 0|1]\n";

class SpurUsage : public MeasureError {
public:
    using MeasureError::MeasureError;
};

std::map<std::string, std::string> options(const std::vector<std::string>& args)
{
    const std::set<std::string> required = {"wave", "signal", "frequency", "start", "periods"};
    const std::set<std::string> optional = {"harmonics", "gain", "detrend"};
    std::map<std::string, std::string> found;
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& key = args[i];
        if (key.size() < 3 || key.compare(0, 2, "--") != 0)
            throw SpurUsage("expected an option, found '" + key + "'");
        const std::string name = key.substr(2);
        if (!required.count(name) && !optional.count(name))
            throw SpurUsage("unknown option " + key + " for spur");
        if (i + 1 >= args.size())
            throw SpurUsage("option " + key + " needs a value");
        if (!found.emplace(name, args[i + 1]).second)
            throw SpurUsage("option " + key + " given twice");
    }
    for (const std::string& name : required)
        if (!found.count(name))
            throw SpurUsage("spur needs --" + name);
    return found;
}

double number(const std::map<std::string, std::string>& found, const std::string& name)
{
    const std::string& given = found.at(name);
    char* end = nullptr;
    const double value = std::strtod(given.c_str(), &end);
    if (given.empty() || *end != '\0' || !std::isfinite(value))
        throw SpurUsage("--" + name + " takes a number, not '" + given + "'");
    return value;
}

int whole(const std::map<std::string, std::string>& found, const std::string& name, int fallback)
{
    if (!found.count(name))
        return fallback;
    const double value = number(found, name);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw SpurUsage("--" + name + " must be a whole number");
    return static_cast<int>(value);
}

void spur_command(const std::vector<std::string>& args, std::ostream& figures)
{
    const std::map<std::string, std::string> found = options(args);
    const Waveform wave = Waveform::load(found.at("wave"));
    const std::vector<double>& value = wave.column(found.at("signal"));
    const double frequency = number(found, "frequency");
    const double start = number(found, "start");
    const int periods = whole(found, "periods", 0);
    const int harmonics = whole(found, "harmonics", 1);
    const int detrend = whole(found, "detrend", 1);
    if (harmonics < 1)
        throw SpurUsage("--harmonics must be at least 1");
    if (detrend > 1)
        throw SpurUsage("--detrend takes 0 or 1");

    // harmonic h over the same window is h times as many periods
    std::vector<double> amplitude;
    for (int h = 1; h <= harmonics; ++h)
        amplitude.push_back(component_amplitude(wave.time(), value, h * frequency, start, h * periods, detrend));

    figures.precision(6);
    figures << "ripple_uv = " << amplitude[0] * 1e6 << '\n';
    for (int h = 2; h <= harmonics; ++h)
        figures << "ripple_h" << h << "_uv = " << amplitude[h - 1] * 1e6 << '\n';
    if (found.count("gain"))
        figures << "ref_spur_dbc = " << sideband_dbc(number(found, "gain"), amplitude[0], frequency) << '\n';
}

}  // namespace

int run_spur(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command<SpurUsage>([&](std::ostream& figures) { spur_command(args, figures); }, out, err, spur_usage);
}

}  // namespace meas
