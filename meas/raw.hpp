// ngspice raw files: reading, and writing for testbenches
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Raw {
  std::string path, title, plot;
  std::vector<std::string> names;
  std::vector<std::string> types;
  std::vector<std::vector<double>> values;

  std::size_t points() const;
  bool has(const std::string& name) const;
  std::size_t index(const std::string& name) const;
  const std::vector<double>& get(const std::string& name) const;
};

// An empty plot picks the first transient plot. Otherwise the plot is chosen
// as the first whose name starts with the text given ("tran" finds
// "Transient Analysis"), or by its 1-based position in the file ("2").
Raw read_raw(const std::string& path, const std::string& plot = "");

void write_raw(const std::string& path, const Raw& raw, bool binary = true);

}  // namespace meas
