// Unit test of the flip-flop netlist stage: every cells/seq description builds; the latch switch
// check passes a correct latch and fails, naming the vector, a latch with its hold branch dropped.
#include <cassert>
#include <filesystem>
#include <iostream>

#include "netlists/flipflop.hpp"

using namespace imslice::netlist;

int main(int argc, char** argv) {
  int fails = 0;
  std::string dir = argc > 1 ? argv[1] : "cells/seq";
  for (auto& e : std::filesystem::directory_iterator(dir)) {
    if (e.path().extension() != ".cell") continue;
    auto n = build_netlist(read_cell(e.path().string()));
    if (n.devices.size() < 20) { std::cerr << e.path() << ": only " << n.devices.size() << " devices\n"; ++fails; }
  }
  // Slave latch S+ = c&m | !c&t written by hand, checked; then the hold branch (c' t') removed.
  using detail::Dev;
  std::vector<Dev> ok{{{"m", true}, "Q", "n1", 1}, {{"m", false}, "QB", "n1", 1}, {{"c", false}, "n1", "VSS", 1},
                      {{"t", false}, "n2", "VSS", 1}, {{"c", true}, "QB", "n2", 1},
                      {{"t", true}, "n3", "VSS", 1}, {{"c", true}, "Q", "n3", 1}};
  auto f = [](const std::map<std::string, bool>& v) { return v.at("c") ? v.at("m") : v.at("t"); };
  std::string why;
  if (!detail::check_latch(ok, {"c", "m", "t"}, f, "Q", "QB", &why)) { std::cerr << "good latch rejected: " << why << "\n"; ++fails; }
  auto bad = ok;
  bad.pop_back();  // Q's hold branch gone: with c = 0 and t = 0 nothing pulls Q low
  why.clear();
  if (detail::check_latch(bad, {"c", "m", "t"}, f, "Q", "QB", &why)) { std::cerr << "dropped branch not caught\n"; ++fails; }
  else if (why.find("c=0") == std::string::npos || why.find("Q floating") == std::string::npos) {
    std::cerr << "dropped branch caught for the wrong reason: " << why << "\n"; ++fails;
  }
  std::cout << (fails ? "FAIL" : "PASS") << " flip-flop netlists and latch switch check\n";
  return fails ? 1 : 0;
}
