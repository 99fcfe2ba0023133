// Reader for tech/*.tech (rules, layers, slice template), shared by every C++ stage.
// Same format as tech/tech.py: "NAME VALUE... # comment". Unknown names throw, naming the file.
#pragma once
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace imslice::tech {

#ifndef IMSLICE_TECH_DIR
#error "IMSLICE_TECH_DIR must be defined by the build"
#endif

class Table {
 public:
  explicit Table(const std::string& file) : file_(std::string(IMSLICE_TECH_DIR) + "/" + file) {
    std::ifstream in(file_);
    if (!in) throw std::runtime_error(file_ + ": cannot open");
    std::string raw;
    int lineno = 0;
    while (std::getline(in, raw)) {
      ++lineno;
      std::string line = raw.substr(0, raw.find('#'));
      std::istringstream ss(line);
      std::string key, v;
      if (!(ss >> key)) continue;
      std::vector<std::string> vals;
      while (ss >> v) vals.push_back(v);
      if (vals.empty()) throw std::runtime_error(file_ + ":" + std::to_string(lineno) + ": '" + key + "' has no value");
      if (rows_.count(key)) throw std::runtime_error(file_ + ":" + std::to_string(lineno) + ": '" + key + "' defined twice");
      rows_[key] = vals;
    }
  }
  const std::vector<std::string>& at(const std::string& key) const {
    auto it = rows_.find(key);
    if (it == rows_.end()) throw std::runtime_error(file_ + ": no entry named '" + key + "'");
    return it->second;
  }
  double num(const std::string& key) const { return std::stod(at(key).at(0)); }
  std::string str(const std::string& key) const { return at(key).at(0); }

 private:
  std::string file_;
  std::map<std::string, std::vector<std::string>> rows_;
};

inline const Table& rules() { static Table t("sg13g2_rules.tech"); return t; }
inline const Table& layers() { static Table t("layers.tech"); return t; }
inline const Table& slice() { static Table t("slice_template.tech"); return t; }

inline double rule(const std::string& name) { return rules().num(name); }
inline double slice_num(const std::string& name) { return slice().num(name); }

}  // namespace imslice::tech
