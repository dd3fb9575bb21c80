#include "noise.h"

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

#include "measure.h"

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string number_text(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

bool read_number(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && std::isfinite(value);
}

// Whitespace-separated rows of a table, '#' comments and blank lines left out
std::vector<std::vector<std::string>> table_rows(const std::string& path, std::size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::vector<std::vector<std::string>> rows;
    std::string line;
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        const std::string body = line.substr(0, line.find('#'));
        std::istringstream words(body);
        std::vector<std::string> row;
        for (std::string word; words >> word;)
            row.push_back(word);
        if (row.empty())
            continue;
        if (row.size() != fields)
            throw MeasureError(path + ":" + std::to_string(number) + ": expected " + std::to_string(fields) +
                               " fields, found " + std::to_string(row.size()));
        rows.push_back(row);
    }
    if (rows.empty())
        throw MeasureError(path + ": no rows");
    return rows;
}

double field_number(const std::string& path, const std::string& text)
{
    double value = 0.0;
    if (!read_number(text, value))
        throw MeasureError(path + ": '" + text + "' is not a finite number");
    return value;
}

double wrap(double phase)
{
    const double wrapped = phase - std::floor(phase);
    return wrapped >= 1.0 ? 0.0 : wrapped;
}

// Mean over one cycle of a periodic function sampled at phases, by the trapezoid rule
double periodic_mean(std::vector<std::pair<double, double>> samples)
{
    std::sort(samples.begin(), samples.end());
    double area = 0.0;
    for (std::size_t j = 0; j < samples.size(); ++j) {
        const auto& here = samples[j];
        const auto& next = samples[(j + 1) % samples.size()];
        const double span = next.first - here.first + (j + 1 == samples.size() ? 1.0 : 0.0);
        area += 0.5 * (here.second + next.second) * span;
    }
    return area;
}

}  // namespace

// Kicks

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const std::vector<std::string>& row : table_rows(path, 3)) {
        Kick kick;
        kick.time = field_number(path, row[0]);
        kick.charge = field_number(path, row[1]);
        kick.node = row[2];
        if (kick.charge == 0.0)
            throw MeasureError(path + ": kick at " + number_text(kick.time) + " s has no charge");
        if (!kicks.empty() && !(kick.time > kicks.back().time))
            throw MeasureError(path + ": kick times must increase (" + number_text(kick.time) + " s)");
        kicks.push_back(kick);
    }
    return kicks;
}

