#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string_view>

#include <fcntl.h>
#include <sys/mman.h>
#include <sys/stat.h>
#include <unistd.h>

namespace meas {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string& text) {
  const char* space = " \t\r\n";
  const auto first = text.find_first_not_of(space);
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(space) - first + 1);
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; }

bool all_digits(const std::string& text) {
  return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

// The file is mapped rather than read, so that a large run is not held twice in memory.
class Mapped {
 public:
  explicit Mapped(const std::string& path) {
    const int file = ::open(path.c_str(), O_RDONLY);
    if (file < 0) throw Error(path + ": cannot open");
    struct stat status;
    if (::fstat(file, &status) != 0 || !S_ISREG(status.st_mode)) {
      ::close(file);
      throw Error(path + ": not a readable file");
    }
    size_ = static_cast<std::size_t>(status.st_size);
    if (size_ > 0) {
      void* address = ::mmap(nullptr, size_, PROT_READ, MAP_PRIVATE, file, 0);
      if (address == MAP_FAILED) {
        ::close(file);
        throw Error(path + ": cannot map");
      }
      address_ = address;
    }
    ::close(file);
  }
  ~Mapped() {
    if (address_) ::munmap(address_, size_);
  }
  Mapped(const Mapped&) = delete;
  Mapped& operator=(const Mapped&) = delete;
  std::string_view view() const { return {static_cast<const char*>(address_), size_}; }

 private:
  void* address_ = nullptr;
  std::size_t size_ = 0;
};

struct Plot {
  Raw raw;
  bool complex = false;
  bool kept = false;
  std::size_t points = 0;
};

class Parser {
 public:
  // Every plot is checked, but only the first one that the selection picks keeps its values.
  Parser(std::string path, std::string_view data, std::string selection)
      : path_(std::move(path)), data_(data), selection_(lower(trim(selection))) {}

  std::vector<Plot> plots() {
    std::vector<Plot> result;
    while (true) {
      while (pos_ < data_.size() && is_space(data_[pos_])) ++pos_;
      if (pos_ >= data_.size()) break;
      // ngspice killed mid-run leaves No. Points at 0 ahead of the data
      if (!result.empty() && data_.substr(pos_, 6) != "Title:")
        fail("data beyond the " + std::to_string(result.back().points) + " points that the header of plot " +
             std::to_string(result.size()) + " gives (a run that stopped early?)");
      result.push_back(plot(result.size() + 1));
    }
    if (result.empty()) fail("no plot in file");
    return result;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    throw Error(path_ + ": " + what);
  }

  std::string line(std::size_t number) {
    if (pos_ >= data_.size()) fail("header of plot " + std::to_string(number) + " ends early");
    const auto end = data_.find('\n', pos_);
    if (end == std::string::npos) fail("header of plot " + std::to_string(number) + " ends early");
    std::string text(data_.substr(pos_, end - pos_));
    pos_ = end + 1;
    for (char c : text) {
      const auto u = static_cast<unsigned char>(c);
      if (u != '\t' && u != '\r' && (u < 0x20 || u == 0x7f)) fail("garbled header line in plot " + std::to_string(number));
    }
    return text;
  }

  static bool parse_count(const std::string& text, std::size_t& count) {
    const std::string value = trim(text);
    if (!all_digits(value) || value.size() > 15) return false;
    count = std::stoul(value);
    return true;
  }

  std::string token(const char* what) {
    while (pos_ < data_.size() && is_space(data_[pos_])) ++pos_;
    const auto start = pos_;
    while (pos_ < data_.size() && !is_space(data_[pos_])) ++pos_;
    if (start == pos_) fail(std::string("file ends inside the data (") + what + ")");
    // A token that runs into the end of the file may have been cut short.
    if (pos_ >= data_.size()) fail(std::string("file ends inside a number (") + what + ")");
    return std::string(data_.substr(start, pos_ - start));
  }

  double to_number(const std::string& text) const {
    if (text.empty()) fail("empty number");
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE) fail("garbled number '" + text + "'");
    return value;
  }

  Plot plot(std::size_t number) {
    Plot result;
    Raw& raw = result.raw;
    raw.path = path_;
    bool have_flags = false, have_variables = false, have_points = false;
    std::size_t variables = 0, points = 0;

    // header
    std::string first = line(number);
    if (first.rfind("Title:", 0) != 0) fail("plot " + std::to_string(number) + " does not start with a Title line");
    raw.title = trim(first.substr(6));
    while (true) {
      const std::string text = line(number);
      const auto colon = text.find(':');
      if (colon == std::string::npos) fail("garbled header line '" + text + "'");
      const std::string key = lower(trim(text.substr(0, colon)));
      const std::string value = text.substr(colon + 1);
      if (key == "plotname") {
        raw.plot = trim(value);
      } else if (key == "flags") {
        std::istringstream words(lower(value));
        std::string word;
        while (words >> word) {
          if (word == "complex") result.complex = true;
          if (word == "real" || word == "complex") have_flags = true;
        }
        if (!have_flags) fail("unknown flags '" + trim(value) + "'");
      } else if (key == "no. variables") {
        if (!parse_count(value, variables) || variables == 0) fail("garbled variable count '" + trim(value) + "'");
        have_variables = true;
      } else if (key == "no. points") {
        if (!parse_count(value, points)) fail("garbled point count '" + trim(value) + "'");
        have_points = true;
      } else if (key == "variables") {
        break;
      }
    }
    if (!have_flags || !have_variables || !have_points)
      fail("plot " + std::to_string(number) + " lacks its Flags, No. Variables or No. Points line");

    // variable list
    for (std::size_t k = 0; k < variables; ++k) {
      std::istringstream words(line(number));
      std::string index, name, type;
      if (!(words >> index >> name >> type) || index != std::to_string(k))
        fail("garbled variable " + std::to_string(k) + " in plot '" + raw.plot + "'");
      raw.names.push_back(name);
      raw.types.push_back(type);
    }

    // data
    const std::string kind = trim(line(number));
    if (kind != "Binary:" && kind != "Values:")
      fail("expected Values: or Binary: after the variables of plot '" + raw.plot + "'");
    const std::size_t width = result.complex ? 2 : 1;
    const std::size_t remaining = data_.size() - pos_;
    const bool binary = kind == "Binary:";
    // Check the size before allocating, since a garbled count can be huge.
    const std::size_t least = binary ? variables * width * sizeof(double) : 2 * (variables + 1);
    if (points > remaining / least)
      fail("truncated: plot '" + raw.plot + "' holds " + (binary ? std::to_string(remaining / least) : std::string("fewer")) +
           " of " + std::to_string(points) + " points");
    result.points = points;
    result.kept = !picked_ && picks(number, raw.plot);
    picked_ = picked_ || result.kept;
    const bool keep = result.kept && !result.complex;
    if (keep) raw.values.assign(variables, std::vector<double>(points));
    if (binary) {
      const std::size_t bytes = points * least;
      if (keep) {
        const char* cursor = data_.data() + pos_;
        for (std::size_t p = 0; p < points; ++p)
          for (std::size_t v = 0; v < variables; ++v, cursor += sizeof(double))
            std::memcpy(&raw.values[v][p], cursor, sizeof(double));
      }
      pos_ += bytes;
    } else {
      for (std::size_t p = 0; p < points; ++p) {
        if (token("point index") != std::to_string(p))
          fail("garbled or missing point " + std::to_string(p) + " of " + std::to_string(points) + " in plot '" + raw.plot + "'");
        for (std::size_t v = 0; v < variables; ++v) {
          const std::string text = token("value");
          if (result.complex) {
            const auto comma = text.find(',');
            if (comma == std::string::npos) fail("garbled complex number '" + text + "'");
            to_number(text.substr(0, comma));
            to_number(text.substr(comma + 1));
          } else if (keep) {
            raw.values[v][p] = to_number(text);
          } else {
            to_number(text);
          }
        }
      }
    }
    return result;
  }

  bool picks(std::size_t number, const std::string& name) const {
    if (selection_.empty()) return lower(name).rfind("transient", 0) == 0;
    if (all_digits(selection_)) return selection_ == std::to_string(number);
    return lower(name).rfind(selection_, 0) == 0;
  }

  std::string path_;
  std::string_view data_;
  std::string selection_;
  std::size_t pos_ = 0;
  bool picked_ = false;
};

