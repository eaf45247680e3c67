#include "train/ngspice.h"

#include <sched.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <map>
#include <mutex>
#include <chrono>
#include <exception>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <thread>

#include <unistd.h>

#include "geom/error.h"
#include "train/schematic.h"

namespace fs = std::filesystem;

namespace sv::train {

int usable_cores() {
  cpu_set_t set;
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  return int(std::max(1u, std::thread::hardware_concurrency()));
}

std::vector<Corner> parse_corners(const std::string& list) {
  std::vector<Corner> v;
  std::stringstream ss(list);
  std::string item;
  while (std::getline(ss, item, ','))
    if (!item.empty()) v.push_back(parse_corner(item));
  if (v.empty()) throw Error("no corner given");
  return v;
}

static std::string pdk_tech() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set (the IHP SG13G2 model library is needed)");
  return std::string(root) + "/ihp-sg13g2/libs.tech/ngspice";
}

void check_model_setup() {
  std::string t = pdk_tech();
  if (!fs::exists(t + "/.spiceinit")) throw Error(t + "/.spiceinit", "missing ngspice init file of the PDK");
  if (!fs::exists(t + "/models/cornerMOSlv.lib"))
    throw Error(t + "/models/cornerMOSlv.lib", "missing MOS model library of the PDK");
  if (std::system("command -v ngspice >/dev/null 2>&1") != 0) throw Error("ngspice is not on PATH");
  setenv("PDK", "ihp-sg13g2", 1);
  // ngspice runs as one process per core: its OpenMP threads would only oversubscribe the cores.
  setenv("OMP_NUM_THREADS", "1", 0);
  setenv("OMP_WAIT_POLICY", "passive", 0);
}

// The kit's .spiceinit (it loads the OSDI models) plus `set num_threads=1`: ngspice otherwise runs two threads per
// simulation whatever OMP_NUM_THREADS says, and a job pool sized to the cores would ask for twice the cores it has.
static void copy_spiceinit(const std::string& dir) {
  fs::copy_file(pdk_tech() + "/.spiceinit", dir + "/.spiceinit", fs::copy_options::overwrite_existing);
  std::ofstream(dir + "/.spiceinit", std::ios::app) << "\nset num_threads=1\n";
}

NgspiceSim::NgspiceSim(std::string cell, std::vector<Corner> corners, std::string workdir, int jobs)
    : cell_(std::move(cell)), dir_(std::move(workdir)), corners_(std::move(corners)), jobs_(jobs) {
  check_model_setup();
  // A private directory per process: two runs on the same cell (e.g. `make` and `make test`) must not overwrite
  // each other's decks. Every deck is self-contained (the cell subcircuit is inlined), so a result depends only
  // on the fingers, the corner and the minterm - never on --jobs, scheduling or machine load.
  dir_ += "/run-" + std::to_string(::getpid());
  fs::remove_all(dir_);
  fs::create_directories(dir_);
  copy_spiceinit(dir_);
  if (jobs_ < 1) jobs_ = usable_cores();
}

NgspiceSim::~NgspiceSim() {
  // Keep the decks and logs when leaving by an error (the message names a log) or when SV_KEEP_SIM is set.
  if (std::uncaught_exceptions() == 0 && !std::getenv("SV_KEEP_SIM")) {
    std::error_code ec;
    fs::remove_all(dir_, ec);
  }
}

