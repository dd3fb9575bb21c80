// Device noise: the loop's output phase noise by source
#include <cmath>

#include "loop.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr int points_per_decade = 400;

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

}  // namespace model
