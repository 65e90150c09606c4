#!/usr/bin/env python3
import argparse
import itertools
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "io" / "interposer_3mm.sp"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"

# PHYSICAL ASSUMPTIONS
LENGTH_M = 3.0e-3                # host pad to memory pad
WIDTH_M = 2.0e-6                 # redistribution line
SPACE_M = 2.0e-6                 # edge to edge, 4 um pitch
DIELECTRIC_M = 1.0e-6            # oxide down to the ground plane
EPS_R = 3.9                      # oxide
TAN_DELTA = 0.002                # oxide, held 0.1 to 10 GHz
RHO_OHM_M = 2.0e-8               # plated copper at 27 C
THICKNESS_RANGE_M = (0.3e-6, 3.0e-6)   # fitted: line thickness
COUPLING_RATIO = 0.25            # Cm / Cg, a-v and b-v; a-b none
# Resulting line (printed by a run): t 1.187 um, Rdc 8.42 ohm/mm (25.3 ohm a line),
# L 0.223 nH/mm, Cg 0.196 pF/mm, Cm 0.049 pF/mm, Z0 33.8 ohm, skin corner 18.3 GHz.

MU0 = 4e-7 * np.pi
C0 = 299792458.0

# LADDER
SECTIONS = 20                    # section delay about 1 ps
SKIN_BRANCHES = 3
DIELECTRIC_BRANCHES = 2

# FIT TARGET
PORT_OHM = 50.0
TARGET_HZ = 800e6
TARGET_LOSS_DB = 2.0


def microstrip(width, thickness, height, eps_r):
    """Covered microstrip: Hammerstad Z0 with thickness-corrected width, eps_eff = eps_r."""
    u = width / height
    du = thickness / (np.pi * height) * (1.0 + np.log(4.0 * np.e / (thickness / height / np.tanh(np.sqrt(6.517 * u)) ** 2)))
    ue = u + du
    f = 6.0 + (2.0 * np.pi - 6.0) * np.exp(-((30.666 / ue) ** 0.7528))
    z0_air = 60.0 * np.log(f / ue + np.sqrt(1.0 + (2.0 / ue) ** 2))
    z0 = z0_air / np.sqrt(eps_r)
    c_per_m = np.sqrt(eps_r) / (C0 * z0)
    l_per_m = z0 * np.sqrt(eps_r) / C0
    return z0, l_per_m, c_per_m


def nonnegative_lstsq(matrix, target):
    """Least squares with every coefficient >= 0, by trying each column subset (few columns)."""
    columns = matrix.shape[1]
    best = None
    for size in range(1, columns + 1):
        for subset in itertools.combinations(range(columns), size):
            coef, *_ = np.linalg.lstsq(matrix[:, subset], target, rcond=None)
            if np.any(coef < 0):
                continue
            residual = np.linalg.norm(matrix[:, subset] @ coef - target)
            if best is None or residual < best[0]:
                full = np.zeros(columns)
                full[list(subset)] = coef
                best = (residual, full)
    if best is None:
        raise RuntimeError("no nonnegative fit")
    return best[1]


def skin_corner_hz(thickness):
    """Frequency where sqrt(1 + jf/fs) meets the perimeter skin resistance rho / (delta * 2(w + t))."""
    perimeter = 2.0 * (WIDTH_M + thickness)
    return RHO_OHM_M * perimeter ** 2 / (2.0 * np.pi * MU0 * (WIDTH_M * thickness) ** 2)


def fit_skin(r_dc, f_skin):
    """R0 = Rdc in series with parallel R-L branches, fitted to Rdc * sqrt(1 + jf/fs)."""
    freq = np.logspace(6, np.log10(50e9), 200)
    s = 2j * np.pi * freq
    target = r_dc * np.sqrt(1.0 + freq / f_skin * 1j) - r_dc
    poles = 2.0 * np.pi * f_skin * np.logspace(np.log10(0.5), np.log10(40.0), SKIN_BRANCHES)
    basis = np.stack([s / (s + p) for p in poles], axis=1)
    weight = 1.0 / np.abs(target + r_dc)
    matrix = np.vstack([(basis.real.T * weight).T, (basis.imag.T * weight).T])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    r_branch = nonnegative_lstsq(matrix, rhs)
    l_branch = r_branch / poles
    model = r_dc + basis @ r_branch
    error = np.max(np.abs(model.real / (target.real + r_dc) - 1.0)[freq <= 30e9])
    return r_branch, l_branch, error


