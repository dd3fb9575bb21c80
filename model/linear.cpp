// Linearised loop: margin, bandwidth and sampled settling
#include <cmath>
#include <complex>

#include "loop.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Without the PFD's sampling delay, which only turns the phase
std::complex<double> open_loop(const LinearLoop& loop, double hz)
{
    std::complex<double> s(0.0, 2 * pi * hz);
    double total = loop.c1 + loop.c2;
    double tau_pole = loop.r1 * loop.c1 * loop.c2 / total;
    std::complex<double> impedance = (1.0 + s * loop.r1 * loop.c1) / (s * total * (1.0 + s * tau_pole));
    return loop.icp * loop.kvco * impedance / (double(loop.n) * s);
}

}  // namespace

std::complex<double> LinearLoop::loop_gain(double hz) const
{
    return open_loop(*this, hz) * std::exp(std::complex<double>(0.0, -2 * pi * hz * sampling_delay()));
}

double LinearLoop::open_loop_magnitude(double hz) const
{
    return std::abs(open_loop(*this, hz));
}

// The PFD samples the phase error once a reference period, which acts as a delay of half a
// period, e^(-s T/2). Its phase is added unwrapped, because at the crossover it takes the total
// past -180 degrees where arg() would fold it back.
double LinearLoop::open_loop_phase_deg(double hz) const
{
    double phase = std::arg(open_loop(*this, hz)) * 180.0 / pi;
    if (phase > 0)
        phase -= 360.0;
    return phase - 360.0 * hz * sampling_delay();
}

double LinearLoop::unity_hz() const
{
    double low = 1e3, high = 1e10;
    if (open_loop_magnitude(low) < 1.0 || open_loop_magnitude(high) > 1.0)
        throw ModelError("open-loop gain does not cross unity between 1 kHz and 10 GHz");
    for (int k = 0; k < 200; ++k) {
        double middle = std::sqrt(low * high);
        (open_loop_magnitude(middle) > 1.0 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const
{
    return 180.0 + open_loop_phase_deg(unity_hz());
}

double LinearLoop::closed_loop_3db_hz() const
{
    auto closed = [&](double hz) {
        std::complex<double> g = std::polar(open_loop_magnitude(hz), open_loop_phase_deg(hz) * pi / 180.0);
        return std::abs(g / (1.0 + g));
    };
    const double half_power = std::sqrt(0.5);
    double previous = 1e3;
    for (double hz = 1e3; hz < 1e11; hz *= 1.01) {
        if (closed(hz) < half_power) {
            double low = previous, high = hz;
            for (int k = 0; k < 100; ++k) {
                double middle = std::sqrt(low * high);
                (closed(middle) > half_power ? low : high) = middle;
            }
            return std::sqrt(low * high);
        }
        previous = hz;
    }
    throw ModelError("closed-loop gain does not fall 3 dB below 100 GHz");
}

// Each reference edge puts the charge icp * error onto C2, which then spreads through R1 for a
// period while the ring integrates vctrl. The pump pulse is taken as an impulse.
int LinearLoop::settling_cycles(double initial, double tol, int limit) const
{
    double total = c1 + c2;
    double tau = r1 * c1 * c2 / total;
    double decay = std::exp(-period / tau);
    double charge = 0.0;
    double difference = 0.0;
    double error = initial;
    int last_outside = -1;
    for (int k = 0; k < limit; ++k) {
        if (std::fabs(error) >= tol)
            last_outside = k;
        double q = icp * error;
        charge += q;
        difference += q / c2;
        double area = (charge * period + c1 * difference * tau * (1.0 - decay)) / total;
        difference *= decay;
        error -= kvco * area * period / n;
    }
    if (last_outside >= limit - 1)
        throw ModelError("linear loop does not settle within " + std::to_string(limit) + " cycles");
    return last_outside + 1;
}

}  // namespace model
