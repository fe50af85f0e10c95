#!/usr/bin/env python3
# ==============================================================================
# fit.py -- RLGC ladder models of the short and long channels
# ==============================================================================

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
Z0 = 50.0
GHZ = 1e9
DB = 20 * np.log10(np.e)

# ------------------------------------------------------------------------------
# Physical targets
# ------------------------------------------------------------------------------

# Per millimetre: delay (ps), DC resistance (ohm), skin resistance (ohm at 1 GHz,
# rising as sqrt(f)) and loss tangent. The package row holds the DRAM and the
# controller package together.
PACKAGE = dict(length=20.0, delay=6.5, rdc=0.050, rskin=0.25, tan_delta=0.010)
BOARD   = dict(             delay=6.8, rdc=0.012, rskin=0.11, tan_delta=0.022)

# The long channel changes layer through a via at the controller end, and the
# unused barrel below the layer is an open stub that resonates near 18 GHz.
# Its series resistor stands for the loss and radiation of the via, so that the
# notch stays finite.
VIA_STUB = dict(z0=45.0, delay=14e-12, resistance=3.0)

# Board traces are given by length (mm). The ladder holds all of a channel's
# loss in a small part of its delay, and a lossless line behind it carries the
# rest. The long channel's neighbours have the far-end coupling (dB) listed at
# 6 GHz, the first being routed closer. They run beside it through the packages
# and the breakout, where the dielectric is not homogeneous and the inductive
# coupling dominates, so the capacitive coefficient is taken as a quarter of the
# inductive one. Both stand for a coupled length that is longer than the ladder.
CHANNELS = {
    "short": dict(board=38.0,  sections=12, section_delay=4e-12, stub=False, fext=()),
    "long":  dict(board=170.0, sections=16, section_delay=6e-12, stub=True,  fext=(-24.0, -27.0)),
}
CAPACITIVE_SHARE = 0.25

# ------------------------------------------------------------------------------
# Fit settings
# ------------------------------------------------------------------------------

SKIN_POLES       = np.array([0.05, 0.4, 3.0, 25.0]) * GHZ
DIELECTRIC_POLES = np.array([0.3, 3.0, 30.0]) * GHZ
FIT_BAND         = (0.05 * GHZ, 20 * GHZ)
FIT_POINTS       = 300
REFINE_ROUNDS    = 40
PRUNE_SHARE      = 1e-2
PRUNE_ROUNDS     = 4
SPLIT_WEIGHT     = 1.0
REFERENCE        = 6 * GHZ
START_COUPLING   = 0.2
FEXT_WEIGHT      = 3.0

# ------------------------------------------------------------------------------
# Target loss curve
# ------------------------------------------------------------------------------


def segments(channel):
    return [PACKAGE, dict(BOARD, length=CHANNELS[channel]["board"])]


def physical_delay(channel):
    return sum(seg["length"] * seg["delay"] for seg in segments(channel)) * 1e-12


def line_constants(seg, f):
    """Total R, L, G and C of one segment."""
    length = seg["length"]
    resistance = length * (seg["rdc"] + seg["rskin"] * np.sqrt(f / GHZ))
    inductance = length * seg["delay"] * 1e-12 * Z0
    capacitance = length * seg["delay"] * 1e-12 / Z0
    conductance = 2 * np.pi * f * capacitance * seg["tan_delta"]
    return resistance, inductance, conductance, capacitance


def lossy_line(seg, f):
    resistance, inductance, conductance, capacitance = line_constants(seg, f)
    series_z = resistance + 2j * np.pi * f * inductance
    shunt_y = conductance + 2j * np.pi * f * capacitance
    gamma = np.sqrt(series_z * shunt_y)
    impedance = np.sqrt(series_z / shunt_y)
    a = np.cosh(gamma)
    return np.stack([np.stack([a, impedance * np.sinh(gamma)], -1),
                     np.stack([np.sinh(gamma) / impedance, a], -1)], -2)


def matched_loss(channel, f):
    """Conductor and dielectric parts (dB) of the trace loss, reflections and stub aside."""
    conductor = np.zeros_like(f)
    dielectric = np.zeros_like(f)
    for seg in segments(channel):
        resistance, inductance, conductance, capacitance = line_constants(seg, f)
        omega = 2 * np.pi * f
        both = DB * np.sqrt((resistance + 1j * omega * inductance) * (conductance + 1j * omega * capacitance)).real
        share = resistance / (resistance + conductance * Z0 ** 2)
        conductor += both * share
        dielectric += both * (1 - share)
    return conductor, dielectric


