// ngspice benches of the threshold flip-flop (PSP103 through OSDI), run as a pool of `ngspice -b` processes.
#pragma once
#include <array>
#include <functional>
#include <string>
#include <unordered_map>
#include <vector>

#include "train/perceptron.h"

namespace sv::train {

// Cores this process may run on (its affinity mask, as `nproc` and taskset see it): the default number of parallel
// ngspice jobs. std::thread::hardware_concurrency() counts the machine's cores and would oversubscribe a pinned run.
int usable_cores();

struct Corner {
  std::string name;  // e.g. "tt"
  std::string lib;   // mos_tt / mos_ss / mos_ff ...
  double vdd = 0, temp = 0;  // set by parse_corner
};
// "tt", "ss", "ff": the corner of spec/scint.yaml whose model is mos_tt / mos_ss / mos_ff (its vdd and temp), or
// "LIB:VDD:TEMP" such as "mos_ss:1.2:25". Throws sv::Error on an unknown name (train/corners.cpp).
Corner parse_corner(const std::string& s);
struct SpecCorner {
  std::string name, model;  // e.g. "slow", "mos_ss"
  double vdd = 0, temp = 0;
};
// The `corners:` mapping of a specification file; errors name FILE:LINE.
std::vector<SpecCorner> spec_corners(const std::string& path);
std::vector<Corner> parse_corners(const std::string& comma_list);

// Transient settings of every bench deck (training, truth tables, Monte Carlo): the `transient:` block of
// spec/scint.yaml (integration method, maximum internal step, further .options). A command may override method and
// step (--method, --maxstep) to compare settings; errors name FILE:LINE.
struct Transient {
  std::string method;      // ngspice .options method= (gear, trap)
  double maxstep_ps = 0;   // .tran maximum internal step
  std::string options;     // further .options, e.g. "vntol=1e-5 abstol=1e-10" (may be empty)
  // ".options method=.. <options>" without the line end
  std::string options_line() const;
};
Transient spec_transient(const std::string& path);
bool transient_method_ok(const std::string& method);  // the integration methods the benches use: gear, trap
// the specification's settings (spec_path(): $SCINT_SPEC or spec/scint.yaml upwards), read once
const Transient& default_transient();

struct MintermRun {
  int y = -1;          // Y after the evaluating edge (-1 = bench failed)
  bool init_ok = false;
  double delay_ps = -1;  // CLK rise (50%) to Y (50%) on the evaluating edge, -1 if Y did not switch
};

// The benches' input and clock driver subcircuit `drv Y A VDD VSS` (an inverter): "inv1", the kit's sg13g2_inv_1
// sizes, or "ideal", an inverting source without output resistance (the Liberty's ideal ramps). Throws on another.
const char* driver_subckt(const std::string& drive);

class NgspiceSim : public Simulator {
 public:
  // Decks run in WORKDIR/run-<pid> (removed again unless an error is thrown or SV_KEEP_SIM is set).
  NgspiceSim(std::string cell, std::vector<Corner> corners, std::string workdir, int jobs);
  ~NgspiceSim();
  NgspiceSim(const NgspiceSim&) = delete;
  NgspiceSim& operator=(const NgspiceSim&) = delete;
  std::vector<Table> classify(const Fingers& f, const Table& expect, double handicap_fF) override;
  // Full bench: every minterm at every corner; runs[c][m].
  std::vector<std::vector<MintermRun>> run_all(const Fingers& f, const Table& expect, double handicap_fF);
  // DC conductance of LIN and RIN per minterm (uS) at one corner: N5B = N6B = VDD, NT = VSS, inputs at the rails.
  void conductances(const Fingers& f, const Corner& c, std::vector<double>& gl, std::vector<double>& gr);

  // The cell's bench subcircuit `<cell>_sim` (ports: cell pins in CDL order with TL<k> as TL_k, then N1 N2) for
  // given fingers. Empty: the generated schematic (cell_spice). Post-layout: an extracted netlist (docs/postlayout.md).
  std::function<std::string(const Fingers&)> netlist;

  Transient tran = default_transient();  // settings of the decks run_all writes
  double load_fF = 2;                     // capacitance on Y in run_all's benches
  std::string drive = "inv1";             // pin drivers of run_all's benches: inv1 (sg13g2_inv_1 sizes) or ideal

  long sims = 0;        // minterm benches simulated so far (+ G_L/G_R op runs)
  long sims_reused = 0; // minterm benches whose deck was byte for byte one run before: its log read again
  long decks_run = 0;   // ngspice transient decks run so far
  double sim_wall = 0;  // wall seconds spent in simulation sweeps

 private:
  std::string cell_, dir_;
  std::vector<Corner> corners_;
  int jobs_;
  // Logs of the run_all decks run so far, by deck text with its inlined netlist replaced by that netlist's number in
  // netlists_ (a training's final check repeats the decks of its last iteration; ngspice, one thread, gives the same
  // log for the same deck).
  std::unordered_map<std::string, std::string> logs_;
  std::unordered_map<std::string, int> netlists_;
};

// Monte Carlo with device mismatch (docs/postlayout.md). One deck holds `copies` instances of the bench (cell plus
// its drivers), all evaluating the same minterm; mismatch is drawn per device instance, and every deck of a group
// uses the same ngspice seed and the same netlist order, so copy k of group g is the same sample in all 32 minterm
// decks (checked: its clk->Y delay on the common initialising edge must agree across decks of the same
// initialising minterm). Sample s = group s / copies, copy s % copies; group g uses seed base_seed + g.
struct McOptions {
  int samples = 1000, copies = 50, jobs = 0;
  unsigned base_seed = 1;
  Corner corner;              // its lib gets the suffix below (mos_tt -> mos_tt_mismatch)
  std::string lib_suffix = "_mismatch";
  double tstep_ps = 2;        // .tran print step
  Transient tran = default_transient();
  double trtol = 0;           // ngspice truncation-error factor (.options trtol); 0 = ngspice's default, 7
  // Per-sample trim search: at most this many passes after the first, each moving every still-wrong sample one
  // trim step (docs/postlayout.md); 0 = off.
  int trim_search = 0;
  // One deck per group holding every minterm in sequence (two clock cycles per minterm), instead of one deck per
  // minterm of three cycles each (docs/postlayout.md, "Chained bench").
  bool chain = false;
  std::function<void(int pass, int done, int total)> progress;  // decks done of this pass
};
struct McSample {
  std::array<int, kMinterms> y{};        // -1 = bench failed / wrong initialising cycle
  std::array<double, kMinterms> delay{};  // ps, -1 if Y did not switch
  int correct = 0;
  double max_delay = -1;
  // after the trim search (McOptions::trim_search > 0): the result at the code the search ended on
  std::array<int, kMinterms> trim_y{};
  std::array<double, kMinterms> trim_delay{};
  int trim_correct = -1;
  double trim_max_delay = -1;
  std::array<int, 2> trim_code{-1, -1};
};
struct McResult {
  std::vector<McSample> samples;
  int decks = 0;   // decks run, all passes
  int passes = 0;  // 1 + trim-search passes run
  long sims = 0;   // minterm simulations (copies x decks), all passes
  double wall = 0;
  double max_init_spread_ps = 0;  // sample-identity check (see above)
};
McResult monte_carlo(const std::string& cell, const std::string& cell_sim_spice, const Fingers& f, const Table& expect,
                     const McOptions& o, const std::string& workdir);

// Checks the PDK model setup (PDK_ROOT, .spiceinit, cornerMOSlv.lib, ngspice on PATH); throws sv::Error.
void check_model_setup();

}  // namespace sv::train
