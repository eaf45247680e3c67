// The finger trainer's update rule against a fake (analytic) simulator, the threshold checks, the finger file
// and the schematic generator. No ngspice.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "geom/error.h"
#include "train/fingers.h"
#include "train/ngspice.h"
#include "train/perceptron.h"
#include "train/schematic.h"
#include "train/threshold.h"
#include "unit.h"

using namespace sv::train;

namespace {
// Fake cell: each side's conductance is a saturating function of its "on" fingers, with a per-input mismatch;
// Y = 1 iff G_L - G_R exceeds the handicap (in finger units). The decision line is therefore not the ideal
// weighted sum, so the trainer has to adapt fingers, as on the real circuit.
struct FakeSim : Simulator {
  double mismatch[kInputs] = {0.03, -0.02, 0.05, -0.04, 0.01};
  double offset = 0.3;  // systematic side offset (fingers), to be absorbed by the threshold/trim legs
  int calls = 0;
  static double g(double n) { return n / (1 + 0.04 * n); }
  std::vector<Table> classify(const Fingers& f, const Table& expect, double handicap) override {
    calls++;
    Table t{};
    for (int m = 0; m < kMinterms; ++m) {
      double l = f.thr[0] + f.trim_fingers(0), r = f.thr[1] + f.trim_fingers(1);
      for (int i = 0; i < kInputs; ++i) (bit(m, i) ? l : r) += f.w[i] * (1 + mismatch[i]);
      double d = g(l) - g(r) - offset + (expect[m] ? -handicap : handicap);
      t[m] = d > 0;
    }
    return {t};
  }
};

Fingers ones_start(const std::array<int, kInputs>& w, int T) {
  Fingers f;
  f.fn_w = w;
  f.fn_t = T;
  f.has_fn = true;
  f.w.fill(1);
  int W = 0;
  for (int x : w) W += x;
  int d = W - 2 * T + 1;
  f.thr[0] = 1 + std::max(d, 0);
  f.thr[1] = 1 + std::max(-d, 0);
  f.trim[0] = f.trim[1] = {1, 1, 2};
  return f;
}
}  // namespace

TEST(train_update_rule_directions) {
  Fingers f = ones_start({1, 1, 1, 1, 1}, 3);
  Table t = threshold_table(f.fn_w, f.fn_t);
  CHECK(f.thr[0] == 1 && f.thr[1] == 1);
  // On-set 11100 wrong (G_L too small): LIN legs of A,B,C gain a finger; the RIN legs of D,E would lose one but
  // are at the lower bound; the threshold bias moves towards L (thrR down first).
  int m = 0b11100;
  CHECK(t[m] == 1);
  CHECK(apply_update(f, t, {m}) == 4);
  CHECK(f.w[0] == 2 && f.w[1] == 2 && f.w[2] == 2 && f.w[3] == 1 && f.w[4] == 1);
  CHECK(f.thr[0] == 1 && f.thr[1] == 0 && f.code[0] == 0 && f.code[1] == 0);
  // Off-set 00011 wrong: the LIN legs of D,E are on and lose (at bound), the RIN legs of A,B,C are on and gain;
  // bias towards R (thrL down first).
  int o = 0b00011;
  CHECK(t[o] == 0);
  CHECK(apply_update(f, t, {o}) == 4);
  CHECK(f.w[0] == 3 && f.w[1] == 3 && f.w[2] == 3 && f.w[3] == 1 && f.w[4] == 1);
  CHECK(f.thr[0] == 0 && f.thr[1] == 0);
  // Everything at its bound: only then the trim moves (on-set: TR down first, then TL up).
  f.w = {8, 8, 8, 1, 1};
  f.thr[0] = f.hmax;
  f.thr[1] = f.hmin;
  f.code[1] = 1;
  CHECK(apply_update(f, t, {m}) == 1);
  CHECK(f.code[1] == 0 && f.code[0] == 0);
  CHECK(apply_update(f, t, {m}) == 1);
  CHECK(f.code[0] == 1);
  // A minterm that no leg can help any more (trim at its bound too) is stuck: 0 steps.
  f.code[0] = f.tmax;
  CHECK(apply_update(f, t, {m}) == 0);
}