def target_loss(channel, f):
    """Insertion loss (dB) of the physical channel between 50 ohm ports, delay aside."""
    total = tail(channel, f, 1, 0.0)
    for seg in reversed(segments(channel)):
        total = lossy_line(seg, f) @ total
    return loss_db(total)

# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------
# ABCD matrices are stacked over frequency, shape (F, 2n, 2n) for n lines.


def series(z):
    eye = np.broadcast_to(np.eye(z.shape[-1]), z.shape)
    return np.block([[eye, z], [np.zeros_like(z), eye]])


def shunt(y):
    eye = np.broadcast_to(np.eye(y.shape[-1]), y.shape)
    return np.block([[eye, np.zeros_like(y)], [y, eye]])


def delay_line(f, count, delay, impedance=Z0):
    theta = 2 * np.pi * f[:, None, None] * delay
    eye = np.eye(count)
    a = np.cos(theta) * eye
    return np.block([[a, 1j * impedance * np.sin(theta) * eye],
                     [1j * np.sin(theta) / impedance * eye, a]])


def stub_admittance(f):
    theta = 2 * np.pi * f * VIA_STUB["delay"]
    return np.sin(theta) / (VIA_STUB["resistance"] * np.sin(theta) - 1j * VIA_STUB["z0"] * np.cos(theta))


def tail(channel, f, count, bulk):
    """Lossless part behind the ladder: the via stub where there is one, then the bulk delay."""
    behind = delay_line(f, count, bulk)
    if CHANNELS[channel]["stub"]:
        behind = shunt(stub_admittance(f)[:, None, None] * np.eye(count)) @ behind
    return behind


def transfer(abcd):
    """S21 between 50 ohm ports, as a matrix of outputs by inputs."""
    count = abcd.shape[-1] // 2
    a, b = abcd[:, :count, :count], abcd[:, :count, count:]
    c, d = abcd[:, count:, :count], abcd[:, count:, count:]
    return 2 * np.linalg.inv(a + b / Z0 + c * Z0 + d)


def loss_db(abcd):
    return -20 * np.log10(np.abs(transfer(abcd)[:, 0, 0]))

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------


def branch_shape(f, poles):
    """Real part of a parallel R-L or series R-C branch over its high-frequency value."""
    x = f[:, None] / poles[None, :]
    return x ** 2 / (1 + x ** 2)


def skin_impedance(f, resistances):
    x = 1j * f[:, None] / SKIN_POLES
    return (resistances * x / (1 + x)).sum(axis=1)


def dielectric_admittance(f, conductances):
    x = 1j * f[:, None] / DIELECTRIC_POLES
    return (conductances * x / (1 + x)).sum(axis=1)


class Ladder:
    """Values of one ladder section. L0 and C0 absorb the branches' own L and C at 6 GHz."""

    def __init__(self, sections, section_delay, rdc, skin, dielectric):
        self.sections = sections
        self.section_delay = section_delay
        self.rdc = rdc
        self.skin = np.asarray(skin, float)
        self.dielectric = np.asarray(dielectric, float)
        omega = 2 * np.pi * REFERENCE
        reference = np.array([REFERENCE])
        self.l0 = section_delay * Z0 - skin_impedance(reference, self.skin)[0].imag / omega
        self.c0 = section_delay / Z0 - dielectric_admittance(reference, self.dielectric)[0].imag / omega
        if self.l0 <= 0 or self.c0 <= 0:
            raise ValueError("the section delay is too short for the loss that a section carries")

    def series_impedance(self, f):
        return self.rdc + skin_impedance(f, self.skin) + 2j * np.pi * f * self.l0

    def shunt_admittance(self, f):
        return dielectric_admittance(f, self.dielectric) + 2j * np.pi * f * self.c0

    def element_count(self):
        return self.sections * (3 + 2 * np.count_nonzero(self.skin) + 2 * np.count_nonzero(self.dielectric))


def check_passive(ladder, couplings=()):
    """Every element positive and the inductance matrix positive definite, so the ladder is passive."""
    values = [ladder.rdc, ladder.l0, ladder.c0 * (1 - CAPACITIVE_SHARE * sum(couplings))]
    if min(values) <= 0 or np.any(ladder.skin < 0) or np.any(ladder.dielectric < 0):
        raise ValueError("a ladder element is not positive")
    if sum(k * k for k in couplings) >= 1:
        raise ValueError("the coupled inductance matrix is not positive definite")


