#include "waveform.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>

namespace meas {

namespace {

std::vector<std::string_view> split(const std::string& line)
{
    std::vector<std::string_view> fields;
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        const std::size_t begin = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position > begin)
            fields.emplace_back(line.data() + begin, position - begin);
    }
    return fields;
}

// The field lies inside a line that ends in a null, so strtod stops at its end or before
bool parse_number(std::string_view field, double& value)
{
    char* end = nullptr;
    value = std::strtod(field.data(), &end);
    if (end != field.data() + field.size())
        return false;
    return std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

Waveform Waveform::load(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open waveform file");

    Waveform wave;
    wave.source_ = path;

    std::string line;
    std::size_t line_number = 0;
    std::size_t header_line = 0;

    // header
    while (std::getline(file, line)) {
        ++line_number;
        for (std::string_view name : split(line))
            wave.names_.emplace_back(name);
        if (!wave.names_.empty()) {
            header_line = line_number;
            break;
        }
    }
    if (wave.names_.empty())
        throw MeasureError(path + ": empty waveform file");

    double probe = 0.0;
    if (parse_number(wave.names_.front(), probe))
        throw MeasureError(where(path, header_line) +
                           "first line holds numbers, not vector names (set wr_vecnames before wrdata)");
    if (wave.names_.size() < 2)
        throw MeasureError(where(path, header_line) + "header names a time scale but no vectors");
    for (std::size_t i = 0; i < wave.names_.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (wave.names_[i] == wave.names_[j])
                throw MeasureError(where(path, header_line) + "vector name '" + wave.names_[i] +
                                   "' appears twice (set wr_singlescale before wrdata)");

    // rows
    wave.columns_.assign(wave.names_.size(), {});
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string_view> fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != wave.names_.size())
            throw MeasureError(where(path, line_number) + "expected " +
                               std::to_string(wave.names_.size()) + " fields, found " +
                               std::to_string(fields.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0.0;
            if (!parse_number(fields[i], value))
                throw MeasureError(where(path, line_number) + "field " + std::to_string(i + 1) +
                                   " (" + wave.names_[i] + ") is not a finite number: '" +
                                   std::string(fields[i]) + "'");
            wave.columns_[i].push_back(value);
        }
        const std::vector<double>& time = wave.columns_.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2])) {
            std::ostringstream message;
            message.precision(15);
            message << where(path, line_number) << "time " << time.back()
                    << " does not increase on the previous row's " << time[time.size() - 2];

            // ngspice's default 8 digits print the short steps after a breakpoint as one time
            if (time.back() == time[time.size() - 2])
                message << " (set numdgt=15 before wrdata)";
            throw MeasureError(message.str());
        }
    }
    if (file.bad())
        throw MeasureError(path + ": read error");
    if (wave.columns_.front().empty())
        throw MeasureError(path + ": header but no data rows");

    return wave;
}

bool Waveform::has(const std::string& name) const
{
    for (const std::string& known : names_)
        if (known == name)
            return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return columns_[i];

    std::string known;
    for (const std::string& candidate : names_)
        known += " " + candidate;
    throw MeasureError(source_ + ": no vector '" + name + "' (the file has:" + known + ")");
}

}  // namespace meas
