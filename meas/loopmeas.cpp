// loopmeas: lock, power, strike and duty figures from bench waveforms
#include <iostream>
#include <string>
#include <vector>

#include "duty.h"
#include "measure.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && args[0] == "duty")
        return meas::run_duty(args, std::cout, std::cerr);
    return meas::run_loopmeas(args, std::cout, std::cerr);
}
