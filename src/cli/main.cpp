// scint-vote: one command line, one subcommand per pipeline stage.
#include <cstring>
#include <iostream>
#include <string>

#include "cli/commands.h"
#include "geom/error.h"

namespace {
struct Sub {
  const char* name;
  int (*fn)(int, char**);
  const char* help;
};
const Sub kSubs[] = {
    {"lef", sv::cmd_lef, "lef -o OUT.lef CELL.scell...   library LEF from the generated layouts"},
    {"place", sv::cmd_place, "place CELL --floorplan F [--cdl F.cdl] [-o OUT.scell]   symbolic placement from a schematic"},
    {"layout", sv::cmd_layout, "layout CELL|--desc F.scell [-o OUT.gds] [--cells DIR] [--debug-grid] [--dump F] [-v]   generate a cell's GDS"},
    {"schematic", sv::cmd_schematic, "schematic CELL [-o OUT.cdl] [--spice]   threshold flip-flop schematic from fingers.txt"},
    {"bench", sv::cmd_bench, "bench CELL [--corners tt,ss,ff]   ngspice truth table and clk->Y delay"},
    {"train", sv::cmd_train, "train CELL [--corners tt,ss] [--robust] [--write]   perceptron finger training"},
    {"window", sv::cmd_window, "window CELL [--fingers F] [--fingers-out F]   centre the trim codes in their window"},
};

void usage() {
  std::cerr << "usage: scint-vote SUBCOMMAND ...\n";
  for (const auto& s : kSubs) std::cerr << "  " << s.help << "\n";
}
}  // namespace

int main(int argc, char** argv) {
  if (argc < 2 || !std::strcmp(argv[1], "-h") || !std::strcmp(argv[1], "--help")) {
    usage();
    return argc < 2 ? 2 : 0;
  }
  for (const auto& s : kSubs) {
    if (std::string(argv[1]) != s.name) continue;
    try {
      return s.fn(argc - 2, argv + 2);
    } catch (const sv::Error& e) {
      std::cerr << "scint-vote " << s.name << ": error: " << e.what() << "\n";
      return 1;
    } catch (const std::exception& e) {
      std::cerr << "scint-vote " << s.name << ": internal error: " << e.what() << "\n";
      return 3;
    }
  }
  std::cerr << "scint-vote: unknown subcommand '" << argv[1] << "'\n";
  usage();
  return 2;
}
