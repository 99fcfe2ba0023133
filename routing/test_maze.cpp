// Unit test of the negotiated maze router (routing/maze_route.cpp) and the clustered placement
// (placement/place2.cpp) on problems small enough to know the answer:
// - two nets that both want the middle node of a line: negotiation sends one round the detour;
//   with the detour removed (planted fault) the router must say "still overused", not "legal", and
//   name the two nets that clash;
// - two latches that share nothing: two groups, each stacked in its own columns; the placement is
//   consistent (place2::check); planted fault: a gate moved onto a diffusion column is caught.
#include <cstdio>
#include <string>

#include "placement/place2.hpp"
#include "routing/grid_route.hpp"

using namespace imslice;

static int fails = 0;
#define EXPECT(c, msg) do { if (!(c)) { std::printf("FAIL %s: %s\n", msg, #c); ++fails; } } while (0)

// nodes 0-1-2-3-4 in a line, detour 0-5-6-4; net A: terminals at 0 and 4; net B: terminals at 1 and 3
// (B can only use 1-2-3, so A must take the detour)
static groute::Problem line(bool detour) {
  groute::Problem p;
  p.n_nodes = 7;
  p.nets = {"A", "B"};
  p.node_nets.assign(7, {0, 1});
  p.node_needs_wire.assign(7, 0);
  auto wire = [&](int a, int b, std::vector<int> nets) { p.edges.push_back({a, b, 1, true, nets}); };
  wire(0, 1, {0, 1}); wire(1, 2, {0, 1}); wire(2, 3, {0, 1}); wire(3, 4, {0, 1});
  if (detour) { wire(0, 5, {0}); wire(5, 6, {0}); wire(6, 4, {0}); }
  p.terms = {{0}, {0}, {1}, {1}};
  wire(0, 7, {0}); wire(4, 8, {0}); wire(1, 9, {1}); wire(3, 10, {1});  // terminals are n_nodes + t
  p.pin_col = {};
  return p;
}

int main() {
  auto ok = groute::maze(line(true), 50);
  EXPECT(ok.ok, ("legal with the detour: " + ok.status).c_str());
  if (ok.ok) {
    EXPECT(ok.node_net[2] == 1 && ok.node_net[5] == 0 && ok.node_net[6] == 0, "A takes the detour, B the middle");
    EXPECT(ok.overused == 0, "a legal route reports no overuse");
  }
  std::printf("with detour: %s\n", ok.status.c_str());
  auto bad = groute::maze(line(false), 50);
  EXPECT(!bad.ok, "planted fault (no detour) reported legal");
  EXPECT(bad.status.find("still overused") != std::string::npos, ("planted fault: wrong reason: " + bad.status).c_str());
  EXPECT(bad.overused > 0, "planted fault: no overused node counted");
  EXPECT(bad.status.find("nets on them") != std::string::npos && bad.status.find("A ") != std::string::npos &&
             bad.status.find("B ") != std::string::npos,
         ("planted fault: the clashing nets A and B not named: " + bad.status).c_str());
  EXPECT(bad.rounds < 50, "planted fault: patience did not stop the router before its round limit");
  std::printf("without detour: %s after %d rounds (%d overused)\n", bad.status.c_str(), bad.rounds, bad.overused);

  // two cross-coupled latches (nMOS pair + pMOS pair each) that share only the rails
  netlist::Netlist n;
  n.name = "two_latches";
  for (std::string s : {"a", "b"}) {
    std::string q = "q" + s, qn = "qn" + s;
    n.devices.push_back({"MN1" + s, false, qn, q, "VSS", 500});
    n.devices.push_back({"MN2" + s, false, q, qn, "VSS", 500});
    n.devices.push_back({"MP1" + s, true, qn, q, "VDD", 300});
    n.devices.push_back({"MP2" + s, true, q, qn, "VDD", 300});
  }
  auto cl = place2::clustered(n, 1, 4);
  EXPECT(cl.rows.size() == 2, "clustered: one nMOS row and one pMOS row");
  EXPECT(cl.solver == "clustered (2 groups)", ("clustered: " + cl.solver).c_str());
  EXPECT(place2::check(n, cl).empty(), ("clustered placement inconsistent: " + place2::check(n, cl)).c_str());
  // each group's devices in its own column range, in every row
  for (auto& r : cl.rows) {
    int hi_a = -1, lo_b = 1 << 30;
    for (auto& it : r.row.items)
      if (it.gate) {
        bool a = n.devices[it.dev].name.back() == 'a';
        if (a) hi_a = std::max(hi_a, it.col); else lo_b = std::min(lo_b, it.col);
      }
    EXPECT(hi_a < lo_b, "clustered: the groups interleave");
  }
  auto linked = n;  // latch b's first nMOS now gated by latch a's q: one group when 8 devices may group
  linked.devices[4].gate = "qa";
  auto cl1 = place2::clustered(linked, 1, 8);
  EXPECT(cl1.rows.empty(), "clustered: one group must give no clustered placement");
  auto moved = cl;
  for (auto& it : moved.rows[0].row.items) if (it.gate) { it.col += 1; break; }
  EXPECT(!place2::check(n, moved).empty(), "planted fault: a gate moved onto a diffusion column not caught");
  std::printf("clustered: %s, %d columns\n", cl.solver.c_str(), cl.width);
  std::printf("%s\n", fails ? "FAILED" : "PASSED");
  return fails ? 1 : 0;
}