def fit_dielectric(c_ref):
    """C_inf beside series R-C branches: loss tangent held near TAN_DELTA, Re C = c_ref at 1 GHz."""
    freq = np.logspace(8, 10, 120)
    omega = 2.0 * np.pi * freq
    taus = 1.0 / (2.0 * np.pi * np.logspace(np.log10(0.2e9), np.log10(5e9), DIELECTRIC_BRANCHES))
    basis_imag = np.stack([omega * tau / (1.0 + (omega * tau) ** 2) for tau in taus], axis=1)
    c_branch = nonnegative_lstsq(basis_imag, np.full(freq.size, c_ref * TAN_DELTA))
    omega_ref = 2.0 * np.pi * 1e9
    c_inf = c_ref - np.sum(c_branch / (1.0 + (omega_ref * taus) ** 2))
    r_branch = taus / c_branch
    loss = basis_imag @ c_branch / (c_inf + np.stack([1.0 / (1.0 + (omega * tau) ** 2) for tau in taus], axis=1) @ c_branch)
    error = np.max(np.abs(loss / TAN_DELTA - 1.0))
    return c_inf, r_branch, c_branch, error


def line_model(thickness):
    z0, l_per_m, c_per_m = microstrip(WIDTH_M, thickness, DIELECTRIC_M, EPS_R)
    r_dc_per_m = RHO_OHM_M / (WIDTH_M * thickness)
    f_skin = skin_corner_hz(thickness)
    section = LENGTH_M / SECTIONS
    r_skin, l_skin, skin_error = fit_skin(r_dc_per_m * section, f_skin)
    c_inf, r_diel, c_diel, diel_error = fit_dielectric(c_per_m * section)
    c_static = c_inf + np.sum(c_diel)
    return {
        "thickness": thickness,
        "z0": z0,
        "l_per_m": l_per_m,
        "c_per_m": c_per_m,
        "r_dc_per_m": r_dc_per_m,
        "f_skin": f_skin,
        "r0": r_dc_per_m * section,
        "l0": l_per_m * section,
        "r_skin": r_skin,
        "l_skin": l_skin,
        "c_inf": c_inf,
        "r_diel": r_diel,
        "c_diel": c_diel,
        "c_mutual": COUPLING_RATIO * c_static,
        "c_static": c_static,
        "skin_error": skin_error,
        "diel_error": diel_error,
    }


def section_matrices(model, freq):
    s = 2j * np.pi * freq
    z = model["r0"] + s * model["l0"]
    for r, l in zip(model["r_skin"], model["l_skin"]):
        if r > 0:
            z = z + r * s * l / (r + s * l)
    y = s * model["c_inf"]
    for r, c in zip(model["r_diel"], model["c_diel"]):
        if c > 0:
            y = y + s * c / (1.0 + s * r * c)
    ym = s * model["c_mutual"]
    eye = np.eye(3)
    series = z * eye
    shunt = np.array([[y + ym, -ym, 0.0], [-ym, y + 2.0 * ym, -ym], [0.0, -ym, y + ym]])
    return series, shunt


def s_parameters(model, freq):
    """Six-port S (50 ohm) of the three lines; ports a_in v_in b_in a_out v_out b_out."""
    result = np.empty((freq.size, 6, 6), dtype=complex)
    eye = np.eye(3)
    for index, f in enumerate(freq):
        series, shunt = section_matrices(model, f)
        section = np.block([[eye, series], [np.zeros((3, 3)), eye]]) @ np.block([[eye, np.zeros((3, 3))], [shunt, eye]])
        abcd = np.linalg.matrix_power(section, SECTIONS)
        a, b, c, d = abcd[:3, :3], abcd[:3, 3:], abcd[3:, :3], abcd[3:, 3:]
        b_inv = np.linalg.inv(b)
        admittance = np.block([[d @ b_inv, c - d @ b_inv @ a], [-b_inv, b_inv @ a]])
        unit = np.eye(6)
        result[index] = (unit - PORT_OHM * admittance) @ np.linalg.inv(unit + PORT_OHM * admittance)
    return result


def loss_db(model, freq=TARGET_HZ):
    s = s_parameters(model, np.array([freq]))
    return -20.0 * np.log10(np.abs(s[0, 4, 1]))


def fit_thickness():
    low, high = THICKNESS_RANGE_M
    if not loss_db(line_model(low)) > TARGET_LOSS_DB > loss_db(line_model(high)):
        raise RuntimeError("loss target outside the thickness range")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loss_db(line_model(middle)) > TARGET_LOSS_DB:
            low = middle
        else:
            high = middle
    return line_model(0.5 * (low + high))


def value(number):
    return f"{number:.6g}"


