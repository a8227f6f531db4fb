#!/usr/bin/env python3
"""Writes the girstep test cases: phase-step responses with known hold windows."""
import math
from pathlib import Path

here = Path(__file__).resolve().parent
period = 6.4e-9


def write(name, header, errors, start=0.0, end="\n"):
    lines = [header] + [f"{start + k * period:.12g},{error:.6f}" for k, error in enumerate(errors)]
    (here / name).write_text("\n".join(lines) + end)


# 250 ps decaying by 1/e in 20 cycles: a 32-cycle window is within 5 ps from cycle 74 on
decay = [250 * math.exp(-k / 20) for k in range(200)]
write("girstep_decay.csv", "time_s,phase_error_ps", decay)
write("girstep_decay_negative.csv", "time,error_ps", [-e for e in decay], start=45e-9)

# the same with an 8 ps bump at cycle 150: no window holding it is narrow enough
bump = list(decay)
bump[150] += 8
write("girstep_bump.csv", "time_s,phase_error_ps", bump)

# still ringing at the end
write("girstep_ringing.csv", "time_s,phase_error_ps", [20 * math.cos(k) for k in range(100)])

# broken files
write("girstep_truncated.csv", "time_s,phase_error_ps", decay, end="")
write("girstep_header.csv", "time_ns,error_ps", decay)
(here / "girstep_garbled.csv").write_text(
    "time_s,phase_error_ps\n" + "".join(f"{k * period:.12g},{e:.6f}\n" for k, e in enumerate(decay[:60]))
    + "3.84e-07,nan\n" + "".join(f"{k * period:.12g},{e:.6f}\n" for k, e in enumerate(decay) if k > 60))
