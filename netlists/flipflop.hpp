// Master-slave flip-flops of clocked static DCVS latches (style dcvs_ff, cells/seq/*.cell).
//
// Each latch is one DCVS gate whose output feeds back into its own trees: the latch function
// is  L+ = clk_open ? data : L, written as a Boolean function and given to the synthesiser, so
// the clock, the data mux (scan, enable) and the hold path are all in one synthesised tree pair:
//   master (open while CLK = 0):  M+ = !CLK & NEXT | CLK & M
//   slave  (open while CLK = 1):  S+ =  CLK & M    | !CLK & S
// NEXT is the cell's `function` over its data inputs and Q (the flop's state, for edff).
// Active-low asynchronous RESET_B / SET_B (reset wins) are peeled off the synthesised core:
// the core's foot goes through RESET_B (and SET_B) to VSS, a RESET-gated nMOS pulls the true
// output low, a SET-gated nMOS (in series with RESET_B) pulls the complement low. The whole
// latch (core + peel) is then checked exhaustively as a switch network (check_latch).
#pragma once
#include <functional>
#include <map>

#include "netlists/netlist.hpp"

namespace imslice::netlist {

namespace detail {
// A latch device: gate literal (variable letter, negated), drain, source, W (nm).
struct Lit { std::string var; bool neg; };
struct Dev { Lit g; std::string d, s; int w; };
// Exhaustive switch-network check of one latch: for every vector of `vars` exactly one of q / qb has
// a conducting path to VSS, and it is q exactly when f = 0. On failure *why names the vector.
bool check_latch(const std::vector<Dev>& devs, const std::vector<std::string>& vars,
                 const std::function<bool(const std::map<std::string, bool>&)>& f, const std::string& q,
                 const std::string& qb, std::string* why);
}  // namespace detail

Netlist build_flipflop(const CellSpec& spec);

}  // namespace imslice::netlist