ImpulseSensitivity impulse_sensitivity(const std::vector<EdgePair>& pairs, const std::vector<double>& marker_twin,
                                       const std::vector<double>& marker_kicked, const std::vector<Kick>& kicks,
                                       double settle)
{
    if (kicks.empty())
        throw MeasureError("isf: no kicks");
    if (!(settle > 0.0))
        throw MeasureError("isf: the settling time must be positive");
    if (pairs.empty())
        throw MeasureError("isf: no edges to compare");

    // the period from the cycle of the first kick on, past the ring's start
    ImpulseSensitivity result;
    auto from_first = std::upper_bound(marker_twin.begin(), marker_twin.end(), kicks.front().time);
    if (from_first != marker_twin.begin())
        --from_first;
    const std::size_t cycles = marker_twin.end() - from_first - 1;
    if (cycles < 2)
        throw MeasureError("isf: fewer than two twin cycles from the first kick on");
    result.period = (marker_twin.back() - *from_first) / cycles;

    // edge differences, kicked run less twin
    std::vector<std::pair<double, double>> shifts;
    for (const EdgePair& pair : pairs) {
        const std::size_t shorter = std::min(pair.twin.size(), pair.kicked.size());
        const std::size_t longer = std::max(pair.twin.size(), pair.kicked.size());
        if (longer - shorter > 1)
            throw MeasureError("isf: the runs' edge counts differ by " + std::to_string(longer - shorter));
        for (std::size_t i = 0; i < shorter; ++i)
            shifts.emplace_back(pair.twin[i], pair.kicked[i] - pair.twin[i]);
    }
    std::sort(shifts.begin(), shifts.end());

    // before the first kick
    double before = 0.0;
    std::size_t count = 0;
    for (const auto& [time, shift] : shifts)
        if (time < kicks.front().time) {
            result.twin_match = std::max(result.twin_match, std::fabs(shift));
            before += shift;
            ++count;
        }
    if (count == 0)
        throw MeasureError("isf: no edges before the first kick");
    before /= count;

    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const Kick& kick = kicks[k];
        const double from = kick.time + settle;
        // the window closes a quarter of the settling time before the next kick, so no edge that
        // kick reaches is counted
        const double to = k + 1 < kicks.size() ? kicks[k + 1].time - 0.25 * settle
                                               : std::numeric_limits<double>::infinity();
        if (!(from < to))
            throw MeasureError("isf: kick " + std::to_string(k) + " at " + number_text(kick.time) +
                               " s: the next kick comes before its shift settles");
        double sum = 0.0, low = std::numeric_limits<double>::infinity(), high = -low;
        std::size_t inside = 0;
        for (const auto& [time, shift] : shifts)
            if (time >= from && std::max(time, time + shift) < to) {
                sum += shift;
                low = std::min(low, shift);
                high = std::max(high, shift);
                ++inside;
            }
        if (inside < 2)
            throw MeasureError("isf: kick " + std::to_string(k) + " at " + number_text(kick.time) +
                               " s: fewer than two settled edges");

        const auto marker = std::upper_bound(marker_kicked.begin(), marker_kicked.end(), kick.time);
        if (marker == marker_kicked.begin())
            throw MeasureError("isf: no marker edge before the kick at " + number_text(kick.time) + " s");
        const double phase = (kick.time - *(marker - 1)) / result.period;
        if (phase >= 1.05)
            throw MeasureError("isf: the marker misses a cycle before the kick at " + number_text(kick.time) + " s");

        KickShift found;
        found.node = kick.node;
        found.time = kick.time;
        found.charge = kick.charge;
        found.phase = wrap(phase);
        found.shift = sum / inside;
        found.spread = high - low;
        found.sensitivity = -2.0 * pi * (found.shift - before) / result.period / kick.charge;
        result.spread = std::max(result.spread, found.spread);
        result.kicks.push_back(found);
        before = found.shift;
    }
    return result;
}

double periodic_interpolate(std::vector<double> phases, std::vector<double> values, double at)
{
    if (phases.size() != values.size() || phases.size() < 2)
        throw MeasureError("interpolation needs at least two phases, each with a value");
    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < phases.size(); ++i)
        points.emplace_back(wrap(phases[i]), values[i]);
    std::sort(points.begin(), points.end());
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].first == points[i - 1].first)
            throw MeasureError("interpolation: phase " + number_text(points[i].first) + " appears twice");

    const double x = wrap(at);
    const auto next = std::upper_bound(points.begin(), points.end(), x,
                                       [](double value, const auto& point) { return value < point.first; });
    std::pair<double, double> low, high;
    if (next == points.begin()) {
        low = points.back();
        low.first -= 1.0;
        high = points.front();
    } else if (next == points.end()) {
        low = points.back();
        high = points.front();
        high.first += 1.0;
    } else {
        low = *(next - 1);
        high = *next;
    }
    return low.second + (high.second - low.second) * (x - low.first) / (high.first - low.first);
}

double linearity_pct(const std::vector<KickShift>& base, const std::vector<KickShift>& check)
{
    if (check.empty())
        throw MeasureError("linearity: no kicks to check");
    double worst = 0.0;
    for (const KickShift& kick : check) {
        std::vector<double> phases, values;
        double largest = 0.0;
        for (const KickShift& other : base)
            if (other.node == kick.node) {
                phases.push_back(other.phase);
                values.push_back(other.sensitivity);
                largest = std::max(largest, std::fabs(other.sensitivity));
            }
        if (phases.size() < 2 || largest == 0.0)
            throw MeasureError("linearity: no sensitivity at node " + kick.node + " to check against");
        const double expected = periodic_interpolate(phases, values, kick.phase);
        worst = std::max(worst, 100.0 * std::fabs(kick.sensitivity - expected) / largest);
    }
    return worst;
}

// Noise fits

