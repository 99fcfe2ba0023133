// Layout engine v2: folded devices in several rows (nMOS rows below the NWell edge, the pMOS row
// above), a routing grid of GatPoly, Metal1 and Metal2 nodes (columns 0.48 um x tracks 0.42 um) with
// Cont and Via1 cuts, every net a connected tree found by z3 (routing/grid_route.hpp).
// Every spacing the grid needs is computed here from tech/sg13g2_rules.tech; nothing else is assumed.
#pragma once
#include <string>

#include "layout/geom.hpp"
#include "netlists/netlist.hpp"

namespace imslice::engine2 {

struct Result {
  bool ok = false;
  layout::Cell cell;
  std::string json;    // one line for NAME.place.json
  std::string error;   // why not, when !ok
};

// greedy_v1_columns: the single-row greedy Euler width (the bound no placement may exceed).
Result build(const netlist::CellSpec& spec, const netlist::Netlist& n, int greedy_v1_columns);

}  // namespace imslice::engine2