TEST(train_fake_sim_converges_maj3_seed4) {
  for (auto fn : {std::pair<std::array<int, kInputs>, int>{{1, 1, 1, 1, 1}, 3}, {{4, 1, 1, 1, 1}, 5}}) {
    FakeSim sim;
    Fingers f = ones_start(fn.first, fn.second);
    Table t = threshold_table(fn.first, fn.second);
    auto r = train(f, t, sim, {});
    CHECK_MSG(r.converged, "did not converge: " << r.why);
    CHECK(wrong_minterms(r.out, t).empty());
    CHECK(sim.classify(r.f, t, 0)[0] == t);
    double v2 = 0;
    for (int x : r.f.w) v2 += x * x;
    for (int s = 0; s < 2; ++s) v2 += std::pow(r.f.thr[s] + r.f.trim_fingers(s), 2);
    CHECK_MSG(r.updates <= 2 * kInputs * v2, "updates " << r.updates << " above the perceptron bound");
  }
}

TEST(train_fake_sim_converges_all_realisable_sample) {
  // Every positive threshold function with weights 1..3 and any reachable threshold: train from ones.
  int n = 0, ok = 0;
  for (int a = 1; a <= 3; ++a)
    for (int b = 1; b <= a; ++b)
      for (int T = 1; T <= a + b + 3; ++T) {
        std::array<int, kInputs> w = {a, b, 1, 1, 1};
        Table t = threshold_table(w, T);
        FakeSim sim;
        Fingers f = ones_start(w, T);
        TrainOptions o;
        o.max_iter = 80;
        if (std::getenv("SV_DEBUG")) o.log = [](const std::string& s) { std::fprintf(stderr, "%s\n", s.c_str()); };
        auto r = train(f, t, sim, o);
        n++;
        ok += r.converged && wrong_minterms(r.out, t).empty();
        CHECK_MSG(r.converged, "[" << a << "," << b << ",1,1,1;" << T << "]: " << r.why);
      }
  CHECK(n == ok && n > 20);
}

TEST(train_fake_sim_handicap_widens_margin) {
  FakeSim sim;
  Table t = threshold_table({4, 1, 1, 1, 1}, 5);
  auto r0 = train(ones_start({4, 1, 1, 1, 1}, 5), t, sim, {});
  CHECK(r0.converged);
  TrainOptions o;
  o.handicap_fF = 0.4;  // fake units: fingers of margin
  if (std::getenv("SV_DEBUG")) o.log = [](const std::string& s) { std::fprintf(stderr, "%s\n", s.c_str()); };
  auto r1 = train(r0.f, t, sim, o);
  CHECK_MSG(r1.converged, r1.why);
  // Trained with the handicap, the solution also classifies correctly without it.
  CHECK(sim.classify(r1.f, t, 0)[0] == t);
  // An impossible handicap is reported as non-convergence, not a wrong cell.
  o.handicap_fF = 100;
  auto r2 = train(r1.f, t, sim, o);
  CHECK(!r2.converged && !r2.why.empty());
}

TEST(train_trim_mode_fine_step) {
  // apply_trim: on-set vote takes TR down first, then TL up; a tied vote or codes at their bounds do not move.
  Fingers f = ones_start({4, 1, 1, 1, 1}, 5);
  f.code[1] = 1;
  CHECK(apply_trim(f, +2) == 1 && f.code[1] == 0 && f.code[0] == 0);
  CHECK(apply_trim(f, +1) == 1 && f.code[0] == 1);
  CHECK(apply_trim(f, 0) == 0);
  CHECK(apply_trim(f, -1) == 1 && f.code[0] == 0);
  f.code[0] = f.tmin;
  f.code[1] = f.tmax;
  CHECK(apply_trim(f, -1) == 0);
  // Training in trim-only mode moves only the trim codes; with the fake's side offset of 0.3 fingers a
  // solution that ties exactly is made correct by trim alone.
  FakeSim sim;
  Table t = threshold_table({4, 1, 1, 1, 1}, 5);
  auto r0 = train(ones_start({4, 1, 1, 1, 1}, 5), t, sim, {});
  CHECK(r0.converged);
  TrainOptions o;
  o.modes.assign(1, Mode::kTrim);
  o.handicap_fF = 0.2;
  auto r1 = train(r0.f, t, sim, o);
  CHECK(r1.f.w == r0.f.w && r1.f.thr[0] == r0.f.thr[0] && r1.f.thr[1] == r0.f.thr[1]);
  // A handicap no trim can beat ends in non-convergence with a reason (trim-only mode cycles or hits a bound).
  o.handicap_fF = 100;
  auto r2 = train(r0.f, t, sim, o);
  CHECK(!r2.converged && !r2.why.empty());
}