namespace {
// Clock period of every bench: 2 ns (500 MHz), a 1 ns evaluation half-period. The detector read-out this cell
// serves clocks at tens of MHz; 1 ns halves left the post-layout sense amplifier no time to settle at ss.
constexpr double kPeriod = 2e-9;

// Input driver: the kit's sg13g2_inv_1 device sizes.
const char* kDriver =
    ".subckt drv Y A VDD VSS\n"
    "XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
    ".ends\n";
// The ideal driver (the Liberty's convention, flow/liberty/char.py): an inverting source without output resistance,
// so the pins keep their ramps when the leg sources fall at the clock edge and couple into the leg gates.
const char* kIdealDriver =
    ".subckt drv Y A VDD VSS\n"
    "BD Y VSS V=V(VDD,VSS)-V(A,VSS)\n"
    ".ends\n";


// Runs `ngspice -b` on every deck in parallel; returns each deck's stdout.
std::vector<std::string> run_pool(const std::string& dir, const std::vector<std::string>& decks, int jobs,
                                  const std::string& prefix = "d") {
  std::vector<std::string> out(decks.size());
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t i; (i = next++) < decks.size();) {
      std::string base = prefix + std::to_string(i);
      {
        std::ofstream f(dir + "/" + base + ".cir");
        f << decks[i];
      }
      std::string cmd = "cd '" + dir + "' && ngspice -b " + base + ".cir > " + base + ".log 2>&1";
      int rc = std::system(cmd.c_str());
      std::ifstream in(dir + "/" + base + ".log");
      std::stringstream ss;
      ss << in.rdbuf();
      out[i] = ss.str();
      if (rc != 0) out[i] += "\n#EXIT " + std::to_string(rc) + "\n";
    }
  };
  std::vector<std::thread> th;
  for (int k = 0; k < std::min<int>(jobs, int(decks.size())); ++k) th.emplace_back(worker);
  for (auto& t : th) t.join();
  return out;
}

}  // namespace

const char* driver_subckt(const std::string& drive) {
  if (drive == "inv1") return kDriver;
  if (drive == "ideal") return kIdealDriver;
  throw Error("input drive '" + drive + "' is not inv1 or ideal");
}

namespace {
bool meas(const std::string& log, const std::string& name, double& v) {
  std::regex re("\\n" + name + R"(\s*=\s*([-+0-9.eE]+))");
  std::smatch m;
  if (!std::regex_search(log, m, re)) return false;
  v = std::stod(m[1]);
  return true;
}

// The minterm's result from its two evaluations: the value both gave, or the wrong value if they differ.
int eval_and_hold(bool yeval, bool yhold, int expected) { return yeval == yhold ? int(yeval) : 1 - expected; }

int init_minterm(const Table& expect, int m) {
  // A minterm of the opposite class, preferring all-zero / all-one, so Y must switch on the evaluating edge.
  int pref = expect[m] ? 0 : kMinterms - 1;
  if (expect[pref] != expect[m]) return pref;
  for (int k = 0; k < kMinterms; ++k)
    if (expect[k] != expect[m]) return k;
  return m;
}

// A bench as a sequence of clock cycles (the input minterm of each) and the minterms it evaluates, each with its
// evaluating cycle ce: cycle ce-1 holds a minterm of the opposite class (Y must switch at ce), cycle ce+1 repeats
// the minterm (Y must hold). For one minterm this is the three-cycle bench of run_all.
struct Sequence {
  std::vector<int> cycles;
  std::vector<std::pair<int, int>> evals;  // (minterm, evaluating cycle)
};

Sequence chain_sequence(const Table& expect, const std::vector<int>& order) {
  Sequence s;
  for (int m : order) {
    // the previous cycle must be of the other class; if it is not, one initialising cycle is put in
    if (s.cycles.empty() || expect[s.cycles.back()] == expect[m]) s.cycles.push_back(init_minterm(expect, m));
    s.evals.push_back({m, int(s.cycles.size())});
    s.cycles.push_back(m);
    s.cycles.push_back(m);
  }
  return s;
}

// All minterms, off-set and on-set alternating (ascending within each class), so that each minterm's hold cycle is
// the next one's opposite-class cycle: two cycles per minterm instead of three, and one deck per sample.
std::vector<int> chain_order(const Table& expect) {
  std::vector<int> on, off, o;
  for (int m = 0; m < kMinterms; ++m) (expect[m] ? on : off).push_back(m);
  for (size_t i = 0; i < std::max(on.size(), off.size()); ++i) {
    if (i < off.size()) o.push_back(off[i]);
    if (i < on.size()) o.push_back(on[i]);
  }
  return o;
}
}  // namespace

