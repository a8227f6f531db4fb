#!/usr/bin/env python3
"""Writes the model's test inputs (model_*.txt, model_*.csv) into this folder."""
import math
import os

here = os.path.dirname(os.path.abspath(__file__))


def write(name, text):
    with open(os.path.join(here, name), "w") as file:
        file.write(text)


# planned loop at typical
params = """\
# planned loop at typical
fref_hz = 156.25e6
divide_ratio = 16
vref_v = 0.85
vmid_v = 0.85
compliance_low_v = 0.35
compliance_high_v = 1.45
rp_ohm = 20e3
cprop_f = 0.7e-12
ci_f = 15e-12
kvp_hz_per_v = 40e6
kvi_hz_per_v = 180e6
prop_settle_s = 0
int_settle_s = 0
ip_a = 250e-6
ii_a = 25e-6
pfd_reset_s = 150e-12
div_delay_s = 200e-12
vint_lock_v = 0.85
band_lock = 7
"""
write("model_params.txt", params)

# Bands 1.1% apart, code 0 fastest, with a tanh integral port of 180 MHz/V at vmid.
rows = ["band,vint_v,freq_hz"]
for band in range(16):
    centre = 2.5e9 * 1.011 ** (7 - band) * 1.002
    for k in range(11):
        vint = 0.35 + 0.11 * k
        freq = centre + 180e6 * 0.5 * math.tanh((vint - 0.85) / 0.5)
        rows.append(f"{band},{vint:.3f},{freq:.1f}")
bands = "\n".join(rows) + "\n"
write("model_bands.csv", bands)

# ideal pumps: Ip and Ii times the phase error
rows = ["phase_ps,q_prop_c,q_int_c"]
for ps in (-300, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 300):
    rows.append(f"{ps},{250e-6 * ps * 1e-12:.6e},{25e-6 * ps * 1e-12:.6e}")
charge = "\n".join(rows) + "\n"
write("model_charge.csv", charge)

# broken inputs, each of which must be refused
write("model_params_missing.txt", params.replace("ci_f = 15e-12\n", ""))
write("model_params_garbled.txt", params.replace("rp_ohm = 20e3", "rp_ohm = 20k3"))
write("model_params_truncated.txt", params[: params.index("band_lock") + len("band_lo")])
write("model_params_noequals.txt", params.replace("ip_a = 250e-6", "ip_a 250e-6"))
write("model_bands_truncated.csv", bands[: len(bands) - 9])
write("model_bands_garbled.csv", bands.replace("7,0.790", "7,0.7q0"))
band12 = [line for line in bands.splitlines() if line.startswith("12,")]
write("model_bands_short.csv", "\n".join(line for line in bands.splitlines() if line not in band12[2:]) + "\n")
write("model_bands_header.csv", bands.replace("band,vint_v,freq_hz", "band,vint,freq"))
write("model_charge_truncated.csv", charge[: len(charge) - 5])
write("model_charge_garbled.csv", charge.replace("50,", "5O,", 1))
write("model_charge_narrow.csv", "\n".join(line for line in charge.splitlines() if "300," not in line) + "\n")
write("model_charge_units.csv", charge.replace("e-14", "e-2"))
