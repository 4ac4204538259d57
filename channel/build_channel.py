#!/usr/bin/env python3
"""Generate channel/channel.sp, the host trace model, from its physical parameters."""

import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

OUTPUT = pathlib.Path(__file__).resolve().parent / "channel.sp"

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi

# stripline, per single-ended line, SI units
LENGTH = 0.75
IMPEDANCE = 50.0
DIELECTRIC_CONSTANT = 3.8
LOSS_TANGENT = 0.02
DIELECTRIC_REFERENCE = 1e9
TRACE_WIDTH = 59e-6
TRACE_THICKNESS = 17.5e-6
COPPER_CONDUCTIVITY = 5.8e7

# Surface resistance over the trace width, scaled up once for edge crowding,
# the two return planes and copper roughness together.
CONDUCTOR_FACTOR = 1.15

# discontinuities
DRIVER_PAD = 200e-15
VIA_INDUCTANCE = 0.5e-9
VIA_CAPACITANCE = 0.4e-12
CONNECTOR_INDUCTANCE = 0.8e-9
CONNECTOR_CAPACITANCE = 0.35e-12
COUPLING_CAPACITOR = 10e-9
RECEIVER_PAD = 200e-15

# Only the branch strengths are fitted. The corners stay fixed about a decade
# apart, because a free fit pushed one dielectric branch to a 1 ps time constant.
SECTIONS = 10
LADDER_DELAY = 150e-12
SKIN_CORNERS = (30e6, 300e6, 3e9)
DIELECTRIC_CORNERS = (300e6, 2e9, 12e9)
FIT_BAND = np.geomspace(10e6, 8e9, 200)
FIT_TOP = 6e9


def permittivity(frequency):
    """Wideband Debye permittivity, causal, matching the constant and tangent at the reference."""
    low, high = 2 * np.pi * 1e3, 2 * np.pi * 1e12

    def shape(omega):
        return np.log10((high + 1j * omega) / (low + 1j * omega)) / np.log10(high / low)

    reference = shape(2 * np.pi * DIELECTRIC_REFERENCE)
    spread = DIELECTRIC_CONSTANT * LOSS_TANGENT / -reference.imag
    infinite = DIELECTRIC_CONSTANT - spread * reference.real
    return infinite + spread * shape(2 * np.pi * frequency)


def dc_resistance():
    return 1.0 / (COPPER_CONDUCTIVITY * TRACE_WIDTH * TRACE_THICKNESS)


def skin_resistance(frequency):
    surface = np.sqrt(np.pi * frequency * MU0 / COPPER_CONDUCTIVITY)
    return CONDUCTOR_FACTOR * surface / TRACE_WIDTH


def line_delay():
    return LENGTH * np.sqrt(DIELECTRIC_CONSTANT) / LIGHT


def line_abcd(frequency):
    """The distributed line, the reference that the ladder is fitted to."""
    omega = 2 * np.pi * frequency
    inductance = IMPEDANCE * np.sqrt(DIELECTRIC_CONSTANT) / LIGHT
    capacitance = np.sqrt(DIELECTRIC_CONSTANT) / (LIGHT * IMPEDANCE)

    # R_dc at low frequency, (1 + j) R_skin above the skin corner
    corner = 1e9 * dc_resistance() ** 2 / (2 * skin_resistance(1e9) ** 2)
    series = 1j * omega * inductance + dc_resistance() * np.sqrt(1 + 1j * frequency / corner)
    shunt = 1j * omega * capacitance * permittivity(frequency) / DIELECTRIC_CONSTANT

    gamma = np.sqrt(series * shunt) * LENGTH
    characteristic = np.sqrt(series / shunt)
    return np.array([[np.cosh(gamma), characteristic * np.sinh(gamma)],
                     [np.sinh(gamma) / characteristic, np.cosh(gamma)]])


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def cascade(*stages):
    result = stages[0]
    for stage in stages[1:]:
        result = np.einsum("ijf,jkf->ikf", result, stage)
    return result


def s21(abcd, reference=IMPEDANCE):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / reference + c * reference + d)


def s11(abcd, reference=IMPEDANCE):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (a + b / reference - c * reference - d) / (a + b / reference + c * reference + d)


