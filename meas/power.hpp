// Mean values and supply power
#pragma once

#include "edges.hpp"

#include <vector>

namespace meas {

// Time average of the piecewise-linear signal over the window, by the
// trapezoid rule on the simulator's own steps. The window ends are
// interpolated. An infinite end means the end of the record, and a finite end
// outside the record is an Error.
double mean(const std::vector<double>& time, const std::vector<double>& signal, Window window = {});

// Power drawn from a supply of vdd volts, in mW, given the current of its
// voltage source, which ngspice reports positive into the + node.
double supply_power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd, Window window = {});

}  // namespace meas
