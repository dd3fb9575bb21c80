// Device noise: the loop's output phase noise by source, and its per-cycle draws in the time domain
#include <cmath>

#include "loop.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr int points_per_decade = 400;
constexpr int poles_per_decade = 4;
constexpr double flicker_low = 100.0;

std::mt19937_64 engine_for(unsigned seed, unsigned source)
{
    std::seed_seq sequence{seed, source};
    return std::mt19937_64(sequence);
}

double ring_psd(const Noise& noise, double hz, double ring_hz)
{
    double scale = ring_hz / noise.f0;
    return scale * scale * (noise.ring_white / (hz * hz) + noise.ring_flicker / (hz * hz * hz));
}

// The pump's noise reaches the filter only while up and dn are both on. Its white part is
// uncorrelated from one reset pulse to the next, so the per-cycle charge has variance
// cp_white / 2 x on_time, which as a current sampled at f_ref is cp_white x on_time / T. The
// flicker part hardly moves within a cycle and scales with the duty squared.
double pump_psd(const Noise& noise, double hz, double on_time, double period)
{
    double duty = on_time / period;
    return noise.cp_white * duty + noise.cp_flicker / hz * duty * duty;
}

}  // namespace

double dbc(double s_phi)
{
    return 10.0 * std::log10(s_phi / 2.0);
}

// The ring's noise sees the loop's high-pass. The pump current and R1's voltage enter inside the
// loop, at vctrl, so they pass to the output below the bandwidth and fall away above it.
PhaseNoise output_phase_noise(const LinearLoop& loop, const Noise& noise, double on_time, double hz)
{
    std::complex<double> s(0.0, 2 * pi * hz);
    std::complex<double> gain = loop.loop_gain(hz);
    std::complex<double> high_pass = 1.0 / (1.0 + gain);
    double ring_hz = loop.n / loop.period;

    PhaseNoise result;
    result.hz = hz;
    result.ring = std::norm(high_pass) * ring_psd(noise, hz, ring_hz);

    double per_amp = 2 * pi * loop.n / loop.icp;
    result.cp = per_amp * per_amp * std::norm(gain * high_pass) * pump_psd(noise, hz, on_time, loop.period);

    double total = loop.c1 + loop.c2;
    double tau_pole = loop.r1 * loop.c1 * loop.c2 / total;
    std::complex<double> to_vctrl = loop.c1 / total / (1.0 + s * tau_pole);
    std::complex<double> to_phase = 2 * pi * loop.kvco / s * to_vctrl * high_pass;
    result.r1 = std::norm(to_phase) * 4 * boltzmann * noise.temp_k * loop.r1;
    return result;
}

// Simpson's rule in log f, where every source is smooth
Jitter integrated_jitter(const LinearLoop& loop, const Noise& noise, double on_time, double low, double high)
{
    if (!(low > 0 && high > low))
        throw ModelError("jitter band must run upwards from above 0 Hz");
    int steps = 2 * int(std::ceil(0.5 * points_per_decade * std::log10(high / low)));
    double width = std::log(high / low) / steps;
    double ring = 0.0, cp = 0.0, r1 = 0.0;
    for (int k = 0; k <= steps; ++k) {
        double hz = low * std::exp(k * width);
        double weight = (k == 0 || k == steps) ? 1.0 : (k % 2 ? 4.0 : 2.0);
        PhaseNoise point = output_phase_noise(loop, noise, on_time, hz);
        ring += weight * point.ring * hz;
        cp += weight * point.cp * hz;
        r1 += weight * point.r1 * hz;
    }
    double to_seconds = 1.0 / (2 * pi * loop.n / loop.period);
    Jitter result;
    result.ring = std::sqrt(ring * width / 3) * to_seconds;
    result.cp = std::sqrt(cp * width / 3) * to_seconds;
    result.r1 = std::sqrt(r1 * width / 3) * to_seconds;
    result.total = std::sqrt((ring + cp + r1) * width / 3) * to_seconds;
    return result;
}

// Each lag carries level x 2 ln(r) / (pi f_pole) at low frequency, r the spacing of the poles, so
// that the bank sums to level / f between its end poles.
FlickerSource::FlickerSource(double level, double period, double low_hz, double high_hz)
{
    double spacing = std::pow(10.0, 1.0 / poles_per_decade);
    for (double pole = low_hz; pole <= high_hz * 1.0001; pole *= spacing) {
        double density = level * 2 * std::log(spacing) / (pi * pole);
        double variance = density * pole * pi / 2;
        double decay = std::exp(-2 * pi * pole * period);
        keep.push_back(decay);
        drive.push_back(std::sqrt(variance * (1 - decay * decay)));
        spread.push_back(std::sqrt(variance));
    }
    state.assign(keep.size(), 0.0);
}

// The first call draws each lag from its stationary spread, so that the bank starts settled
double FlickerSource::next(std::mt19937_64& engine)
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    double sum = 0.0;
    for (std::size_t k = 0; k < state.size(); ++k) {
        state[k] = started ? keep[k] * state[k] + drive[k] * gauss(engine) : spread[k] * gauss(engine);
        sum += state[k];
    }
    started = true;
    return sum;
}

CycleNoise::CycleNoise(const Noise& noise, double ring_hz, double period, double on_time, double r1, unsigned seed)
    : ring_white_rms(std::sqrt(noise.ring_white / (2 * period))),
      ring_scale(ring_hz / noise.f0),
      charge_white_rms(std::sqrt(noise.cp_white / 2 * on_time)),
      on_time(on_time),
      r1_rms(std::sqrt(2 * boltzmann * noise.temp_k * r1 / period)),
      ring_flicker(noise.ring_flicker, period, flicker_low, 0.125 / period),
      pump_flicker(noise.cp_flicker, period, flicker_low, 0.125 / period),
      ring_engine(engine_for(seed, 1)),
      pump_engine(engine_for(seed, 2)),
      r1_engine(engine_for(seed, 3))
{
}

double CycleNoise::ring_offset_hz()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    double white = ring_white_rms * gauss(ring_engine);
    return ring_scale * (white + ring_flicker.next(ring_engine));
}

double CycleNoise::pump_charge()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    return charge_white_rms * gauss(pump_engine) + on_time * pump_flicker.next(pump_engine);
}

double CycleNoise::r1_volts()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    return r1_rms * gauss(r1_engine);
}

}  // namespace model
