// Trimmable Vref bias (style vref_trim): a ratio divider of MOS legs between VDD and VSS whose
// leg counts are set by full-swing CMOS trim bits T0..T(n-1) (cells/README.md, reports/vref_trim.md).
// Bit k owns 2^k legs on each side:
//   pull-up leg:   two sg13_lv_pmos in series, VDD -> u_k -> VREF, both gated by Tk (on when Tk = 0)
//   pull-down leg: a diode sg13_lv_nmos VREF -> d_k (gate VREF) over a switch d_k -> VSS gated by Tk
// so code c (sum Tk 2^k) leaves 2^n - 1 - c legs pulling up and c pulling down: VREF falls with c
// in near-equal steps and tracks VDD (a ratio, not a threshold). Code 0: VREF = VDD, no current;
// code 2^n - 1: VREF at VSS, no current (DSL off). Series pairs (not single devices) halve the
// standing current at the same ratio; the diode keeps the lowest codes off the nMOS threshold.
#include "netlists/netlist.hpp"

#include <cmath>

namespace imslice::netlist {

Netlist build_vref_trim(const CellSpec& s) {
  Netlist n;
  n.name = s.name;
  n.q = "VREF";
  for (auto& t : s.inputs) n.pins.push_back(t);
  n.pins.push_back("VREF");
  n.pins.push_back("VDD");
  n.pins.push_back("VSS");
  int wn = (int)std::lround(s.wn * 1000.0), wp = (int)std::lround(s.wp * 1000.0);
  int ip = 0, in = 0;
  for (size_t k = 0; k < s.inputs.size(); ++k) {
    const std::string& t = s.inputs[k];
    std::string u = "u_" + std::to_string(k), d = "d_" + std::to_string(k);
    for (int leg = 0; leg < (1 << k); ++leg) {
      n.devices.push_back({"MP" + std::to_string(ip++), true, t, u, "VDD", wp});
      n.devices.push_back({"MP" + std::to_string(ip++), true, t, "VREF", u, wp});
      n.devices.push_back({"MN" + std::to_string(in++), false, "VREF", "VREF", d, wn});
      n.devices.push_back({"MN" + std::to_string(in++), false, t, d, "VSS", wn});
    }
  }
  return n;
}

}  // namespace imslice::netlist
