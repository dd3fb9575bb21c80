// loopmeas: lock, power, strike and spur figures from bench waveforms
#include <iostream>
#include <string>
#include <vector>

#include "measure.h"
#include "spur.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && args[0] == "spur")
        return meas::run_spur(args, std::cout, std::cerr);
    return meas::run_loopmeas(args, std::cout, std::cerr);
}
