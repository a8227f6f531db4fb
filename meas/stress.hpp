// Largest voltage across a device's terminal pairs
#pragma once

#include "edges.hpp"
#include "raw.hpp"

#include <string>
#include <vector>

namespace meas {

// A MOS device with its terminals as the raw file's vector names. "0" is ground.
struct Device {
  std::string name, drain, gate, source;
};

// One device a line, "NAME DRAIN GATE SOURCE". Blank lines and lines that
// start with '#' are skipped. Any other line, a repeated name or an empty
// list is an Error.
std::vector<Device> read_devices(const std::string& path);

struct Stress {
  std::string device;
  std::string pair;  // "gd", "gs" or "ds"
  double volts = 0;  // magnitude
  double time = 0;
};

// The largest |V| between gate and drain, gate and source, and drain and
// source of every device over the window, read on the simulator's samples
// and at the window's interpolated ends. On a tie the first device listed and
// the first pair in the order gd, gs, ds is kept. A window that reaches
// outside the record is an Error.
Stress worst_stress(const Raw& raw, const std::vector<Device>& devices, Window window = {});

}  // namespace meas
