#include "junctions.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

#include "measure.h"
#include "waveform.h"

namespace meas {

namespace {

struct Card {
    std::size_t line = 0;
    std::string text;
};

std::string where(const std::string& source, std::size_t line)
{
    return source + ":" + std::to_string(line) + ": ";
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool blank(const std::string& text)
{
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            return false;
    return true;
}

std::size_t first_char(const std::string& text)
{
    std::size_t position = 0;
    while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
        ++position;
    return position;
}

// ngspice ends a line at ';' anywhere and at '$' after a blank
std::string strip_comment(const std::string& line)
{
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';')
            return line.substr(0, i);
        if (line[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]))))
            return line.substr(0, i);
    }
    return line;
}

// Logical lines, each with the number of its first physical line. As in ngspice, comment and blank
// lines between a line and its '+' continuations do not break it.
std::vector<Card> read_cards(std::istream& netlist, const std::string& source)
{
    std::vector<Card> cards;
    std::string line;
    std::size_t number = 0;
    while (std::getline(netlist, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::size_t start = first_char(line);
        if (start < line.size() && line[start] == '*')
            continue;
        const std::string text = strip_comment(line);
        if (blank(text))
            continue;
        const std::size_t begin = first_char(text);
        if (text[begin] == '+') {
            if (cards.empty())
                throw MeasureError(where(source, number) + "continuation line with no line before it");
            cards.back().text += " " + text.substr(begin + 1);
        } else {
            cards.push_back({number, text.substr(begin)});
        }
    }
    if (netlist.bad())
        throw MeasureError(source + ": read error");
    return cards;
}

// Fields split at blanks, with braces and quotes kept whole and "key = value" joined
std::vector<std::string> fields(const std::string& text, const std::string& at)
{
    std::vector<std::string> raw;
    std::string field;
    int depth = 0;
    bool quoted = false;
    auto close = [&] {
        if (!field.empty())
            raw.push_back(field);
        field.clear();
    };
    for (char c : text) {
        if (quoted) {
            field += c;
            quoted = c != '\'';
        } else if (c == '\'') {
            field += c;
            quoted = true;
        } else if (c == '{') {
            field += c;
            ++depth;
        } else if (c == '}') {
            if (depth == 0)
                throw MeasureError(at + "unbalanced '}'");
            field += c;
            --depth;
        } else if (depth > 0) {
            field += c;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            close();
        } else if (c == '=') {
            close();
            raw.push_back("=");
        } else {
            field += c;
        }
    }
    if (depth > 0 || quoted)
        throw MeasureError(at + "unclosed brace or quote");
    close();

    std::vector<std::string> joined;
    for (std::size_t i = 0; i < raw.size(); ++i) {
        if (raw[i] != "=") {
            joined.push_back(raw[i]);
            continue;
        }
        if (joined.empty() || joined.back().find('=') != std::string::npos || i + 1 >= raw.size() ||
            raw[i + 1] == "=")
            throw MeasureError(at + "'=' without a parameter name and a value");
        joined.back() += "=" + raw[++i];
    }
    return joined;
}

bool parameter_name(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

std::string number_text(double value)
{
    std::ostringstream text;
    text.precision(4);
    text << value;
    return text.str();
}

double device_value(const std::map<std::string, std::string>& parameters, const std::string& key,
                    const std::string& at)
{
    try {
        return spice_value(parameters.at(key));
    } catch (const MeasureError& error) {
        throw MeasureError(at + key + ": " + error.what());
    }
}

double fin_count(const std::map<std::string, std::string>& parameters, const std::string& key,
                 const std::string& at)
{
    const double value = device_value(parameters, key, at);
    if (!(value >= 1.0) || value != std::floor(value))
        throw MeasureError(at + key + " must be a positive whole number, not '" + parameters.at(key) + "'");
    return value;
}

// What is wrong with a device's junction geometry, empty when it follows the rule
std::string judge(const std::map<std::string, std::string>& parameters, const std::string& at)
{
    if (!parameters.count("nfin"))
        throw MeasureError(at + "no nfin");
    const double fins =
        fin_count(parameters, "nfin", at) * (parameters.count("nf") ? fin_count(parameters, "nf", at) : 1.0);

    const std::pair<const char*, double> rule[] = {{"asej", fin_junction_area},
                                                   {"adej", fin_junction_area},
                                                   {"psej", fin_junction_perimeter},
                                                   {"pdej", fin_junction_perimeter}};
    std::string missing;
    std::string wrong;
    for (const auto& [key, per_fin] : rule) {
        if (!parameters.count(key)) {
            missing += missing.empty() ? key : std::string(", ") + key;
            continue;
        }
        const double value = device_value(parameters, key, at);
        const double expected = per_fin * fins;
        std::string problem;
        if (!(value > 0.0))
            problem = std::string(key) + "=" + parameters.at(key) + " is not positive";
        else if (std::fabs(value - expected) > junction_tolerance * expected)
            problem = std::string(key) + "=" + parameters.at(key) + " against " + number_text(expected);
        if (!problem.empty())
            wrong += (wrong.empty() ? "" : ", ") + problem;
    }

    std::string problem;
    if (!missing.empty())
        problem = "missing " + missing;
    if (!wrong.empty())
        problem += (problem.empty() ? "" : ", ") + wrong + " for " + std::to_string(static_cast<long long>(fins)) + " fins";
    return problem;
}

JunctionDevice read_device(const Card& card, const std::string& source, const std::string& subcircuit)
{
    const std::string at = where(source, card.line);
    const std::vector<std::string> words = fields(card.text, at);
    const std::string device_at = at + words[0] + ": ";

    // four nodes and a model come before the parameters
    std::size_t first_parameter = 1;
    while (first_parameter < words.size() && words[first_parameter].find('=') == std::string::npos)
        ++first_parameter;
    if (first_parameter < 6)
        throw MeasureError(device_at + "needs four nodes and a model before its parameters");

    std::map<std::string, std::string> parameters;
    for (std::size_t i = first_parameter; i < words.size(); ++i) {
        const std::size_t equals = words[i].find('=');
        const std::string key = lower(words[i].substr(0, equals));
        if (equals == std::string::npos || !parameter_name(key))
            throw MeasureError(device_at + "'" + words[i] + "' is not a parameter");
        if (!parameters.emplace(key, words[i].substr(equals + 1)).second)
            throw MeasureError(device_at + key + " given twice");
    }

    JunctionDevice device;
    device.source = source;
    device.line = card.line;
    device.subcircuit = subcircuit;
    device.name = words[0];
    device.problem = judge(parameters, device_at);
    return device;
}

}  // namespace

double spice_value(const std::string& text)
{
    auto digit = [&](std::size_t i) { return i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])); };

    // mantissa and exponent
    std::size_t end = 0;
    if (end < text.size() && (text[end] == '+' || text[end] == '-'))
        ++end;
    std::size_t digits = 0;
    for (; digit(end); ++end)
        ++digits;
    if (end < text.size() && text[end] == '.')
        for (++end; digit(end); ++end)
            ++digits;
    if (end < text.size() && (text[end] == 'e' || text[end] == 'E')) {
        std::size_t exponent = end + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-'))
            ++exponent;
        if (digit(exponent))
            for (end = exponent; digit(end); ++end) {
            }
    }

    // scale suffix
    static const std::map<std::string, double> scales = {
        {"", 1.0},    {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},    {"mil", 25.4e-6},
        {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    const auto scale = scales.find(lower(text.substr(end)));
    if (digits == 0 || scale == scales.end())
        throw MeasureError("'" + text + "' is not a plain number");
    const double value = std::strtod(text.substr(0, end).c_str(), nullptr) * scale->second;
    if (!std::isfinite(value))
        throw MeasureError("'" + text + "' is out of range");
    return value;
}

std::vector<JunctionDevice> junction_devices(std::istream& netlist, const std::string& source)
{
    std::vector<JunctionDevice> devices;
    std::vector<std::string> subcircuits;
    bool control = false;
    for (const Card& card : read_cards(netlist, source)) {
        const std::string at = where(source, card.line);
        std::istringstream words(card.text);
        std::string first;
        words >> first;
        first = lower(first);

        // ngspice commands are no devices
        if (control) {
            control = first != ".endc";
            continue;
        }
        if (first == ".control") {
            control = true;
            continue;
        }
        if (first == ".end")
            break;

        // Fail on a file brought in by the netlist, because its devices would be missing from the count
        if (first == ".include" || first == ".inc" || first == ".lib")
            throw MeasureError(at + first + " is not followed, give that file on the command line");

        if (first == ".subckt") {
            std::string name;
            if (!(words >> name))
                throw MeasureError(at + ".subckt without a name");
            subcircuits.push_back(name);
        } else if (first == ".ends") {
            if (subcircuits.empty())
                throw MeasureError(at + ".ends without .subckt");
            subcircuits.pop_back();
        } else if (first[0] == 'n') {
            devices.push_back(read_device(card, source, subcircuits.empty() ? "" : subcircuits.back()));
        }
    }
    if (!subcircuits.empty())
        throw MeasureError(source + ": subcircuit " + subcircuits.back() + " has no .ends");
    return devices;
}

std::vector<JunctionDevice> junction_devices(const std::string& path)
{
    std::error_code error;
    if (std::filesystem::is_directory(path, error))
        throw MeasureError(path + ": is a folder, not a netlist");
    std::ifstream netlist(path);
    if (!netlist)
        throw MeasureError(path + ": cannot open netlist");
    return junction_devices(netlist, path);
}

// Command line

namespace {

const char* const junctions_usage = "usage: junctions NETLIST [NETLIST ...]\n";

class JunctionsUsage : public MeasureError {
public:
    using MeasureError::MeasureError;
};

void junctions_command(const std::vector<std::string>& args, std::ostream& figures, std::ostream& err)
{
    if (args.empty())
        throw JunctionsUsage("no netlist given");
    for (const std::string& arg : args)
        if (arg.size() > 1 && arg[0] == '-')
            throw JunctionsUsage("unknown option " + arg);

    std::vector<JunctionDevice> devices;
    for (const std::string& path : args) {
        const std::vector<JunctionDevice> found = junction_devices(path);
        devices.insert(devices.end(), found.begin(), found.end());
    }
    if (devices.empty())
        throw MeasureError("no N instances in the netlists given");

    std::size_t without = 0;
    for (const JunctionDevice& device : devices) {
        if (device.problem.empty())
            continue;
        ++without;
        err << where(device.source, device.line) << device.name
            << (device.subcircuit.empty() ? " at the top level" : " in " + device.subcircuit) << ": "
            << device.problem << '\n';
    }
    figures << "junctions.devices = " << devices.size() << '\n';
    figures << "junctions.without_geometry = " << without << '\n';
}

}  // namespace

int run_junctions(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    return run_command<JunctionsUsage>([&](std::ostream& figures) { junctions_command(args, figures, err); }, out,
                                       err, junctions_usage, "junctions: ");
}

}  // namespace meas
