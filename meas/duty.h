// Duty cycle of a clock waveform
#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

struct Duty {
    double duty = 0.0;
    double mean = 0.0;
    double period = 0.0;
    double rise = 0.0;
    double fall = 0.0;
    std::size_t cycles = 0;
};

// Duty cycle over whole cycles, each from a rising crossing of level to the next, the first at or
// after start and the last at or before stop. With count > 0 exactly the first count cycles are
// used, otherwise every whole cycle, and fewer than min_cycles fails. Every cycle must hold exactly
// one falling crossing and last within 25 % of the median period. mean is the time average over the
// same cycles. rise and fall are the mean
// 10 to 90 % edge times of a swing from 0 to vdd, and are left at zero when vdd is zero.
Duty duty_cycle(const std::vector<double>& time, const std::vector<double>& value, double level,
                double band, double start, double stop, std::size_t count, std::size_t min_cycles,
                double vdd = 0.0);

// loopmeas duty; prints its figures on out only when the whole command succeeds
int run_duty(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