bool matches(const std::string& wanted, const std::string& name) {
  return lower(wanted) == lower(name);
}

std::string unwrap(const std::string& name, const std::string& prefix) {
  const std::string text = lower(name);
  if (text.size() > prefix.size() + 1 && text.rfind(prefix, 0) == 0 && text.back() == ')')
    return text.substr(prefix.size(), text.size() - prefix.size() - 1);
  return "";
}

}  // namespace

std::size_t Raw::points() const { return values.empty() ? 0 : values.front().size(); }

std::size_t Raw::index(const std::string& name) const {
  // exact name, then v(name), then the two spellings of a branch current
  std::vector<std::string> candidates{name, "v(" + name + ")"};
  const std::string current = unwrap(name, "i(");
  if (!current.empty()) candidates.push_back(current + "#branch");
  const std::string lname = lower(name);
  const std::string suffix = "#branch";
  if (lname.size() > suffix.size() && lname.compare(lname.size() - suffix.size(), suffix.size(), suffix) == 0)
    candidates.push_back("i(" + lname.substr(0, lname.size() - suffix.size()) + ")");

  for (const auto& candidate : candidates)
    for (std::size_t k = 0; k < names.size(); ++k)
      if (matches(candidate, names[k])) return k;
  throw Error(path + ": no vector '" + name + "' in plot '" + plot + "'");
}