def section_values(parameters):
    """Element values of one ladder section; the fit works on log totals for the whole line."""
    total = np.exp(parameters)
    skin_count = len(SKIN_CORNERS)
    skin_resistances = total[3:3 + skin_count]
    dielectric_resistances = total[3 + skin_count:]
    return {
        "inductance": total[0] / SECTIONS,
        "capacitance": total[1] / SECTIONS,
        "top_resistance": total[2] / SECTIONS,
        "skin": [(r / SECTIONS, r / (2 * np.pi * f) / SECTIONS)
                 for r, f in zip(skin_resistances, SKIN_CORNERS)],
        "dielectric": [(r * SECTIONS, 1 / (2 * np.pi * f * r) / SECTIONS)
                       for r, f in zip(dielectric_resistances, DIELECTRIC_CORNERS)],
    }


def section_abcd(values, frequency):
    omega = 2 * np.pi * frequency
    skin = 1 / values["top_resistance"] + 0j
    for resistance, inductance in values["skin"]:
        skin = skin + 1 / (resistance + 1j * omega * inductance)
    impedance = 1j * omega * values["inductance"] + 1 / skin

    admittance = 1j * omega * values["capacitance"]
    for resistance, capacitance in values["dielectric"]:
        admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return cascade(series(impedance), shunt(admittance))


def ladder_abcd(values, frequency):
    return cascade(*[section_abcd(values, frequency)] * SECTIONS)


def initial_guess():
    capacitance = line_delay() / IMPEDANCE
    guess = [IMPEDANCE * LADDER_DELAY, LADDER_DELAY / IMPEDANCE, skin_resistance(20e9) * LENGTH]
    guess += [2 * skin_resistance(f) * LENGTH for f in SKIN_CORNERS]
    guess += [1 / (2 * np.pi * f * capacitance * LOSS_TANGENT) for f in DIELECTRIC_CORNERS]
    return np.log(guess)


def fit_ladder():
    """Fit the ladder to the distributed line with the lossless delay taken out.

    The ladder carries the loss of the whole length in little delay, so its
    R and G dwarf its own L and C below about 300 MHz and it cannot be matched
    there. We weight the return loss lightly, because both ends of the channel
    are terminated and a mild low-frequency mismatch only trims S21, which the
    fit already sees."""
    target = s21(line_abcd(FIT_BAND)) * np.exp(2j * np.pi * FIT_BAND * (line_delay() - LADDER_DELAY))
    weight = np.where(FIT_BAND < FIT_TOP, 1.0, 0.3)

    def residual(parameters):
        ladder = ladder_abcd(section_values(parameters), FIT_BAND)
        error = np.log(s21(ladder) / target)
        return np.concatenate([error.real * weight, error.imag * weight,
                               0.5 * np.abs(s11(ladder))])

    solution = least_squares(residual, initial_guess(), method="trf", max_nfev=2000)
    if not solution.success:
        raise RuntimeError(f"ladder fit did not converge: {solution.message}")
    return section_values(solution.x), target


def channel_abcd(values, frequency):
    """One line of the generated netlist, driver pad to receiver pad, for the printed check."""
    omega = 2 * np.pi * frequency
    via = cascade(series(1j * omega * VIA_INDUCTANCE / 2), shunt(1j * omega * VIA_CAPACITANCE),
                  series(1j * omega * VIA_INDUCTANCE / 2))
    connector = cascade(series(1j * omega * CONNECTOR_INDUCTANCE / 2),
                        shunt(1j * omega * CONNECTOR_CAPACITANCE),
                        series(1j * omega * CONNECTOR_INDUCTANCE / 2))
    delay = line_delay() - LADDER_DELAY
    phase = 2 * np.pi * frequency * delay
    lossless = np.array([[np.cos(phase), 1j * IMPEDANCE * np.sin(phase)],
                         [1j * np.sin(phase) / IMPEDANCE, np.cos(phase)]])
    return cascade(shunt(1j * omega * DRIVER_PAD), via, lossless, ladder_abcd(values, frequency),
                   via, connector, series(1 / (1j * omega * COUPLING_CAPACITOR)),
                   shunt(1j * omega * RECEIVER_PAD))


def spice(value):
    return f"{value:.6g}"


