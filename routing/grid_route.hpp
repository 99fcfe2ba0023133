// Engine v2 router: nets as connected trees on a graph, solved with z3 (C++ API).
// The graph is built by the layout stage (layout/engine2.cpp) from the cell's grid of GatPoly, Metal1
// and Metal2 nodes (column x track), its wires, Cont and Via1 cuts, and the fixed shapes of the
// devices and rails (terminals). This file knows nothing of geometry: every rule has already become
// "which nets may use this node/edge" and "these two nodes may not carry different nets".
// The budget is z3's deterministic resource count (rlimit), never wall-clock time.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace imslice::groute {

struct Edge {
  int a, b;             // vertex ids: grid nodes 0..n_nodes-1, terminal t is n_nodes + t
  int cost;             // wire length / cut weight
  bool wire = false;    // a same-layer wire (counts for the "no lone node" area rule)
  std::vector<int> nets;  // nets allowed to use it
};

struct Terminal { int net; };  // a fixed shape (diffusion contact strip, gate, rail), always present

struct Pin { int net; std::vector<int> edges; std::vector<int> col; };  // candidate Metal2 edges and their column

struct Problem {
  int n_nodes = 0;
  std::vector<std::string> nets;
  std::vector<std::vector<int>> node_nets;   // nets allowed per node
  std::vector<char> node_needs_wire;         // node may be used only with an incident wire edge
  std::vector<Edge> edges;
  std::vector<Terminal> terms;
  std::vector<std::pair<int, int>> conflicts;   // node pairs that may not carry two different nets
  std::vector<Pin> pins;
  std::vector<std::pair<int, int>> pin_pairs;   // (pin i, pin j): column(j) = column(i) + 1
  std::vector<std::pair<int, int>> neighbours;  // node pairs that couple (same layer, adjacent)
  std::vector<std::pair<int, int>> opposite;    // net pairs switching in opposite directions (Y, Y_N)
  int coupling_cost = 3;
  std::vector<int> pin_col;  // maze: column fixed for each pin before routing (empty: chosen after)
};

struct Solution {
  bool ok = false;
  std::string status;          // "optimal", "best found (rlimit)", "unsat", "no solution within rlimit"
  std::vector<int> node_net;   // -1 unused
  std::vector<int> edge_net;   // -1 unused
  std::vector<int> pin_edge;   // per pin: chosen edge index
  int cost = 0, coupling = 0, rounds = 0;
  int overused = 0;            // maze: the fewest overused nodes of any round (0 when legal)
  double seconds = 0;
};

// Minimises the cost (wire + cut weights + coupling) by successive tightening; each z3 check is
// bounded by `rlimit` resource units, the whole solve by `rlimit_total`.
Solution solve(const Problem& p, unsigned rlimit, unsigned long rlimit_total);

}  // namespace imslice::groute

namespace imslice::groute {
// Deterministic negotiated-congestion maze router on the same problem (PathFinder): each net a
// tree grown by shortest paths from its first terminal, nodes shared or in conflict cost more each
// round until no net overlaps another. Used to find a first connected solution that z3 then improves.
Solution maze(const Problem& p, int max_rounds);
}  // namespace imslice::groute
