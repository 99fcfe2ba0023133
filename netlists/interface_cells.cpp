#include "netlists/interface_cells.hpp"

namespace imslice::netlist {

bool is_interface_style(const std::string& style) { return style == "cmos2dcvs" || style == "dcvs_buf"; }

void build_interface(const CellSpec& s, Netlist& n, int wn, int wp) {
  const std::string& a = s.inputs.at(0);
  n.q = s.outputs.at(0);
  n.qb = s.outputs.at(1);
  auto dev = [&](const std::string& name, bool pm, const std::string& g, const std::string& d, int w) {
    n.devices.push_back({name, pm, g, d, pm ? "VDD" : "VSS", w});
  };
  if (s.style == "cmos2dcvs") {
    n.pins = {a, n.q, n.qb, "VDD", "VSS"};
    dev("MP0", true, a, n.qb, wp);     // first inverter: Y_N = !A
    dev("MN0", false, a, n.qb, wn);
    dev("MP1", true, n.qb, n.q, wp);   // second inverter: Y = A, one gate later than Y_N
    dev("MN1", false, n.qb, n.q, wn);
    return;
  }
  // dcvs_buf: Y pulled low by A_N, Y_N by A; latch MP0 (Y, gated by Y_N), MP1 (Y_N, gated by Y).
  n.pins = {a, a + "_N", n.q, n.qb, "VDD", "VSS"};
  for (int f = 0; f < s.fingers; ++f) {
    std::string k = s.fingers > 1 ? "_" + std::to_string(f) : "";
    dev("MN0" + k, false, a + "_N", n.q, wn);
    dev("MN1" + k, false, a, n.qb, wn);
    dev("MP0" + k, true, n.qb, n.q, wp);
    dev("MP1" + k, true, n.q, n.qb, wp);
  }
}

}  // namespace imslice::netlist