def channel_abcd(channel, ladder, f, couplings=()):
    """Whole channel, victim first: coupled ladder, via stub and bulk delay."""
    count = 1 + len(couplings)
    eye = np.eye(count)
    k_l = np.eye(count)
    k_c = np.zeros((count, count))
    for index, k in enumerate(couplings, start=1):
        k_l[0, index] = k_l[index, 0] = k
        k_c[0, index] = k_c[index, 0] = k * CAPACITIVE_SHARE
    jw = 2j * np.pi * f[:, None, None]
    own_z = (ladder.series_impedance(f) - 2j * np.pi * f * ladder.l0)[:, None, None]
    z = own_z * eye + jw * ladder.l0 * k_l
    y = ladder.shunt_admittance(f)[:, None, None] * eye - jw * ladder.c0 * k_c
    section = series(z) @ shunt(y)
    total = section
    for _ in range(ladder.sections - 1):
        total = total @ section
    bulk = physical_delay(channel) - ladder.sections * ladder.section_delay
    return total @ tail(channel, f, count, bulk)

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------


def nnls(matrix, vector):
    """Non-negative least squares (Lawson and Hanson)."""
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(vector))):
        raise ValueError("the fit was given values that are not numbers")
    rows, columns = matrix.shape
    active = np.zeros(columns, bool)
    x = np.zeros(columns)
    tolerance = 10 * np.finfo(float).eps * np.abs(matrix).sum(axis=0).max() * max(rows, columns)
    for _ in range(3 * columns):
        gradient = matrix.T @ (vector - matrix @ x)
        if active.all() or np.all(gradient[~active] <= tolerance):
            break
        active[np.flatnonzero(~active)[np.argmax(gradient[~active])]] = True
        for _ in range(3 * columns):
            trial = np.zeros(columns)
            trial[active] = np.linalg.lstsq(matrix[:, active], vector, rcond=None)[0]
            if np.all(trial[active] > tolerance):
                break
            blocked = active & (trial <= tolerance)
            step = np.min(x[blocked] / np.maximum(x[blocked] - trial[blocked], 1e-300))
            x = x + step * (trial - x)
            active &= x > tolerance
        x = trial
    return x


def first_guess(channel, f, rdc):
    """Branch values from the small-loss sum of conductor and dielectric loss."""
    sections = CHANNELS[channel]["sections"]
    conductor, dielectric = matched_loss(channel, f)
    skin_basis = DB * sections / (2 * Z0) * branch_shape(f, SKIN_POLES)
    dielectric_basis = DB * sections * Z0 / 2 * branch_shape(f, DIELECTRIC_POLES)
    skin = nnls(skin_basis, conductor - DB * sections * rdc / (2 * Z0))
    dielectric = nnls(dielectric_basis, dielectric)
    return skin, dielectric


def refine(channel, f, rdc, start, couplings):
    """Levenberg-Marquardt on the logarithms of the branch values in use (skin, then
    dielectric) and of the coupling coefficients. Returns the ladder and the couplings.

    The loss curve alone hardly tells conductor from dielectric loss, so the
    ratio of the two at 6 GHz is pulled towards the physical one. The far-end
    coupling goals at 6 GHz are fitted with the ladder, because the coupling
    that a goal needs depends on how the series inductance is split.
    """
    spec = CHANNELS[channel]
    goals = np.array(spec["fext"])
    grid = np.append(f, REFERENCE)
    target = target_loss(channel, f)
    reference = grid[-1:]
    conductor, dielectric = matched_loss(channel, reference)
    physical_ratio = np.log(conductor[0] / dielectric[0])
    used = start > 0
    split = len(SKIN_POLES)

    def build(logs):
        full = np.zeros_like(start)
        full[used] = np.exp(logs[:used.sum()])
        ladder = Ladder(spec["sections"], spec["section_delay"], rdc, full[:split], full[split:])
        return ladder, list(np.exp(logs[used.sum():]))

    def residual(logs):
        ladder, coupled = build(logs)
        check_passive(ladder, coupled)
        gain = transfer(channel_abcd(channel, ladder, grid, coupled))
        error = target + 20 * np.log10(np.abs(gain[:-1, 0, 0]))
        fext = 20 * np.log10(np.abs(gain[-1, 0, 1:]))
        series_loss = ladder.rdc + skin_impedance(reference, ladder.skin)[0].real
        shunt_loss = dielectric_admittance(reference, ladder.dielectric)[0].real * Z0 ** 2
        ratio = np.log(series_loss / shunt_loss)
        return np.concatenate([error, FEXT_WEIGHT * (goals - fext), [SPLIT_WEIGHT * (ratio - physical_ratio)]])

    logs = np.log(np.concatenate([start[used], couplings]))
    error = residual(logs)
    damping = 1e-2
    for _ in range(REFINE_ROUNDS):
        jacobian = np.empty((error.size, logs.size))
        for index in range(logs.size):
            moved = logs.copy()
            moved[index] += 1e-4
            jacobian[:, index] = (error - residual(moved)) / 1e-4
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e8:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-9 * np.trace(normal))
            trial = logs + np.linalg.solve(scaled, gradient)
            try:
                trial_error = residual(trial)
            except ValueError:
                damping *= 10
                continue
            if trial_error @ trial_error < error @ error:
                logs, error = trial, trial_error
                damping = max(damping / 3, 1e-7)
                break
            damping *= 10
        else:
            break
    return build(logs)


