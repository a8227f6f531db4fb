// Event-driven loop model with the Verilated ctrl inside (times in seconds from the start of the run)
#pragma once

#include "inputs.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <vector>

namespace girmodel {

// What the control logic drives, and its status outputs
struct Controls {
  int band = 0;
  bool hold = false;
  bool pump_en = false;
  int mon_sel = 0;
  bool swap = false;
  bool cmp_clk = false;
  int dac = 0;
  bool locked = false;
  bool lol = false;
  bool cal_done = false;
  bool cal_fail = false;

  bool operator==(const Controls& other) const;
  bool operator!=(const Controls& other) const { return !(*this == other); }
};

// Monitor comparator: the cmp input that ctrl sees for a DAC code, swap and channel
using Comparator = std::function<bool(int dac, bool swap, int mon_sel)>;

class Loop {
 public:
  Loop(const Params& params, const BandCurves& bands, const ChargeTable& charge);
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // True when the library was built with the Verilated ctrl.
  static bool rtl_available();

  // Control source. Manual control (the default) takes band, hold and pump_en
  // from the setters below. use_rtl(true) hands them to ctrl, with rst_n low
  // until release_reset().
  void use_rtl(bool on);
  void release_reset();
  void assert_reset();
  void set_band(int band);
  void set_hold(bool hold);
  void set_pump_enable(bool enable);

  // Node and phase presets. align_divider() puts the next divided edge at the
  // PFD at `when`, with the divider low in between.
  void preset_nodes(double vprop, double vint);
  void align_divider(double when);

  // Reference source. The first reference edge is at `first_edge`, and later
  // ones follow at the nominal period times (1 + offset). shift_reference moves
  // every later edge (negative is earlier). The modulation is a sine of the
  // given amplitude on the edge times, zero at the moment it is set. Edges
  // inside a dropout never reach the PFD or ctrl.
  void start_reference(double first_edge);
  void set_reference_offset_ppm(double ppm);
  void shift_reference(double seconds);
  void set_reference_modulation(double amplitude_s, double freq_hz);
  void drop_reference(double from, double to);

  // Cycle slips on the divider: a positive count drops that many divided
  // edges, a negative count inserts them at once.
  void slip(int cycles);

  // Start-up from en: the VCO stands still until `run_from` (no divided edges),
  // then runs at its frequency times 1 + error(t), with the error taken at the
  // start of each interval. align_divider() goes first, since it places the
  // edge with the VCO running.
  void hold_vco(double run_from) { vco_run_from_ = run_from; }
  void set_frequency_error(std::function<double(double)> error) { frequency_error_ = std::move(error); }

  // Synchroniser jitter: every clk_div edge that ctrl sees is moved by a random
  // amount uniform in +-window (fixed seed), so that an edge next to a clk_ref
  // edge lands on either side of it. The PFD keeps the true edge. 0 turns it off.
  void set_sync_jitter(double window_s, std::uint32_t seed);

  // The loop runs band_lock at kvi_hz_per_v around its N fref point (see
  // loop.cpp), and bands() gives the curves as it runs them.
  void set_bands(const BandCurves& bands);
  const BandCurves& bands() const { return bands_; }
  void set_comparator(Comparator comparator);

  // Register port, synchronous to clk_ref. Both run the loop forward by up to
  // three logic clock cycles.
  void write_register(int address, std::uint16_t value);
  std::uint16_t read_register(int address);

  void run_until(double time);
  void run_for(double duration) { run_until(time_ + duration); }

  // Observation
  double time() const { return time_; }
  double vprop() const { return state_[0]; }
  double vint() const { return state_[1]; }
  double vco_freq() const;
  const Controls& controls() const { return controls_; }

  // Every change of the controls and status outputs, with its time.
  const std::vector<std::pair<double, Controls>>& history() const { return history_; }

  // Called at every clk_ref rising edge, after ctrl has been clocked.
  void on_logic_clock(std::function<void(double time, const Controls&)> callback) { logic_callback_ = std::move(callback); }

