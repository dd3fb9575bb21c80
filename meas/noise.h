// Ring impulse sensitivity from charge kicks, and white and flicker fits of noise spectra
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

struct Kick {
    double time = 0.0;
    double charge = 0.0;
    std::string node;
};

// Kick list: one kick a line (time in s, charge in C, node name), '#' comments. Times must
// increase and no charge may be zero.
std::vector<Kick> read_kicks(const std::string& path);

// Edges of one signal and slope in the kick-free twin and in the kicked run, paired by index
struct EdgePair {
    std::vector<double> twin;
    std::vector<double> kicked;
};

struct KickShift {
    std::string node;
    double time = 0.0;
    double charge = 0.0;
    double phase = 0.0;        // cycles after the marker's last edge in the kicked run, 0 to 1
    double shift = 0.0;        // kicked run less twin, s, settled after this kick
    double spread = 0.0;       // largest less smallest edge difference in the settled window, s
    double sensitivity = 0.0;  // phase advance over charge, rad/C
};

struct ImpulseSensitivity {
    std::vector<KickShift> kicks;
    double period = 0.0;
    double twin_match = 0.0;   // largest edge difference before the first kick, s
    double spread = 0.0;       // worst spread over the kicks' windows, s
};

// Each kick's phase advance per charge, -2 pi (shift after - shift before) / period / charge.
// The shift after a kick is the mean edge difference from settle after it to the next kick
// less a quarter of settle (or the end of the record), over every pair. marker_twin and marker_kicked are the rising edges
// of one signal, which give the period (from the twin, from the cycle of the first kick on) and each
// kick's phase (from the kicked run).
ImpulseSensitivity impulse_sensitivity(const std::vector<EdgePair>& pairs, const std::vector<double>& marker_twin,
                                       const std::vector<double>& marker_kicked, const std::vector<Kick>& kicks,
                                       double settle);

// Periodic linear interpolation of values given at phases (cycles, any order) at phase 'at'
double periodic_interpolate(std::vector<double> phases, std::vector<double> values, double at);

// Largest difference, over the kicks of 'check', between its sensitivity and the one of 'base' at
// the same node and phase (interpolated), in % of the largest magnitude at that node in 'base'
double linearity_pct(const std::vector<KickShift>& base, const std::vector<KickShift>& check);

struct NoiseFit {
    double white = 0.0;    // S(f) = white + flicker / f
    double flicker = 0.0;
    double error_pct = 0.0;  // worst relative residual over the points used
};

// Least-squares fit of a one-sided power spectrum to white + flicker / f over [from, to], each
// point weighted by its own value, so every decade counts alike
NoiseFit fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& power, double from,
                           double to);

struct SourceNoise {
    std::string node;
    double phase = 0.0;    // cycles, as for the kicks
    double white = 0.0;    // A^2/Hz into the node at that phase's bias point
    double flicker = 0.0;  // A^2
};

struct RingNoise {
    double white = 0.0;    // S_phi = white / df^2, rad^2 Hz
    double flicker = 0.0;  // S_phi = flicker / df^3, rad^2 Hz^2
};

// Phase noise of a free-running oscillator from its impulse sensitivity h (rad/C) and cyclostationary
// current noise S(phase) on each node, sources on different nodes taken as uncorrelated:
// white = sum over nodes of mean(h^2 S_white) / (4 pi^2), flicker = sum of mean(h sqrt(S_flicker))^2 / (4 pi^2).
// The means run over the source phases with h interpolated there, by the periodic trapezoid rule.
RingNoise ring_phase_noise(const std::vector<KickShift>& sensitivity, const std::vector<SourceNoise>& sources);

// Single-sideband phase noise 10 log10(S_phi / 2) at offset df
double ssb_dbc(const RingNoise& noise, double offset);

// The noise subcommands of loopmeas (isf, noisefit, ringnoise); false for any other name
bool noise_command(const std::string& name);
int run_noisemeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