def fit_line(channel, f=None):
    """Fit the victim's ladder, and its coupling to the neighbours, so that the victim
    follows the target loss curve beside quiet neighbours."""
    f = np.geomspace(*FIT_BAND, FIT_POINTS) if f is None else f
    rdc = sum(seg["length"] * seg["rdc"] for seg in segments(channel)) / CHANNELS[channel]["sections"]
    skin, dielectric = first_guess(channel, f, rdc)
    couplings = [START_COUPLING] * len(CHANNELS[channel]["fext"])

    # Branches that the linear guess left empty get a small start so that the
    # refinement can use them. Branches that stay negligible are then dropped.
    guess = np.concatenate([np.maximum(skin, 1e-3 * skin.max()),
                            np.maximum(dielectric, 1e-3 * dielectric.max())])
    ladder, couplings = refine(channel, f, rdc, guess, couplings)
    top = np.array([f[-1]])
    for _ in range(PRUNE_ROUNDS):
        kept = np.concatenate([prune(ladder.skin, branch_shape(top, SKIN_POLES)[0]),
                               prune(ladder.dielectric, branch_shape(top, DIELECTRIC_POLES)[0])])
        if np.count_nonzero(kept) == np.count_nonzero(ladder.skin) + np.count_nonzero(ladder.dielectric):
            return ladder, couplings
        ladder, couplings = refine(channel, f, rdc, kept, couplings)
    raise ValueError(f"the {channel} ladder still sheds branches after {PRUNE_ROUNDS} refits")


def prune(values, shape):
    """Zero the branches that add less than PRUNE_SHARE of their group's loss at the top of the band."""
    share = values * shape / (values * shape).sum()
    return np.where(share < PRUNE_SHARE, 0.0, values)


