// Unit test: greedy and z3 placements of every DCVS cell are consistent (place::check), z3 is never
// wider than greedy, and planted faults (a wrong diffusion net, a device dropped) make check fail.
// Engine v2's segment moves (place2::improve_segments) on sdff_rs: consistent, never wider than their
// start, shorter nets, the same result twice.
#include <cstdio>
#include <filesystem>
#include <string>

#include "placement/place.hpp"
#include "placement/place2.hpp"

using namespace imslice;

static int fails = 0;
#define EXPECT(c, msg) do { if (!(c)) { std::printf("FAIL %s: %s\n", msg, #c); ++fails; } } while (0)

int main() {
  std::filesystem::path cells = std::filesystem::path(IMSLICE_TECH_DIR).parent_path() / "cells";
  int n_cells = 0;
  for (auto& f : std::filesystem::directory_iterator(cells)) {
    if (f.path().extension() != ".cell") continue;
    auto spec = netlist::read_cell(f.path().string());
    if (spec.style != "dcvs") continue;
    ++n_cells;
    auto n = netlist::build_netlist(spec);
    auto g = place::greedy(n);
    auto z = place::z3_place(n, g.width, spec.budget_s);
    std::string eg = place::check(n, g), ez = place::check(n, z);
    EXPECT(eg.empty(), (spec.name + " greedy: " + eg).c_str());
    EXPECT(ez.empty(), (spec.name + " z3: " + ez).c_str());
    EXPECT(z.width <= g.width, spec.name.c_str());
    std::printf("%s: greedy %d columns, %s %d columns (%.2fs)\n", spec.name.c_str(), g.width, z.solver.c_str(), z.width, z.seconds);
    // a budget far too small: the placer must say so and still give a valid, not wider placement
    auto tiny = place::z3_place(n, g.width, 0.001);
    EXPECT(place::check(n, tiny).empty(), (spec.name + " tiny budget: invalid placement").c_str());
    EXPECT(tiny.width <= g.width, (spec.name + " tiny budget: wider").c_str());
    if (spec.name.find("maj3") != std::string::npos)
      EXPECT(tiny.solver != "z3", (spec.name + " 1 ms budget reported as a finished z3 solve").c_str());
    std::printf("  1 ms budget: %s, %d columns\n", tiny.solver.c_str(), tiny.width);
    // planted faults
    auto bad = z;
    for (auto& it : bad.nrow.items) if (!it.gate && it.net != "VSS") { it.net = "VSS"; break; }
    EXPECT(!place::check(n, bad).empty(), "fault: wrong diffusion net not caught");
    auto bad2 = z;
    for (size_t k = 0; k < bad2.nrow.items.size(); ++k)
      if (bad2.nrow.items[k].gate) { bad2.nrow.items.erase(bad2.nrow.items.begin() + k); break; }
    EXPECT(!place::check(n, bad2).empty(), "fault: dropped device not caught");
  }
  EXPECT(n_cells >= 6, "cells found");
  {  // segment moves on the 35-device scan flip-flop with set and reset, folded as engine v2 folds it
    auto spec = netlist::read_cell((cells / "seq" / "sdff_rs.cell").string());
    auto n = place2::fold(netlist::build_netlist(spec), 740, 980, nullptr);
    auto start = place2::improve(n, place2::greedy(n, 1), 20);
    auto s1 = place2::improve_segments(n, start, 6, 50), s2 = place2::improve_segments(n, start, 6, 50);
    std::string e = place2::check(n, s1);
    EXPECT(e.empty(), ("sdff_rs segments: " + e).c_str());
    EXPECT(s1.width <= start.width, "sdff_rs segments: wider than the start");
    EXPECT(s1.wiring < start.wiring, "sdff_rs segments: nets not shorter");
    bool same = s1.rows.size() == s2.rows.size();
    for (size_t r = 0; same && r < s1.rows.size(); ++r) same = s1.rows[r].seq.dev == s2.rows[r].seq.dev && s1.rows[r].seq.flip == s2.rows[r].seq.flip;
    EXPECT(same, "sdff_rs segments: not deterministic");
    std::printf("sdff_rs (40 fingers): local search %d columns wiring %d, segment moves %d columns wiring %d\n", start.width, start.wiring, s1.width, s1.wiring);
  }
  std::printf("%s\n", fails ? "FAILED" : "ok");
  return fails ? 1 : 0;
}
