// Metal1/Metal2 routing inside the slice, solved with z3.
// Model: every routed net owns one horizontal Metal1 wire on a template track (y = 0.42 t) from
// column lo to hi; gates reach it in GatPoly (contact on the track), contacted diffusions in a
// vertical Metal2 segment on their column (Via1 at both ends). Each pin is a Metal2 stub on a column
// centre over its net's wire; true/complement pins lie on adjacent columns. Rails are never routed.
// Metal3 carries only the VREF stripe on the template's Vref track; the VREF wire is put on that track.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlists/netlist.hpp"
#include "placement/place.hpp"

namespace imslice::route {

struct Geometry {     // numbers the router needs from the layout stage (nm)
  int track_lo, track_hi;   // usable tracks (inclusive)
  int n_via_y, p_via_y;     // Via1 centre on an nMOS / pMOS diffusion strip
  int track_pitch;
  int m2_space, m2_end, pin_half;
  int vref_track = -1;      // the VREF net's wire lies on this track (its pin drops to Metal3 there)
};

struct NetRoute { int track, lo, hi, pin = -1; };
struct Routing {
  std::map<std::string, NetRoute> nets;
  int width;
  std::string status;  // "sat", "unsat", "budget"
  double seconds = 0;
};

// Routes at the placement width, widening by up to `extra` empty columns on the right if needed.
Routing route(const netlist::Netlist& n, const place::Placement& p, const Geometry& g, double budget_s, int extra);

}  // namespace imslice::route