TEST(train_rejects_non_threshold_functions) {
  Table x{};  // XOR of A and B
  for (int m = 0; m < kMinterms; ++m) x[m] = bit(m, 0) ^ bit(m, 1);
  bool threw = false;
  try {
    check_realizable(x, 1, 8);
  } catch (const sv::Error& e) {
    threw = std::string(e.what()).find("not a threshold function") != std::string::npos;
  }
  CHECK(threw);
  Table neg{};  // A and not B: threshold, but needs a negative weight
  for (int m = 0; m < kMinterms; ++m) neg[m] = bit(m, 0) && !bit(m, 1);
  threw = false;
  try {
    check_realizable(neg, 1, 8);
  } catch (const sv::Error& e) {
    threw = std::string(e.what()).find("negative") != std::string::npos;
  }
  CHECK(threw);
  // Needs a weight of 4 (seed4), bound 3: cannot fit.
  threw = false;
  try {
    check_realizable(threshold_table({4, 1, 1, 1, 1}, 5), 1, 3);
  } catch (const sv::Error& e) {
    threw = std::string(e.what()).find("bounds") != std::string::npos;
  }
  CHECK(threw);
  auto r = check_realizable(threshold_table({4, 1, 1, 1, 1}, 5), 1, 8);
  CHECK(r.found && threshold_table(r.w, r.t) == threshold_table({4, 1, 1, 1, 1}, 5));
  CHECK(parse_table(table_string(x)) == x);
}

TEST(train_fingers_file_roundtrip_and_schematic) {
  Fingers f = read_fingers(unit::src("cells/scv_tlff5_seed4_1/fingers.txt"));
  std::string tmp = std::filesystem::temp_directory_path() / "sv_fingers_rt.txt";
  write_fingers(f, tmp, "test");
  Fingers g = read_fingers(tmp);
  std::remove(tmp.c_str());
  CHECK(f == g);
  CHECK(f.fn_w[0] == 4 && f.fn_t == 5);
  auto devs = cell_devices(f);
  for (auto& d : devs) {
    // Layout limits: NMOS 0.30..0.87 um, PMOS 0.30..1.24 um per finger, on the 0.005 um grid.
    CHECK_MSG(d.fw <= (d.pmos ? 1.24 : 0.87) + 1e-9 && d.fw >= 0.30 - 1e-9, d.name << " finger width " << d.fw);
    CHECK_MSG(std::fabs(d.fw / 0.005 - std::round(d.fw / 0.005)) < 1e-6, d.name << " off the 0.005 um grid");
    CHECK(d.nf >= 1);
  }
  std::string cdl = cell_cdl("scv_tlff5_seed4_1", f);
  CHECK(cdl.find(".SUBCKT scv_tlff5_seed4_1 A B C D E CLK TL<0> TL<1> TL<2> TR<0> TR<1> TR<2> Y VDD VSS") !=
        std::string::npos);
  CHECK(cdl.find("MWLA N5B LA NT VSS sg13_lv_nmos m=1 w=") != std::string::npos);
  CHECK(cdl.find("MFOOT NT CKI VSS VSS sg13_lv_nmos m=1 w=7.83u l=130.00n ng=9") != std::string::npos);
  // A finger width outside the layout limits is an error (0.99 um NMOS fingers were allowed before).
  {
    Fingers h = f;
    h.finger_wn = 0.99;
    bool bad = false;
    try {
      validate(h, "x");
    } catch (const sv::Error&) {
      bad = true;
    }
    CHECK(bad);
  }
  // A bad finger file is an error, not a silent cell.
  f.w[0] = 9;
  bool threw = false;
  try {
    validate(f, "x");
  } catch (const sv::Error&) {
    threw = true;
  }
  CHECK(threw);
}

