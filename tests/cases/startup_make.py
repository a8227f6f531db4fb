#!/usr/bin/env python3
"""Writes the start-up test inputs (startup_*.txt, startup_*.csv) into this folder."""
import os

here = os.path.dirname(os.path.abspath(__file__))


def write(name, text):
    with open(os.path.join(here, name), "w") as file:
        file.write(text)


# Tail error in straight pieces with corners on the 50 ns grid, so linear interpolation is exact:
# no current until 0.3 us, -20% at 0.8 us, settled at 1.6 us. It is within 1% from 1.56 us on.
def tail_error(time_us):
    if time_us <= 0.3:
        return -1.0
    if time_us <= 0.8:
        return -1.0 + 0.8 * (time_us - 0.3) / 0.5
    if time_us <= 1.6:
        return -0.2 + 0.2 * (time_us - 0.8) / 0.8
    return 0.0


rows = ["time_s,tail_error"]
for step in range(61):
    time_us = step * 0.05
    rows.append(f"{time_us * 1e-6:.6e},{tail_error(time_us):.6f}")
tail = "\n".join(rows) + "\n"
write("startup_tail.csv", tail)

# ctrl's reset bias wait is 107 cycles of 12.8 ns
figures = """\
tail_settle_us = 1.56
clock_run_us = 0.4
replica_settle_us = 2.0
bias_wait_us = 1.3696
tail_open_error_pct = {:.4f}
pushing_ppm_per_pct = -300
""".format(tail_error(2.3696) * 100)
write("startup_figures.txt", figures)

# faults
write("startup_figures_missing.txt", "\n".join(line for line in figures.splitlines() if "pushing" not in line) + "\n")
write("startup_figures_garbled.txt", figures.replace("0.4\n", "0.4O\n"))
write("startup_figures_wait.txt", figures.replace("1.3696", "0.5120"))
write("startup_tail_truncated.csv", tail[: len(tail) // 2 + 7])
write("startup_tail_short.csv", "\n".join(rows[:25]) + "\n")
write("startup_tail_garbled.csv", tail.replace("-0.600000", "-0.6OOOOO", 1))
write("startup_tail_header.csv", tail.replace("time_s,tail_error", "time,tail_error", 1))
write("startup_tail_backwards.csv", "\n".join(rows[:20] + [rows[21], rows[20]] + rows[22:]) + "\n")
