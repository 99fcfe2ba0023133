// Clocked (precharged) DCVS cell netlist (style "clocked"; see netlists/clocked.cpp and cells/README.md).
// Pins: (X, X_N) per input, CLK, Y, Y_N, VDD, VSS.
#pragma once
#include "netlists/netlist.hpp"

namespace imslice::netlist {
Netlist build_clocked(const CellSpec& s);
}