// a made-up specification file for the tests below
static void write_spec_file(const std::filesystem::path& p, const char* text) {
  FILE* f = std::fopen(p.string().c_str(), "w");
  std::fputs(text, f);
  std::fclose(f);
}

// The corners come from the specification: on a made-up file, the short names resolve by model section to its
// values, an unknown short name is refused, and a corner line that is not a flow mapping is refused naming FILE:LINE.
TEST(corners_from_the_specification) {
  namespace fs = std::filesystem;
  fs::path good = fs::temp_directory_path() / "scint_corners.yaml";
  write_spec_file(good, "# made-up values\ncorners:\n  a: {model: mos_tt, vdd: 1.11, temp: 33, liberty: x}\n"
              "  b: {model: mos_xy, vdd: 0.95, temp: -7}\ntargets: []\n");
  auto cs = spec_corners(good.string());
  CHECK(cs.size() == 2 && cs[1].name == "b" && cs[1].model == "mos_xy" && cs[1].vdd == 0.95 && cs[1].temp == -7);
  setenv("SCINT_SPEC", good.string().c_str(), 1);
  Corner xy = parse_corner("xy");
  CHECK(xy.lib == "mos_xy" && xy.vdd == 0.95 && xy.temp == -7);
  bool refused = false;
  try { parse_corner("zz"); } catch (const sv::Error&) { refused = true; }
  CHECK(refused);
  unsetenv("SCINT_SPEC");
  fs::path bad = fs::temp_directory_path() / "scint_bad_corners.yaml";
  write_spec_file(bad, "corners:\n  a: {model: mos_tt, vdd: 1.11, temp: 33}\n  b: mos_xy 0.95 -7\n");
  std::string msg;
  try { spec_corners(bad.string()); } catch (const sv::Error& e) { msg = e.what(); }
  CHECK(msg.find("scint_bad_corners.yaml:3:") != std::string::npos);
  fs::remove(good);
  fs::remove(bad);
}

// The benches' transient settings come from the specification's `transient:` block: read from a made-up file; an
// unknown method, a step of 0, an unknown key and a missing block are refused naming FILE:LINE.
TEST(transient_from_the_specification) {
  namespace fs = std::filesystem;
  fs::path p = fs::temp_directory_path() / "scint_transient.yaml";
  write_spec_file(p, "corners:\n  a: {model: mos_tt, vdd: 1.11, temp: 33}\ntransient:   # x\n  method: gear\n"
           "  maxstep_ps: 7.5\n  options: \"vntol=1e-6\"\nppa:\n  method: trap\n");
  Transient t = spec_transient(p.string());
  CHECK(t.method == "gear" && t.maxstep_ps == 7.5 && t.options == "vntol=1e-6");
  CHECK(t.options_line() == ".options method=gear vntol=1e-6");
  auto refused_at = [&](const char* text, const char* where) {
    write_spec_file(p, text);
    std::string msg;
    try { spec_transient(p.string()); } catch (const sv::Error& e) { msg = e.what(); }
    return msg.find(std::string("scint_transient.yaml:") + where) != std::string::npos;
  };
  CHECK(refused_at("transient:\n  method: euler\n  maxstep_ps: 10\n", "2:"));
  CHECK(refused_at("transient:\n  method: trap\n  maxstep_ps: 0\n", "3:"));
  CHECK(refused_at("transient:\n  method: trap\n  maxstep_ps: 10\n  reltol: 1e-3\n", "4:"));
  CHECK(refused_at("transient:\n  method: trap\n", "1:"));
  CHECK(refused_at("corners: {}\n", "1:"));
  fs::remove(p);
}