std::vector<std::vector<MintermRun>> NgspiceSim::run_all(const Fingers& f, const Table& expect, double handicap_fF) {
  const std::string cell_sp = netlist ? netlist(f) : cell_spice(cell_, f, true);
  std::vector<std::string> decks;
  const double t1 = 0.5e-9, per = kPeriod, tr = 30e-12;
  // Minterm benches per deck (divides kMinterms). Grouping 4 saved no time in a measurement on the loaded 4-core
  // machine (bigger matrices offset the shared start-up), so every minterm runs in its own deck.
  constexpr int kGroup = 1;
  // kGroup minterm benches share one deck (one ngspice start-up per group); every bench has its own drivers and
  // nodes (suffix _<m>). The grouping is fixed (never depends on --jobs), so results are reproducible.
  // Three clock cycles: load the opposite class (init), evaluate the minterm (Y switches: yeval), evaluate it again
  // (Y must hold: yhold). The hold cycle catches a sense amplifier biased by the latch's previous state.
  const double tend = t1 + 3 * per;
  for (auto& c : corners_) {
    const double v = c.vdd;
    for (int g0 = 0; g0 < kMinterms; g0 += kGroup) {
      std::ostringstream d;
      d << "* " << cell_ << " minterms " << g0 << ".." << g0 + kGroup - 1 << " corner " << c.name << "\n";
      d << ".lib cornerMOSlv.lib " << c.lib << "\n" << cell_sp << driver_subckt(drive);
      d << ".temp " << c.temp << "\n" << tran.options_line() << "\n";
      d << "VDD vdd 0 " << v << "\n";
      d << "VCK ck0 0 PULSE(" << v << " 0 " << t1 << " " << tr << " " << tr << " " << per / 2 - tr << " " << per << ")\n";
      std::string pins;
      for (int s = 0; s < 2; ++s)
        for (size_t k = 0; k < f.trim[s].size(); ++k) {
          std::string p = std::string(s ? "TR_" : "TL_") + std::to_string(k);
          d << "V" << p << " " << p << " 0 " << ((f.code[s] >> k & 1) ? v : 0.0) << "\n";
          pins += " " + p;
        }
      for (int m = g0; m < g0 + kGroup; ++m) {
        const std::string x = "_" + std::to_string(m);
        int m0 = init_minterm(expect, m);
        // Inputs change 100 ps after the first falling CLK edge; sources are inverted, drivers invert back.
        double tc = t1 + per / 2 + 100e-12;
        std::string ins;
        for (int i = 0; i < kInputs; ++i) {
          double a0 = bit(m0, i) ? 0 : v, a1 = bit(m, i) ? 0 : v;
          d << "VI" << i << x << " in" << i << x << " 0 PWL(0 " << a0 << " " << tc << " " << a0 << " " << tc + tr << " "
            << a1 << ")\n";
          d << "XD" << i << x << " " << kInputNames[i] << x << " in" << i << x << " vdd 0 drv\n";
          ins += std::string(" ") + kInputNames[i] + x;
        }
        d << "XDCK" << x << " clk" << x << " ck0 vdd 0 drv\n";
        d << "XC" << x << ins << " clk" << x << pins << " y" << x << " vdd 0 n1" << x << " n2" << x << " " << cell_
          << "_sim\n";
        if (handicap_fF > 0) d << "CH" << x << " " << (expect[m] ? "n1" : "n2") << x << " 0 " << handicap_fF << "f\n";
        d << "CLOAD" << x << " y" << x << " 0 " << load_fF << "f\n";
        d << ".meas tran yinit" << x << " find v(y" << x << ") at=" << t1 + per - 50e-12 << "\n";
        d << ".meas tran yeval" << x << " find v(y" << x << ") at=" << t1 + 2 * per - 50e-12 << "\n";
        d << ".meas tran yhold" << x << " find v(y" << x << ") at=" << tend - 50e-12 << "\n";
        d << ".meas tran tcq" << x << " trig v(clk" << x << ") val=" << v / 2 << " td=" << t1 + per / 2 + 200e-12
          << " rise=1 targ v(y" << x << ") val=" << v / 2 << " td=" << t1 + per - 10e-12 << " cross=1\n";
      }
      d << ".tran 2p " << tend << " 0 " << tran.maxstep_ps << "p\n.end\n";
      decks.push_back(d.str());
    }
  }
  // a deck run before in this process is not run again (its log is kept in logs_)
  const int net_id = netlists_.emplace(cell_sp, int(netlists_.size())).first->second;
  std::vector<std::string> keys(decks.size()), todo;
  std::vector<size_t> todo_of(decks.size(), SIZE_MAX);
  for (size_t i = 0; i < decks.size(); ++i) {
    const size_t at = decks[i].find(cell_sp);
    keys[i] = decks[i];
    if (at != std::string::npos) keys[i].replace(at, cell_sp.size(), "#netlist " + std::to_string(net_id) + "\n");
    if (logs_.count(keys[i])) continue;
    todo_of[i] = todo.size();
    todo.push_back(decks[i]);
  }
  auto t0 = std::chrono::steady_clock::now();
  auto ran = run_pool(dir_, todo, jobs_);
  sim_wall += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::vector<std::string> logs(decks.size());
  for (size_t i = 0; i < decks.size(); ++i) {
    if (todo_of[i] != SIZE_MAX) {
      logs[i] = ran[todo_of[i]];
      // a failed run is not kept: the error below names its log, and a later call runs it again
      if (logs[i].find("#EXIT") == std::string::npos) logs_[keys[i]] = logs[i];
    } else {
      logs[i] = logs_.at(keys[i]);
    }
  }
  const long per_deck = long(corners_.size()) * kMinterms / long(decks.size());
  sims += long(todo.size()) * per_deck;
  sims_reused += long(decks.size() - todo.size()) * per_deck;
  decks_run += long(todo.size());
  std::vector<std::vector<MintermRun>> res(corners_.size(), std::vector<MintermRun>(kMinterms));
  const int per_corner = kMinterms / kGroup;
  for (size_t c = 0; c < corners_.size(); ++c)
    for (int m = 0; m < kMinterms; ++m) {
      const size_t di = c * per_corner + m / kGroup;
      const std::string& log = logs[di];
      const std::string x = "_" + std::to_string(m);
      double yi, ye, yh, tcq;
      auto& r = res[c][m];
      if (!meas(log, "yinit" + x, yi) || !meas(log, "yeval" + x, ye) || !meas(log, "yhold" + x, yh)) {
        if (log.find("#EXIT") != std::string::npos)
          throw Error(dir_ + "/d" + std::to_string(todo_of[di]) + ".log",
                      "ngspice failed (model library or deck problem): " + log.substr(0, 600));
        continue;
      }
      double v = corners_[c].vdd;
      int m0 = init_minterm(expect, m);
      r.init_ok = (yi > v / 2) == bool(expect[m0]);
      r.y = r.init_ok ? eval_and_hold(ye > v / 2, yh > v / 2, expect[m]) : -1;
      if (meas(log, "tcq" + x, tcq)) r.delay_ps = tcq * 1e12;
    }
  return res;
}