NoiseFit fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& power, double from,
                           double to)
{
    if (frequency.size() != power.size())
        throw MeasureError("noise fit: frequency and power differ in length");
    // weighted normal equations of power = white + flicker x, x = 1 / f, weight 1 / power^2
    double s00 = 0, s01 = 0, s11 = 0, r0 = 0, r1 = 0;
    std::size_t used = 0;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < from || frequency[i] > to)
            continue;
        if (!(power[i] > 0.0) || !std::isfinite(power[i]))
            throw MeasureError("noise fit: power " + number_text(power[i]) + " at " + number_text(frequency[i]) +
                               " Hz is not positive");
        const double x = 1.0 / frequency[i];
        const double weight = 1.0 / (power[i] * power[i]);
        s00 += weight;
        s01 += weight * x;
        s11 += weight * x * x;
        r0 += weight * power[i];
        r1 += weight * x * power[i];
        ++used;
    }
    if (used < 4)
        throw MeasureError("noise fit: fewer than four points between " + number_text(from) + " and " +
                           number_text(to) + " Hz");
    const double determinant = s00 * s11 - s01 * s01;
    if (!(std::fabs(determinant) > 0.0))
        throw MeasureError("noise fit: the points do not fix both parts");

    NoiseFit fit;
    fit.white = (r0 * s11 - r1 * s01) / determinant;
    fit.flicker = (s00 * r1 - s01 * r0) / determinant;
    if (!(fit.white > 0.0) || !(fit.flicker > 0.0))
        throw MeasureError("noise fit: white " + number_text(fit.white) + " and flicker " + number_text(fit.flicker) +
                           " must both be positive");
    for (std::size_t i = 0; i < frequency.size(); ++i)
        if (frequency[i] >= from && frequency[i] <= to) {
            const double model = fit.white + fit.flicker / frequency[i];
            fit.error_pct = std::max(fit.error_pct, 100.0 * std::fabs(model / power[i] - 1.0));
        }
    return fit;
}

// Phase noise

RingNoise ring_phase_noise(const std::vector<KickShift>& sensitivity, const std::vector<SourceNoise>& sources)
{
    std::map<std::string, std::vector<const SourceNoise*>> by_node;
    for (const SourceNoise& source : sources) {
        if (!(source.white > 0.0) || !(source.flicker > 0.0))
            throw MeasureError("ring noise: node " + source.node + " at phase " + number_text(source.phase) +
                               " has no positive noise");
        by_node[source.node].push_back(&source);
    }
    std::set<std::string> kicked;
    for (const KickShift& kick : sensitivity)
        kicked.insert(kick.node);
    for (const std::string& node : kicked)
        if (!by_node.count(node))
            throw MeasureError("ring noise: node " + node + " was kicked but has no noise sources");
    if (by_node.empty())
        throw MeasureError("ring noise: no noise sources");

    RingNoise noise;
    for (const auto& [node, points] : by_node) {
        std::vector<double> phases, values;
        for (const KickShift& kick : sensitivity)
            if (kick.node == node) {
                phases.push_back(kick.phase);
                values.push_back(kick.sensitivity);
            }
        if (phases.size() < 4)
            throw MeasureError("ring noise: fewer than four kicks at node " + node);
        if (points.size() < 4)
            throw MeasureError("ring noise: fewer than four bias points at node " + node);
        std::vector<std::pair<double, double>> white, flicker;
        for (const SourceNoise* point : points) {
            const double h = periodic_interpolate(phases, values, point->phase);
            white.emplace_back(wrap(point->phase), h * h * point->white);
            flicker.emplace_back(wrap(point->phase), h * std::sqrt(point->flicker));
        }
        const double effective = periodic_mean(flicker);
        noise.white += periodic_mean(white) / (4.0 * pi * pi);
        noise.flicker += effective * effective / (4.0 * pi * pi);
    }
    return noise;
}

double ssb_dbc(const RingNoise& noise, double offset)
{
    if (!(offset > 0.0))
        throw MeasureError("phase noise: the offset must be positive");
    const double power = noise.white / (offset * offset) + noise.flicker / (offset * offset * offset);
    return 10.0 * std::log10(power / 2.0);
}

// Command line

