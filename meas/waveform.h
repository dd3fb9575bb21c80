// Waveforms read from ngspice wrdata files
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A file written by wrdata with wr_singlescale and wr_vecnames set. The first column is
// the time scale, and time increases strictly from row to row.
class Waveform {
public:
    static Waveform load(const std::string& path);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;

    double start_time() const { return time().front(); }
    double end_time() const { return time().back(); }

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace meas
