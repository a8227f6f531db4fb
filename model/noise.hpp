// Jitter estimate: device noise and simulated sensitivities through the linear loop
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace girmodel {

struct NoiseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Spectral density sampled at a few frequencies, log-log interpolated.
// Outside the samples the end segment's slope is carried on.
struct Spectrum {
  std::vector<double> freq_hz;
  std::vector<double> density;
  double at(double hz) const;
  Spectrum scaled(double factor) const;
};

// name = number lines; a missing file, a garbled or repeated line and a
// non-finite number are errors
std::map<std::string, double> read_noise_figures(const std::string& path);

// noise.txt: every source the bench measured, each a spectrum named
// NAME_f<hz> (for example pump_prop_on_a2_per_hz_f100000), the free-running
// VCO as vco_sphi_f2_rad2_hz / f^2 + vco_sphi_f3_rad2_hz2 / f^3, and the tail's
// reference noise with its frequency pushing (vco_push_hz_per_a)
struct NoiseSources {
  double vco_f2 = 0;  // rad^2 Hz
  double vco_f3 = 0;  // rad^2 Hz^2
  Spectrum vco_bias;       // A^2/Hz at ib_vco, the tail gate's noise referred back to it
  double vco_push = 0;     // Hz/A, frequency against current into ib_vco
  Spectrum pump_prop_on;   // A^2/Hz into vprop while both switches conduct
  Spectrum pump_int_on;    // A^2/Hz into vint, same
  Spectrum filter_prop;    // A^2/Hz into vprop from Rp and vref
  Spectrum filter_int;     // A^2/Hz into vint from the hold gate
  Spectrum varactor_prop;  // V^2/Hz of the proportional varactors' gate bias, referred to vprop
  Spectrum varactor_int;   // V^2/Hz of the integral varactors' gate bias, referred to vint
  Spectrum pfd_timing;     // s^2/Hz at the PFD, reference buffer included
  Spectrum divider_timing; // s^2/Hz at the PFD's div input
  Spectrum limiter_timing; // s^2/Hz at the outputs
};

NoiseSources read_noise(const std::string& path);
NoiseSources noise_from_figures(const std::map<std::string, double>& figures);
Spectrum spectrum_from_figures(const std::map<std::string, double>& figures, const std::string& name);

// Linear loop quantities, SI units, Kv in Hz/V
struct LoopParams {
  double ip = 0, ii = 0;          // pump currents, A
  double prop_gain = 1, int_gain = 1;  // net charge slope against the ideal
  double rp = 0;                  // Ohm
  double cprop = 0, ci = 0;       // F, totals on vprop and vint
  double kvp = 0, kvi = 0;        // Hz/V
  double divide_ratio = 0;
  double fref = 0;                // Hz
  double pfd_reset = 0;           // s, both pumps on for this long each reference cycle
  // optional pole-zero pairs on each port's gain (an AC-coupled varactor's slow tail), 0 for none
  double pz_zero_hz = 0, pz_pole_hz = 0;            // integral port
  double prop_pz_zero_hz = 0, prop_pz_pole_hz = 0;  // proportional port
};

LoopParams read_loop_params(const std::string& path);
LoopParams loop_params_from_figures(const std::map<std::string, double>& figures);

struct JitterPart {
  std::string name;
  double jitter_ps;
};

// Output phase noise of each source, single-sided rad^2/Hz, on one grid
struct PhaseNoiseTable {
  std::vector<std::string> sources;
  std::vector<double> freq_hz;
  std::vector<std::vector<double>> sphi;  // [source][frequency]
  std::vector<double> total;
};

struct JitterEstimate {
  std::vector<JitterPart> parts;
  double jitter_ps = 0;  // root sum square of the parts
  PhaseNoiseTable table;
};

struct JitterOptions {
  double from_hz = 1e4;
  double to_hz = 40e6;
  int points_per_decade = 100;
};

// Each source through its own transfer to the output phase, integrated over
// the band. The reference itself is not a source here.
JitterEstimate estimate_jitter(const LoopParams& loop, const NoiseSources& sources, const JitterOptions& options = {});

void write_table(const std::string& path, const PhaseNoiseTable& table);

// Impulse sensitivity from charge kicks. Crossing times are those of the
// differential tank voltage (both slopes); each kick's phase shift is read from
// a straight-line fit of the crossings before it and after it has settled.
struct KickWindow {
  double before = 1.2e-9;  // fit window ahead of the kick
  double settle = 1.2e-9;  // wait after the kick
  double after = 1.5e-9;   // fit window once settled
};

struct IsfSample {
  double phase;       // rad after the rising crossing of the differential voltage, 0 to 2 pi
  double rad_per_c;   // phase advance per coulomb injected into tp (and drawn from tn)
};

std::vector<IsfSample> isf_from_crossings(const std::vector<double>& rising, const std::vector<double>& falling,
                                          const std::vector<double>& kick_times, double kick_charge,
                                          const KickWindow& window = {});

// periodic linear interpolation over samples sorted by phase
double isf_at(const std::vector<IsfSample>& isf, double phase);

// One frozen point of the cycle: differential short-circuit noise current
// into the tank, white part at the carrier, and each device's flicker part
struct BiasPoint {
  double phase;                           // rad, as in IsfSample
  double white_a2_per_hz;                 // at the carrier
  std::map<std::string, double> flicker;  // device -> A^2/Hz at flicker_hz
};

struct VcoPhaseNoise {
  double f2 = 0;  // S_phi = f2 / f^2 + f3 / f^3, rad^2/Hz
  double f3 = 0;
  double isf_rms = 0, isf_dc = 0;  // rad/C
  double corner_hz = 0;            // where the two terms are equal
  double pn_dbc(double hz) const;  // L(f) = S_phi / 2
};

// Bias points must cover one cycle. Each device's flicker is taken as one
// source whose transfer keeps its sign over the cycle. Devices whose names
// start with an excluded prefix are left to another path (the tail's
// reference, whose noise steers between the two sides and acts by pushing).
VcoPhaseNoise vco_phase_noise(const std::vector<IsfSample>& isf, const std::vector<BiasPoint>& points,
                              double flicker_hz, const std::vector<std::string>& exclude = {});

}  // namespace girmodel
