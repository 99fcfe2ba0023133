// Exhaustive / random sweep: synthesise every function by kmap, tabular and disjoint, run the
// independent verifier on each, check shared <= disjoint, and print (or write) statistics.
//   imslice_synth_sweep [--all N]... [--random N COUNT]... [--density] [--seed S] [--report FILE]
//   --only kmap|tabular: run one shared method (disjoint is always run for the comparison)
//   --density (after a --random job): each of its functions gets its own density of ones; --plant drop|pad: planted faults
#include <chrono>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <sstream>

#include "synthesis/synth.hpp"

using namespace imslice::synth;

namespace {
struct Stat {
  long count = 0, ok = 0, dev = 0, lev = 0, maxdev = 0, maxlev = 0, fewer = 0, fallback = 0, deeper = 0;
  double secs = 0;
};
struct Set { std::string label; int n; long funcs = 0; std::map<std::string, Stat> by; long tab_vs_kmap_more = 0, tab_vs_kmap_less = 0; };

std::vector<std::string> names(int n) {
  std::vector<std::string> v;
  for (int i = 0; i < n; ++i) v.push_back(std::string(1, char('a' + i)));
  return v;
}
}  // namespace

int main(int argc, char** argv) {
  struct Job { int first; long second; bool density; };
  std::vector<Job> jobs;  // (n, count; -1 = all)
  unsigned seed = 1;
  std::string report, plant, only;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto need = [&](int k) { if (i + k >= argc) { std::cerr << "imslice_synth_sweep: error: " << a << " needs " << k << " value(s)\n"; exit(2); } };
    if (a == "--all") { need(1); jobs.push_back({atoi(argv[++i]), -1, false}); }
    else if (a == "--random") { need(2); int n = atoi(argv[++i]); jobs.push_back({n, atol(argv[++i]), false}); }
    else if (a == "--seed") { need(1); seed = atoi(argv[++i]); }
    else if (a == "--density") { if (jobs.empty() || jobs.back().second < 0) { std::cerr << "imslice_synth_sweep: error: --density follows a --random job\n"; return 2; } jobs.back().density = true; }
    else if (a == "--plant") { need(1); plant = argv[++i]; if (plant != "drop" && plant != "pad") { std::cerr << "imslice_synth_sweep: error: --plant drop|pad\n"; return 2; } }
    else if (a == "--only") { need(1); only = argv[++i]; if (only != "kmap" && only != "tabular") { std::cerr << "imslice_synth_sweep: error: --only kmap|tabular\n"; return 2; } }
    else if (a == "--report") { need(1); report = argv[++i]; }
    else { std::cerr << "imslice_synth_sweep: error: unknown option '" << a << "'\n"; return 2; }
  }
  for (auto& j : jobs)
    if (j.first < 1 || j.first > 6 || (j.second < 0 && j.first > 4)) {
      std::cerr << "imslice_synth_sweep: error: bad job n=" << j.first << " (exhaustive up to 4, random up to 6)\n";
      return 2;
    }
  if (jobs.empty()) { std::cerr << "imslice_synth_sweep: error: nothing to do (give --all N or --random N COUNT)\n"; return 2; }
  std::mt19937_64 rng(seed);
  std::vector<Set> sets;
  long failures = 0;
  for (auto [n, cnt, density] : jobs) {
    Set s;
    s.n = n;
    s.label = cnt < 0 ? "all " + std::to_string(1L << (1 << n)) + " " + std::to_string(n) + "-input"
                      : std::to_string(cnt) + " random " + std::to_string(n) + "-input" + (density ? " (varied density)" : "");
    auto nm = names(n);
    const long total = cnt < 0 ? (1L << (1 << n)) : cnt;
    const size_t sz = size_t(1) << n;
    for (long k = 0; k < total; ++k) {
      std::vector<bool> f(sz);
      uint64_t bits = cnt < 0 ? (uint64_t)k : rng();
      if (cnt >= 0 && density) {  // each function its own density of ones, so sparse and dense ones appear
        double p = std::uniform_real_distribution<double>(0, 1)(rng);
        bits = 0;
        for (size_t x = 0; x < sz; ++x) bits |= uint64_t(std::bernoulli_distribution(p)(rng)) << x;
      }
      for (size_t x = 0; x < sz; ++x) f[x] = bits >> x & 1;
      bool c1 = true, c0 = true;
      for (bool v : f) (v ? c0 : c1) = false;
      if (c1 || c0) continue;  // constants have no trees
      ++s.funcs;
      std::map<std::string, Trees> got;
      for (Method m : {Method::Disjoint, Method::KMap, Method::Tabular}) {
        if (!only.empty() && m != Method::Disjoint && only != method_name(m)) continue;
        Info info;
        auto t0 = std::chrono::steady_clock::now();
        Trees t = synthesize_ex(f, nm, m, Options{}, &info);
        // planted faults for the sweep's own checks: a dropped device (verifier), a parallel copy (size check)
        if (m == Method::KMap && plant == "drop") t.devices.pop_back();
        if (m == Method::KMap && plant == "pad") t.devices.push_back(t.devices.front());
        std::string why;
        bool ok = verify(t, f, &why);
        auto& st = s.by[method_name(m)];
        st.secs += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        if (!ok) {
          if (++failures <= 10) std::cerr << "FAIL " << method_name(m) << " n=" << n << " f=0x" << std::hex << bits << std::dec << ": " << why << "\n";
        }
        ++st.count;
        st.ok += ok;
        st.dev += t.devices.size();
        st.lev += t.levels;
        st.maxdev = std::max<long>(st.maxdev, t.devices.size());
        st.maxlev = std::max<long>(st.maxlev, t.levels);
        st.fallback += info.used_disjoint;
        if (m != Method::Disjoint) {
          auto& d = got["disjoint"];
          if (t.devices.size() > d.devices.size()) {
            if (++failures <= 10) std::cerr << "FAIL " << method_name(m) << " has more devices than disjoint, f=0x" << std::hex << bits << std::dec << "\n";
          }
          st.fewer += t.devices.size() < d.devices.size();
          st.deeper += t.levels > d.levels;
        }
        got[method_name(m)] = t;
      }
      s.tab_vs_kmap_more += got["tabular"].devices.size() > got["kmap"].devices.size();
      s.tab_vs_kmap_less += got["tabular"].devices.size() < got["kmap"].devices.size();
    }
    sets.push_back(s);
  }
  std::ostringstream o;
  o << "| functions | method | verified by the switch-network check | mean devices | max devices | mean levels | max levels | fewer devices than disjoint | more levels than disjoint | disjoint kept | time (s) |\n";
  o << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& s : sets)
    for (const char* m : {"disjoint", "kmap", "tabular"}) {
      if (!s.by.count(m)) continue;
      auto& st = s.by[m];
      char buf[512];
      bool dis = !strcmp(m, "disjoint");
      snprintf(buf, sizeof buf, "| %s | %s | %ld of %ld | %.3f | %ld | %.3f | %ld | %s | %s | %s | %.2f |\n", s.label.c_str(), m, st.ok, st.count,
               double(st.dev) / st.count, st.maxdev, double(st.lev) / st.count, st.maxlev,
               dis ? "-" : std::to_string(st.fewer).c_str(), dis ? "-" : std::to_string(st.deeper).c_str(),
               dis ? "-" : std::to_string(st.fallback).c_str(), st.secs);
      o << buf;
    }
  if (only.empty()) o << "\n| functions | tabular more devices than kmap | tabular fewer than kmap |\n|---|---|---|\n";
  if (only.empty())
    for (auto& s : sets) o << "| " << s.label << " | " << s.tab_vs_kmap_more << " | " << s.tab_vs_kmap_less << " |\n";
  std::cout << o.str();
  std::cout << (failures ? "FAILURES: " + std::to_string(failures) : std::string("all verified, shared <= disjoint everywhere")) << "\n";
  if (!report.empty()) {
    std::ofstream r(report);
    if (!r) { std::cerr << "imslice_synth_sweep: error: cannot write " << report << "\n"; return 2; }
    r << o.str();
  }
  return failures ? 1 : 0;
}
