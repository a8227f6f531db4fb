// Loop figures from the event-driven model and from the linear s-domain loop
#pragma once

#include "inputs.hpp"
#include "loop.hpp"

#include <complex>
#include <string>
#include <vector>

namespace girmodel {

struct Inputs {
  Params params;
  BandCurves bands;
  ChargeTable charge;
};

// s-domain dual-path loop from the same parameters: crossover Ip Rp Kvp / N,
// zero Ii Kvi / (Ci Ip Rp Kvp), ripple pole 1 / (Rp Cprop).
struct LinearLoop {
  double fc_hz, fz_hz, fp_hz;
  double unity_hz;  // where the open-loop gain is 1
  double phase_margin_deg;
  double bandwidth_hz;
  double peaking_db;
};
std::complex<double> linear_open_loop(const Params& params, double freq_hz);
LinearLoop linear_loop(const Params& params);

// A loop in lock on band_lock, hold low, pumps on, vint preset where the band
// curve meets N fref (times 1 + start_ppm), the divided edge error_s after the
// reference edge at `first_edge`.
void start_locked(Loop& loop, const Inputs& inputs, double first_edge, double error_s, bool pumps_on,
                  double start_ppm = 0);

// Closed-loop response to small sinusoidal phase modulation of the reference.
std::complex<double> closed_loop_response(const Inputs& inputs, double freq_hz, double amplitude_s = 20e-12);

struct Transfer {
  double bandwidth_hz;
  double peaking_db;
  std::vector<std::pair<double, double>> points;  // frequency, |H| in dB
};
Transfer closed_loop_transfer(const Inputs& inputs);

// Phase step of step_s at the reference, pumps enabled with it, from a settled VCO.
struct StepResponse {
  std::vector<PhaseSample> samples;  // time from the step's reference edge
  double final_s;                    // mean of the last 64 cycles
  double settle_s;                   // last time outside final +- band, plus one cycle
  double band_s;
  double cpu_s;
};
StepResponse step_response(const Inputs& inputs, double step_s, double duration_s, double band_s = 1e-12,
                           double start_ppm = 0);

// Cold start through ctrl: reset, band search, acquisition, until locked, with
// synchroniser jitter. Returns the time from reset release, or a negative value
// when the loop has not locked by the horizon. This start begins from a settled VCO.
double cold_start(const Inputs& inputs, std::uint32_t seed, double horizon_s, double jitter_s = 100e-12);

// Cold start from en, with rst_n released at en: the VCO stands still until the
// startup bench's clock_run_s and is then pushed by the tail's deficit until the
// tail settles. Times from en, lock negative when not locked by the horizon.
struct ColdStart {
  double lock_s = -1;
  double pump_on_s = -1;  // first pump_en from ctrl
};
ColdStart cold_start_from_en(const Inputs& inputs, const Startup& startup, std::uint32_t seed, double horizon_s,
                             double jitter_s = 100e-12);

// The reset value of ctrl's bias_cycles register, read through the Verilated RTL.
int rtl_bias_cycles(const Inputs& inputs);

// Largest difference of two per-cycle responses, paired cycle by cycle from the first.
double largest_difference(const std::vector<double>& model_ps, const std::vector<double>& other_ps);

// time,error_ps (girmeas phase) or time_s,phase_error_ps (girmodel) CSV, errors in ps
std::vector<double> read_response_csv(const std::string& path);
void write_response_csv(const std::string& path, const std::vector<PhaseSample>& samples);

}  // namespace girmodel
