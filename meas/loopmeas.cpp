// loopmeas: lock, power, strike, duty, spur and noise figures from bench waveforms
#include <iostream>
#include <string>
#include <vector>

#include "duty.h"
#include "measure.h"
#include "noise.h"
#include "spur.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && meas::noise_command(args[0]))
        return meas::run_noisemeas(args, std::cout, std::cerr);
    if (!args.empty() && args[0] == "duty")
        return meas::run_duty(args, std::cout, std::cerr);
    if (!args.empty() && args[0] == "spur")
        return meas::run_spur(args, std::cout, std::cerr);
    return meas::run_loopmeas(args, std::cout, std::cerr);
}
