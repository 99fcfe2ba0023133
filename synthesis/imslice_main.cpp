// build/bin/imslice: one tool, one subcommand per stage. To add a stage's subcommand, add a row
// to kCommands (name, one-line help, entry taking the arguments after the subcommand name).
#include <cstring>
#include <iostream>

#include "synthesis/synth_cli.hpp"

namespace {
struct Command {
  const char* name;
  const char* help;
  int (*run)(int argc, char** argv);
};
const Command kCommands[] = {
    {"synth", "synthesise the complementary nMOS trees of a Boolean function", imslice::synth::synth_main},
};

int usage(std::ostream& o) {
  o << "usage: imslice <command> [options]   (imslice <command> --help)\ncommands:\n";
  for (auto& c : kCommands) o << "  " << c.name << "\t" << c.help << "\n";
  return 2;
}
}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) return usage(std::cerr);
  if (!strcmp(argv[1], "-h") || !strcmp(argv[1], "--help")) { usage(std::cout); return 0; }
  for (auto& c : kCommands)
    if (!strcmp(argv[1], c.name)) return c.run(argc - 2, argv + 2);
  std::cerr << "imslice: error: unknown command '" << argv[1] << "'\n";
  usage(std::cerr);
  return 2;
}
