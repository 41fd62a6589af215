#!/usr/bin/env python3
"""Writes the loop model's test inputs in this folder: made_up.txt, a complete parameter file
(format 2) of made-up values near the schematic's tt figures (for the reader's and the model's own
tests; it is no fit of any corner), made_up_format1.txt, the same in format 1 (no params_format,
no ring DAC axis, no band switching time), and bad_*.txt, each the same file with one defect that
the reader must name by file, line and key; made_up_bench.txt, the file without the keys that only
the logic bench reads (as the model bench writes it), and made_up_step.txt, the keys that
luce_model step reads with the ring at band 9 alone (as the agree bench writes it). Run:
python3 tests/cases/model/make_cases.py"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


# the codes at which the model bench runs the ring for its DAC axis (benches/model.py CARRY_CODES)
RING_CODES = [0] + [c for k in range(1, 16) for c in (16 * k - 1, 16 * k)] + [255]


def made_up(format2=True):
    """Lines of a made-up parameter file: ring bands from 2.73 GHz (band 0, code 0) to 6.42 GHz
    (band 15, code 255), DAC LSB 1.42 MHz, 5 GHz at band 9 near code 101, Kvp 4.74 GHz/V, Icp 99 uA
    at trim 8, R 2 kohm, Cr 150 fF, Rref 150 ohm (figures of README and the block headers, tt)."""
    lsb = 1.42e6
    span = 255 * lsb
    f0 = []
    for b in range(16):
        if b <= 9:
            f0.append(2.726e9 + b * (5.0e9 - 101 * lsb - 2.726e9) / 9)
        else:
            f0.append(f0[9] + (b - 9) * (6.417e9 - span - f0[9]) / 6)
    table = [k / 255 for k in range(256)]
    f128 = [f + span * table[128] - 2e6 for f in f0]  # a 2 MHz bow at mid-code
    f255 = [f + span for f in f0]
    kvp = [4.74e9 * (0.8 + 0.2 * f / 5e9) for f in f0]
    icp = [99e-6 * (6 + k) / 14 for k in range(16)]

    def row(vals):
        return " ".join(f"{v:.6g}" for v in vals)

    # format 2: the DAC axis is the DC table (no carry step), the ring's frequencies at the ring
    # codes of band 9 on its parabola (so the axis meets them), a band switch of 40 ps delay and
    # 60 ps settling
    x1 = table[128]
    c = (f128[9] - f0[9] - x1 * (f255[9] - f0[9])) / (x1 * x1 - x1)
    ring9 = [f0[9] + table[k] * (f255[9] - f0[9] - c + c * table[k]) for k in RING_CODES]
    two = [
        "params_format = 2",
        f"dac_dc_table = {row(table)}",
        "dac_ring_band = 9",
        "dac_ring_codes = " + " ".join(str(k) for k in RING_CODES),
        "dac_ring_hz = " + " ".join(f"{v:.10g}" for v in ring9),
        "band_delay_s = 40e-12",
        "band_tau_s = 60e-12",
    ] if format2 else []
    return [
        "# made-up values for the loop model's tests (tests/cases/model/make_cases.py); no fit of any corner",
        "corner = made_up",
        *two,
        "vdd_v = 0.7",
        "temp_c = 25",
        "f_ref_hz = 312.5e6",
        f"ring_f0_hz = {row(f0)}",
        f"ring_f128_hz = {row(f128)}",
        f"ring_f255_hz = {row(f255)}",
        f"dac_table = {row(table)}",
        f"kvp_hz_per_v = {row(kvp)}",
        f"kvp2_hz_per_v2 = {row([-1.9e9] * 16)}",
        "push_hz_per_v = 1.57e9",
        "drift_hz_per_c = 9.9e6",
        "div_delay_s = 60e-12",
        f"icp_up_a = {row(icp)}",
        f"icp_dn_a = {row([i * 1.01 for i in icp])}",
        "half_ratio = 0.5",
        "pfd_delay_s = 35e-12",
        "pfd_reset_s = 51.5e-12",
        "pfd_skew_s = 0.24e-12",
        "r_ohm = 2000",
        "cr_f = 150e-15",
        "rref_ohm = 150",
        "sabb_flip_s = -0.07e-12",
        "sabb_sigma_s = 0.24e-12",
        "ring_l1m_dbc = -90",
        "ring_fc_hz = 1e6",
        "vprop_noise_v2_hz = 3.56e-17   # 4kT(R + Rref)",
        "cp_noise_a2_hz = 3.2e-23       # 2qI at 100 uA",
    ]


# the keys that only the logic bench reads (a model bench's file may leave them out), and those
# that luce_model step reads (the agree bench's file: the ring at one band, '-' at the others)
LOGIC_ONLY = ("push_hz_per_v", "drift_hz_per_c", "sabb_sigma_s")
STEP_KEYS = ("corner", "vdd_v", "temp_c", "f_ref_hz", "ring_f0_hz", "ring_f128_hz", "ring_f255_hz",
             "dac_table", "kvp_hz_per_v", "kvp2_hz_per_v2", "div_delay_s", "icp_up_a", "icp_dn_a",
             "half_ratio", "pfd_delay_s", "pfd_reset_s", "pfd_skew_s", "r_ohm", "cr_f", "rref_ohm",
             "sabb_flip_s")
STEP_BAND = 9
BAND_KEYS = ("ring_f0_hz", "ring_f128_hz", "ring_f255_hz", "kvp_hz_per_v", "kvp2_hz_per_v2")


def step_file(lines):
    """A format-1 file's STEP_KEYS lines, each of BAND_KEYS with its bands but STEP_BAND written '-'."""
    out = []
    for ln in lines:
        key = ln.split("=")[0].strip()
        if ln.startswith("#"):
            out.append(ln)
        elif key in STEP_KEYS:
            vals = ln.split("=", 1)[1].split()
            if key in BAND_KEYS:
                vals = [v if k == STEP_BAND else "-" for k, v in enumerate(vals)]
                ln = f"{key} = " + " ".join(vals)
            out.append(ln)
    return out


