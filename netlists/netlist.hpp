// Cell description (cells/*.cell) -> transistor netlist -> CDL.
// A cell file is a list of "key value..." lines; '#' starts a comment. Keys:
//   name NAME | style dcvs|dsl|dsl_load|cmos2diff|diff2cmos|cmos2dcvs|dcvs_buf|vref_bias|vref_trim|dcvs_ff|tap|fill|endcap_left|endcap_right | function EXPR (dcvs: Y = EXPR, Y_N = !EXPR)
//   inputs A B ... (each input X gives the differential pin pair X, X_N) | outputs Y Y_N
//   drive N | wn UM (nMOS tree W) | wp UM (pMOS latch W) | columns N (tap/fill/endcap width)
//   clocked: foot clocked|none | foot_fingers N | inv_fingers N | inv_n_stack N
//   method kmap|tabular|disjoint | budget_s S (z3 placement budget) | route_budget_s S (z3 router)
//   engine v1|v2 (layout engine; v2: folded devices, several rows, grid router) | rlimit N (v2: z3 resource units per solve)
//   nrows 1|2 (v2: nMOS rows) | placer segments (v2: greedy, local search, then segment moves; no z3)
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace imslice::netlist {

struct CellError : std::runtime_error { using std::runtime_error::runtime_error; };

struct CellSpec {
  std::string file, name, style, function, method = "kmap";
  std::vector<std::string> inputs, outputs;
  int drive = 1, columns = 0, fingers = 1;  // fingers: parallel devices per device (dcvs_buf)
  double wn = 0, wp = 0, budget_s = 20, route_budget_s = 30;
  std::string engine = "v1";
  double rlimit = 0;                   // 0: the engine's default
  // style clocked (netlists/clocked.cpp): foot device present, its fingers, output inverter pMOS
  // fingers, output inverter nMOS stack height
  bool foot = true;
  int foot_fingers = 1, inv_fingers = 1, inv_n_stack = 1;
  int nrows = 0;                       // v2: nMOS rows (1 or 2); 0: two, then one
  std::string placer;                  // v2: "" (z3, local search, clustered) | "segments" (see layout/engine2.cpp)
  std::map<std::string, int> line_of;  // key -> line number, for error messages
  // dcvs_ff (flipflop.hpp): active-low asynchronous pins, optional sizes wns wps wfoot wcn wcp wbn wbp
  std::string reset, set, topology = "sa";  // dcvs_ff topology: sa (sense amplifier + SR latch) | ms (master-slave)
  std::map<std::string, double> sizes;
};

// Throws CellError "FILE:LINE: CELL: message" on any malformed or missing entry.
CellSpec read_cell(const std::string& path);

struct Device {
  std::string name;
  bool pmos;
  std::string gate, drain, source;
  int w_nm;
};

struct Netlist {
  std::string name;
  std::vector<std::string> pins;  // in CDL order: inputs (X, X_N)..., outputs, VDD, VSS
  std::vector<Device> devices;
  std::string q, qb;              // output net names (Q = function, QB = complement)
  int levels = 0;
};

// Builds the cell's netlist (see cells/README.md for each style):
//   dcvs: synthesised nMOS tree pair (foot = VSS) under a cross-coupled sg13_lv_pmos latch.
//   dsl: per input X a cross-coupled nMOS-pMOS load (pMOS VDD->gX gated by X_N, cascode nMOS gX->X
//        gated by VREF, and the mirror for X_N); the synthesised trees, gated by the full-swing gX/gX_N,
//        have open drains Y/Y_N (thesis fig 4.4 and appendix D).
//   dsl_load: that input load alone (DSL end load); outputs are its full-swing nodes.
//   cmos2diff: inverter + two open-drain nMOS (thesis fig 4.5); diff2cmos: DCVS buffer + inverter.
//   vref_bias: diode-connected pMOS over two diode-connected nMOS; VREF between them.
// Throws CellError if the trees fail the switch-network verifier.
Netlist build_netlist(const CellSpec& spec);
Netlist build_vref_trim(const CellSpec& spec);  // style vref_trim (netlists/vref_trim.cpp)
std::string to_cdl(const Netlist& n);  // kit CDL card format (sg13_lv_nmos/pmos, w, l=130.00n)

}  // namespace imslice::netlist
