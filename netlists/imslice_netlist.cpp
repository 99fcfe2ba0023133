// imslice_netlist CELLFILE --out DIR: the netlist stage alone (DIR/NAME.cdl), for cells whose
// layout the engine cannot make yet (cells/seq/) and for the flip-flop study benches.
#include <fstream>
#include <iostream>

#include "netlists/netlist.hpp"

int main(int argc, char** argv) {
  using namespace imslice;
  if (argc != 4 || std::string(argv[2]) != "--out") {
    std::cerr << "usage: imslice_netlist CELLFILE --out DIR\n";
    return 2;
  }
  try {
    auto spec = netlist::read_cell(argv[1]);
    auto n = netlist::build_netlist(spec);
    std::string path = std::string(argv[3]) + "/" + spec.name + ".cdl";
    std::ofstream out(path);
    if (!out) throw netlist::CellError(path + ": cannot write");
    out << netlist::to_cdl(n);
    std::cout << spec.name << ": " << n.devices.size() << " devices, " << n.levels << " levels in the deepest latch stack -> " << path << "\n";
  } catch (const std::exception& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
  return 0;
}
