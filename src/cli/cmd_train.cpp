// Subcommands of the threshold flip-flop stage: schematic, bench, train (docs/train.md).
#include <algorithm>
#include <chrono>
#include <map>
#include <memory>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <thread>

#include "cli/commands.h"
#include "geom/error.h"
#include "train/fingers.h"
#include "train/ngspice.h"
#include "train/perceptron.h"
#include "train/schematic.h"
#include "train/threshold.h"

namespace fs = std::filesystem;
using namespace sv::train;

namespace sv {
namespace {

struct Args {
  std::vector<std::string> pos;
  std::map<std::string, std::string> opt;
  bool has(const std::string& k) const { return opt.count(k); }
  std::string get(const std::string& k, const std::string& d) const {
    auto it = opt.find(k);
    return it == opt.end() ? d : it->second;
  }
};

Args parse(int argc, char** argv, const std::vector<std::string>& flags) {
  Args a;
  for (int i = 0; i < argc; ++i) {
    std::string s = argv[i];
    if (s.rfind("--", 0) == 0 || s == "-o") {
      std::string k = s.substr(s[1] == '-' ? 2 : 1);
      bool is_flag = std::find(flags.begin(), flags.end(), k) != flags.end();
      if (is_flag) a.opt[k] = "1";
      else if (i + 1 < argc) a.opt[k] = argv[++i];
      else throw Error("option " + s + " needs a value");
    } else {
      a.pos.push_back(s);
    }
  }
  return a;
}

std::string cell_dir(const Args& a, const std::string& cell) { return a.get("cells", "cells") + "/" + cell; }

void write_text(const std::string& path, const std::string& text) {
  if (auto p = fs::path(path).parent_path(); !p.empty()) fs::create_directories(p);
  std::ofstream o(path);
  if (!o) throw Error(path, "cannot write");
  o << text;
}

// Post-layout netlist (docs/postlayout.md): --netlist FILE (a `<cell>_sim` subcircuit, e.g. from
// flow/postlayout/extract.sh), or --post: every finger assignment is written to WORK/pex/fingers.txt, laid out and
// extracted again by flow/postlayout/extract.sh (schematic -> place -> layout -> Magic), and the result is used.
void set_netlist(const Args& a, NgspiceSim& sim, const std::string& cell, const std::string& work, long* extractions) {
  if (a.has("netlist")) {
    std::string path = a.get("netlist", "");
    std::ifstream in(path);
    if (!in) throw Error(path, "cannot read netlist");
    std::stringstream ss;
    ss << in.rdbuf();
    std::string text = ss.str();
    if (text.find(cell + "_sim") == std::string::npos) throw Error(path, "no subcircuit " + cell + "_sim");
    sim.netlist = [text](const Fingers&) { return text; };
  } else if (a.has("post")) {
    std::string pex = fs::absolute(work).string() + "/pex";
    sim.netlist = [=](const Fingers& f) {
      fs::create_directories(pex);
      std::string ff = pex + "/fingers.txt";
      write_fingers(f, ff, "fingers under evaluation (post-layout bench)");
      std::string out = pex + "/x";
      std::string cmd = "flow/postlayout/extract.sh " + cell + " '" + ff + "' '" + out + "' > '" + pex + "/extract.log' 2>&1";
      if (std::system(cmd.c_str()) != 0) throw Error(pex + "/extract.log", "post-layout extraction failed");
      if (extractions) ++*extractions;
      std::ifstream in(out + "/" + cell + "_sim.spice");
      std::stringstream ss;
      ss << in.rdbuf();
      if (ss.str().empty()) throw Error(out + "/" + cell + "_sim.spice", "empty extracted netlist");
      return ss.str();
    };
  }
}

// The reference table: from --table if given (checked to be a realisable threshold function), else the
// fingers file's 'function' record.
Table reference_table(const Args& a, Fingers& f, const std::string& where) {
  if (a.has("table")) {
    Table t = parse_table(a.get("table", ""));
    auto r = check_realizable(t, f.wmin, f.wmax);
    f.fn_w = r.w;
    f.fn_t = r.t;
    f.has_fn = true;
    return t;
  }
  if (!f.has_fn) throw Error(where, "no 'function' record and no --table given");
  for (int i = 0; i < kInputs; ++i)
    if (f.fn_w[i] < f.wmin || f.fn_w[i] > f.wmax)
      throw Error(where, std::string("function weight of ") + kInputNames[i] + " = " + std::to_string(f.fn_w[i]) +
                             " cannot fit the finger bounds [" + std::to_string(f.wmin) + "," +
                             std::to_string(f.wmax) + "]");
  Table t = threshold_table(f.fn_w, f.fn_t);
  check_realizable(t, f.wmin, f.wmax);
  return t;
}

// Threshold legs from [W;T]: G_L - G_R ~ 2*sum(w x) - sum(W) + (thrL - thrR); thrL - thrR = sum(W) - 2T + 1
// puts the decision line half-way between the last off-set and first on-set weight sums. tlff5 keeps one always-on
// finger on each side; the compact circuit none (a side without a conducting leg loses the race, and the common finger only lowers the
// relative current difference: maj3 at 1/1 took 50 fingers, at 0/0 48 with the same table, docs/arch.md "Sizing").
void init_thresholds(Fingers& f) {
  int W = 0;
  for (int x : f.fn_w) W += x;
  int d = W - 2 * f.fn_t + 1;
  const int base = f.arch == "compact" ? 0 : 1;
  f.thr[0] = base + std::max(d, 0);
  f.thr[1] = base + std::max(-d, 0);
}

// The items of a comma-separated option value ("a,b,c"), in order.
std::vector<std::string> comma_list(const std::string& v) {
  std::vector<std::string> out;
  std::stringstream ss(v);
  for (std::string it; std::getline(ss, it, ',');) out.push_back(it);
  return out;
}

std::string fmt(double v, int p = 2) {
  std::ostringstream o;
  o << std::fixed << std::setprecision(p) << v;
  return o.str();
}

struct GapInfo {
  double gap = 0, gap_norm = 0;
  int on = -1, off = -1;
};
// Gap: min over on-set of (G_L - G_R) minus max over off-set of (G_L - G_R); normalised by (G_L + G_R).
GapInfo gap_of(const Table& t, const std::vector<double>& gl, const std::vector<double>& gr) {
  GapInfo g;
  double mn = 1e300, mx = -1e300, mnn = 1e300, mxn = -1e300;
  for (int m = 0; m < kMinterms; ++m) {
    double d = gl[m] - gr[m], dn = d / (gl[m] + gr[m]);
    if (t[m]) {
      if (d < mn) mn = d, g.on = m;
      mnn = std::min(mnn, dn);
    } else {
      if (d > mx) mx = d, g.off = m;
      mxn = std::max(mxn, dn);
    }
  }
  g.gap = mn - mx;
  g.gap_norm = mnn - mxn;
  return g;
}

std::string mstr(int m) {
  std::string s;
  for (int i = 0; i < kInputs; ++i) s += bit(m, i) ? '1' : '0';
  return s;
}

std::string fingers_line(const Fingers& f) {
  std::ostringstream o;
  o << "w=[";
  for (int i = 0; i < kInputs; ++i) o << (i ? "," : "") << f.w[i];
  o << "] threshold L/R=" << f.thr[0] << "/" << f.thr[1] << " trim code L/R=" << f.code[0] << "/" << f.code[1];
  return o.str();
}

}  // namespace

int cmd_schematic(int argc, char** argv) {
  Args a = parse(argc, argv, {"spice", "sim"});
  if (a.pos.size() != 1)
    throw Error("usage: scint-vote schematic CELL [--cells DIR] [--fingers FILE (default cells/CELL/fingers.txt)] [-o FILE]\n"
                "       [--spice | --sim (SPICE subcircuit CELL_sim with the sense nodes N1 N2 as two more ports)]");
  std::string cell = a.pos[0], dir = cell_dir(a, cell);
  Fingers f = read_fingers(a.get("fingers", dir + "/fingers.txt"));
  const bool spice = a.has("spice") || a.has("sim");
  if (a.has("spice") && a.has("sim")) throw Error("schematic: --spice and --sim exclude each other");
  std::string out = a.get("o", dir + "/" + cell + (spice ? ".sp" : ".cdl"));
  write_text(out, spice ? cell_spice(cell, f, a.has("sim")) : cell_cdl(cell, f));
  std::cout << "wrote " << out << " (" << cell_devices(f).size() << " transistors)\n";
  return 0;
}

// The benches' transient settings: the specification's, with --method and --maxstep (ps) overriding them
static Transient transient_of(const Args& a) {
  Transient t = default_transient();
  if (a.has("method")) t.method = a.get("method", "");
  if (!transient_method_ok(t.method)) throw Error("--method '" + t.method + "' is not gear or trap");
  if (a.has("maxstep")) {
    try { t.maxstep_ps = std::stod(a.get("maxstep", "")); } catch (const std::exception&) { t.maxstep_ps = 0; }
    if (t.maxstep_ps <= 0) throw Error("--maxstep '" + a.get("maxstep", "") + "' is not a step > 0 (ps)");
  }
  return t;
}

// "mean M ps sigma S ps min A max B ps" of the measured (>= 0) worst-minterm delays, as mc_merge.py prints it
static std::string delay_stats(const std::vector<double>& d) {
  double mean = 0, var = 0, mn = 1e99, mx = -1;
  for (double x : d) { mean += x; mn = std::min(mn, x); mx = std::max(mx, x); }
  if (!d.empty()) mean /= d.size();
  for (double x : d) var += (x - mean) * (x - mean);
  double sd = d.size() > 1 ? std::sqrt(var / (d.size() - 1)) : 0;
  return "mean " + fmt(mean, 1) + " ps sigma " + fmt(sd, 1) + " ps min " + fmt(mn, 1) + " max " + fmt(mx, 1) + " ps";
}

// A sample's 32 outputs as the CSV writes them: 0/1, X where the bench failed
static std::string table_str(const std::array<int, kMinterms>& y) {
  std::string t;
  for (int v : y) t += v < 0 ? 'X' : char('0' + v);
  return t;
}

// Monte Carlo (bench --mc N): mismatch samples of the cell at the first corner; prints yield and clk->Y statistics.
int bench_mc(const Args& a, const std::string& cell, const Fingers& f, const Table& ref, const std::vector<Corner>& corners,
             const std::string& work) {
  McOptions o;
  o.samples = std::stoi(a.get("mc", "1000"));
  o.copies = std::stoi(a.get("copies", "50"));
  o.base_seed = unsigned(std::stoul(a.get("seed", "1")));
  o.jobs = std::stoi(a.get("jobs", "0"));
  o.corner = corners[0];
  o.lib_suffix = a.get("lib-suffix", "_mismatch");
  o.tstep_ps = std::stod(a.get("tstep", "2"));
  o.tran = transient_of(a);
  o.trtol = std::stod(a.get("trtol", "0"));
  if (o.trtol < 0) throw Error("bench: --trtol must be >= 0");
  std::string text;
  if (a.has("netlist") || a.has("post")) {
    NgspiceSim tmp(cell, corners, work, 1);
    set_netlist(a, tmp, cell, work, nullptr);
    text = tmp.netlist(f);
  } else {
    text = cell_spice(cell, f, true);
  }
  o.trim_search = std::stoi(a.get("trim-search", "0"));
  o.chain = a.has("chain");
  int last = -1, last_pass = 0;
  auto t0 = std::chrono::steady_clock::now();
  o.progress = [&](int pass, int done, int total) {
    int pct = done * 100 / total;
    if (pass != last_pass) last = -1, last_pass = pass;
    if (pct / 10 != last / 10 || done == total) {
      last = pct;
      double dt = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      std::cerr << "  mc " << cell << (pass ? " trim pass " + std::to_string(pass) : std::string()) << ": " << done
                << "/" << total << " decks (" << pct << "%), " << fmt(dt, 0) << " s\n";
    }
  };
  std::cerr << "mc " << cell << ": " << o.samples << " samples at " << o.corner.lib << o.lib_suffix << " "
            << o.corner.vdd << " V " << o.corner.temp << " C, " << o.copies << " copies per deck, seeds " << o.base_seed
            << ".." << o.base_seed + (o.samples + o.copies - 1) / o.copies - 1 << ", " << o.tran.method << " maximum step " << fmt(o.tran.maxstep_ps, 3)
            << " ps, trtol " << (o.trtol > 0 ? fmt(o.trtol, 3) : std::string("7 (ngspice default)")) << "\n";
  auto r = monte_carlo(cell, text, f, ref, o, work + "/mc");
  if (r.max_init_spread_ps > 0.5)
    throw Error("monte carlo: sample identity check failed: a copy's initialising clk->Y differs by " +
                fmt(r.max_init_spread_ps, 3) + " ps between decks of one seed");
  int good = 0;
  std::vector<double> d;
  std::array<int, kMinterms> wrong{};
  int unknown = 0;  // minterm results whose cycle before did not give the opposite class (X in the CSV table)
  for (auto& s : r.samples) {
    good += s.correct == kMinterms;
    for (int m = 0; m < kMinterms; ++m) {
      wrong[m] += s.y[m] >= 0 && s.y[m] != ref[m];
      unknown += s.y[m] < 0;
    }
    if (s.max_delay >= 0) d.push_back(s.max_delay);
  }
  if (a.has("csv")) {
    std::ostringstream c;
    const bool ts = o.trim_search > 0;
    c << "sample,seed,copy,correct,max_delay_ps,table" << (ts ? ",trim_code,trim_correct,trim_max_delay_ps,trim_table" : "")
      << "\n";
    for (size_t i = 0; i < r.samples.size(); ++i) {
      auto& s = r.samples[i];
      c << i << "," << o.base_seed + i / o.copies << "," << i % o.copies << "," << s.correct << "," << fmt(s.max_delay, 2) << ",";
      c << table_str(s.y);
      if (ts)
        c << "," << s.trim_code[0] << "/" << s.trim_code[1] << "," << s.trim_correct << "," << fmt(s.trim_max_delay, 2)
          << "," << table_str(s.trim_y);
      c << "\n";
    }
    write_text(a.get("csv", ""), c.str());
  }
  std::cout << "# mc " << cell << " " << fingers_line(f) << "\n";
  std::cout << "# mc " << o.corner.lib << o.lib_suffix << " " << o.corner.vdd << " V " << o.corner.temp << " C: yield "
            << good << "/" << r.samples.size() << " (" << fmt(100.0 * good / r.samples.size(), 1)
            << "%), worst-minterm clk->Y " << delay_stats(d) << "\n";
  std::cout << "# mc wrong samples per minterm:";
  for (int m = 0; m < kMinterms; ++m)
    if (wrong[m]) std::cout << " " << mstr(m) << "=" << wrong[m];
  std::cout << "\n";
  if (unknown) std::cout << "# mc minterm results not evaluated (the cycle before did not give the other class): " << unknown << "\n";
  if (o.trim_search > 0) {
    // yield and delay at the code each sample's search ended on; the codes that made samples correct
    int tgood = 0;
    std::vector<double> td;
    std::map<std::string, int> codes;
    for (auto& s : r.samples) {
      if (s.trim_correct == kMinterms) {
        ++tgood;
        ++codes[std::to_string(s.trim_code[0]) + "/" + std::to_string(s.trim_code[1])];
      }
      if (s.trim_max_delay >= 0) td.push_back(s.trim_max_delay);
    }
    std::cout << "# mc trim search (at most " << o.trim_search << " steps): yield " << tgood << "/" << r.samples.size()
              << " (" << fmt(100.0 * tgood / r.samples.size(), 1) << "%), worst-minterm clk->Y " << delay_stats(td) << "\n";
    std::cout << "# mc trim codes L/R of correct samples:";
    for (auto& [k, n] : codes) std::cout << " " << k << "=" << n;
    std::cout << "\n";
  }
  std::cout << "# mc " << r.decks << " decks, " << r.sims << " minterm simulations in "
            << fmt(r.wall, 1) << " s (" << fmt(r.sims / r.wall, 2)
            << " minterm simulations/s), "
            << (o.chain ? std::string("chained: one deck per sample") : "sample identity spread " + fmt(r.max_init_spread_ps, 3) + " ps")
            << ", "
            << r.passes << " pass(es)\n";
  return 0;
}

int cmd_bench(int argc, char** argv) {
  Args a = parse(argc, argv, {"post", "chain"});
  if (a.pos.size() != 1)
    throw Error("usage: scint-vote bench CELL [--corners tt,ss,ff] [--jobs N] [--handicap FF] [--table T] [--work DIR]\n"
                "       [--method gear|trap] [--maxstep PS] (default: spec/scint.yaml transient:) [--load FF (on Y, default 2)]\n"
                "       [--drive inv1|ideal (pin drivers: sg13g2_inv_1 sizes, default, or ideal sources)]\n"
                "       [--fingers FILE (default cells/CELL/fingers.txt)] [--netlist CELL_sim.spice | --post]\n"
                "       [--mc SAMPLES [--copies K] [--seed S] [--csv FILE] [--lib-suffix _mismatch] [--tstep PS] [--trtol X] [--chain]\n"
                "        [--trim-search STEPS]]");
  std::string cell = a.pos[0], dir = cell_dir(a, cell);
  Fingers f = read_fingers(a.get("fingers", dir + "/fingers.txt"));
  Table ref = reference_table(a, f, dir + "/fingers.txt");
  auto corners = parse_corners(a.get("corners", "tt"));
  std::string work = a.get("work", "build/train/" + cell + "/bench");
  if (a.has("mc")) return bench_mc(a, cell, f, ref, corners, work);
  NgspiceSim sim(cell, corners, work, std::stoi(a.get("jobs", "0")));
  sim.tran = transient_of(a);
  sim.drive = a.get("drive", "inv1");
  driver_subckt(sim.drive);  // refuses an unknown drive before any simulation
  sim.load_fF = std::stod(a.get("load", "2"));
  if (sim.load_fF <= 0) throw Error("bench: --load must be > 0 (fF on Y)");
  set_netlist(a, sim, cell, work, nullptr);
  auto t0 = std::chrono::steady_clock::now();
  auto runs = sim.run_all(f, ref, std::stod(a.get("handicap", "0")));
  double dt = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  int bad = 0;
  std::cout << "# cell " << cell << " " << fingers_line(f) << "\n# corner minterm(ABCDE) expect Y delay_ps\n";
  for (size_t c = 0; c < corners.size(); ++c) {
    double dmax = 0;
    int wrong = 0, undelayed = 0;
    for (int m = 0; m < kMinterms; ++m) {
      auto& r = runs[c][m];
      bool ok = r.y == ref[m];
      wrong += !ok;
      // Y must switch on every evaluating edge (the init cycle holds the other class): a minterm without a delay
      // (-1: Y did not cross v/2 in the measurement's window after that edge, or crossed before it) leaves the worst
      // clk->Y unknown
      undelayed += r.delay_ps < 0;
      if (r.delay_ps > dmax) dmax = r.delay_ps;
      std::cout << corners[c].name << " " << mstr(m) << " " << ref[m] << " " << (r.y < 0 ? "X" : std::to_string(r.y))
                << " " << fmt(r.delay_ps, 1) << (ok ? "" : "  WRONG") << "\n";
    }
    // the worst clk->Y is a number only when every minterm is correct and has a delay; otherwise "n/a", never the
    // largest of the others (0.0 when none has one), which would meet an upper bound on clk->Y
    std::string dstr = wrong || undelayed ? "n/a" : fmt(dmax, 1) + " ps";
    if (undelayed) dstr += " (" + std::to_string(undelayed) + " minterm(s) without a delay)";
    std::cout << "# " << corners[c].name << " (" << corners[c].lib << " " << corners[c].vdd << " V " << corners[c].temp
              << " C): " << (kMinterms - wrong) << "/32 correct, max clk->Y " << dstr << "\n";
    bad += wrong;
  }
  std::cout << "# " << sim.sims << " simulations in " << fmt(dt, 1) << " s (" << fmt(sim.sims / dt, 2) << " /s)\n";
  return bad ? 1 : 0;
}

int cmd_train(int argc, char** argv) {
  Args a = parse(argc, argv, {"robust", "write", "quiet", "post"});
  if (a.pos.size() != 1)
    throw Error(
        "usage: scint-vote train CELL [--corners tt,ss] [--jobs N] [--init file|ones] [--max-iter N] [--table T]\n"
        "       [--robust] [--steps 0.1,0.2,...] [--sweep-max-iter N] [--write] [--report FILE] [--csv FILE]\n"
        "       [--work DIR] [--quiet] [--fingers FILE] [--fingers-out FILE] [--post] [--modes batch,single,trim]\n"
        "       [--method gear|trap] [--maxstep PS] (default: spec/scint.yaml transient:)\n"
        "       [--finger-budget N (the robustness sweep keeps no solution of more fingers)]");
  auto wall0 = std::chrono::steady_clock::now();
  std::string cell = a.pos[0], dir = cell_dir(a, cell), ffile = a.get("fingers", dir + "/fingers.txt");
  Fingers f = read_fingers(ffile);
  Table ref = reference_table(a, f, ffile);
  auto corners = parse_corners(a.get("corners", "tt,ss"));
  int jobs = std::stoi(a.get("jobs", "0"));
  if (jobs <= 0) jobs = train::usable_cores();
  std::string work = a.get("work", "build/train/" + cell);
  NgspiceSim sim(cell, corners, work + "/sim", jobs);
  sim.tran = transient_of(a);
  long extractions = 0;
  set_netlist(a, sim, cell, work, &extractions);
  bool quiet = a.has("quiet");
  TrainOptions opt;
  opt.max_iter = std::stoi(a.get("max-iter", "40"));
  // --modes trim: only the trim codes move (the layout stays as it is; a finger change re-routes the cell and moves
  // its parasitics, so on the extracted netlist weights and trims do not act independently).
  std::vector<Mode> only;
  if (a.has("modes")) {
    for (const std::string& m : comma_list(a.get("modes", ""))) {
      if (m == "batch") only.push_back(Mode::kBatch);
      else if (m == "single") only.push_back(Mode::kSingle);
      else if (m == "trim") only.push_back(Mode::kTrim);
      else throw Error("--modes: unknown update mode '" + m + "' (batch, single, trim)");
    }
    opt.modes = only;
  }
  opt.log = [&](const std::string& s) {
    if (!quiet) std::cerr << "  " << s << "\n";
  };
  std::string init = a.get("init", "ones");
  Fingers start = f;
  if (init == "ones") {
    for (auto& w : start.w) w = f.wmin;
    init_thresholds(start);
    start.code[0] = start.code[1] = f.tmin;
  } else if (init != "file") {
    throw Error("--init must be 'file' or 'ones'");
  }
  std::cerr << "train " << cell << ": function " << table_string(ref) << " corners " << a.get("corners", "tt,ss")
            << ", " << jobs << " jobs, start " << fingers_line(start) << "\n";
  auto r0 = sv::train::train(start, ref, sim, opt);
  std::ostringstream rep;
  std::string rep_path = a.get("report", "");
  auto fail = [&](const TrainResult& r, const std::string& what) {
    std::ostringstream o;
    o << what << ": " << r.why << "; last fingers " << fingers_line(r.f) << "; last table(s):";
    for (size_t c = 0; c < r.out.size(); ++c) {
      o << " " << corners[c].name << "=";
      for (int v : r.out[c]) o << (v < 0 ? 'X' : char('0' + v));
    }
    o << " expected " << table_string(ref);
    throw Error(o.str());
  };
  if (!r0.converged) fail(r0, "training did not converge");
  std::cerr << "converged after " << r0.iterations << " iterations, " << r0.updates << " finger steps: "
            << fingers_line(r0.f) << "\n";

  Corner gc = corners[0];
  std::vector<double> gl0, gr0, gl1, gr1;
  sim.conductances(r0.f, gc, gl0, gr0);
  auto g0 = gap_of(ref, gl0, gr0);

  TrainResult best = r0;
  double best_c = 0;
  std::vector<std::string> sweep_rows;
  int total_iter = r0.iterations, total_updates = r0.updates;
  const int budget = std::stoi(a.get("finger-budget", "0"));
  if (budget < 0) throw Error("--finger-budget must be >= 0 (0: none)");
  // a plain solution already over the budget is kept as it is (the budget is a target, not a bound of the search):
  // the sweep could only add fingers
  const bool over = budget > 0 && total_fingers(r0.f) > budget;
  if (over)
    std::cerr << "the plain solution has " << total_fingers(r0.f) << " fingers, over the budget of " << budget
              << ": no robustness sweep\n";
  if (a.has("robust") && !over) {
    std::vector<double> steps;
    for (const std::string& it : comma_list(a.get("steps", "0.1,0.2,0.3,0.5,0.75,1,1.5,2,3,4,6,8")))
      steps.push_back(std::stod(it));
    for (double c : steps) {
      TrainOptions o2 = opt;
      o2.handicap_fF = c;
      // Warm start: the fine trim step first, then the finger rules (docs/train.md, "Robustness").
      o2.modes = only.empty() ? std::vector<Mode>{Mode::kTrim, Mode::kBatch, Mode::kSingle} : only;
      o2.max_iter = std::stoi(a.get("sweep-max-iter", "12"));
      std::cerr << "handicap " << c << " fF ...\n";
      auto r = sv::train::train(best.f, ref, sim, o2);
      total_iter += r.iterations;
      total_updates += r.updates;
      sweep_rows.push_back("| " + fmt(c, 2) + " | " + (r.converged ? "yes" : "no") + " | " +
                           std::to_string(r.iterations) + " | " + std::to_string(r.updates) + " | " +
                           fingers_line(r.f) + (r.converged ? "" : " (" + r.why + ")") + " |");
      std::cerr << "handicap " << c << " fF: " << (r.converged ? "converged" : "no convergence (" + r.why + ")")
                << " after " << r.iterations << " iterations: " << fingers_line(r.f) << "\n";
      if (!r.converged) break;
      // a finger budget (the compact circuit's target): a solution that buys robustness with more fingers than the
      // budget ends the sweep and is not kept (the handicap grows every leg alike: maj3 went to w=5 at 2 fF)
      if (budget > 0 && total_fingers(r.f) > budget) {
        std::string& row = sweep_rows.back();  // "| ... |": the note goes before the closing bar
        row = row.substr(0, row.size() - 2) + " (" + std::to_string(total_fingers(r.f)) +
              " fingers, over the finger budget " + std::to_string(budget) + ": not kept) |";
        std::cerr << "handicap " << c << " fF: " << total_fingers(r.f) << " fingers, over the budget of " << budget
                  << ": the sweep ends, the previous solution is kept\n";
        break;
      }
      best = r;
      best_c = c;
    }
  }
  sim.conductances(best.f, gc, gl1, gr1);
  auto g1 = gap_of(ref, gl1, gr1);

  // Final check of the kept solution without handicap at every corner, with delays.
  auto runs = sim.run_all(best.f, ref, 0);
  int wrong = 0;
  std::vector<double> dmax(corners.size(), 0);
  for (size_t c = 0; c < corners.size(); ++c)
    for (int m = 0; m < kMinterms; ++m) {
      wrong += runs[c][m].y != ref[m];
      dmax[c] = std::max(dmax[c], runs[c][m].delay_ps);
    }
  if (wrong) {
    TrainResult r = best;
    r.why = std::to_string(wrong) + " wrong minterm(s) in the final check";
    r.out.clear();
    for (auto& cr : runs) {
      Table t;
      for (int m = 0; m < kMinterms; ++m) t[m] = cr[m].y;
      r.out.push_back(t);
    }
    fail(r, "final check failed");
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();

  // Perceptron bound 2 n ||V*||^2 / delta^2 with delta = one finger, V* = (w_1..w_n, L side, R side) in fingers.
  double v2 = 0;
  for (int x : best.f.w) v2 += double(x) * x;
  // Trim fingers count in leg-finger units (finger_w T / finger_w N).
  for (int s = 0; s < 2; ++s)
    v2 += std::pow(best.f.thr[s] + best.f.trim_fingers(s) * best.f.finger_wt / best.f.finger_wn, 2);
  double kmax = 2.0 * kInputs * v2;

  if (a.has("csv")) {
    std::ostringstream c;
    c << "minterm,onset,gl_before,gr_before,gl_after,gr_after\n";
    for (int m = 0; m < kMinterms; ++m)
      c << mstr(m) << "," << ref[m] << "," << gl0[m] << "," << gr0[m] << "," << gl1[m] << "," << gr1[m] << "\n";
    write_text(a.get("csv", ""), c.str());
  }
  if (a.has("fingers-out"))
    write_fingers(best.f, a.get("fingers-out", ""),
                  "Trained by `scint-vote train " + cell + "`; handicap kept " + fmt(best_c, 2) + " fF.");
  if (a.has("write")) {
    write_fingers(best.f, ffile,
                  "Trained by `scint-vote train " + cell + " --corners " + a.get("corners", "tt,ss") +
                      (a.has("robust") ? " --robust" : "") + "`; handicap kept " + fmt(best_c, 1) + " fF.");
    const std::string cdl = fs::path(ffile).parent_path().string() + "/" + cell + (f.arch == "tlff5" ? "" : "_" + f.arch) + ".cdl";
    write_text(cdl, cell_cdl(cell, best.f));
    std::cerr << "wrote " << ffile << " and " << cdl << "\n";
  }

  rep << "## " << cell << "\n\n";
  rep << "Function [W;T] = [";
  for (int i = 0; i < kInputs; ++i) rep << (i ? "," : "") << f.fn_w[i];
  rep << ";" << f.fn_t << "], table `" << table_string(ref) << "` (minterm 0 = ABCDE 00000 first).\n";
  rep << "Training corners: ";
  for (auto& c : corners) rep << c.name << " (" << c.lib << ", " << c.vdd << " V, " << c.temp << " C) ";
  rep << "; " << jobs << " parallel ngspice jobs; start " << fingers_line(start) << ".\n\n";
  rep << "| quantity | value |\n|---|---|\n";
  rep << "| plain training (no handicap) | converged in " << r0.iterations << " iterations, " << r0.updates
      << " finger steps: " << fingers_line(r0.f) << " |\n";
  if (a.has("robust"))
    rep << "| largest converged handicap | " << fmt(best_c, 2) << " fF: " << fingers_line(best.f) << " |\n";
  if (budget > 0)
    rep << "| finger budget | " << budget << "; kept solution " << total_fingers(best.f) << " fingers"
        << (over ? " (the plain solution is over it: no sweep)" : "") << " |\n";
  rep << "| perceptron bound 2n||V*||^2/delta^2 (delta = 1 finger) | " << fmt(kmax, 0) << " vs " << total_updates
      << " finger steps in " << total_iter << " iterations (all trainings) |\n";
  rep << "| gap before robustness (G_L-G_R, on " << mstr(g0.on) << " vs off " << mstr(g0.off) << ") | "
      << fmt(g0.gap, 1) << " uS (normalised " << fmt(g0.gap_norm, 4) << ") |\n";
  rep << "| gap after robustness (on " << mstr(g1.on) << " vs off " << mstr(g1.off) << ") | " << fmt(g1.gap, 1)
      << " uS (normalised " << fmt(g1.gap_norm, 4) << ") |\n";
  for (size_t c = 0; c < corners.size(); ++c)
    rep << "| final table at " << corners[c].name << " | 32/32 correct, max clk->Y " << fmt(dmax[c], 1) << " ps |\n";
  rep << "| simulations | " << sim.sims << " in " << fmt(sim.sim_wall, 1) << " s of sweeps = "
      << fmt(sim.sims / sim.sim_wall, 2) << " simulations/s";
  if (sim.sims_reused)
    rep << "; " << sim.sims_reused
        << " more were decks run before in this training (as the final check repeats the last iteration), read again";
  rep << " |\n";
  rep << "| wall time, full training" << (a.has("robust") ? " with robustness sweep" : "") << " | " << fmt(wall, 1)
      << " s |\n\n";
  if (!sweep_rows.empty()) {
    rep << "Robustness sweep (handicap on N1 for on-set, N2 for off-set minterms; warm start from the previous "
           "solution):\n\n| C (fF) | converged | iterations | finger steps | fingers |\n|---|---|---|---|---|\n";
    for (auto& s : sweep_rows) rep << s << "\n";
    rep << "\n";
  }
  rep << "G_L / G_R per minterm at " << gc.name << " (uS; DC, N5B = N6B = VDD, NT = VSS):\n\n"
      << "| ABCDE | f | G_L before | G_R before | G_L after | G_R after |\n|---|---|---|---|---|---|\n";
  for (int m = 0; m < kMinterms; ++m)
    rep << "| " << mstr(m) << " | " << ref[m] << " | " << fmt(gl0[m], 1) << " | " << fmt(gr0[m], 1) << " | "
        << fmt(gl1[m], 1) << " | " << fmt(gr1[m], 1) << " |\n";
  rep << "\n";
  if (!rep_path.empty()) write_text(rep_path, rep.str());
  else std::cout << rep.str();
  std::cerr << "done in " << fmt(wall, 1) << " s\n";
  return 0;
}

}  // namespace sv

namespace sv {
// Window centring (docs/arch.md): the trim banks move the decision between LIN and RIN along one axis, the bias
// b = (trim width switched on in L) - (in R), in um of trim-leg width. The window is the run of trim settings around
// the current one where every minterm is right at every corner; the command moves the codes to the setting nearest
// the window's middle and reports the half-width in weight units (one weight = one leg finger of finger_w N).
int cmd_window(int argc, char** argv) {
  Args a = parse(argc, argv, {"post"});
  if (a.pos.size() != 1)
    throw Error("usage: scint-vote window CELL [--fingers FILE] [--corners tt,ss] [--table T] [--jobs N] [--work DIR]\n"
                "       [--netlist CELL_sim.spice] [--method gear|trap] [--maxstep PS] [--fingers-out FILE]\n"
                "       [--drives inv1,ideal (pin drivers the window must hold for; default inv1)]");
  std::string cell = a.pos[0], dir = cell_dir(a, cell), ffile = a.get("fingers", dir + "/fingers.txt");
  Fingers f = read_fingers(ffile);
  Table ref = reference_table(a, f, ffile);
  auto corners = parse_corners(a.get("corners", "tt,ss"));
  std::string work = a.get("work", "build/window/" + cell);
  // one bench per pin drive; a setting is right only when every minterm is right with every drive at every corner
  const std::vector<std::string> drives = comma_list(a.get("drives", "inv1"));
  for (auto& d : drives) driver_subckt(d);  // refuses an unknown drive before any simulation
  if (drives.empty()) throw Error("--drives: no drive named (inv1, ideal)");
  // One bench per drive and corner (the decks of a corner do not depend on the others; with --post one per drive,
  // each bench extracts the fingers again): a setting is wrong as soon as one of them gives a wrong minterm, so the
  // benches after it are not run for that setting (its verdict, the only thing read, is the same)
  std::vector<std::unique_ptr<NgspiceSim>> sims;
  std::vector<std::vector<Corner>> groups;
  if (a.has("post")) groups.push_back(corners);
  else
    for (auto& c : corners) groups.push_back({c});
  for (auto& d : drives)
    for (auto& cg : groups) {
      const std::string wd = work + "/" + d + (a.has("post") ? std::string() : "/" + cg[0].name);
      sims.push_back(std::make_unique<NgspiceSim>(cell, cg, wd, std::stoi(a.get("jobs", "0"))));
      sims.back()->tran = transient_of(a);
      sims.back()->drive = d;
      set_netlist(a, *sims.back(), cell, wd, nullptr);
    }
  NgspiceSim& sim = *sims.front();
  const std::string where = a.get("corners", "tt,ss") + " with drive " + a.get("drives", "inv1");
  // trim unit width: finger_w T for the compact circuit's graded one-finger legs, finger_w T per finger in tlff5
  auto width = [&](int side, int code) { return f.trim_fingers(side, code) * f.finger_wt; };
  struct Point { int cl, cr; double bias; int right = -1; };
  std::vector<Point> axis;
  // every pair of codes, one setting per bias (the one with the least trim width switched on): pairs with both sides
  // on reach biases between the single legs' steps (0.30 um in L against 0.40 um in R is -0.10 um)
  for (int cl = f.tmin; cl <= f.tmax; ++cl)
    for (int cr = f.tmin; cr <= f.tmax; ++cr) axis.push_back({cl, cr, width(0, cl) - width(1, cr)});
  auto total = [&](const Point& p) { return width(0, p.cl) + width(1, p.cr); };
  std::sort(axis.begin(), axis.end(), [&](const Point& x, const Point& y) {
    return std::fabs(x.bias - y.bias) > 1e-9 ? x.bias < y.bias : total(x) < total(y);
  });
  axis.erase(std::unique(axis.begin(), axis.end(), [](const Point& x, const Point& y) { return std::fabs(x.bias - y.bias) < 1e-9; }),
             axis.end());
  // the current setting's place on the axis: its bias (another pair of codes may stand for it)
  const double b0 = width(0, f.code[0]) - width(1, f.code[1]);
  size_t start = 0;
  for (size_t i = 0; i < axis.size(); ++i)
    if (std::fabs(axis[i].bias - b0) < std::fabs(axis[start].bias - b0)) start = i;
  axis[start].cl = f.code[0], axis[start].cr = f.code[1];
  auto evaluate = [&](Point& p) {
    if (p.right >= 0) return p.right;
    Fingers g = f;
    g.code[0] = p.cl, g.code[1] = p.cr;
    p.right = 1;
    for (auto& s : sims) {
      for (auto& t : s->classify(g, ref, 0)) p.right &= t == ref;
      if (!p.right) break;
    }
    std::cerr << "  window " << cell << ": codes L/R " << p.cl << "/" << p.cr << ", bias " << fmt(p.bias, 3) << " um: "
              << (p.right ? "every minterm right" : "a minterm wrong") << " at " << where << "\n";
    return p.right;
  };
  // a setting wrong with one of the drives (a code trained with one drive only): the nearest right setting on the
  // axis, nearer first, the lower bias first at equal distance; none right anywhere is an error
  size_t seed = start;
  if (!evaluate(axis[start])) {
    bool found = false;
    for (size_t k = 1; !found && k < axis.size(); ++k)
      for (long i : {long(start) - long(k), long(start) + long(k)})
        if (!found && i >= 0 && i < long(axis.size()) && evaluate(axis[size_t(i)])) seed = size_t(i), found = true;
    if (!found)
      throw Error(ffile, "no trim setting is right at every corner with every drive (" + where + "): train first");
    std::cerr << "  window " << cell << ": codes " << f.code[0] << "/" << f.code[1] << " are wrong with drive "
              << a.get("drives", "inv1") << "; the window grows from " << axis[seed].cl << "/" << axis[seed].cr << "\n";
  }
  size_t lo = seed, hi = seed;
  while (lo > 0 && evaluate(axis[lo - 1])) --lo;
  while (hi + 1 < axis.size() && evaluate(axis[hi + 1])) ++hi;
  // window edges half-way to the first wrong setting; a window that reaches the end of the banks is open there
  const bool open_lo = lo == 0, open_hi = hi + 1 == axis.size();
  const double e_lo = open_lo ? axis[lo].bias : (axis[lo - 1].bias + axis[lo].bias) / 2;
  const double e_hi = open_hi ? axis[hi].bias : (axis[hi].bias + axis[hi + 1].bias) / 2;
  const double mid = (e_lo + e_hi) / 2;
  size_t best = lo;
  for (size_t i = lo; i <= hi; ++i)
    if (std::fabs(axis[i].bias - mid) < std::fabs(axis[best].bias - mid)) best = i;
  Fingers out = f;
  out.code[0] = axis[best].cl, out.code[1] = axis[best].cr;
  const double unit = f.finger_wn;  // um of leg width per weight unit
  std::vector<double> gl0, gr0, gl1, gr1;
  sim.conductances(f, corners[0], gl0, gr0);
  sim.conductances(out, corners[0], gl1, gr1);
  auto g0 = gap_of(ref, gl0, gr0), g1 = gap_of(ref, gl1, gr1);
  auto margin = [&](double b) { return std::min(b - e_lo, e_hi - b) / unit; };
  std::cout << "# window " << cell << " (" << out.arch << "), corners " << where << "\n";
  std::cout << "# window bias " << fmt(e_lo, 3) << (open_lo ? " (end of the banks)" : "") << " .. " << fmt(e_hi, 3)
            << (open_hi ? " (end of the banks)" : "") << " um, half-width " << fmt((e_hi - e_lo) / 2 / unit, 3)
            << " weight units\n";
  std::cout << "# window before: codes L/R " << f.code[0] << "/" << f.code[1] << ", bias " << fmt(b0, 3)
            << " um, margin " << fmt(margin(b0), 3) << " weight units, G_L-G_R gap " << fmt(g0.gap, 1) << " uS\n";
  std::cout << "# window after: codes L/R " << out.code[0] << "/" << out.code[1] << ", bias " << fmt(axis[best].bias, 3)
            << " um, margin " << fmt(margin(axis[best].bias), 3) << " weight units, G_L-G_R gap " << fmt(g1.gap, 1)
            << " uS\n";
  if (a.has("fingers-out"))
    write_fingers(out, a.get("fingers-out", ""), "Trim codes centred in their window by `scint-vote window " + cell +
                                                     " --corners " + a.get("corners", "tt,ss") + " --drives " +
                                                     a.get("drives", "inv1") + "`.");
  return 0;
}
}  // namespace sv
