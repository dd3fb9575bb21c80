// loopmeas: loop and noise bench figures from ngspice waveforms
#include <iostream>
#include <string>
#include <vector>

#include "measure.h"
#include "noise.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && meas::noise_command(args[0]))
        return meas::run_noisemeas(args, std::cout, std::cerr);
    return meas::run_loopmeas(args, std::cout, std::cerr);
}