def netlist(model):
    lines = [
        "* generated by scripts/fit_interposer.py; do not edit by hand",
        f"* w {WIDTH_M * 1e6:g} um, t {model['thickness'] * 1e6:.4f} um (fitted), s {SPACE_M * 1e6:g} um, "
        f"oxide {DIELECTRIC_M * 1e6:g} um er {EPS_R:g} tand {TAN_DELTA:g}, copper {RHO_OHM_M * 1e8:g} uohm cm",
        f"* per mm: Rdc {model['r_dc_per_m'] * 1e-3:.4g} ohm, L {model['l_per_m'] * 1e6:.4g} nH, "
        f"Cg {model['c_static'] / (LENGTH_M / SECTIONS) * 1e9:.4g} pF, Cm {COUPLING_RATIO * model['c_static'] / (LENGTH_M / SECTIONS) * 1e9:.4g} pF to each neighbour, "
        f"Z0 {model['z0']:.4g} ohm",
        f"* {SECTIONS} sections of {LENGTH_M / SECTIONS * 1e6:g} um, skin corner {model['f_skin'] / 1e9:.4g} GHz",
        ".subckt interposer_3mm a_in v_in b_in a_out v_out b_out gnd",
    ]
    for line in "avb":
        lines.append(f"* LINE {line.upper()}")
        for k in range(1, SECTIONS + 1):
            start = f"{line}_in" if k == 1 else f"{line}{k - 1}"
            end = f"{line}_out" if k == SECTIONS else f"{line}{k}"
            node = f"{line}{k}s0"
            lines.append(f"R{line}{k}_0 {start} {node} {value(model['r0'])}")
            branch = 0
            for r, l in zip(model["r_skin"], model["l_skin"]):
                if r <= 0:
                    continue
                branch += 1
                nxt = f"{line}{k}s{branch}"
                lines.append(f"R{line}{k}_{branch} {node} {nxt} {value(r)}")
                lines.append(f"L{line}{k}_{branch} {node} {nxt} {value(l)}")
                node = nxt
            lines.append(f"L{line}{k}_0 {node} {end} {value(model['l0'])}")
            lines.append(f"C{line}{k}_0 {end} gnd {value(model['c_inf'])}")
            branch = 0
            for r, c in zip(model["r_diel"], model["c_diel"]):
                if c <= 0:
                    continue
                branch += 1
                inner = f"{line}{k}d{branch}"
                lines.append(f"R{line}{k}_d{branch} {end} {inner} {value(r)}")
                lines.append(f"C{line}{k}_d{branch} {inner} gnd {value(c)}")
    lines.append("* COUPLING")
    for k in range(1, SECTIONS + 1):
        victim = "v_out" if k == SECTIONS else f"v{k}"
        for line in "ab":
            node = f"{line}_out" if k == SECTIONS else f"{line}{k}"
            lines.append(f"C{line}v{k} {node} {victim} {value(model['c_mutual'])}")
    lines.append(".ends interposer_3mm")
    return "\n".join(lines) + "\n"


def plot(model, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(5e9), 161)
    s = s_parameters(model, freq)
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    ax.semilogx(freq / 1e9, 20 * np.log10(np.abs(s[:, 4, 1])), label="through, v alone")
    ax.semilogx(freq / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), label="near end, a to v")
    ax.semilogx(freq / 1e9, 20 * np.log10(np.abs(s[:, 4, 0])), label="far end, a to v")
    ax.axvline(0.8, color="grey", linewidth=0.8, linestyle=":")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_title("interposer_3mm, 50 ohm ports (model)", fontsize=10)
    ax.set_ylim(-60, 2)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(fig)


def element_count(text):
    return sum(1 for line in text.splitlines() if line[:1] in ("R", "L", "C"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--stdout", action="store_true", help="print the netlist and write nothing")
    args = parser.parse_args()

    model = fit_thickness()
    text = netlist(model)
    if args.stdout:
        sys.stdout.write(text)
        return
    NETLIST.write_text(text)
    if not args.no_plot:
        plot(model, PLOT)

    s = s_parameters(model, np.array([TARGET_HZ]))[0]
    print(f"thickness_um = {model['thickness'] * 1e6:.4f}")
    print(f"z0_ohm = {model['z0']:.2f}")
    print(f"r_dc_per_line_ohm = {model['r_dc_per_m'] * LENGTH_M:.3f}")
    print(f"l_nh_per_mm = {model['l_per_m'] * 1e6:.4f}")
    print(f"cg_pf_per_mm = {model['c_static'] / (LENGTH_M / SECTIONS) * 1e-3 * 1e12:.4f}")
    print(f"cm_pf_per_mm = {model['c_mutual'] / (LENGTH_M / SECTIONS) * 1e-3 * 1e12:.4f}")
    print(f"skin_corner_ghz = {model['f_skin'] / 1e9:.3f}")
    print(f"skin_fit_error = {model['skin_error']:.4f}")
    print(f"dielectric_fit_error = {model['diel_error']:.4f}")
    section_delay = np.sqrt(model["l0"] * (model["c_static"] + 2.0 * model["c_mutual"]))
    print(f"section_delay_ps = {section_delay * 1e12:.3f}")
    print(f"ladder_cutoff_ghz = {1.0 / (np.pi * section_delay) / 1e9:.0f}")
    print(f"victim_loss_800mhz_db = {-20 * np.log10(abs(s[4, 1])):.4f}")
    print(f"outer_loss_800mhz_db = {-20 * np.log10(abs(s[3, 0])):.4f}")
    print(f"next_800mhz_db = {20 * np.log10(abs(s[1, 0])):.2f}")
    print(f"fext_800mhz_db = {20 * np.log10(abs(s[4, 0])):.2f}")
    print(f"elements = {element_count(text)}")


if __name__ == "__main__":
    main()
