// loopmeas: lock, power and strike figures from loop bench waveforms
#include <iostream>
#include <string>
#include <vector>

#include "measure.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return meas::run_loopmeas(args, std::cout, std::cerr);
}
