// junctions: devices of ngspice netlists without the junction geometry rule's areas and perimeters
#include <iostream>
#include <string>
#include <vector>

#include "junctions.h"

int main(int argc, char** argv)
{
    return meas::run_junctions(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
