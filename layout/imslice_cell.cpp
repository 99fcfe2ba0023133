// imslice_cell CELLFILE --out DIR [--placer z3|greedy]
// imslice_cell --cdl NETLIST.cdl --out DIR   (any transistor netlist, laid out by engine v2)
// Reads one cell description, builds the netlist (CDL), places (greedy and z3), routes (z3) and
// writes DIR/NAME.cdl, DIR/NAME.rects (rectangles for layout/write_gds.py) and DIR/NAME.place.json.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "layout/engine2.hpp"
#include "layout/geom.hpp"

using namespace imslice;

// One .SUBCKT of sg13_lv_nmos/pmos M cards (the netlist stage's CDL format) -> engine v2.
static int from_cdl(const std::string& file, const std::string& out) {
  std::ifstream in(file);
  if (!in) { std::cerr << file << ":0: cannot open\n"; return 1; }
  netlist::Netlist n;
  std::vector<std::string> outs;
  int ln = 0;
  try {
    for (std::string line; std::getline(in, line);) {
      ++ln;
      std::istringstream ss(line);
      std::vector<std::string> w;
      for (std::string t; ss >> t;) w.push_back(t);
      if (w.empty() || (w[0][0] == '*' && w[0] != "*.PININFO")) continue;
      auto where = file + ":" + std::to_string(ln) + ": " + (n.name.empty() ? "?" : n.name) + ": ";
      if (w[0] == ".SUBCKT" || w[0] == ".subckt") {
        if (w.size() < 2) throw std::runtime_error(where + ".SUBCKT without a name");
        n.name = w[1];
        n.pins.assign(w.begin() + 2, w.end());
      } else if (w[0] == "*.PININFO") {
        for (size_t i = 1; i < w.size(); ++i)
          if (w[i].size() > 2 && w[i].substr(w[i].size() - 2) == ":O") outs.push_back(w[i].substr(0, w[i].size() - 2));
      } else if (w[0][0] == 'M' || w[0][0] == 'm') {
        if (w.size() < 6) throw std::runtime_error(where + "device card needs D G S B MODEL");
        bool pm = w[5] == "sg13_lv_pmos";
        if (!pm && w[5] != "sg13_lv_nmos") throw std::runtime_error(where + "unknown device model '" + w[5] + "'");
        int wn = -1;
        for (auto& t : w)
          if (t.rfind("w=", 0) == 0) {
            double v = std::stod(t.substr(2));
            char u = t.back();
            wn = (int)std::lround(u == 'u' ? v * 1000 : u == 'n' ? v : v * 1e9);
          }
        if (wn <= 0) throw std::runtime_error(where + "device " + w[0] + " has no w=");
        n.devices.push_back({w[0], pm, w[2], w[1], w[3], wn});
      } else if (w[0] == ".ENDS" || w[0] == ".ends") {
        break;
      } else {
        throw std::runtime_error(where + "unexpected card '" + w[0] + "'");
      }
    }
    if (n.devices.empty()) throw std::runtime_error(file + ":" + std::to_string(ln) + ": no devices");
    if (outs.size() == 2) { n.q = outs[0]; n.qb = outs[1]; }
    netlist::CellSpec spec;
    spec.name = n.name;
    spec.file = file;
    spec.engine = "v2";
    auto g = place::greedy(n);
    auto v2 = engine2::build(spec, n, g.width);
    if (!v2.ok) { std::cerr << file << ": " << v2.error << "\n"; return 1; }
    std::ofstream(out + "/" + n.name + ".cdl") << netlist::to_cdl(n);
    std::ofstream(out + "/" + n.name + ".place.json") << v2.json;
    std::ofstream(out + "/" + n.name + ".rects") << layout::to_text(v2.cell);
  } catch (const std::exception& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
  return 0;
}

int main(int argc, char** argv) {
  std::string file, out = ".", placer = "z3", placement_file;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "--placer" && i + 1 < argc) placer = argv[++i];
    else if (a == "--placement" && i + 1 < argc) placement_file = argv[++i];
    else if (file.empty() && a[0] != '-') file = a;
    else { std::cerr << "usage: imslice_cell CELLFILE --out DIR [--placer z3|greedy]\n"; return 2; }
  }
  if (file.empty()) { std::cerr << "usage: imslice_cell CELLFILE --out DIR\n"; return 2; }
  if (file.size() > 4 && file.substr(file.size() - 4) == ".cdl") return from_cdl(file, out);
  try {
    auto spec = netlist::read_cell(file);
    layout::Cell cell;
    std::ofstream js(out + "/" + spec.name + ".place.json");
    if (!netlist::build_netlist(spec).devices.empty()) {  // every style with devices
      auto n = netlist::build_netlist(spec);
      std::ofstream(out + "/" + spec.name + ".cdl") << netlist::to_cdl(n);
      auto g = place::greedy(n);
      if (spec.engine == "v2" && placement_file.empty()) {  // engine v2: several rows, folds, grid router
        auto v2 = engine2::build(spec, n, g.width);
        if (!v2.ok) { std::cerr << file << ": " << v2.error << "\n"; return 1; }
        js << v2.json;
        std::ofstream(out + "/" + spec.name + ".rects") << layout::to_text(v2.cell);
        return 0;
      }
      place::Placement p;
      if (!placement_file.empty()) {  // e.g. the OR-Tools fallback (placement/ortools_place.py)
        std::ifstream pf(placement_file);
        if (!pf) throw std::runtime_error(placement_file + ": cannot open");
        std::map<std::string, std::vector<std::string>> rows;
        for (std::string line; std::getline(pf, line);) {
          std::istringstream ss(line);
          std::string k, w;
          ss >> k;
          while (ss >> w) rows[k].push_back(w);
        }
        int po = rows.count("poffset") ? std::stoi(rows["poffset"].at(0)) : 0;
        p = place::realise(n, place::seq_parse(n, rows["nrow"]), place::seq_parse(n, rows["prow"]), po);
        p.solver = "ortools";
        if (p.width > g.width) throw std::runtime_error(placement_file + ": placement wider than greedy");
      } else {
        // non-DCVS styles (DSL etc.: many nets) also bound the nets crossing a column by the tracks
        // free for wires (the Vref track is kept for the VREF drops)
        int max_tracks = 0;
        if (spec.style != "dcvs") {
          auto rg0 = layout::router_geometry(layout::dims(), (int)(spec.wn * 1000 + 0.5), (int)(spec.wp * 1000 + 0.5));
          bool vref = std::find(n.pins.begin(), n.pins.end(), "VREF") != n.pins.end();
          max_tracks = rg0.track_hi - rg0.track_lo + 1 - (vref ? 1 : 0);
        }
        p = placer == "greedy" ? g : place::z3_place(n, g.width, spec.budget_s, max_tracks);
      }
      std::string bad = place::check(n, p);
      if (!bad.empty()) throw std::runtime_error(file + ": " + spec.name + ": placement inconsistent: " + bad);
      auto d = layout::dims();
      int wn = (int)(spec.wn * 1000 + 0.5), wp = (int)(spec.wp * 1000 + 0.5);
      auto rg = layout::router_geometry(d, wn, wp);
      auto r = route::route(n, p, rg, spec.route_budget_s, 4);
      if (r.nets.empty() && p.solver != "greedy") {  // try the greedy placement before giving up
        auto r2 = route::route(n, g, rg, spec.route_budget_s, 4);
        if (!r2.nets.empty()) {
          g.solver = p.solver + " (unroutable) -> greedy";
          g.seconds = p.seconds;
          p = g;
          r = r2;
        }
      }
      if (r.nets.empty()) {
        std::cerr << file << ": " << spec.name << ": routing failed (" << r.status << ") at widths " << p.width
                  << ".." << p.width + 4 << " on tracks " << rg.track_lo << ".." << rg.track_hi << " (placement: " << p.solver << ")\n";
        return 1;
      }
      cell = layout::dcvs_cell(n, p, r, wn, wp);
      int nn = 0, np = 0;
      for (auto& dv : n.devices) (dv.pmos ? np : nn)++;
      js << "{\"cell\": \"" << spec.name << "\", \"nmos\": " << nn << ", \"pmos\": " << np << ", \"levels\": " << n.levels
         << ", \"greedy_columns\": " << g.width << ", \"greedy_wiring\": " << g.wiring
         << ", \"placed_columns\": " << p.width << ", \"placed_wiring\": " << p.wiring << ", \"placer\": \"" << p.solver
         << "\", \"greedy_pseq\": \"" << place::seq_text(n, g.pseq, ',') << "\", \"place_seconds\": " << p.seconds << ", \"route_status\": \"" << r.status << "\", \"route_seconds\": "
         << r.seconds << ", \"tracks\": [" << rg.track_lo << ", " << rg.track_hi << "], \"columns\": " << r.width
         << ", \"width_um\": " << cell.width / 1000.0 << ", \"height_um\": " << cell.height / 1000.0 << "}\n";
    } else {
      cell = layout::support_cell(spec);
      std::ofstream(out + "/" + spec.name + ".cdl")
          << "* " << spec.name << ": no devices\n.SUBCKT " << spec.name << " VDD VSS\n.ENDS\n";
      js << "{\"cell\": \"" << spec.name << "\", \"columns\": " << spec.columns << ", \"width_um\": " << cell.width / 1000.0
         << ", \"height_um\": " << cell.height / 1000.0 << ", \"placer\": \"none\"}\n";
    }
    std::ofstream(out + "/" + spec.name + ".rects") << layout::to_text(cell);
  } catch (const std::exception& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
  return 0;
}