def with_edit(lines, key, new):
    """The lines with key's line replaced by new (None: removed)."""
    out = []
    for ln in lines:
        if ln.split("=")[0].strip() == key:
            if new is not None:
                out.append(new)
        else:
            out.append(ln)
    return out


def main():
    base = made_up()
    cases = {
        "made_up.txt": base,
        "bad_missing_key.txt": with_edit(base, "pfd_skew_s", None),
        "bad_wrong_count.txt": with_edit(base, "kvp2_hz_per_v2", "kvp2_hz_per_v2 = " + " ".join(["-1.9e9"] * 15)),
        "bad_not_number.txt": with_edit(base, "r_ohm", "r_ohm = 2k"),
        "bad_unknown_key.txt": base + ["ring_f64_hz = 5e9"],
        "bad_repeated_key.txt": base + ["half_ratio = 0.5"],
        "bad_no_equals.txt": with_edit(base, "cr_f", "cr_f 150e-15"),
        "bad_not_finite.txt": with_edit(base, "div_delay_s", "div_delay_s = nan"),
        "bad_nonpositive.txt": with_edit(base, "cr_f", "cr_f = 0"),
        "made_up_format1.txt": made_up(False),
        "bad_format2_missing.txt": with_edit(base, "band_tau_s", None),
        "bad_format1_new_key.txt": made_up(False) + ["band_delay_s = 1e-11"],
        "bad_format_value.txt": with_edit(base, "params_format", "params_format = 3"),
        "bad_axis_off.txt": with_edit(base, "dac_table", "dac_table = " + " ".join(
            f"{(k + (0.5 if k == 127 else 0)) / 255:.6g}" for k in range(256))),
        "made_up_bench.txt": [ln for ln in base if ln.split("=")[0].strip() not in LOGIC_ONLY],
        "made_up_step.txt": step_file(made_up(False)),
        "bad_dash_key.txt": with_edit(base, "r_ohm", "r_ohm = -"),
    }
    for name, lines in cases.items():
        with open(os.path.join(HERE, name), "w") as f:
            if name.startswith("bad_"):
                f.write(f"# deliberately bad parameter file for the reader's test (make_cases.py): {name[4:-4]}\n")
            f.write("\n".join(lines) + "\n")
        print(f"wrote {name}", file=sys.stderr)


if __name__ == "__main__":
    main()
