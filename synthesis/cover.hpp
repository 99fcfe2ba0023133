// Cubes, prime implicants and minimal covers on a small map (m <= 6 variables, cells as bits of a uint64).
#pragma once
#include <cstdint>
#include <vector>

namespace imslice::synth::cover {

struct Cube {
  uint32_t mask = 0, val = 0;  // variable j is a literal iff mask bit j; its polarity is val bit j
  bool operator==(const Cube& o) const { return mask == o.mask && val == o.val; }
  bool operator<(const Cube& o) const { return mask != o.mask ? mask < o.mask : val < o.val; }
};

uint64_t cells_of(const Cube& c, int m);  // the set of cells a cube covers
int literals(const Cube& c);

// K-map method: every rectangular loop (cube) inside the cell set, keep the maximal ones.
std::vector<Cube> kmap_primes(uint64_t cells, int m);
// Tabular method: Quine-McCluskey merging, column by column (cubes grouped by number of ones).
std::vector<Cube> tabular_primes(uint64_t cells, int m);

// All minimum-cardinality covers of `cells` by `primes` (up to `cap` of them), by branch and bound.
std::vector<std::vector<int>> min_covers_bb(uint64_t cells, int m, const std::vector<Cube>& primes, int cap);
// Tabular cover: essential primes from the prime chart, then Petrick's method on the cyclic core.
std::vector<std::vector<int>> min_covers_petrick(uint64_t cells, int m, const std::vector<Cube>& primes, int cap);

}  // namespace imslice::synth::cover