bool Raw::has(const std::string& name) const {
  try {
    index(name);
    return true;
  } catch (const Error&) {
    return false;
  }
}

const std::vector<double>& Raw::get(const std::string& name) const {
  const std::size_t k = index(name);
  if (k >= values.size()) throw Error(path + ": vector '" + name + "' holds no data");
  return values[k];
}

Raw read_raw(const std::string& path, const std::string& plot) {
  const Mapped file(path);
  std::vector<Plot> plots = Parser(path, file.view(), plot).plots();

  Plot* chosen = nullptr;
  for (auto& candidate : plots)
    if (candidate.kept) chosen = &candidate;
  if (!chosen) {
    std::string list;
    for (const auto& candidate : plots) list += (list.empty() ? "'" : ", '") + candidate.raw.plot + "'";
    throw Error(path + ": no plot '" + (trim(plot).empty() ? std::string("transient") : plot) + "' (plots: " + list + ")");
  }
  if (chosen->complex) throw Error(path + ": plot '" + chosen->raw.plot + "' is complex, which is not supported");
  if (chosen->raw.points() == 0) throw Error(path + ": plot '" + chosen->raw.plot + "' has no points");
  return std::move(chosen->raw);
}

void write_raw(const std::string& path, const Raw& raw, bool binary) {
  if (raw.names.empty() || raw.values.size() != raw.names.size()) throw Error(path + ": nothing to write");
  const std::size_t points = raw.points();
  for (const auto& vector : raw.values)
    if (vector.size() != points) throw Error(path + ": vectors of unequal length");

  std::ofstream file(path, std::ios::binary);
  if (!file) throw Error(path + ": cannot create");
  file << "Title: " << raw.title << "\n"
       << "Plotname: " << (raw.plot.empty() ? "Transient Analysis" : raw.plot) << "\n"
       << "Flags: real\n"
       << "No. Variables: " << raw.names.size() << "\n"
       << "No. Points: " << points << "\n"
       << "Variables:\n";
  for (std::size_t v = 0; v < raw.names.size(); ++v) {
    std::string type = v < raw.types.size() ? raw.types[v] : "";
    if (type.empty()) {
      const std::string name = lower(raw.names[v]);
      type = name == "time" ? "time" : name.rfind("i(", 0) == 0 ? "current" : "voltage";
    }
    file << "\t" << v << "\t" << raw.names[v] << "\t" << type << "\n";
  }

  if (binary) {
    file << "Binary:\n";
    for (std::size_t p = 0; p < points; ++p)
      for (const auto& vector : raw.values) file.write(reinterpret_cast<const char*>(&vector[p]), sizeof(double));
  } else {
    file << "Values:\n";
    char text[64];
    for (std::size_t p = 0; p < points; ++p) {
      for (std::size_t v = 0; v < raw.values.size(); ++v) {
        std::snprintf(text, sizeof text, "%.15e", raw.values[v][p]);
        file << (v == 0 ? " " + std::to_string(p) : std::string()) << "\t" << text << "\n";
      }
      file << "\n";
    }
  }
  if (!file) throw Error(path + ": write failed");
}

}  // namespace meas