namespace {

const char* const noise_usage =
    "usage:\n"
    "  loopmeas isf --twin F --kicked F --kicks F --signals NAME,NAME,... --level V --settle S --table FILE\n"
    "               [--band V] [--match S] [--check F --check-kicks F]\n"
    "  loopmeas noisefit --spectrum F --from HZ --to HZ\n"
    "  loopmeas ringnoise --isf FILE --sources FILE\n";

class NoiseUsage : public MeasureError {
public:
    using MeasureError::MeasureError;
};

std::map<std::string, std::string> options(const std::vector<std::string>& args, const std::set<std::string>& required,
                                           const std::set<std::string>& optional)
{
    std::map<std::string, std::string> found;
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& key = args[i];
        if (key.size() < 3 || key.compare(0, 2, "--") != 0)
            throw NoiseUsage("expected an option, found '" + key + "'");
        const std::string name = key.substr(2);
        if (!required.count(name) && !optional.count(name))
            throw NoiseUsage("unknown option " + key + " for " + args[0]);
        if (i + 1 >= args.size())
            throw NoiseUsage("option " + key + " needs a value");
        if (!found.emplace(name, args[i + 1]).second)
            throw NoiseUsage("option " + key + " given twice");
    }
    for (const std::string& name : required)
        if (!found.count(name))
            throw NoiseUsage(args[0] + " needs --" + name);
    return found;
}

double option_number(const std::map<std::string, std::string>& found, const std::string& name, double fallback)
{
    const auto it = found.find(name);
    if (it == found.end())
        return fallback;
    double value = 0.0;
    if (!read_number(it->second, value))
        throw NoiseUsage("--" + name + " takes a number, not '" + it->second + "'");
    return value;
}

std::vector<std::string> names(const std::string& list)
{
    std::vector<std::string> found;
    std::istringstream text(list);
    for (std::string name; std::getline(text, name, ',');)
        if (!name.empty())
            found.push_back(name);
    if (found.empty())
        throw NoiseUsage("--signals names no signal");
    return found;
}

ImpulseSensitivity measure_kicks(const Waveform& twin, const std::string& kicked_path, const std::string& kicks_path,
                                 const std::vector<std::string>& signals, double level, double band, double settle)
{
    const Waveform kicked = Waveform::load(kicked_path);
    std::vector<EdgePair> pairs;
    // a check run may stop before the twin, whose later edges are then left out
    const double end = std::min(twin.end_time(), kicked.end_time());
    auto until_end = [end](std::vector<double> found) {
        found.erase(std::upper_bound(found.begin(), found.end(), end), found.end());
        return found;
    };
    for (const std::string& signal : signals)
        for (Slope slope : {Slope::rising, Slope::falling})
            pairs.push_back({until_end(edges(twin, signal, level, band, slope)),
                             until_end(edges(kicked, signal, level, band, slope))});
    return impulse_sensitivity(pairs, pairs.front().twin, pairs.front().kicked, read_kicks(kicks_path), settle);
}

std::string ps_text(double seconds)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << seconds * 1e12;
    return text.str();
}

void isf_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto found = options(args, {"twin", "kicked", "kicks", "signals", "level", "settle", "table"},
                               {"band", "match", "check", "check-kicks"});
    const double level = option_number(found, "level", 0.0);
    const double band = option_number(found, "band", 0.05);
    const double settle = option_number(found, "settle", 0.0);
    const double match = option_number(found, "match", 1e-15);
    if (band < 0.0 || match < 0.0)
        throw NoiseUsage("--band and --match must not be negative");
    if (found.count("check") != found.count("check-kicks"))
        throw NoiseUsage("--check and --check-kicks go together");
    const std::vector<std::string> signals = names(found.at("signals"));

    const Waveform twin = Waveform::load(found.at("twin"));
    const ImpulseSensitivity result =
        measure_kicks(twin, found.at("kicked"), found.at("kicks"), signals, level, band, settle);

    // the table goes out before the judgement, so a failing run can still be read
    std::ofstream table(found.at("table"));
    table << "# node time_s charge_c phase shift_s spread_s rad_per_c\n" << std::setprecision(10);
    for (const KickShift& kick : result.kicks)
        table << kick.node << ' ' << kick.time << ' ' << kick.charge << ' ' << kick.phase << ' ' << kick.shift << ' '
              << kick.spread << ' ' << kick.sensitivity << '\n';
    table.close();
    if (!table)
        throw MeasureError(found.at("table") + ": cannot write");
    if (result.twin_match > match)
        throw MeasureError("isf: the runs differ by " + ps_text(result.twin_match) + " ps before the first kick");

    double largest = 0.0;
    for (const KickShift& kick : result.kicks)
        largest = std::max(largest, std::fabs(kick.shift));
    out << "isf_kicks = " << result.kicks.size() << '\n'
        << "isf_period_s = " << std::setprecision(10) << result.period << '\n'
        << "isf_twin_match_ps = " << ps_text(result.twin_match) << '\n'
        << "isf_spread_ps = " << ps_text(result.spread) << '\n'
        << "isf_shift_max_ps = " << ps_text(largest) << '\n';
    if (found.count("check")) {
        const ImpulseSensitivity check =
            measure_kicks(twin, found.at("check"), found.at("check-kicks"), signals, level, band, settle);
        out << "isf_linearity_pct = " << std::fixed << std::setprecision(3) << linearity_pct(result.kicks, check.kicks)
            << '\n';
    }
}

