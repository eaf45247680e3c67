// The simulation corners of the trainer and benches, read from the project's specification (spec/scint.yaml,
// its `corners:` mapping): a short name "tt" / "ss" / "ff" is the corner whose kit model section is mos_tt /
// mos_ss / mos_ff, so no voltage or temperature is typed here. Only the flow-mapping form the file uses is read
// (`  typ: {model: mos_tt, vdd: 1.20, temp: 25, liberty: ...}`); anything else under `corners:` is an error naming
// FILE:LINE. The benches' transient settings come from its `transient:` block.
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "geom/error.h"
#include "train/ngspice.h"

namespace fs = std::filesystem;

namespace sv::train {

// $SCINT_SPEC, else spec/scint.yaml in the working directory or the nearest parent that has one
static std::string spec_path() {
  if (const char* e = std::getenv("SCINT_SPEC"); e && *e) return e;
  for (fs::path d = fs::current_path(); !d.empty(); d = d.parent_path()) {
    if (fs::exists(d / "spec" / "scint.yaml")) return (d / "spec" / "scint.yaml").string();
    if (d == d.parent_path()) break;
  }
  throw Error("spec/scint.yaml not found from " + fs::current_path().string() + " upwards (set SCINT_SPEC)");
}

static std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

// The indented lines of the top-level block `name:` of a specification file, with their line numbers (comments and
// blank lines left out); `head` is the block's own line, 0 when the file has no such block.
struct SpecBlock {
  int head = 0;
  std::vector<std::pair<int, std::string>> lines;
};
static SpecBlock spec_block(const std::string& path, const std::string& name) {
  std::ifstream in(path);
  if (!in) throw Error(path + ":1: cannot read the specification");
  SpecBlock b;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    std::string t = trim(line);
    if (t.empty() || t[0] == '#') continue;
    if (line[0] != ' ' && line[0] != '\t') {
      if (b.head) break;
      if (t.rfind(name + ":", 0) == 0) b.head = n;
      continue;
    }
    if (b.head) b.lines.push_back({n, line});
  }
  return b;
}

std::vector<SpecCorner> spec_corners(const std::string& path) {
  std::vector<SpecCorner> out;
  static const std::regex entry(R"(^\s+(\w+):\s*\{(.*)\}\s*(#.*)?$)");
  for (const auto& [n, line] : spec_block(path, "corners").lines) {
    std::smatch m;
    if (!std::regex_match(line, m, entry))
      throw Error(path + ":" + std::to_string(n) + ": a corner is 'name: {model: .., vdd: .., temp: ..}'");
    SpecCorner c;
    c.name = m[1];
    std::stringstream fields(m[2].str());
    std::string f;
    while (std::getline(fields, f, ',')) {
      auto colon = f.find(':');
      if (colon == std::string::npos) throw Error(path + ":" + std::to_string(n) + ": '" + trim(f) + "' is not key: value");
      std::string k = trim(f.substr(0, colon)), v = trim(f.substr(colon + 1));
      try {
        if (k == "model") c.model = v;
        else if (k == "vdd") c.vdd = std::stod(v);
        else if (k == "temp") c.temp = std::stod(v);
      } catch (const std::exception&) {
        throw Error(path + ":" + std::to_string(n) + ": " + k + " '" + v + "' is not a number");
      }
    }
    if (c.model.empty() || c.vdd <= 0) throw Error(path + ":" + std::to_string(n) + ": corner '" + c.name + "' lacks model or vdd");
    out.push_back(c);
  }
  if (out.empty()) throw Error(path + ":1: no corners");
  return out;
}

// The `transient:` block: `  key: value` lines (a value may be quoted), method and maxstep_ps required.
Transient spec_transient(const std::string& path) {
  Transient t;
  static const std::regex kv(R"re(^\s+(\w+):\s*("([^"]*)"|[^#\s]+)\s*(#.*)?$)re");
  const SpecBlock b = spec_block(path, "transient");
  for (const auto& [n, line] : b.lines) {
    std::smatch m;
    if (!std::regex_match(line, m, kv)) throw Error(path + ":" + std::to_string(n) + ": a transient setting is 'key: value'");
    std::string k = m[1], v = m[3].matched ? m[3].str() : m[2].str();
    if (k == "method") {
      if (!transient_method_ok(v)) throw Error(path + ":" + std::to_string(n) + ": method '" + v + "' is not gear or trap");
      t.method = v;
    } else if (k == "maxstep_ps") {
      try { t.maxstep_ps = std::stod(v); } catch (const std::exception&) { t.maxstep_ps = 0; }
      if (t.maxstep_ps <= 0) throw Error(path + ":" + std::to_string(n) + ": maxstep_ps '" + v + "' is not a step > 0");
    } else if (k == "options") {
      t.options = v;
    } else {
      throw Error(path + ":" + std::to_string(n) + ": unknown transient setting '" + k + "' (method, maxstep_ps, options)");
    }
  }
  if (!b.head) throw Error(path + ":1: no transient: block (the benches' ngspice settings)");
  if (t.method.empty() || t.maxstep_ps <= 0) throw Error(path + ":" + std::to_string(b.head) + ": transient: needs method and maxstep_ps");
  return t;
}

bool transient_method_ok(const std::string& m) { return m == "gear" || m == "trap"; }

const Transient& default_transient() {
  static const Transient t = spec_transient(spec_path());
  return t;
}

std::string Transient::options_line() const {
  return ".options method=" + method + (options.empty() ? "" : " " + options);
}

Corner parse_corner(const std::string& s) {
  std::smatch m;
  static const std::regex re(R"((mos_\w+):([0-9.]+):(-?[0-9.]+))");
  if (std::regex_match(s, m, re)) return {s, m[1], std::stod(m[2]), std::stod(m[3])};
  static const std::regex shortname(R"([a-z]{2})");
  if (std::regex_match(s, shortname)) {
    std::string path = spec_path();
    for (const auto& c : spec_corners(path))
      if (c.model == "mos_" + s) return {s, c.model, c.vdd, c.temp};
    throw Error("unknown corner '" + s + "': no corner of " + path + " has model mos_" + s);
  }
  throw Error("unknown corner '" + s + "' (tt, ss, ff: the corners of spec/scint.yaml by model section, or "
              "LIB:VDD:TEMP: a model section of the kit, a supply in V and a temperature in C)");
}

}  // namespace sv::train