// The compact circuit (arch compact): the committed study files read and write back unchanged, the schematic has
// the StrongARM-type core (legs under the cross-coupled NMOS, CLK on the 2-finger foot, LIN legs of weight-1 inputs
// on the input pins, of heavier inputs on the cell's own buffer,
// one-finger graded trim legs, Y from the SR NAND), and a trim width outside the layout limits or an unknown arch
// is refused.
TEST(compact_circuit_schematic) {
  Fingers f = read_fingers(unit::src("cells/scv_tlff5_maj3_1/compact/fingers.txt"));
  CHECK(f.arch == "compact");
  std::string tmp = std::filesystem::temp_directory_path() / "sv_fingers_compact.txt";
  write_fingers(f, tmp, "test");
  Fingers g = read_fingers(tmp);
  CHECK(f == g);
  auto devs = cell_devices(f);
  int fingers = 0;
  for (auto& d : devs) fingers += d.nf;
  CHECK_MSG(devs.size() == 43 && fingers == 48, devs.size() << " devices, " << fingers << " fingers");
  std::string cdl = cell_cdl("scv_tlff5_maj3_1", f);
  CHECK(cdl.find("M5 N1 N2 N5B VSS sg13_lv_nmos m=1 w=2.61u l=130.00n ng=3") != std::string::npos);
  CHECK(cdl.find("MPCN5B N5B CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=130.00n ng=1") != std::string::npos);
  CHECK(cdl.find("MNRA RA A VSS VSS sg13_lv_nmos m=1 w=0.3u l=130.00n ng=1") != std::string::npos);
  CHECK(cdl.find("MFOOT NT CLK VSS VSS sg13_lv_nmos m=1 w=1.74u l=130.00n ng=2") != std::string::npos);
  CHECK(cdl.find("MWLA N5B A NT VSS") != std::string::npos && cdl.find("MWRA N6B RA NT VSS") != std::string::npos);
  CHECK(cdl.find("MTRL2 N5B TL<2> NT VSS sg13_lv_nmos m=1 w=0.8u l=130.00n ng=1") != std::string::npos);
  CHECK(cdl.find("MQN2 XQ N1 VSS VSS") != std::string::npos && cdl.find("MQP1 Y QB VDD VDD") != std::string::npos);
  CHECK(network_spice("c", f).find("XMWLA N5B LA NT VSS") != std::string::npos);
  // seed4: A (weight 5) reaches its LIN legs through the cell's own buffer LA = not RA, two 0.87/1.24 um pairs each
  // (docs/arch.md "Pin drive"); the weight-1 inputs keep their LIN legs on the pins
  Fingers s4 = read_fingers(unit::src("cells/scv_tlff5_seed4_1/compact/fingers.txt"));
  std::string cdl4 = cell_cdl("scv_tlff5_seed4_1", s4);
  CHECK(cdl4.find("MNRA RA A VSS VSS sg13_lv_nmos m=1 w=1.74u l=130.00n ng=2") != std::string::npos);
  CHECK(cdl4.find("MNLA LA RA VSS VSS sg13_lv_nmos m=1 w=1.74u l=130.00n ng=2") != std::string::npos);
  CHECK(cdl4.find("MPLA LA RA VDD VDD sg13_lv_pmos m=1 w=2.48u l=130.00n ng=2") != std::string::npos);
  CHECK(cdl4.find("MWLA N5B LA NT VSS") != std::string::npos && cdl4.find("MWLB N5B B NT VSS") != std::string::npos);
  CHECK(cdl4.find("MNLB ") == std::string::npos);
  CHECK_MSG(total_fingers(s4) == 63, total_fingers(s4) << " fingers");
  g.trim[0][2] = 9;  // 0.90 um: wider than an NMOS finger may be
  bool refused = false;
  try { cell_devices(g); } catch (const sv::Error&) { refused = true; }
  CHECK(refused);
  {
    std::ofstream o(tmp);
    o << "arch strongarm\n";
  }
  std::string msg;
  try { read_fingers(tmp); } catch (const sv::Error& e) { msg = e.what(); }
  CHECK_MSG(msg.find(":1: arch 'strongarm' is not tlff5 or compact") != std::string::npos, msg);
  std::remove(tmp.c_str());
}