def fext_db(channel, ladder, couplings, f):
    """Far-end coupling (dB) from each neighbour's input to the victim's output."""
    gain = transfer(channel_abcd(channel, ladder, f, couplings))
    return [20 * np.log10(np.abs(gain[:, 0, index])) for index in range(1, len(couplings) + 1)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def spice_value(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")):
        if abs(value) < 1000 * scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def element(name, first, second, value):
    return f"{name:<22} {first:<14} {second:<14} {value}"


def line_elements(name, channel, ladder, start, end, mutual_c=0.0):
    """One line: ladder sections, via stub and bulk delay. mutual_c is its share of coupling capacitance."""
    lines = []
    node = start
    for k in range(1, ladder.sections + 1):
        out = f"{name}_{k}"
        lines.append(f"* section {k}")
        lines.append(element(f"R{name}_{k}_dc", node, f"{name}_{k}_s0", spice_value(ladder.rdc)))
        chain = f"{name}_{k}_s0"
        for index, (resistance, pole) in enumerate(zip(ladder.skin, SKIN_POLES), start=1):
            if resistance == 0:
                continue
            after = f"{name}_{k}_s{index}"
            lines.append(element(f"R{name}_{k}_skin{index}", chain, after, spice_value(resistance)))
            lines.append(element(f"L{name}_{k}_skin{index}", chain, after, spice_value(resistance / (2 * np.pi * pole))))
            chain = after
        lines.append(element(f"L{name}_{k}", chain, out, spice_value(ladder.l0)))
        lines.append(element(f"C{name}_{k}", out, "0", spice_value(ladder.c0 - mutual_c)))
        for index, (conductance, pole) in enumerate(zip(ladder.dielectric, DIELECTRIC_POLES), start=1):
            if conductance == 0:
                continue
            lines.append(element(f"R{name}_{k}_loss{index}", out, f"{name}_{k}_d{index}", spice_value(1 / conductance)))
            lines.append(element(f"C{name}_{k}_loss{index}", f"{name}_{k}_d{index}", "0",
                                 spice_value(conductance / (2 * np.pi * pole))))
        node = out

    bulk = physical_delay(channel) - ladder.sections * ladder.section_delay
    lines.append("* via stub and bulk delay" if CHANNELS[channel]["stub"] else "* bulk delay")
    if CHANNELS[channel]["stub"]:
        lines.append(element(f"R{name}_via", node, f"{name}_via", spice_value(VIA_STUB["resistance"])))
        lines.append(f"T{name}_stub {name}_via 0 {name}_stub_end 0 "
                     f"Z0={VIA_STUB['z0']:g} TD={spice_value(VIA_STUB['delay'])} rel=10")
    lines.append(f"T{name}_bulk {node} 0 {end} 0 Z0={Z0:g} TD={spice_value(bulk)} rel=10")
    return lines


def coupling_elements(ladder, neighbour, coupling):
    lines = [f"* coupling to {neighbour}"]
    for k in range(1, ladder.sections + 1):
        lines.append(element(f"K{neighbour}_{k}", f"Lline_{k}", f"L{neighbour}_{k}", f"{coupling:.6f}"))
    for k in range(1, ladder.sections + 1):
        lines.append(element(f"C{neighbour}_{k}_mutual", f"line_{k}", f"{neighbour}_{k}",
                             spice_value(coupling * CAPACITIVE_SHARE * ladder.c0)))
    return lines


def banner(file_name, title):
    rule = "* " + "=" * 78
    return [rule, f"* {file_name} -- {title}", rule,
            "* Generated by channels/fit.py. Do not edit by hand: change the targets",
            "* in fit.py and run it again."]


def summary_lines(channel, ladder, couplings=()):
    f = np.array([REFERENCE])
    lines = [f"* loss at 6 GHz            {loss_db(channel_abcd(channel, ladder, f, couplings))[0]:6.2f} dB"
             f" (target {target_loss(channel, f)[0]:.2f} dB)"]
    if couplings:
        lines.append(f"* same, victim line alone  {loss_db(channel_abcd(channel, ladder, f))[0]:6.2f} dB")
    lines += [f"* physical delay           {physical_delay(channel) * 1e12:6.1f} ps",
              f"* ladder sections          {ladder.sections:6d} of {ladder.section_delay * 1e12:g} ps",
              f"* elements per line        {ladder.element_count():6d}"]
    for index, value in enumerate(fext_db(channel, ladder, couplings, f), start=1):
        lines.append(f"* far end from agg{index}       {value[0]:6.2f} dB (coupling {couplings[index - 1]:.4f})")
    return lines


def write_short(ladder, path):
    lines = banner("short.sp", "short channel, packages and a short trace")
    lines += summary_lines("short", ladder) + ["", ".subckt channel_short in out"]
    lines += line_elements("line", "short", ladder, "in", "out")
    lines += [".ends channel_short", ""]
    path.write_text("\n".join(lines))


def write_long(ladder, couplings, path):
    lines = banner("long.sp", "long channel with via stub and two neighbours")
    lines += summary_lines("long", ladder, couplings)
    mutual = [coupling * CAPACITIVE_SHARE * ladder.c0 for coupling in couplings]

    lines += ["", ".subckt channel_long in out agg1_in agg1_out agg2_in agg2_out"]
    lines += line_elements("line", "long", ladder, "in", "out", sum(mutual))
    for index in range(1, len(couplings) + 1):
        lines += line_elements(f"agg{index}", "long", ladder, f"agg{index}_in", f"agg{index}_out", mutual[index - 1])
    for index, coupling in enumerate(couplings, start=1):
        lines += coupling_elements(ladder, f"agg{index}", coupling)
    lines += [".ends channel_long", ""]

    lines += [".subckt channel_long_single in out"]
    lines += line_elements("line", "long", ladder, "in", "out")
    lines += [".ends channel_long_single", ""]
    path.write_text("\n".join(lines))

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def fit_all():
    short, _ = fit_line("short")
    long, couplings = fit_line("long")
    return short, long, couplings


def main():
    short, long, couplings = fit_all()
    check_passive(short)
    check_passive(long, couplings)
    write_short(short, HERE / "short.sp")
    write_long(long, couplings, HERE / "long.sp")

    f = np.geomspace(*FIT_BAND, FIT_POINTS)
    for channel, ladder, coupled in (("short", short, ()), ("long", long, couplings)):
        error = target_loss(channel, f) - loss_db(channel_abcd(channel, ladder, f, coupled))
        print(f"{channel:<6} fit error rms {np.sqrt(np.mean(error ** 2)):.3f} dB, worst {np.abs(error).max():.3f} dB")
        print("\n".join(line[2:] for line in summary_lines(channel, ladder, coupled)))


if __name__ == "__main__":
    main()
