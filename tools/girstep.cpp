// girstep: when a phase-step response has settled enough for a hold window
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: girstep CSV --cycles N --pp PS\n"
    "  CSV: time,error_ps (girmeas phase) or time_s,phase_error_ps (girmodel), one line per reference cycle\n"
    "  prints hold_start_s, the first cycle from which every window of N cycles stays within PS peak to peak,\n"
    "  and hold_end_s, the end of the first such window (both from the first cycle's time)\n";

struct Sample {
  double time;
  double error;
};

double parse(const std::string& text, const std::string& where) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(where + ": not a number: " + text);
  return value;
}

std::vector<Sample> read(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error("cannot open " + path);
  std::ostringstream buffer;
  buffer << file.rdbuf();
  const std::string text = buffer.str();
  if (text.empty() || text.back() != '\n') throw std::runtime_error(path + ": empty or truncated");

  std::istringstream lines(text);
  std::string line;
  std::getline(lines, line);
  if (line != "time,error_ps" && line != "time_s,phase_error_ps")
    throw std::runtime_error(path + ": header must be time,error_ps or time_s,phase_error_ps");
  std::vector<Sample> samples;
  for (int number = 2; std::getline(lines, line); ++number) {
    const std::string where = path + ":" + std::to_string(number);
    const auto comma = line.find(',');
    if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
      throw std::runtime_error(where + ": expected 2 fields");
    const Sample sample{parse(line.substr(0, comma), where), parse(line.substr(comma + 1), where)};
    if (!samples.empty() && !(sample.time > samples.back().time)) throw std::runtime_error(where + ": time does not increase");
    samples.push_back(sample);
  }
  return samples;
}

int run(int argc, char** argv) {
  if (argc != 6) throw std::invalid_argument("expected a file and two options");
  std::string path = argv[1];
  double cycles = -1, pp = -1;
  for (int k = 2; k + 1 < argc; k += 2) {
    const std::string option = argv[k];
    if (option == "--cycles") cycles = parse(argv[k + 1], option);
    else if (option == "--pp") pp = parse(argv[k + 1], option);
    else throw std::invalid_argument("unknown option " + option);
  }
  if (cycles < 2 || cycles != std::floor(cycles)) throw std::invalid_argument("--cycles must be a whole number of at least 2");
  if (!(pp > 0)) throw std::invalid_argument("--pp must be positive");

  const auto samples = read(path);
  const auto window = static_cast<std::size_t>(cycles);
  if (samples.size() < window + 1) throw std::runtime_error(path + ": fewer cycles than one window and the step");

  // scan windows from the end; the answer is the earliest start after the last wide window
  std::size_t start = samples.size();
  for (std::size_t first = samples.size() - window + 1; first-- > 0;) {
    double low = samples[first].error, high = low;
    for (std::size_t k = first; k < first + window; ++k) {
      low = std::fmin(low, samples[k].error);
      high = std::fmax(high, samples[k].error);
    }
    if (high - low > pp) break;
    start = first;
  }
  if (start == samples.size()) throw std::runtime_error(path + ": the last window is still wider than the limit");
  if (start == 0) throw std::runtime_error(path + ": no step: the first window is already within the limit");

  std::printf("hold_start_s = %.6g\n", samples[start].time - samples.front().time);
  std::printf("hold_end_s = %.6g\n", samples[start + window - 1].time - samples.front().time);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const std::invalid_argument& error) {
    std::fprintf(stderr, "girstep: %s\n%s", error.what(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "girstep: %s\n", error.what());
    return 1;
  }
}
