// Block-bench figures that the loop model is built from
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace girmodel {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// params.txt: `name = value` lines in SI units, # comments and blank lines allowed.
// Every name below is required, and other names are kept in `extra` (kvp_fast_hz_per_v and
// kvi_fast_hz_per_v, the gains right after a step, size the slow tails; hold_ohm sets the hold gate).
struct Params {
  double fref_hz = 0;
  int divide_ratio = 0;
  double vref_v = 0;
  double vmid_v = 0;
  double compliance_low_v = 0;
  double compliance_high_v = 0;
  double rp_ohm = 0;
  double cprop_f = 0;  // filter, pumps and varactors
  double ci_f = 0;
  double kvp_hz_per_v = 0;  // step inside one transient, once settled
  double kvi_hz_per_v = 0;  // the same at the lock point, a check on the band curve's slope
  double prop_settle_s = 0;  // slow frequency tail after a vprop step, 0 for none
  double int_settle_s = 0;
  double ip_a = 0;
  double ii_a = 0;
  double pfd_reset_s = 0;
  double div_delay_s = 0;
  double vint_lock_v = 0;
  int band_lock = 0;
  std::map<std::string, double> extra;

  double extra_or(const std::string& name, double fallback) const;
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& origin);

// bands.csv: band,vint_v,freq_hz with every band 0..15 at three or more vint points.
class BandCurves {
 public:
  static constexpr int bands = 16;
  static constexpr int min_points = 3;

  void add(int band, double vint, double freq);
  void finish(const std::string& origin, bool every_band = true);  // sorts and checks
  bool has(int band) const { return !curves_.at(band).empty(); }

  // Frequency at vprop = vref, linear between points and along the end segments outside them.
  double freq(int band, double vint) const;
  double slope(int band, double vint) const;
  double vint_low(int band) const { return curves_.at(band).front().first; }
  double vint_high(int band) const { return curves_.at(band).back().first; }

  // vint at which the band reaches freq, from the curve (may lie outside the points)
  double solve(int band, double freq) const;

  // the whole set moved by a factor, for frequency drift cases
  BandCurves scaled(double factor) const;

  // One band's curve made straight at `gain` within +-span of vint, through its own frequency
  // there. The difference to the measured curve fades out over the next `blend` on each side,
  // so points further out keep their measured frequency. The span is the VCO bench's vint step,
  // and a fade of five spans moves the slope there by a fifth of the gain difference.
  BandCurves anchored(int band, double vint, double gain, double span = 0.02, double blend = 0.1) const;

 private:
  std::array<std::vector<std::pair<double, double>>, bands> curves_;
  std::size_t segment(int band, double vint) const;
};

BandCurves read_bands(const std::string& path, bool every_band = true);
BandCurves parse_bands(const std::string& text, const std::string& origin, bool every_band = true);

// charge.csv: phase_ps,q_prop_c,q_int_c, net charge per reference cycle, positive phase = reference leads.
class ChargeTable {
 public:
  void add(double phase_s, double q_prop, double q_int);
  void finish(const std::string& origin);

  // Linear between points and along the end segments outside them.
  double prop(double phase_s) const { return lookup(phase_s, 1); }
  double integral(double phase_s) const { return lookup(phase_s, 2); }

  // slope over +-100 ps around zero, in coulomb per second of phase error
  double prop_slope() const;
  double integral_slope() const;

  double low_phase() const { return rows_.front()[0]; }
  double high_phase() const { return rows_.back()[0]; }

  ChargeTable negated() const;
  static ChargeTable ideal(double ip, double ii);

 private:
  std::vector<std::array<double, 3>> rows_;
  double lookup(double phase_s, int column) const;
};

ChargeTable read_charge(const std::string& path);
ChargeTable parse_charge(const std::string& text, const std::string& origin);

// The startup bench's figures (`name = value`, other names ignored) and its startup_tail.csv
// (time_s,tail_error: seconds from en rising, (I - I_final) / I_final). Times in seconds here.
struct Startup {
  double tail_settle_s = 0;
  double clock_run_s = 0;
  double replica_settle_s = 0;
  double bias_wait_s = 0;
  double tail_open_error_pct = 0;
  double pushing_ppm_per_pct = 0;
  std::vector<std::pair<double, double>> tail;

  // Linear between rows, zero from tail_settle_s on.
  double tail_error(double time) const;
  // The VCO's relative frequency error that the tail's deficit gives through the pushing.
  double frequency_error(double time) const { return pushing_ppm_per_pct * 1e-4 * tail_error(time); }
};

Startup read_startup(const std::string& figures_path, const std::string& tail_path);
Startup parse_startup(const std::string& figures, const std::string& figures_origin, const std::string& tail,
                      const std::string& tail_origin);

}  // namespace girmodel