  // Edge times at the PFD inputs (reference after dropouts, divided after its delay).
  void record_edges(bool on) { record_ = on; }
  const std::vector<double>& ref_edges() const { return ref_edges_; }
  const std::vector<double>& div_edges() const { return div_edges_; }
  void clear_edges();

  // Nominal reference period with the offset applied.
  double ref_period() const;

 private:
  enum Kind { pfd_reset, div_rise, ctrl_div_rise, ctrl_div_fall };
  struct Event {
    double time;
    std::uint64_t order;
    Kind kind;
    bool operator>(const Event& other) const { return time != other.time ? time > other.time : order > other.order; }
  };
  struct Pump {
    double current = 0;  // magnitude
    double owed = 0;     // charge still to deliver, signed
    double rate = 0;     // signed current now flowing
    double end = 0;      // when the owed charge is delivered
    bool open = false;   // one PFD output alone is high: runs until the cycle completes
  };
  static constexpr int size = 6;  // vprop, vint, prop varactor, int varactor, VCO phase, 1
  using Matrix = std::array<double, size * size>;
  using State = std::array<double, size>;

  Params params_;
  BandCurves bands_;
  ChargeTable charge_;
  double kvp_fast_, kvp_slow_, kvi_fast_ratio_;

  double time_ = 0;
  State state_{};
  double phase_target_ = 0;  // VCO phase of the next divider transition
  bool divider_high_ = false;

  // reference
  bool reference_on_ = false;
  double ref_base_ = 0;  // unmodulated time of the next edge
  double ref_offset_ppm_ = 0;
  double ref_shift_ = 0;
  double modulation_amplitude_ = 0, modulation_freq_ = 0, modulation_start_ = 0;
  std::vector<std::pair<double, double>> dropouts_;
  double next_ref_() const;

  // PFD and pumps
  bool up_ = false, dn_ = false, resetting_ = false;
  double up_time_ = 0, dn_time_ = 0;
  Pump prop_, int_;

  // events
  std::vector<Event> queue_;
  std::uint64_t order_ = 0;
  void schedule(double time, Kind kind);

  // control
  bool rtl_ = false;
  bool manual_hold_ = false, manual_pump_ = false;
  int manual_band_ = 0;
  bool rst_n_ = false;
  bool clk_ref_ = false;
  std::uint64_t clk_ref_rising_ = 0;
  Controls controls_;
  std::vector<std::pair<double, Controls>> history_;
  std::function<void(double, const Controls&)> logic_callback_;
  Comparator comparator_;
  double jitter_ = 0;
  std::mt19937 jitter_random_;
  struct RtlPort;
  std::unique_ptr<RtlPort> rtl_port_;
  bool write_pending_ = false, read_pending_ = false;
  int register_address_ = 0;
  std::uint16_t register_data_ = 0;
  void clock_ctrl_ref(bool level);
  void clock_ctrl_div(bool level);
  void take_outputs();
  void note_controls();

  bool record_ = false;
  std::vector<double> ref_edges_, div_edges_;

  // start-up
  double vco_run_from_ = 0;
  std::function<double(double)> frequency_error_;
  double vco_factor() const;

  // dynamics
  void dynamics(Matrix& a) const;
  State propagate(const Matrix& a, double dt) const;
  double frequency(const State& state) const;
  double limit_time(const Matrix& a, int node, double& limit) const;
  void advance(double until);
  void clamp_nodes();
  void on_reference_edge();
  void on_divided_edge(double when);
  void pfd_complete(double when);
  void open_pumps(bool up);
  void add_charge(double error);
  double table_charge(bool proportional, double error) const;
  void stop_pumps();
  double next_pump_end() const;
  void settle_pump(Pump& pump);
};

// Phase error per reference cycle: for each reference edge, the divided edge
// nearest in time within half a period, error = div - ref (positive when div lags).
struct PhaseSample {
  double time;
  double error;
};
std::vector<PhaseSample> phase_errors(const std::vector<double>& ref, const std::vector<double>& div, double period);

}  // namespace girmodel
