// Reference spur: a waveform's component at one frequency, and the FM sideband it gives
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

// Fewest whole periods a component is taken over
constexpr int spur_min_periods = 2;

// Peak amplitude of the component at frequency over periods whole periods from start, the waveform
// taken as straight between its samples. With detrend, the straight line through the values at the
// window's two ends is taken off first, which leaves a periodic waveform as it is.
double component_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                           double frequency, double start, int periods, bool detrend);

// Sideband of the carrier, in dBc, for a control ripple of amplitude volts at frequency through an
// oscillator gain in Hz/V (narrow-band FM)
double sideband_dbc(double gain, double amplitude, double frequency);

// loopmeas spur; prints name = value lines on out only when the whole command succeeds
int run_spur(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
