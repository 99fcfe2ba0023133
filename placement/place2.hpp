// Engine v2 placement: folded devices, any number of device rows (nMOS rows below, pMOS rows above),
// device order per row solved with z3 (columns first, then net spans), bounded by z3's rlimit.
#pragma once
#include <string>
#include <vector>

#include "netlists/netlist.hpp"
#include "placement/place.hpp"

namespace imslice::place2 {

// Splits every device wider than its row limit (wmax_n / wmax_p, nm) into parallel fingers of
// (nearly) equal W on the 5 nm grid that add up to the device's W. Finger names: NAME_f0, NAME_f1...
// orig[i] = index of finger i's device in n.
netlist::Netlist fold(const netlist::Netlist& n, int wmax_n, int wmax_p, std::vector<int>* orig);

struct RowPlace {
  bool pmos = false;
  std::vector<int> devs;  // device indices (of the folded netlist)
  place::Seq seq;
  place::Row row;         // columns
  int width_nm = 0;       // Activ width (the widest device of the row)
};

struct Placement {
  std::vector<RowPlace> rows;  // bottom to top
  int width = 0;               // columns
  int wiring = 0;
  std::string solver;
  double seconds = 0;
  unsigned long rlimit = 0;
};

// Rows: `n_rows_n` nMOS rows (split by a deterministic search that minimises the widest row, then
// the nets shared between rows), one pMOS row. Greedy order per row first; then z3 orders each row
// with the greedy width as bound (never wider), within `rlimit` resource units.
Placement greedy(const netlist::Netlist& n, int n_rows_n);
Placement z3_place(const netlist::Netlist& n, const Placement& bound, unsigned long rlimit);
// Clustered rows for large netlists: devices grouped by shared nets (each net weighs 1/(terminals-1),
// rails never), at most `max_cluster` devices a group; groups laid left to right in the order that
// shortens the nets between groups; inside a group the nMOS devices split into `n_rows_n` rows and
// every row starts at the group's first column, so a group's devices stay stacked in its columns.
// Returns rows.empty() when the netlist makes fewer than two groups.
Placement clustered(const netlist::Netlist& n, int n_rows_n, int max_cluster);
Placement improve(const netlist::Netlist& n, const Placement& start, int max_sweeps);
// Local search by segment moves (runs of up to max_len devices of a row, kept or reversed) on the net
// spans; never wider than `start`. Engine v2 uses it for a cell whose description says `placer segments`.
Placement improve_segments(const netlist::Netlist& n, const Placement& start, int max_len, int max_sweeps);
std::string check(const netlist::Netlist& n, const Placement& p);  // "" when every device sits once, between its nets

}  // namespace imslice::place2
