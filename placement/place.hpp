// Device placement in two rows: nMOS trees in the lower row, the pMOS latch in the upper row.
// Columns are 0.48 um; a gate takes one column, a contacted source/drain one column, and a shared
// diffusion that connects nothing but the two abutting devices takes none. A diffusion break costs
// two contact columns (the contacts move apart by a few nm so Act.b is met; see layout).
#pragma once
#include <string>
#include <vector>

#include "netlists/netlist.hpp"

namespace imslice::place {

struct Item {           // one column of a row
  int col;
  bool gate;            // gate column, else contacted diffusion column
  std::string net;
  int dev = -1;         // device index (gate columns)
};
struct Region { int col_lo, col_hi; };  // one Activ strip: contact columns at both ends

struct Row {
  std::vector<Item> items;
  std::vector<Region> regions;
  int width = 0;        // columns used (from column 0)
};

// Sequence form: device order and orientation in each row (flip: source on the left).
struct Seq { std::vector<int> dev; std::vector<bool> flip; };

struct Placement {
  Row nrow, prow;
  Seq nseq, pseq;       // the sequences this placement was realised from
  int poff = 0;         // pMOS row start column
  int width = 0;        // cell columns
  int wiring = 0;       // sum over routed nets of (max col - min col)
  std::string solver;   // "greedy", "z3", "z3-timeout->greedy", ...
  double seconds = 0;
};

bool needs_contact(const netlist::Netlist& n, const std::string& net);
Placement realise(const netlist::Netlist& n, const Seq& nseq, const Seq& pseq, int p_offset);
// One row of devices from its sequence, starting at column `offset` (engine v2 stacks several).
Row realise_row(const netlist::Netlist& n, const Seq& s, int offset);
// Greedy Euler-path order of the given devices (the bound z3 never exceeds).
Seq greedy_row(const netlist::Netlist& n, const std::vector<int>& devs);
Placement greedy(const netlist::Netlist& n);
// "MN3:0 MN1:1 ..." <-> Seq (device names of the netlist; throws std::runtime_error on unknown names)
std::string seq_text(const netlist::Netlist& n, const Seq& s, char sep);
Seq seq_parse(const netlist::Netlist& n, const std::vector<std::string>& words);
// Independent consistency check of a placement: every device once, in its own row, each gate
// between its own drain and source (a shared uncontacted node only where needs_contact is false),
// columns in range. Returns "" when consistent, else what is wrong.
std::string check(const netlist::Netlist& n, const Placement& p);
// z3: minimise columns, then wiring; never wider than `bound` columns. budget in seconds.
// max_tracks > 0: no column is spanned by more routed nets than that (routability).
Placement z3_place(const netlist::Netlist& n, int bound, double budget_s, int max_tracks = 0);

}  // namespace imslice::place