std::vector<Table> NgspiceSim::classify(const Fingers& f, const Table& expect, double handicap_fF) {
  auto runs = run_all(f, expect, handicap_fF);
  std::vector<Table> out(runs.size());
  for (size_t c = 0; c < runs.size(); ++c)
    for (int m = 0; m < kMinterms; ++m) out[c][m] = runs[c][m].y;
  return out;
}

void NgspiceSim::conductances(const Fingers& f, const Corner& c, std::vector<double>& gl, std::vector<double>& gr) {
  std::ostringstream d;
  d << "* " << cell_ << " network conductances, corner " << c.name << "\n";
  d << ".lib cornerMOSlv.lib " << c.lib << "\n" << network_spice(cell_, f) << ".temp " << c.temp << "\n";
  d << "VDD vdd 0 " << c.vdd << "\n";
  std::string trims;
  for (int s = 0; s < 2; ++s)
    for (size_t k = 0; k < f.trim[s].size(); ++k) trims += (f.code[s] >> k & 1) ? " vdd" : " 0";
  for (int m = 0; m < kMinterms; ++m) {
    d << "VL" << m << " tl" << m << " 0 " << c.vdd << "\nVR" << m << " tr" << m << " 0 " << c.vdd << "\n";
    d << "XN" << m << " tl" << m << " tr" << m << " 0";
    for (int i = 0; i < kInputs; ++i) d << (bit(m, i) ? " vdd" : " 0");
    for (int i = 0; i < kInputs; ++i) d << (bit(m, i) ? " 0" : " vdd");
    d << trims << " vdd 0 " << cell_ << "_net\n";
  }
  d << ".control\nop\n";
  for (int m = 0; m < kMinterms; ++m) d << "print i(vl" << m << ") i(vr" << m << ")\n";
  d << ".endc\n.end\n";
  auto logs = run_pool(dir_, {d.str()}, 1, "g");
  sims++;
  gl.assign(kMinterms, 0);
  gr.assign(kMinterms, 0);
  for (int m = 0; m < kMinterms; ++m) {
    double il, ir;
    if (!meas(logs[0], "i\\(vl" + std::to_string(m) + "\\)", il) || !meas(logs[0], "i\\(vr" + std::to_string(m) + "\\)", ir))
      throw Error(dir_ + "/g0.log", "conductance bench produced no current for minterm " + std::to_string(m));
    // Source current flows out of the + node: the network sinks -i.
    gl[m] = -il / c.vdd * 1e6;
    gr[m] = -ir / c.vdd * 1e6;
  }
}

