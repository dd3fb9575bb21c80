// Block parameters at one corner: tables, ring fit and the model's reading of params.txt
#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "loop.h"

namespace model {

namespace {

// Table ends are compared with this slack to absorb rounding in the printed grids
constexpr double edge_slack = 1e-9;

std::string format(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::size_t segment(const Table& table, double at)
{
    if (table.x.size() < 2 || table.x.size() != table.y.size())
        throw ModelError("table " + table.name + " is malformed");
    if (!(at >= table.x.front() - edge_slack && at <= table.x.back() + edge_slack))
        throw ModelError("table " + table.name + " read at " + format(at) + ", outside " +
                         format(table.x.front()) + " to " + format(table.x.back()));
    auto upper = std::upper_bound(table.x.begin(), table.x.end(), at);
    std::size_t k = upper == table.x.begin() ? 0 : std::size_t(upper - table.x.begin()) - 1;
    return std::min(k, table.x.size() - 2);
}

double interpolate(const std::array<double, 2>& ends, double vc1)
{
    double clamped = std::clamp(vc1, 0.20, 0.45);
    return ends[0] + (ends[1] - ends[0]) * (clamped - 0.20) / 0.25;
}

}  // namespace

double Table::operator()(double at) const
{
    std::size_t k = segment(*this, at);
    double fraction = (at - x[k]) / (x[k + 1] - x[k]);
    return y[k] + fraction * (y[k + 1] - y[k]);
}

double Table::slope(double at) const
{
    std::size_t k = segment(*this, at);
    return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
}

double Params::band_cap(int band) const
{
    if (band < 0 || band > 127)
        throw ModelError("band code " + std::to_string(band) + " outside 0 to 127");
    double cap = ring_cap0;
    for (int bit = 0; bit < 7; ++bit)
        if (band & (1 << bit))
            cap += ring_cap_bits[bit];
    return cap;
}

double Params::frequency(double vctrl, int band) const
{
    return ring_drive(vctrl) / band_cap(band);
}

// Central difference over 20 mV, so that a lock point on a grid point sees both segments
double Params::gain(double vctrl, int band) const
{
    double low = std::max(vctrl - 0.01, ring_drive.x.front());
    double high = std::min(vctrl + 0.01, ring_drive.x.back());
    return (frequency(high, band) - frequency(low, band)) / (high - low);
}

// The trim moves a threshold by about a fifth of its trimmed value a code, up for tp and down
// for tn. The code in use is five above the first code that stops tripping at zero input.
double Params::threshold_p(double vc1, int code) const
{
    double trimmed = interpolate(thr_p, vc1);
    return trimmed + (code - trim_p) * trimmed / 5.5;
}

double Params::threshold_n(double vc1, int code) const
{
    double trimmed = interpolate(thr_n, vc1);
    return trimmed + (code - trim_n) * trimmed / 5.5;
}

// The NMOS pull (side 0) draws current from vctrl above zero difference and the PMOS pull
// (side 1) pushes it in below. Each is cut off on its other side. Past the table's end the gate
// still follows, and the pull stays at the end value, where its tail current has saturated it.
double Params::pull_static(int side, double difference) const
{
    const Table& table = side == 0 ? pull_p : pull_n;
    double drive = side == 0 ? difference : -difference;
    return table(std::clamp(drive, 0.0, table.x.back()));
}

// A falling pull recovers through its gate's diode, whose own current sets the speed, so the lag
// grows as the current falls. Each measured 1/e time belongs to the current at the step's 1/e
// point, and the lag follows a power of the current through those two points. Below a tenth of
// the lower point it is held, rather than extrapolated towards a pull that never stops.
double Params::pull_fall_tau(int side, double level) const
{
    double sign = side == 0 ? 1.0 : -1.0;
    double top = pull_static(side, sign * pull_steps[0]);
    double middle = pull_static(side, sign * pull_steps[1]);
    double bottom = pull_static(side, sign * pull_steps[2]);
    double high = middle + (top - middle) / std::exp(1.0);
    double low = bottom + (middle - bottom) / std::exp(1.0);
    if (!(high > low && low > 0) || level >= high || !(pull_tau_low[side] > pull_tau[side]))
        return pull_tau[side];
    double power = std::log(pull_tau_low[side] / pull_tau[side]) / std::log(high / low);
    return pull_tau[side] * std::pow(high / std::max(level, 0.1 * low), power);
}

Params parse_params(std::istream& in, const std::string& origin)
{
    std::map<std::string, std::vector<double>> found;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        auto equals = line.find('=');
        std::string where = origin + ":" + std::to_string(number);
        if (equals == std::string::npos)
            throw ModelError(where + ": no '=' in line");
        std::istringstream name_text(line.substr(0, equals));
        std::string name, extra;
        name_text >> name;
        if (name.empty() || (name_text >> extra))
            throw ModelError(where + ": bad name");
        std::istringstream value_text(line.substr(equals + 1));
        std::vector<double> values;
        std::string word;
        while (value_text >> word) {
            std::size_t used = 0;
            double value = 0.0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw ModelError(where + ": '" + word + "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            throw ModelError(where + ": " + name + " has no value");
        if (found.count(name))
            throw ModelError(where + ": " + name + " given twice");
        found[name] = values;
    }

    std::set<std::string> used;
    auto list = [&](const std::string& name, std::size_t count) {
        auto entry = found.find(name);
        if (entry == found.end())
            throw ModelError(origin + ": " + name + " missing");
        if (count && entry->second.size() != count)
            throw ModelError(origin + ": " + name + " needs " + std::to_string(count) + " values, has " +
                             std::to_string(entry->second.size()));
        used.insert(name);
        return entry->second;
    };
    auto single = [&](const std::string& name) { return list(name, 1)[0]; };
    auto positive = [&](const std::string& name) {
        double value = single(name);
        if (!(value > 0.0))
            throw ModelError(origin + ": " + name + " must be positive");
        return value;
    };
    auto table = [&](const std::string& name, const std::string& grid) {
        Table result{name, list(grid, 0), list(name, 0)};
        if (result.x.size() < 2 || result.x.size() != result.y.size())
            throw ModelError(origin + ": " + name + " has " + std::to_string(result.y.size()) +
                             " values against " + std::to_string(result.x.size()) + " points of " + grid);
        for (std::size_t k = 1; k < result.x.size(); ++k)
            if (!(result.x[k] > result.x[k - 1]))
                throw ModelError(origin + ": " + grid + " does not rise");
        return result;
    };

    Params p;
    p.ring_drive = table("ring.drive", "ring.vctrl");
    p.ring_cap0 = positive("ring.cap0");
    auto bits = list("ring.cap_bits", 7);
    std::copy(bits.begin(), bits.end(), p.ring_cap_bits.begin());
    p.ring_fit_err_pct = single("ring.fit_err_pct");

    p.cp_up = table("cp.i_up", "cp.vctrl");
    p.cp_dn = table("cp.i_dn", "cp.vctrl");
    p.cp_both = table("cp.i_both", "cp.vctrl");
    p.cp_off = table("cp.i_off", "cp.vctrl");

    auto thr_p = list("comp.thr_p", 2);
    auto thr_n = list("comp.thr_n", 2);
    p.thr_p = {thr_p[0], thr_p[1]};
    p.thr_n = {thr_n[0], thr_n[1]};
    if (!(p.thr_p[0] > 0 && p.thr_p[1] > 0 && p.thr_n[0] < 0 && p.thr_n[1] < 0))
        throw ModelError(origin + ": comp.thr_p must be positive and comp.thr_n negative");
    p.comp_delay_on = positive("comp.delay_on");
    p.comp_delay_off = positive("comp.delay_off");
    p.comp_tail = positive("comp.tail");
    p.comp_hysteresis = single("comp.hysteresis");
    p.pull_p = table("comp.pull_i_p", "comp.pull_dv");
    p.pull_n = table("comp.pull_i_n", "comp.pull_dv");
    auto pair = [&](const std::string& name, std::array<double, 2>& value) {
        auto both = list(name, 2);
        if (!(both[0] >= 0 && both[1] >= 0))
            throw ModelError(origin + ": " + name + " must not be negative");
        value = {both[0], both[1]};
    };
    pair("comp.pull_tau", p.pull_tau);
    pair("comp.pull_tau_low", p.pull_tau_low);
    auto kick = list("comp.switch_kick", 2);
    p.switch_kick = {kick[0], kick[1]};
    auto steps = list("comp.pull_steps", 3);
    if (!(steps[0] > steps[1] && steps[1] > steps[2] && steps[2] > 0))
        throw ModelError(origin + ": comp.pull_steps must fall and stay above zero");
    std::copy(steps.begin(), steps.end(), p.pull_steps.begin());
    pair("comp.switch_on", p.switch_on);
    pair("comp.switch_off", p.switch_off);
    p.trim_p = int(std::lround(single("comp.trim_p")));
    p.trim_n = int(std::lround(single("comp.trim_n")));

    p.div_delay = positive("div.delay");
    p.pfd_delay = positive("pfd.delay");
    p.pfd_reset = positive("pfd.reset");
    p.window = positive("lockwin.w");
    p.window_delay = positive("lockwin.delay");

    p.r1 = positive("lpf.r1");
    p.c1 = positive("lpf.c1");
    p.c2 = positive("lpf.c2");
    p.ref_period = positive("ref.period");

    // noise and the measured static offset are checked where they are used, because the
    // modes without noise run on parameter files that have neither
    const std::pair<const char*, double*> noise_keys[] = {
        {"noise.f0", &p.noise.f0},           {"noise.ring_white", &p.noise.ring_white},
        {"noise.ring_flicker", &p.noise.ring_flicker}, {"noise.cp_white", &p.noise.cp_white},
        {"noise.cp_flicker", &p.noise.cp_flicker},     {"noise.temp_k", &p.noise.temp_k},
    };
    for (const auto& key : noise_keys)
        if (found.count(key.first)) {
            *key.second = single(key.first);
            if (!(*key.second > 0.0))
                throw ModelError(origin + ": " + key.first + " must be positive");
        }
    if (found.count("cp.static_offset") || found.count("cp.offset_vctrl"))
        p.static_offset = table("cp.static_offset", "cp.offset_vctrl");

    if (p.ring_drive.x.front() > 1e-9 || p.cp_up.x.front() > 1e-9)
        throw ModelError(origin + ": ring.vctrl and cp.vctrl must start at 0 V");
    for (double drive : p.ring_drive.y)
        if (!(drive > 0.0))
            throw ModelError(origin + ": ring.drive must be positive");

    for (const auto& entry : found)
        if (!used.count(entry.first))
            std::cerr << origin << ": note: " << entry.first << " is not used by the model\n";
    return p;
}

Noise checked_noise(const Params& params)
{
    const Noise& noise = params.noise;
    const std::pair<const char*, double> keys[] = {
        {"noise.f0", noise.f0},           {"noise.ring_white", noise.ring_white},
        {"noise.ring_flicker", noise.ring_flicker}, {"noise.cp_white", noise.cp_white},
        {"noise.cp_flicker", noise.cp_flicker},     {"noise.temp_k", noise.temp_k},
    };
    std::string missing;
    for (const auto& key : keys)
        if (!(key.second > 0.0) || !std::isfinite(key.second))
            missing += std::string(missing.empty() ? "" : ", ") + key.first;
    if (!missing.empty())
        throw ModelError("noise parameters missing or not positive: " + missing);
    return noise;
}

Params read_params(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read");
    return parse_params(in, path);
}

double lock_vctrl(const Params& params, int band, int m, double low, double high)
{
    double target = 2.0 * m / params.ref_period;
    if (params.frequency(low, band) > target || params.frequency(high, band) < target)
        return -1.0;
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (low + high);
        (params.frequency(middle, band) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

int lock_band(const Params& params, int m)
{
    int best = -1;
    double distance = 1.0;
    for (int band = 0; band < 128; ++band) {
        double vctrl = lock_vctrl(params, band, m, 0.20, 0.45);
        if (vctrl >= 0 && std::fabs(vctrl - 0.325) < distance) {
            distance = std::fabs(vctrl - 0.325);
            best = band;
        }
    }
    return best;
}

}  // namespace model
