// Input forms for the CLI: Boolean expressions, hex truth tables, minterm lists.
// Expression grammar (lowest to highest precedence):
//   or  := xor (('+' | '|') xor)*      xor := and ('^' and)*
//   and := unary (('&' | '*' | '.' | juxtaposition) unary)*
//   unary := ('!' | '~') unary | atom "'"*      atom := VAR | '0' | '1' | '(' or ')'
// A variable is one letter followed by optional digits: "ab" is a AND b, "x1x2" is x1 AND x2.
#include <algorithm>
#include <cctype>
#include <functional>
#include <map>
#include <sstream>

#include "synthesis/synth.hpp"

namespace imslice::synth {

namespace {
using Fn = std::function<bool(const std::map<std::string, bool>&)>;

struct Parser {
  std::string s;
  size_t i = 0;
  std::vector<std::string> seen;
  void ws() { while (i < s.size() && isspace((unsigned char)s[i])) ++i; }
  [[noreturn]] void err(const std::string& what) {
    throw SynthError("cannot parse expression '" + s + "': " + what + " at column " + std::to_string(i + 1));
  }
  Fn parse_or() {
    Fn a = parse_xor();
    for (ws(); i < s.size() && (s[i] == '+' || s[i] == '|'); ws()) {
      ++i;
      Fn b = parse_xor();
      a = [a, b](auto& v) { return a(v) || b(v); };
    }
    return a;
  }
  Fn parse_xor() {
    Fn a = parse_and();
    for (ws(); i < s.size() && s[i] == '^'; ws()) {
      ++i;
      Fn b = parse_and();
      a = [a, b](auto& v) { return a(v) != b(v); };
    }
    return a;
  }
  bool starts_unary() {
    ws();
    if (i >= s.size()) return false;
    char c = s[i];
    return isalpha((unsigned char)c) || c == '(' || c == '!' || c == '~' || c == '0' || c == '1';
  }
  Fn parse_and() {
    Fn a = parse_unary();
    for (;;) {
      ws();
      if (i < s.size() && (s[i] == '&' || s[i] == '*' || s[i] == '.')) {
        ++i;
      } else if (!starts_unary()) {
        break;
      }
      Fn b = parse_unary();
      a = [a, b](auto& v) { return a(v) && b(v); };
    }
    return a;
  }
  Fn parse_unary() {
    ws();
    if (i < s.size() && (s[i] == '!' || s[i] == '~')) {
      ++i;
      Fn a = parse_unary();
      return [a](auto& v) { return !a(v); };
    }
    Fn a = parse_atom();
    for (ws(); i < s.size() && s[i] == '\''; ws()) {
      ++i;
      a = [a](auto& v) { return !a(v); };
    }
    return a;
  }
  Fn parse_atom() {
    ws();
    if (i >= s.size()) err("unexpected end");
    char c = s[i];
    if (c == '(') {
      ++i;
      Fn a = parse_or();
      ws();
      if (i >= s.size() || s[i] != ')') err("missing ')'");
      ++i;
      return a;
    }
    if (c == '0' || c == '1') {
      ++i;
      bool k = c == '1';
      return [k](auto&) { return k; };
    }
    if (isalpha((unsigned char)c)) {
      size_t j = i + 1;
      while (j < s.size() && isdigit((unsigned char)s[j])) ++j;
      std::string name = s.substr(i, j - i);
      i = j;
      if (std::find(seen.begin(), seen.end(), name) == seen.end()) seen.push_back(name);
      return [name](auto& v) { return v.at(name); };
    }
    err(std::string("unexpected character '") + c + "'");
  }
};

bool natural_less(const std::string& a, const std::string& b) {
  auto split = [](const std::string& s) {
    size_t k = 0;
    while (k < s.size() && !isdigit((unsigned char)s[k])) ++k;
    return std::make_pair(s.substr(0, k), k < s.size() ? std::stol(s.substr(k)) : -1L);
  };
  return split(a) < split(b);
}

std::vector<std::string> default_names(int n) {
  std::vector<std::string> v;
  for (int i = 0; i < n; ++i) v.push_back(std::string(1, char('a' + i)));
  return v;
}

void check_vars(const std::vector<std::string>& vars) {
  if (vars.size() > 6) throw SynthError(std::to_string(vars.size()) + " inputs given; at most 6 are supported");
  for (size_t i = 0; i < vars.size(); ++i) {
    auto& v = vars[i];
    bool okname = !v.empty() && isalpha((unsigned char)v[0]) &&
                  std::all_of(v.begin() + 1, v.end(), [](char c) { return isdigit((unsigned char)c); });
    if (!okname) throw SynthError("bad variable name '" + v + "' (one letter, then optional digits)");
    if (std::find(vars.begin(), vars.begin() + i, v) != vars.begin() + i) throw SynthError("variable '" + v + "' listed twice");
  }
}

Function finish(std::vector<bool> truth, std::vector<std::string> names) {
  bool any1 = std::count(truth.begin(), truth.end(), true) > 0, any0 = std::count(truth.begin(), truth.end(), false) > 0;
  if (!any1 || !any0) throw SynthError(std::string("constant function (always ") + (any1 ? "1" : "0") + "): it has no trees");
  return {truth, names};
}

std::vector<std::string> names_for(int n, const std::vector<std::string>& vars) {
  if (vars.empty()) return default_names(n);
  check_vars(vars);
  if ((int)vars.size() != n)
    throw SynthError(std::to_string(vars.size()) + " variable names given for " + std::to_string(n) + " inputs");
  return vars;
}
}  // namespace

Function parse_expr(const std::string& expr, const std::vector<std::string>& vars) {
  Parser p;
  p.s = expr;
  p.ws();
  if (p.i >= expr.size()) throw SynthError("empty expression");
  Fn f = p.parse_or();
  p.ws();
  if (p.i != expr.size()) p.err(std::string("unexpected character '") + expr[p.i] + "'");
  std::vector<std::string> names = vars;
  if (names.empty()) {
    names = p.seen;
    std::sort(names.begin(), names.end(), natural_less);
  } else {
    check_vars(names);
    for (auto& s : p.seen)
      if (std::find(names.begin(), names.end(), s) == names.end())
        throw SynthError("unknown variable '" + s + "' (not in --vars)");
  }
  if (names.size() > 6) throw SynthError("expression has " + std::to_string(names.size()) + " inputs; at most 6 are supported");
  if (names.empty()) throw SynthError("constant function (no variables): it has no trees");
  int n = names.size();
  std::vector<bool> truth(size_t(1) << n);
  std::map<std::string, bool> v;
  for (size_t x = 0; x < truth.size(); ++x) {
    for (int k = 0; k < n; ++k) v[names[k]] = x >> k & 1;
    truth[x] = f(v);
  }
  return finish(truth, names);
}

Function parse_truth_hex(const std::string& hex0, int nvars, const std::vector<std::string>& vars) {
  std::string hex = hex0;
  if (hex.size() > 2 && hex[0] == '0' && (hex[1] == 'x' || hex[1] == 'X')) hex = hex.substr(2);
  if (hex.empty()) throw SynthError("empty truth table");
  for (char c : hex)
    if (!isxdigit((unsigned char)c)) throw SynthError(std::string("truth table '") + hex0 + "' has a non-hex character '" + c + "'");
  if (nvars < 0 && !vars.empty()) nvars = vars.size();
  if (nvars < 0) {
    size_t bits = hex.size() * 4;
    nvars = 0;
    while ((size_t(1) << nvars) < bits) ++nvars;
    if ((size_t(1) << nvars) != bits)
      throw SynthError("truth table of " + std::to_string(hex.size()) + " hex digits is not 2^n bits; give --nvars");
  }
  if (nvars < 1 || nvars > 6) throw SynthError("truth table needs " + std::to_string(nvars) + " inputs; 1 to 6 are supported");
  size_t n2 = size_t(1) << nvars;
  std::vector<bool> truth(n2);
  for (size_t d = 0; d < hex.size(); ++d) {  // last digit holds minterms 0..3
    int v = std::stoi(std::string(1, hex[hex.size() - 1 - d]), nullptr, 16);
    for (int b = 0; b < 4; ++b)
      if (v >> b & 1) {
        size_t x = d * 4 + b;
        if (x >= n2) throw SynthError("truth table '" + hex0 + "' sets minterm " + std::to_string(x) + " beyond 2^" + std::to_string(nvars));
        truth[x] = true;
      }
  }
  return finish(truth, names_for(nvars, vars));
}

Function parse_minterms(const std::string& list, int nvars, const std::vector<std::string>& vars) {
  std::vector<long> ms;
  std::string tok;
  std::stringstream ss(list);
  while (std::getline(ss, tok, ',')) {
    tok.erase(std::remove_if(tok.begin(), tok.end(), [](char c) { return isspace((unsigned char)c); }), tok.end());
    if (tok.empty()) continue;
    if (!std::all_of(tok.begin(), tok.end(), [](char c) { return isdigit((unsigned char)c); }) || tok.size() > 6)
      throw SynthError("minterm list: '" + tok + "' is not a minterm number");
    ms.push_back(std::stol(tok));
  }
  if (ms.empty()) throw SynthError("constant function (no minterms): it has no trees");
  if (nvars < 0 && !vars.empty()) nvars = vars.size();
  long mx = *std::max_element(ms.begin(), ms.end());
  if (nvars < 0) {
    nvars = 1;
    while ((1L << nvars) <= mx) ++nvars;
  }
  if (nvars < 1 || nvars > 6) throw SynthError("minterm list needs " + std::to_string(nvars) + " inputs; 1 to 6 are supported");
  if (mx >= (1L << nvars)) throw SynthError("minterm " + std::to_string(mx) + " does not fit " + std::to_string(nvars) + " inputs");
  std::vector<bool> truth(size_t(1) << nvars);
  for (long x : ms) truth[x] = true;
  return finish(truth, names_for(nvars, vars));
}

}  // namespace imslice::synth