std::vector<KickShift> read_isf_table(const std::string& path)
{
    std::vector<KickShift> kicks;
    for (const std::vector<std::string>& row : table_rows(path, 7)) {
        KickShift kick;
        kick.node = row[0];
        kick.time = field_number(path, row[1]);
        kick.charge = field_number(path, row[2]);
        kick.phase = field_number(path, row[3]);
        kick.shift = field_number(path, row[4]);
        kick.spread = field_number(path, row[5]);
        kick.sensitivity = field_number(path, row[6]);
        kicks.push_back(kick);
    }
    return kicks;
}

std::vector<SourceNoise> read_sources(const std::string& path)
{
    std::vector<SourceNoise> sources;
    for (const std::vector<std::string>& row : table_rows(path, 4)) {
        SourceNoise source;
        source.node = row[0];
        source.phase = field_number(path, row[1]);
        source.white = field_number(path, row[2]);
        source.flicker = field_number(path, row[3]);
        sources.push_back(source);
    }
    return sources;
}

void noisefit_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto found = options(args, {"spectrum", "from", "to"}, {});
    const double from = option_number(found, "from", 0.0);
    const double to = option_number(found, "to", 0.0);
    if (!(from > 0.0) || !(to > from))
        throw NoiseUsage("--from and --to must be positive and in order");
    const Waveform spectrum = Waveform::load(found.at("spectrum"));
    if (spectrum.names().size() != 2)
        throw MeasureError(spectrum.source() + ": expected frequency and one noise density");
    // ngspice writes noise densities in V/sqrt(Hz)
    std::vector<double> power;
    for (double density : spectrum.column(spectrum.names()[1]))
        power.push_back(density * density);
    const NoiseFit fit = fit_white_flicker(spectrum.time(), power, from, to);
    out << std::setprecision(6) << "noise_white = " << fit.white << '\n'
        << "noise_flicker = " << fit.flicker << '\n'
        << "noise_fit_err_pct = " << fit.error_pct << '\n';
}

void ringnoise_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto found = options(args, {"isf", "sources"}, {});
    const RingNoise noise = ring_phase_noise(read_isf_table(found.at("isf")), read_sources(found.at("sources")));
    out << std::setprecision(6) << "ring_white = " << noise.white << '\n'
        << "ring_flicker = " << noise.flicker << '\n'
        << std::fixed << std::setprecision(2) << "ring_l_1mhz_dbc = " << ssb_dbc(noise, 1e6) << '\n'
        << "ring_l_10mhz_dbc = " << ssb_dbc(noise, 1e7) << '\n';
}

}  // namespace

bool noise_command(const std::string& name)
{
    return name == "isf" || name == "noisefit" || name == "ringnoise";
}

int run_noisemeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || !noise_command(args[0])) {
        err << noise_usage;
        return 2;
    }
    return run_command<NoiseUsage>(
        [&](std::ostream& figures) {
            if (args[0] == "isf")
                isf_command(args, figures);
            else if (args[0] == "noisefit")
                noisefit_command(args, figures);
            else
                ringnoise_command(args, figures);
        },
        out, err, noise_usage);
}

}  // namespace meas
