// Junction geometry of the BSIM-CMG devices in ngspice netlists
#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

// Junction geometry a fin. The area is the 6.5 nm fin over half the diffusion between two gates,
// (54 nm pitch - 20 nm gate) / 2 = 17 nm, because neighbouring fingers share it. The perimeter is that
// length's two sides.
constexpr double fin_junction_area = 1.105e-16;     // m^2, asej and adej
constexpr double fin_junction_perimeter = 3.4e-8;   // m, psej and pdej

// Values are written to four digits
constexpr double junction_tolerance = 0.01;

struct JunctionDevice {
    std::string source;
    std::size_t line = 0;
    std::string subcircuit;   // empty at the top level
    std::string name;
    std::string problem;      // empty when the geometry follows the rule
};

// A SPICE value: a plain number with at most one scale suffix (70n, 2meg, 1.105e-16).
// Throws MeasureError for anything else, an expression in braces included.
double spice_value(const std::string& text);

// Every N instance of a netlist read as an included file (no title line), each judged against
// nfin x nf times the rule. A file that can't be read, an instance without nfin, a value that is not
// a plain number and a garbled instance line throw MeasureError.
std::vector<JunctionDevice> junction_devices(std::istream& netlist, const std::string& source);
std::vector<JunctionDevice> junction_devices(const std::string& path);

// The junctions command line. Prints name = value lines on out only when every file was read and
// holds a device, with the devices off the rule listed on err, and returns non-zero otherwise.
int run_junctions(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