namespace {
// Trim code pair (L, R) of one copy after moving the decision `dir` steps: +1 = one more trim finger for LIN (on
// the L bank, or one less on the R bank when L is full), -1 the reverse. False when both banks are at their end.
bool step_trim(int& l, int& r, int dir, int lmax, int rmax) {
  if (dir > 0) {
    if (r > 0) { --r; return true; }
    if (l < lmax) { ++l; return true; }
  } else {
    if (l > 0) { --l; return true; }
    if (r < rmax) { ++r; return true; }
  }
  return false;
}
}  // namespace

namespace {
// Global process variation plus mismatch. The kit has the two as separate sections of cornerMOSlv.lib: mos_tt_stat
// (gauss() process parameters, drawn once per deck, on the plain model) and mos_tt_mismatch (agauss() per device
// instance, on the mismatch model). The combined section is the kit's own statistical section with its model include
// swapped for the mismatch pair, made from the installed kit at run time into the run folder (nothing of the kit is
// committed). One sample per deck, so each sample has its own global draw and its own mismatch.
std::string write_stat_mismatch_lib(const std::string& dir, const std::string& corner_lib) {
  const std::string models = pdk_tech() + "/models", src = models + "/cornerMOSlv.lib", sec = corner_lib + "_stat";
  std::ifstream in(src);
  if (!in) throw Error(src, "cannot read the kit's MOS corner library");
  std::ostringstream out;
  bool inside = false, found = false;
  int includes = 0;
  for (std::string line; std::getline(in, line);) {
    std::string t = line;
    t.erase(0, t.find_first_not_of(" \t"));
    if (t.rfind(".LIB " + sec, 0) == 0 && t.size() == 5 + sec.size()) {
      inside = found = true;
      out << ".LIB " << sec << "_mismatch\n";
      continue;
    }
    if (!inside) continue;
    if (t.rfind(".ENDL", 0) == 0) { out << ".ENDL " << sec << "_mismatch\n"; inside = false; continue; }
    if (t == ".include sg13g2_moslv_mod.lib") {
      out << "  .include " << models << "/sg13g2_moslv_mismatch.lib\n  .include " << models << "/sg13g2_moslv_mod_mismatch.lib\n";
      ++includes;
    } else if (t.rfind(".include ", 0) == 0) {
      out << "  .include " << models << "/" << t.substr(9) << "\n";
    } else {
      out << line << "\n";
    }
  }
  if (!found) throw Error(src, "no section " + sec + " (the kit has a statistical section only for some corners)");
  if (includes != 1) throw Error(src, "section " + sec + " does not include sg13g2_moslv_mod.lib once");
  const std::string path = dir + "/stat_mismatch.lib";
  std::ofstream(path) << out.str();
  return "stat_mismatch.lib";
}
}  // namespace