def netlist(values):
    delay = line_delay() - LADDER_DELAY
    lines = [
        "* Host trace channel model, generated by channel/build_channel.py; edit that script, not this file",
        f"* {LENGTH * 100:.0f} cm stripline, {IMPEDANCE:.0f} ohm a line, Dk {DIELECTRIC_CONSTANT} "
        f"Df {LOSS_TANGENT} at 1 GHz, {TRACE_WIDTH * 1e6:.0f} um by {TRACE_THICKNESS * 1e6:.1f} um copper",
        f"* AC coupling {COUPLING_CAPACITOR * 1e9:.0f} nF a line. The driver pads ({DRIVER_PAD * 1e15:.0f} fF) "
        "are inside, the receiver pads are not",
        "",
        "* one loss section: skin branches in series, dielectric branches in shunt",
        ".subckt channel_section A B",
        f"lext A s {spice(values['inductance'])}",
        f"rtop s B {spice(values['top_resistance'])}",
    ]
    for index, (resistance, inductance) in enumerate(values["skin"], 1):
        lines.append(f"rskin{index} s k{index} {spice(resistance)}")
        lines.append(f"lskin{index} k{index} B {spice(inductance)}")
    lines.append(f"cline B 0 {spice(values['capacitance'])}")
    for index, (resistance, capacitance) in enumerate(values["dielectric"], 1):
        lines.append(f"rdiel{index} B d{index} {spice(resistance)}")
        lines.append(f"cdiel{index} d{index} 0 {spice(capacitance)}")
    lines += [".ends channel_section", ""]

    half_via = spice(VIA_INDUCTANCE / 2)
    half_connector = spice(CONNECTOR_INDUCTANCE / 2)
    lines += [
        "* one line, driver pin to receiver pin",
        ".subckt channel_line DRIVER PIN",
        f"cpad DRIVER 0 {spice(DRIVER_PAD)}",
        "",
        "* breakout via",
        f"lvia1a DRIVER v1 {half_via}",
        f"cvia1 v1 0 {spice(VIA_CAPACITANCE)}",
        f"lvia1b v1 t0 {half_via}",
        "",
        "* The ladder holds little delay, so a lossless line ahead of it adds the rest.",
        "* Keep rel=10. At the default rel=1 the line sets a breakpoint at almost every",
        "* slope change of its input, and a PRBS run takes up to five times the time points.",
        f"tdelay t0 0 s0 0 z0={IMPEDANCE:g} td={spice(delay)} rel=10",
        "",
        "* loss ladder",
    ]
    for index in range(1, SECTIONS + 1):
        lines.append(f"xsection{index} s{index - 1} s{index} channel_section")
    lines += [
        "",
        "* connector-side via",
        f"lvia2a s{SECTIONS} v2 {half_via}",
        f"cvia2 v2 0 {spice(VIA_CAPACITANCE)}",
        f"lvia2b v2 c0 {half_via}",
        "",
        "* cage connector",
        f"lconn1 c0 c1 {half_connector}",
        f"cconn c1 0 {spice(CONNECTOR_CAPACITANCE)}",
        f"lconn2 c1 c2 {half_connector}",
        "",
        "* AC coupling, ideal board capacitor",
        f"cac c2 PIN {spice(COUPLING_CAPACITOR)}",
        ".ends channel_line",
        "",
        "* the two lines are identical and uncoupled",
        ".subckt channel TXP TXN RXP RXN",
        "xlinep TXP RXP channel_line",
        "xlinen TXN RXN channel_line",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = pathlib.Path(argv[0]) if argv else OUTPUT
    values, target = fit_ladder()
    ladder = ladder_abcd(values, FIT_BAND)
    error = 20 * np.log10(np.abs(s21(ladder) / target))
    band = FIT_BAND < FIT_TOP
    print(f"ladder fit: worst S21 error {np.max(np.abs(error[band])):.2f} dB up to "
          f"{FIT_TOP / 1e9:g} GHz, worst S11 {20 * np.log10(np.max(np.abs(s11(ladder)[band]))):.1f} dB")

    for frequency in (0.32e9, 0.64e9, 1.28e9, 2.56e9, 5e9):
        whole = s21(channel_abcd(values, np.array([frequency])))[0]
        line = s21(line_abcd(np.array([frequency])))[0]
        print(f"{frequency / 1e9:5.2f} GHz: channel {20 * np.log10(abs(whole)):6.2f} dB, "
              f"line alone {20 * np.log10(abs(line)):6.2f} dB")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist(values))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
