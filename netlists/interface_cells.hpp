// Netlists of the full-swing interface and buffer styles (cells/README.md):
//   cmos2dcvs: CMOS input A -> the full-swing pair Y = A, Y_N = !A (two inverters in a chain), so a
//              single-ended signal can drive DCVS and clocked DCVS tree inputs (cmos2diff cannot:
//              its outputs are open drains for DSL inputs).
//   dcvs_buf:  DCVS buffer (Y = A, Y_N = !A from the pair A/A_N) under a cross-coupled pMOS latch,
//              every device as `fingers` parallel devices of W (x4 = two x2 devices side by side,
//              since a 2 um device leaves no routing track in the 5.04 um slice). Also the
//              differential clock buffer of clocked DCVS.
#pragma once
#include "netlists/netlist.hpp"

namespace imslice::netlist {

bool is_interface_style(const std::string& style);
// Fills n.pins / n.devices / n.q / n.qb for an interface style (wn, wp in nm).
void build_interface(const CellSpec& s, Netlist& n, int wn, int wp);

}  // namespace imslice::netlist