McResult monte_carlo(const std::string& cell, const std::string& cell_sp, const Fingers& f, const Table& expect,
                     const McOptions& o, const std::string& workdir) {
  check_model_setup();
  std::string dir = workdir + "/run-" + std::to_string(::getpid());
  fs::remove_all(dir);
  fs::create_directories(dir);
  copy_spiceinit(dir);
  int jobs = o.jobs < 1 ? usable_cores() : o.jobs;
  if (o.copies < 1 || o.samples < 1) throw Error("monte carlo: samples and copies must be >= 1");
  if (o.trim_search < 0) throw Error("monte carlo: --trim-search must be >= 0");
  const int groups = (o.samples + o.copies - 1) / o.copies;
  const double t1 = 0.5e-9, per = kPeriod, tr = 30e-12, v = o.corner.vdd;  // as run_all
  const int lmax = (1 << f.trim[0].size()) - 1, rmax = (1 << f.trim[1].size()) - 1;
  std::string lib_file = "cornerMOSlv.lib";
  if (o.lib_suffix == "_stat_mismatch") {
    if (o.copies != 1) throw Error("monte carlo: _stat_mismatch draws the global variation once per deck: use --copies 1");
    lib_file = write_stat_mismatch_lib(dir, o.corner.lib);
  }
  McResult res;
  res.samples.assign(o.samples, McSample{});
  // Every copy has its own trim sources, so a later pass can give each sample its own code. Sources draw no
  // mismatch, and the devices stay in the same order in every pass: copy k of group g is the same sample throughout
  // (checked below: a copy whose code did not change must give the same table and delays again).
  std::vector<std::array<int, 2>> code(o.samples, std::array<int, 2>{f.code[0], f.code[1]});
  // A job is one deck: group g, evaluating the minterms of `seq` (one minterm per job, or all 32 in one chained deck).
  struct Job { int g; Sequence seq; };
  auto run_pass = [&](const std::vector<int>& todo, std::vector<McSample>& out, int pass) {
    std::vector<Job> jl;
    for (int g : todo) {
      if (o.chain) {
        jl.push_back({g, chain_sequence(expect, chain_order(expect))});
      } else {
        for (int m = 0; m < kMinterms; ++m) jl.push_back({g, chain_sequence(expect, {m})});
      }
    }
    std::vector<std::vector<double>> tinit(jl.size());
    std::atomic<size_t> next{0};
    std::atomic<int> done{0};
    std::mutex mu;
    std::string err;
    auto worker = [&]() {
      for (size_t j; (j = next++) < jl.size();) {
        const int g = jl[j].g;
        const Sequence& sq = jl[j].seq;
        const int n = std::min(o.copies, o.samples - g * o.copies);
        const int ncyc = int(sq.cycles.size());
        const double tend = t1 + ncyc * per;
        std::ostringstream d;
        d << "* " << cell << " monte carlo group " << g << " minterms";
        for (auto& e : sq.evals) d << " " << e.first;
        d << " corner " << o.corner.name << " pass " << pass << "\n";
        d << ".lib " << lib_file << " " << o.corner.lib << o.lib_suffix << "\n.options seed=" << o.base_seed + g << "\n" << o.tran.options_line();
        if (o.trtol > 0) d << " trtol=" << o.trtol;
        d << "\n" << cell_sp << kDriver << ".temp " << o.corner.temp << "\nVDD vdd 0 " << v << "\n";
        d << "VCK ck0 0 PULSE(" << v << " 0 " << t1 << " " << tr << " " << tr << " " << per / 2 - tr << " " << per
          << ")\n";
        // Inputs of cycle c (c >= 1) change 100 ps after the falling CLK edge of cycle c-1; sources are inverted,
        // drivers invert back. Shared ideal sources; every copy has its own drivers.
        for (int i = 0; i < kInputs; ++i) {
          auto level = [&](int c) { return bit(sq.cycles[c], i) ? 0.0 : v; };
          d << "VI" << i << " in" << i << " 0 PWL(0 " << level(0);
          for (int c = 1; c < ncyc; ++c) {
            if (level(c) == level(c - 1)) continue;
            const double tc = t1 + (c - 1) * per + per / 2 + 100e-12;
            d << " " << tc << " " << level(c - 1) << " " << tc + tr << " " << level(c);
          }
          d << ")\n";
        }
        for (int k = 0; k < n; ++k) {
          const std::string x = "_" + std::to_string(k);
          const auto& c = code[g * o.copies + k];
          std::string ins, pins;
          for (int s = 0; s < 2; ++s)
            for (size_t b = 0; b < f.trim[s].size(); ++b) {
              std::string p = std::string(s ? "TR_" : "TL_") + std::to_string(b) + x;
              d << "V" << p << " " << p << " 0 " << ((c[s] >> b & 1) ? v : 0.0) << "\n";
              pins += " " + p;
            }
          for (int i = 0; i < kInputs; ++i) {
            d << "XD" << i << x << " " << kInputNames[i] << x << " in" << i << " vdd 0 drv\n";
            ins += std::string(" ") + kInputNames[i] + x;
          }
          d << "XDCK" << x << " clk" << x << " ck0 vdd 0 drv\n";
          d << "XC" << x << ins << " clk" << x << pins << " y" << x << " vdd 0 n1" << x << " n2" << x << " " << cell
            << "_sim\nCLOAD" << x << " y" << x << " 0 2f\n";
          // sample identity: the time the sense node N1 or N2 first falls after the initialising edge
          d << ".meas tran tna" << x << " when v(n1" << x << ")=" << v / 2 << " fall=1 td=" << t1 << "\n";
          d << ".meas tran tnb" << x << " when v(n2" << x << ")=" << v / 2 << " fall=1 td=" << t1 << "\n";
          // per minterm: Y at the end of the cycle before (the opposite class), of the evaluation and of the hold
          for (auto [m, ce] : sq.evals) {
            const std::string y = "_m" + std::to_string(m) + x;
            d << ".meas tran yinit" << y << " find v(y" << x << ") at=" << t1 + ce * per - 50e-12 << "\n";
            d << ".meas tran yeval" << y << " find v(y" << x << ") at=" << t1 + (ce + 1) * per - 50e-12 << "\n";
            d << ".meas tran yhold" << y << " find v(y" << x << ") at=" << t1 + (ce + 2) * per - 50e-12 << "\n";
            d << ".meas tran tcq" << y << " trig v(clk" << x << ") val=" << v / 2 << " td="
              << t1 + (ce - 1) * per + per / 2 + 200e-12 << " rise=1 targ v(y" << x << ") val=" << v / 2
              << " td=" << t1 + ce * per - 10e-12 << " cross=1\n";
          }
        }
        d << ".tran " << o.tstep_ps << "p " << tend << " 0 " << o.tran.maxstep_ps << "p\n.end\n";
        const std::string base = "mc" + std::to_string(pass) + "_" + std::to_string(j);
        {
          std::ofstream of(dir + "/" + base + ".cir");
          of << d.str();
        }
        std::string cmd = "cd '" + dir + "' && ngspice -b " + base + ".cir > " + base + ".log 2>&1";
        int rc = std::system(cmd.c_str());
        std::ifstream in(dir + "/" + base + ".log");
        std::stringstream ss;
        ss << in.rdbuf();
        const std::string log = ss.str();
        std::vector<double> ti(n, -1);
        {
          std::lock_guard<std::mutex> lk(mu);
          for (int k = 0; k < n; ++k) {
            const std::string x = "_" + std::to_string(k);
            auto& smp = out[g * o.copies + k];
            double t;
            for (auto [m, ce] : sq.evals) {
              const std::string y = "_m" + std::to_string(m) + x;
              double yi, ye, yh;
              if (!meas(log, "yinit" + y, yi) || !meas(log, "yeval" + y, ye) || !meas(log, "yhold" + y, yh)) {
                if (err.empty()) err = dir + "/" + base + ".log: ngspice failed (exit " + std::to_string(rc) + ")";
                smp.y[m] = -1;
                continue;
              }
              bool init_ok = (yi > v / 2) == bool(expect[sq.cycles[ce - 1]]);
              smp.y[m] = init_ok ? eval_and_hold(ye > v / 2, yh > v / 2, expect[m]) : -1;
              // a crossing later than the evaluating cycle belongs to another cycle: Y did not switch in this one
              smp.delay[m] = meas(log, "tcq" + y, t) && t < per ? t * 1e12 : -1;
            }
            double ta = 1e9, tb = 1e9;
            if (meas(log, "tna" + x, t)) ta = t;
            if (meas(log, "tnb" + x, t)) tb = t;
            if (std::min(ta, tb) < 1e8) ti[k] = std::min(ta, tb) * 1e12;
          }
          tinit[j] = ti;
        }
        if (rc == 0 && !std::getenv("SV_KEEP_SIM")) {
          fs::remove(dir + "/" + base + ".cir");
          fs::remove(dir + "/" + base + ".log");
        }
        int dn = ++done;
        if (o.progress) o.progress(pass, dn, int(jl.size()));
      }
    };
    std::vector<std::thread> th;
    for (int k = 0; k < std::min<int>(jobs, int(jl.size())); ++k) th.emplace_back(worker);
    for (auto& t : th) t.join();
    if (!err.empty()) throw Error(err);
    res.decks += int(jl.size());
    for (const auto& jb : jl) res.sims += long(jb.seq.evals.size()) * std::min(o.copies, o.samples - jb.g * o.copies);
    // Sample identity: within a group, decks with the same initialising minterm share the first cycle exactly.
    // (A chained deck holds all minterms of its samples, so there is nothing to compare.)
    for (size_t gi = 0; gi < todo.size() && !o.chain; ++gi) {
      std::map<int, std::vector<double>> first;
      for (int m = 0; m < kMinterms; ++m) {
        const auto& ti = tinit[gi * kMinterms + m];
        auto it = first.find(init_minterm(expect, m));
        if (it == first.end()) { first[init_minterm(expect, m)] = ti; continue; }
        for (size_t k = 0; k < ti.size(); ++k)
          if (ti[k] >= 0 && it->second[k] >= 0)
            res.max_init_spread_ps = std::max(res.max_init_spread_ps, std::abs(ti[k] - it->second[k]));
      }
    }
    for (auto& s : out) {
      s.correct = 0;
      s.max_delay = -1;
      for (int m = 0; m < kMinterms; ++m) {
        s.correct += s.y[m] == expect[m];
        s.max_delay = std::max(s.max_delay, s.delay[m]);
      }
    }
  };
  auto t0 = std::chrono::steady_clock::now();
  std::vector<int> all(groups);
  for (int g = 0; g < groups; ++g) all[g] = g;
  run_pass(all, res.samples, 0);
  res.passes = 1;

  // Per-sample trim search (the trim banks' purpose: tuning after fabrication). A sample wrong only on on-set
  // minterms (LIN lost a race it should win) gets one more LIN trim step, wrong only on off-set ones one less; a
  // sample wrong on both, or sent back to a code it already had, or at the end of the banks, is not trimmable.
  if (o.trim_search > 0) {
    for (auto& s : res.samples) { s.trim_y = s.y; s.trim_delay = s.delay; s.trim_correct = s.correct;
                                  s.trim_max_delay = s.max_delay; s.trim_code = {f.code[0], f.code[1]}; }
    std::vector<std::vector<std::array<int, 2>>> tried(o.samples);
    for (int i = 0; i < o.samples; ++i) tried[i].push_back(code[i]);
    std::vector<char> open(o.samples, 1);
    for (int pass = 1; pass <= o.trim_search; ++pass) {
      std::vector<int> todo;
      for (int g = 0; g < groups; ++g) {
        bool any = false;
        for (int i = g * o.copies; i < std::min(o.samples, (g + 1) * o.copies); ++i) {
          auto& s = res.samples[i];
          if (!open[i] || s.trim_correct == kMinterms) { open[i] = 0; continue; }
          bool on_wrong = false, off_wrong = false;
          for (int m = 0; m < kMinterms; ++m)
            if (s.trim_y[m] >= 0 && s.trim_y[m] != expect[m]) (expect[m] ? on_wrong : off_wrong) = true;
          std::array<int, 2> c = code[i];
          // an unknown minterm (Y of the cycle before it was wrong: chained bench) does not decide the direction
          if (on_wrong == off_wrong || !step_trim(c[0], c[1], on_wrong ? 1 : -1, lmax, rmax) ||
              std::find(tried[i].begin(), tried[i].end(), c) != tried[i].end()) {
            open[i] = 0;
            continue;
          }
          code[i] = c;
          tried[i].push_back(c);
          any = true;
        }
        if (any) todo.push_back(g);
      }
      if (todo.empty()) break;
      std::vector<McSample> out(o.samples);
      run_pass(todo, out, pass);
      res.passes = pass + 1;
      for (int g : todo)
        for (int i = g * o.copies; i < std::min(o.samples, (g + 1) * o.copies); ++i) {
          auto& s = res.samples[i];
          const bool moved = code[i] != s.trim_code;
          if (!moved) {  // same code as its last result: the same sample must give the same result again
            if (out[i].y != s.trim_y) throw Error("monte carlo: sample " + std::to_string(i) + " changed its table "
                                                  "between passes without a trim change (sample identity lost)");
            continue;
          }
          s.trim_y = out[i].y; s.trim_delay = out[i].delay; s.trim_correct = out[i].correct;
          s.trim_max_delay = out[i].max_delay; s.trim_code = code[i];
        }
    }
  }
  res.wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (!std::getenv("SV_KEEP_SIM")) { std::error_code ec; fs::remove_all(dir, ec); }
  return res;
}

}  // namespace sv::train
