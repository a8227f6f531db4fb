#include "loop.hpp"

#include <algorithm>
#include <cmath>

#ifdef GIRMODEL_HAVE_CTRL
#include "Vctrl.h"
#include "verilated.h"
#endif

namespace girmodel {

namespace {

constexpr double pi = 3.14159265358979323846;

// The hold gate is a transmission gate onto Ci, about 1 kOhm when on.
constexpr double hold_ohm_default = 1e3;

// The lock band runs at the VCO bench's step gain around its N fref point,
// because the step is the gain the loop sees and the curve's few points only
// place the band (vmid, a corner of the curve, can sit at the lock point).
// A band that meets N fref outside the compliance window stays as measured.
BandCurves lock_gain(const Params& params, const BandCurves& bands) {
  if (!bands.has(params.band_lock)) return bands;
  double vint = 0;
  try {
    vint = bands.solve(params.band_lock, params.fref_hz * params.divide_ratio);
  } catch (const Error&) {
    return bands;
  }
  if (vint < params.compliance_low_v || vint > params.compliance_high_v) return bands;
  return bands.anchored(params.band_lock, vint, params.kvi_hz_per_v);
}

}  // namespace

bool Controls::operator==(const Controls& other) const {
  return band == other.band && hold == other.hold && pump_en == other.pump_en && mon_sel == other.mon_sel &&
         swap == other.swap && cmp_clk == other.cmp_clk && dac == other.dac && locked == other.locked &&
         lol == other.lol && cal_done == other.cal_done && cal_fail == other.cal_fail;
}

#ifdef GIRMODEL_HAVE_CTRL
// A Verilated model's scopes unregister through the thread's current context,
// which is the last one evaluated, so each port makes its own context current
// before it goes. Without this, two models alive at once deadlock on exit.
struct Loop::RtlPort {
  VerilatedContext context;
  Vctrl top{&context, "ctrl"};
  void eval() {
    Verilated::threadContextp(&context);
    top.eval();
  }
  ~RtlPort() {
    Verilated::threadContextp(&context);
    top.final();
  }
};
bool Loop::rtl_available() { return true; }
#else
struct Loop::RtlPort {};
bool Loop::rtl_available() { return false; }
#endif

Loop::Loop(const Params& params, const BandCurves& bands, const ChargeTable& charge)
    : params_(params), bands_(lock_gain(params, bands)), charge_(charge) {
  // kvp_hz_per_v and the band curves are the gains once a step has settled.
  // A slow tail needs the gain right after the step as well (kvp_fast_hz_per_v,
  // kvi_fast_hz_per_v), and without it the tail is taken as too small to see.
  kvp_slow_ = params.kvp_hz_per_v;
  kvp_fast_ = params.extra_or("kvp_fast_hz_per_v", kvp_slow_);
  kvi_fast_ratio_ = params.extra_or("kvi_fast_hz_per_v", params.kvi_hz_per_v) / params.kvi_hz_per_v;
  if (!(kvp_fast_ > 0) || !(kvi_fast_ratio_ > 0)) throw Error("fast VCO gains must be positive");
  prop_.current = params.ip_a;
  int_.current = params.ii_a;
  state_ = {params.vref_v, params.vmid_v, params.vref_v, params.vmid_v, 0.0, 1.0};
  phase_target_ = params.divide_ratio / 2.0;
  divider_high_ = true;
  controls_.band = manual_band_ = params.band_lock;
  history_.push_back({0.0, controls_});
  jitter_random_.seed(1);
}

Loop::~Loop() = default;

// control

void Loop::use_rtl(bool on) {
  if (on && !rtl_available()) throw Error("the model was built without the Verilated ctrl");
  rtl_ = on;
#ifdef GIRMODEL_HAVE_CTRL
  if (on && !rtl_port_) {
    rtl_port_ = std::make_unique<RtlPort>();
    auto& top = rtl_port_->top;
    top.clk_ref = 0;
    top.clk_div = 0;
    top.rst_n = 0;
    top.reg_write = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.cmp = 0;
    rtl_port_->eval();
    rst_n_ = false;
    clk_ref_ = false;
    take_outputs();
  }
#endif
  if (!on) {
    controls_.band = manual_band_;
    controls_.hold = manual_hold_;
    controls_.pump_en = manual_pump_;
    if (!manual_pump_) stop_pumps();
    note_controls();
  }
}

void Loop::release_reset() {
  if (!rtl_) throw Error("release_reset needs the RTL");
  rst_n_ = true;
#ifdef GIRMODEL_HAVE_CTRL
  rtl_port_->top.rst_n = 1;
  rtl_port_->eval();
  take_outputs();
#endif
}

void Loop::assert_reset() {
  if (!rtl_) throw Error("assert_reset needs the RTL");
  rst_n_ = false;
#ifdef GIRMODEL_HAVE_CTRL
  rtl_port_->top.rst_n = 0;
  rtl_port_->eval();
  take_outputs();
#endif
}

void Loop::set_band(int band) {
  if (band < 0 || band >= BandCurves::bands) throw Error("band code out of range");
  manual_band_ = band;
  if (!rtl_) {
    controls_.band = band;
    note_controls();
  }
}

void Loop::set_hold(bool hold) {
  manual_hold_ = hold;
  if (!rtl_) {
    controls_.hold = hold;
    note_controls();
  }
}

void Loop::set_pump_enable(bool enable) {
  manual_pump_ = enable;
  if (!rtl_) {
    controls_.pump_en = enable;
    if (!enable) stop_pumps();
    note_controls();
  }
}

void Loop::note_controls() {
  if (history_.empty() || history_.back().second != controls_) history_.push_back({time_, controls_});
}

// presets

void Loop::preset_nodes(double vprop, double vint) {
  state_[0] = state_[2] = vprop;
  state_[1] = state_[3] = vint;
}

void Loop::align_divider(double when) {
  const double ahead = when - params_.div_delay_s - time_;
  if (ahead < 0) throw Error("align_divider: the edge would fall before the divider delay has passed");
  state_[4] = params_.divide_ratio - vco_freq() * ahead;
  phase_target_ = params_.divide_ratio;
  divider_high_ = false;
  queue_.erase(std::remove_if(queue_.begin(), queue_.end(), [](const Event& event) { return event.kind != pfd_reset; }),
               queue_.end());
  std::make_heap(queue_.begin(), queue_.end(), std::greater<Event>());
  if (rtl_) schedule(time_, ctrl_div_fall);
}

// reference

double Loop::ref_period() const { return (1 + ref_offset_ppm_ * 1e-6) / params_.fref_hz; }

double Loop::next_ref_() const {
  double edge = ref_base_ + ref_shift_;
  if (modulation_amplitude_ != 0)
    edge += modulation_amplitude_ * std::sin(2 * pi * modulation_freq_ * (ref_base_ - modulation_start_));
  return std::max(edge, time_);
}

void Loop::start_reference(double first_edge) {
  reference_on_ = true;
  ref_base_ = first_edge;
  ref_shift_ = 0;
}

void Loop::set_reference_offset_ppm(double ppm) { ref_offset_ppm_ = ppm; }
void Loop::shift_reference(double seconds) { ref_shift_ += seconds; }

void Loop::set_reference_modulation(double amplitude_s, double freq_hz) {
  modulation_amplitude_ = amplitude_s;
  modulation_freq_ = freq_hz;
  modulation_start_ = time_;
}

void Loop::drop_reference(double from, double to) {
  if (!(to > from)) throw Error("drop_reference: empty interval");
  dropouts_.push_back({from, to});
}

// divider

void Loop::slip(int cycles) { state_[4] -= static_cast<double>(cycles) * params_.divide_ratio; }

void Loop::set_sync_jitter(double window_s, std::uint32_t seed) {
  if (window_s < 0) throw Error("set_sync_jitter: negative window");
  jitter_ = window_s;
  jitter_random_.seed(seed);
}

void Loop::set_bands(const BandCurves& bands) { bands_ = lock_gain(params_, bands); }
void Loop::set_comparator(Comparator comparator) { comparator_ = std::move(comparator); }

// registers

void Loop::write_register(int address, std::uint16_t value) {
  if (!rtl_) throw Error("register access needs the RTL");
  if (address < 0 || address > 15) throw Error("register address out of range");
  write_pending_ = true;
  register_address_ = address;
  register_data_ = value;
  for (int cycles = 0; write_pending_; ++cycles) {
    if (cycles > 8) throw Error("register write: clk_ref does not run (reference off?)");
    run_for(ref_period());
  }
}

std::uint16_t Loop::read_register(int address) {
  if (!rtl_) throw Error("register access needs the RTL");
  if (address < 0 || address > 15) throw Error("register address out of range");
  register_address_ = address;
  read_pending_ = true;
  // the address is set up at one rising edge and the data read after the next
  const std::uint64_t start = clk_ref_rising_;
  for (int cycles = 0; clk_ref_rising_ < start + 2; ++cycles) {
    if (cycles > 8) throw Error("register read: clk_ref does not run (reference off?)");
    run_for(ref_period());
  }
  read_pending_ = false;
#ifdef GIRMODEL_HAVE_CTRL
  return static_cast<std::uint16_t>(rtl_port_->top.reg_rdata);
#else
  return 0;
#endif
}

// logic clocks

void Loop::clock_ctrl_ref(bool level) {
  clk_ref_ = level;
  if (level) ++clk_ref_rising_;
  if (!rtl_) return;
#ifdef GIRMODEL_HAVE_CTRL
  auto& top = rtl_port_->top;
  if (level) {
    // inputs are set up ahead of the clock edge
    if (write_pending_) {
      top.reg_write = 1;
      top.reg_addr = register_address_;
      top.reg_wdata = register_data_;
    } else if (read_pending_) {
      top.reg_addr = register_address_;
    }
    rtl_port_->eval();
  }
  top.clk_ref = level;
  rtl_port_->eval();
  if (level && write_pending_) {
    top.reg_write = 0;
    rtl_port_->eval();
    write_pending_ = false;
  }
  take_outputs();
  if (level && logic_callback_) logic_callback_(time_, controls_);
#endif
}

void Loop::clock_ctrl_div(bool level) {
  if (!rtl_) return;
#ifdef GIRMODEL_HAVE_CTRL
  rtl_port_->top.clk_div = level;
  rtl_port_->eval();
  take_outputs();
#else
  (void)level;
#endif
}

void Loop::take_outputs() {
#ifdef GIRMODEL_HAVE_CTRL
  auto& top = rtl_port_->top;
  const bool was_clocked = controls_.cmp_clk;
  const bool pump_was = controls_.pump_en;
  controls_.band = top.band;
  controls_.hold = top.hold;
  controls_.pump_en = top.pump_en;
  controls_.mon_sel = top.mon_sel;
  controls_.swap = top.swap;
  controls_.cmp_clk = top.cmp_clk;
  controls_.dac = top.dac;
  controls_.locked = top.locked;
  controls_.lol = top.lol;
  controls_.cal_done = top.cal_done;
  controls_.cal_fail = top.cal_fail;
  if (pump_was && !controls_.pump_en) stop_pumps();

  // The comparator resolves on the rising cmp_clk, long before ctrl samples it.
  if (!was_clocked && controls_.cmp_clk) {
    top.cmp = comparator_ ? comparator_(controls_.dac, controls_.swap, controls_.mon_sel) : 0;
    rtl_port_->eval();
  }
  note_controls();
#endif
}

// events

void Loop::schedule(double time, Kind kind) {
  queue_.push_back({time, order_++, kind});
  std::push_heap(queue_.begin(), queue_.end(), std::greater<Event>());
}

void Loop::clear_edges() {
  ref_edges_.clear();
  div_edges_.clear();
}

// dynamics

void Loop::dynamics(Matrix& a) const {
  a.fill(0.0);
  auto at = [&a](int row, int column) -> double& { return a[row * size + column]; };
  const double tau_p = params_.rp_ohm * params_.cprop_f;

  // vprop: Rp to vref with the proportional pump
  at(0, 0) = -1 / tau_p;
  at(0, 5) = params_.vref_v / tau_p + prop_.rate / params_.cprop_f;

  // vint: integral pump onto Ci, and the hold gate to vmid
  at(1, 5) = int_.rate / params_.ci_f;
  if (controls_.hold) {
    const double tau_h = params_.extra_or("hold_ohm", hold_ohm_default) * params_.ci_f;
    at(1, 1) = -1 / tau_h;
    at(1, 5) += params_.vmid_v / tau_h;
  }

  // A node on a compliance limit stays there while its pump still pushes
  // outward. The pump's output stage leaves saturation and its current falls
  // to what holds the node at the limit.
  for (int node = 0; node < 2; ++node) {
    const double v = state_[node];
    const double drift = at(node, node) * v + at(node, 5);
    if ((v >= params_.compliance_high_v && drift > 0) || (v <= params_.compliance_low_v && drift < 0))
      at(node, node) = at(node, 5) = 0;
  }

  // varactor gate states
  if (params_.prop_settle_s > 0) {
    at(2, 0) = 1 / params_.prop_settle_s;
    at(2, 2) = -1 / params_.prop_settle_s;
  }
  if (params_.int_settle_s > 0) {
    at(3, 1) = 1 / params_.int_settle_s;
    at(3, 3) = -1 / params_.int_settle_s;
  }

  // VCO frequency, the band curve linear around this interval's start
  const int band = controls_.band;
  if (params_.int_settle_s > 0) {
    const double x0 = state_[3];
    const double slope = bands_.slope(band, x0);
    const double fast = kvi_fast_ratio_ * slope;
    at(4, 3) += slope - fast;
    at(4, 1) += fast;
    at(4, 5) += bands_.freq(band, x0) - slope * x0;
  } else {
    const double v0 = state_[1];
    const double slope = bands_.slope(band, v0);
    at(4, 1) += slope;
    at(4, 5) += bands_.freq(band, v0) - slope * v0;
  }
  if (params_.prop_settle_s > 0) {
    at(4, 2) += kvp_slow_ - kvp_fast_;
    at(4, 0) += kvp_fast_;
    at(4, 5) -= kvp_slow_ * params_.vref_v;
  } else {
    at(4, 0) += kvp_slow_;
    at(4, 5) -= kvp_slow_ * params_.vref_v;
  }

  // start-up: stopped, then pushed by the tail's deficit
  const double factor = vco_factor();
  if (factor != 1)
    for (int column = 0; column < size; ++column) at(4, column) *= factor;
}

double Loop::vco_factor() const {
  if (time_ < vco_run_from_) return 0;
  return frequency_error_ ? std::max(0.0, 1 + frequency_error_(time_)) : 1;
}

// exp(a dt) applied to the state, by scaling and squaring of a Taylor series.
// The scale follows the filter block alone: the phase row and the constant
// column feed nothing back, so their size does not slow the series.
Loop::State Loop::propagate(const Matrix& a, double dt) const {
  if (dt <= 0) return state_;
  double norm = 0;
  for (int row = 0; row < 4; ++row) {
    double sum = 0;
    for (int column = 0; column < 4; ++column) sum += std::fabs(a[row * size + column]);
    norm = std::max(norm, sum);
  }
  int squarings = 0;
  double scaled = dt;
  while (norm * scaled > 0.25) {
    scaled /= 2;
    ++squarings;
  }

  Matrix m, term, result, product;
  for (int k = 0; k < size * size; ++k) m[k] = a[k] * scaled;
  result.fill(0.0);
  term.fill(0.0);
  for (int k = 0; k < size; ++k) result[k * size + k] = term[k * size + k] = 1;
  for (int order = 1; order <= 14; ++order) {
    product.fill(0.0);
    for (int i = 0; i < size; ++i)
      for (int k = 0; k < size; ++k) {
        const double value = term[i * size + k];
        if (value == 0) continue;
        for (int j = 0; j < size; ++j) product[i * size + j] += value * m[k * size + j];
      }
    for (int k = 0; k < size * size; ++k) {
      term[k] = product[k] / order;
      result[k] += term[k];
    }
  }
  for (int s = 0; s < squarings; ++s) {
    product.fill(0.0);
    for (int i = 0; i < size; ++i)
      for (int k = 0; k < size; ++k) {
        const double value = result[i * size + k];
        if (value == 0) continue;
        for (int j = 0; j < size; ++j) product[i * size + j] += value * result[k * size + j];
      }
    result = product;
  }

  State next{};
  for (int i = 0; i < size; ++i) {
    double sum = 0;
    for (int j = 0; j < size; ++j) sum += result[i * size + j] * state_[j];
    next[i] = sum;
  }
  next[5] = 1;
  return next;
}

double Loop::frequency(const State& state) const {
  const int band = controls_.band;
  double f;
  if (params_.int_settle_s > 0)
    f = bands_.freq(band, state[3]) + kvi_fast_ratio_ * bands_.slope(band, state[3]) * (state[1] - state[3]);
  else
    f = bands_.freq(band, state[1]);
  if (params_.prop_settle_s > 0)
    f += kvp_slow_ * (state[2] - params_.vref_v) + kvp_fast_ * (state[0] - state[2]);
  else
    f += kvp_slow_ * (state[0] - params_.vref_v);
  return f * vco_factor();
}

double Loop::vco_freq() const { return frequency(state_); }

void Loop::clamp_nodes() {
  state_[0] = std::clamp(state_[0], params_.compliance_low_v, params_.compliance_high_v);
  state_[1] = std::clamp(state_[1], params_.compliance_low_v, params_.compliance_high_v);
  if (params_.int_settle_s <= 0) state_[3] = state_[1];
  if (params_.prop_settle_s <= 0) state_[2] = state_[0];
}

// Time from now at which vprop (node 0) or vint (node 1) reaches the
// compliance limit it is moving towards, from the node's own closed form.
double Loop::limit_time(const Matrix& a, int node, double& limit) const {
  const double v = state_[node];
  const double alpha = a[node * size + node], beta = a[node * size + 5];
  const double drift = alpha * v + beta;
  if (drift == 0) return INFINITY;
  limit = drift > 0 ? params_.compliance_high_v : params_.compliance_low_v;
  if (drift > 0 ? v >= limit : v <= limit) return INFINITY;
  if (alpha == 0) return (limit - v) / beta;

  // exponential towards -beta / alpha, which must lie beyond the limit
  const double final_v = -beta / alpha;
  const double share = (limit - v) / (v - final_v);
  if (!(share > -1 && share < 0)) return INFINITY;
  return std::log1p(share) / alpha;
}

// Moves to `until`, or to the first divider transition before it. A node that
// reaches a compliance limit ends a sub-interval there, so the VCO never sees
// a control voltage beyond the limit.
void Loop::advance(double until) {
  while (time_ < until) {
    Matrix a;
    dynamics(a);
    double dt = until - time_;
    int limited = -1;
    double limit = 0;
    for (int node = 0; node < 2; ++node) {
      double level = 0;
      const double reach = limit_time(a, node, level);
      if (reach < dt) {
        dt = reach;
        limited = node;
        limit = level;
      }
    }
    State next = propagate(a, dt);
    double tau = dt;
    bool crossed = next[4] >= phase_target_;
    if (crossed) {
      // Newton on the phase, the frequency from the same linear row
      auto rate = [&](const State& s) {
        double f = 0;
        for (int j = 0; j < size; ++j) f += a[4 * size + j] * s[j];
        return f;
      };
      const double f0 = rate(state_);
      tau = f0 > 0 ? std::clamp((phase_target_ - state_[4]) / f0, 0.0, dt) : dt / 2;
      double low = 0, high = dt;
      for (int iteration = 0; iteration < 60; ++iteration) {
        next = propagate(a, tau);
        const double miss = next[4] - phase_target_;
        if (miss >= 0)
          high = tau;
        else
          low = tau;
        if (std::fabs(miss) < 1e-10) break;
        const double f = rate(next);
        double step = f > 0 ? tau - miss / f : (low + high) / 2;
        if (!(step > low && step < high)) step = (low + high) / 2;
        tau = step;
      }
      if (tau >= dt) crossed = next[4] >= phase_target_;
    }
    // The pulse width is set by the PFD, so charge that a limit held back is
    // still counted against the pulse.
    const double pumped = tau;
    prop_.owed -= prop_.rate * pumped;
    int_.owed -= int_.rate * pumped;
    state_ = next;
    if (crossed)
      time_ += tau;
    else if (limited >= 0) {
      time_ += dt;
      state_[limited] = limit;
    } else
      time_ = until;
    clamp_nodes();
    if (!crossed) continue;

    // divider transition
    const double n = params_.divide_ratio;
    const double at = time_ + params_.div_delay_s;
    if (!divider_high_) {
      state_[4] -= n;
      phase_target_ = n / 2;
      divider_high_ = true;
      schedule(at, div_rise);
      if (rtl_) {
        double seen = at;
        if (jitter_ > 0) seen += std::uniform_real_distribution<double>(-jitter_, jitter_)(jitter_random_);
        schedule(std::max(seen, time_), ctrl_div_rise);
      }
    } else {
      phase_target_ = n;
      divider_high_ = false;
      if (rtl_) schedule(at, ctrl_div_fall);
    }
    return;
  }
}

// PFD and pumps

double Loop::next_pump_end() const {
  double end = INFINITY;
  if (prop_.rate != 0 && !prop_.open) end = std::min(end, prop_.end);
  if (int_.rate != 0 && !int_.open) end = std::min(end, int_.end);
  return end;
}

void Loop::settle_pump(Pump& pump) {
  if (pump.rate != 0 && !pump.open && pump.end <= time_) {
    pump.owed = 0;
    pump.rate = 0;
  }
}

void Loop::stop_pumps() {
  prop_.owed = prop_.rate = 0;
  int_.owed = int_.rate = 0;
  prop_.open = int_.open = false;
}

// A PFD output that is high alone runs its pumps at their own current. When
// the cycle completes, the table's net charge for its error, less what has
// flowed, follows as a pulse of the pump current. Past the table's ends the
// pumps add their full current, since the switching losses that the table
// holds come with the edges, not with the width.
double Loop::table_charge(bool proportional, double error) const {
  auto lookup = [&](double phase) { return proportional ? charge_.prop(phase) : charge_.integral(phase); };
  const double current = proportional ? prop_.current : int_.current;
  const double low = charge_.low_phase(), high = charge_.high_phase();
  if (error > high) return lookup(high) + (lookup(high) >= 0 ? current : -current) * (error - high);
  if (error < low) return lookup(low) + (lookup(low) <= 0 ? current : -current) * (error - low);
  return lookup(error);
}

void Loop::open_pumps(bool up) {
  if (!controls_.pump_en) return;
  for (int which = 0; which < 2; ++which) {
    Pump& pump = which ? int_ : prop_;
    const double far = table_charge(which == 0, up ? charge_.high_phase() : charge_.low_phase());
    pump.open = true;
    pump.rate = far >= 0 ? pump.current : -pump.current;
  }
}

void Loop::add_charge(double error) {
  if (!controls_.pump_en) return;
  for (int which = 0; which < 2; ++which) {
    Pump& pump = which ? int_ : prop_;
    pump.open = false;
    pump.owed += table_charge(which == 0, error);
    if (std::fabs(pump.owed) < 1e-22 || pump.current <= 0) {
      pump.owed = pump.rate = 0;
      continue;
    }
    pump.rate = pump.owed > 0 ? pump.current : -pump.current;
    pump.end = time_ + std::fabs(pump.owed) / pump.current;
  }
}

void Loop::pfd_complete(double when) {
  add_charge(dn_time_ - up_time_);
  resetting_ = true;
  schedule(when + params_.pfd_reset_s, pfd_reset);
}

void Loop::on_reference_edge() {
  const double when = time_;
  ref_base_ += ref_period();
  for (const auto& [from, to] : dropouts_)
    if (when >= from && when < to) return;
  if (record_) ref_edges_.push_back(when);
  if (!resetting_ && !up_) {
    up_ = true;
    up_time_ = when;
    if (dn_)
      pfd_complete(when);
    else
      open_pumps(true);
  }
  clock_ctrl_ref(!clk_ref_);
}

void Loop::on_divided_edge(double when) {
  if (record_) div_edges_.push_back(when);
  if (!resetting_ && !dn_) {
    dn_ = true;
    dn_time_ = when;
    if (up_)
      pfd_complete(when);
    else
      open_pumps(false);
  }
}

void Loop::run_until(double until) {
  if (until < time_) throw Error("run_until: time runs backwards");
  for (;;) {
    double next = until;
    const double ref = reference_on_ ? next_ref_() : INFINITY;
    next = std::min(next, ref);
    if (time_ < vco_run_from_) next = std::min(next, vco_run_from_);
    if (!queue_.empty()) next = std::min(next, queue_.front().time);
    next = std::min(next, next_pump_end());
    advance(next);
    if (time_ < next) continue;  // a divider transition came first

    settle_pump(prop_);
    settle_pump(int_);
    for (int pump = 0; pump < 2; ++pump) {
      Pump& p = pump ? int_ : prop_;
      if (p.rate != 0 && !p.open) p.end = time_ + std::fabs(p.owed) / p.current;
    }

    bool handled = false;
    if (reference_on_ && next_ref_() <= time_) {
      on_reference_edge();
      handled = true;
    } else if (!queue_.empty() && queue_.front().time <= time_) {
      std::pop_heap(queue_.begin(), queue_.end(), std::greater<Event>());
      const Event event = queue_.back();
      queue_.pop_back();
      switch (event.kind) {
        case pfd_reset:
          up_ = dn_ = resetting_ = false;
          break;
        case div_rise:
          on_divided_edge(event.time);
          break;
        case ctrl_div_rise:
          clock_ctrl_div(true);
          break;
        case ctrl_div_fall:
          clock_ctrl_div(false);
          break;
      }
      handled = true;
    }
    if (!handled && time_ >= until) break;
  }
}

// phase error per reference cycle

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref, const std::vector<double>& div, double period) {
  std::vector<PhaseSample> result;
  for (double edge : ref) {
    const auto after = std::lower_bound(div.begin(), div.end(), edge);
    double nearest = INFINITY;
    if (after != div.end()) nearest = *after;
    if (after != div.begin() && std::fabs(*(after - 1) - edge) < std::fabs(nearest - edge)) nearest = *(after - 1);
    if (std::fabs(nearest - edge) <= period / 2) result.push_back({edge, nearest - edge});
  }
  return result;
}

}  // namespace girmodel
