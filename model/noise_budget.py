#!/usr/bin/env python3
"""Integrated jitter of Azorel from its noise terms, an estimate from simulated sensitivities and device noise.

usage: noise_budget.py INPUT [--densities FILE]
"""

import math
import sys

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
POINTS_PER_DECADE = 100

# the oscillator's sources are fitted through these two offsets
FIT_OFFSETS = (1e6, 10e6)

KEYS = ("f_ref_hz", "n", "ref_dbc_hz", "gm_s", "a_v", "tau_s", "c_s_f", "temperature_c")
GM_NOISE_KEYS = ("gm_noise_a2_hz", "gm_noise_factor")


class BudgetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: '{text}' is not a finite number")
    return value


def read_input(path):
    keys = {}
    sources = []
    transfer = []
    in_table = False
    try:
        handle = open(path)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for line_number, raw in enumerate(handle, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            where = f"{path}:{line_number}"
            if in_table:
                fields = line.split()
                if len(fields) != 3:
                    raise BudgetError(f"{where}: a transfer row is f_hz h2 e2, not '{line}'")
                transfer.append(tuple(number(field, where) for field in fields))
                continue
            if line == "transfer":
                in_table = True
                continue
            if "=" not in line:
                raise BudgetError(f"{where}: expected key = value, not '{line}'")
            key, value = (part.strip() for part in line.split("=", 1))
            if key == "osc_source":
                fields = value.split()
                if len(fields) != 3:
                    raise BudgetError(f"{where}: osc_source is name l1m_dbc l10m_dbc, not '{value}'")
                sources.append((fields[0], number(fields[1], where), number(fields[2], where)))
            elif key in KEYS or key in GM_NOISE_KEYS:
                if key in keys:
                    raise BudgetError(f"{where}: {key} is given twice")
                keys[key] = number(value, where)
            else:
                raise BudgetError(f"{where}: unknown key {key}")

    for key in KEYS:
        if key not in keys:
            raise BudgetError(f"{path}: {key} is missing")
    given = [key for key in GM_NOISE_KEYS if key in keys]
    if len(given) != 1:
        raise BudgetError(f"{path}: give exactly one of {' and '.join(GM_NOISE_KEYS)}")
    for key in ("f_ref_hz", "n", "gm_s", "a_v", "tau_s", "c_s_f"):
        if keys[key] <= 0:
            raise BudgetError(f"{path}: {key} must be positive, not {keys[key]:g}")
    if keys[given[0]] < 0:
        raise BudgetError(f"{path}: {given[0]} must not be negative")
    if not sources:
        raise BudgetError(f"{path}: no osc_source line")
    if not transfer:
        raise BudgetError(f"{path}: the transfer table is empty")
    check_transfer(path, transfer)
    return keys, sources, transfer


def check_transfer(path, transfer):
    for previous, row in zip(transfer, transfer[1:]):
        if row[0] <= previous[0]:
            raise BudgetError(f"{path}: the transfer table's frequencies must rise ({previous[0]:g} then {row[0]:g} Hz)")
    for row in transfer:
        if row[0] <= 0 or row[1] < 0 or row[2] < 0:
            raise BudgetError(f"{path}: negative frequency or |H|² in the transfer row {row}")
    low, high = BAND
    if transfer[0][0] > low * (1 + 1e-9) or transfer[-1][0] < high * (1 - 1e-9):
        raise BudgetError(f"{path}: the transfer table spans {transfer[0][0]:g} to {transfer[-1][0]:g} Hz, "
                          f"not {low:g} to {high:g} Hz")


def interpolate(transfer, column, frequency):
    # linear in log f between the table's rows
    for lower, upper in zip(transfer, transfer[1:]):
        if frequency <= upper[0] * (1 + 1e-12):
            span = math.log(upper[0] / lower[0])
            weight = min(max(math.log(frequency / lower[0]) / span, 0.0), 1.0)
            return lower[column] + weight * (upper[column] - lower[column])
    return transfer[-1][column]


def oscillator_fit(name, l1m_dbc, l10m_dbc):
    """a·f^-2 + b·f^-3 through both points, written as A·(f1/f)² + B·(f1/f)³"""
    first, second = (10 ** (level / 10) for level in (l1m_dbc, l10m_dbc))
    ratio = FIT_OFFSETS[0] / FIT_OFFSETS[1]
    white = (second - first * ratio ** 3) / (ratio ** 2 - ratio ** 3)
    flicker = first - white

    # -115 and -135 dBc/Hz fall exactly 20 dB a decade, and rounding can leave a tiny negative term
    if abs(white) < 1e-9 * first:
        white = 0.0
    if abs(flicker) < 1e-9 * first:
        flicker = 0.0
    if white < 0 or flicker < 0:
        raise BudgetError(f"oscillator source {name}: {l1m_dbc:g} and {l10m_dbc:g} dBc/Hz fall by "
                          f"{l1m_dbc - l10m_dbc:g} dB a decade, outside 20 to 30 dB")
    return lambda frequency: white * (FIT_OFFSETS[0] / frequency) ** 2 + flicker * (FIT_OFFSETS[0] / frequency) ** 3


# Output phase noise L(f) of each term, with S_phi = 2·L for a single-sided phase density:
#   reference  L = L_ref · N² · |H|²
#   g_m stage  L = i_n² · d / K_SS² / 2 · |H|²,  d = tau·f_ref,  K_SS = g_m·A·d (A/rad),
#              so S_phi = i_n² / ((g_m·A)² · d), the noise flowing only for tau
#   sampler    L = 2kT / (C_s · f_ref) / A² / 2 · |H|²
#   oscillator L = (a·f^-2 + b·f^-3) · |1-H|², through L at 1 and 10 MHz for each source
# The detector compares the oscillator's own phase, so only the reference carries N².
# rms jitter = sqrt(2·∫L df) / (2π · N · f_ref)
def terms(keys, sources):
    """Each term as (name, unshaped L(f) at the output in linear units, transfer column)"""
    f_ref = keys["f_ref_hz"]
    amplitude = keys["a_v"]
    duty = keys["tau_s"] * f_ref
    detector_gain = keys["gm_s"] * amplitude * duty
    kt = BOLTZMANN * (keys["temperature_c"] + 273.15)
    if "gm_noise_a2_hz" in keys:
        gm_noise = keys["gm_noise_a2_hz"]
    else:
        gm_noise = 4 * kt * keys["gm_noise_factor"] * keys["gm_s"]

    reference = 10 ** (keys["ref_dbc_hz"] / 10) * keys["n"] ** 2
    gm_stage = gm_noise * duty / detector_gain ** 2 / 2
    sampler = 2 * kt / (keys["c_s_f"] * f_ref) / amplitude ** 2 / 2
    result = [
        ("reference", lambda frequency: reference, 1),
        ("gm", lambda frequency: gm_stage, 1),
        ("sampler", lambda frequency: sampler, 1),
    ]
    for name, l1m_dbc, l10m_dbc in sources:
        result.append((f"osc_{name}", oscillator_fit(name, l1m_dbc, l10m_dbc), 2))
    return result


def grid():
    low, high = BAND
    decades = math.log10(high / low)
    count = round(decades * POINTS_PER_DECADE)
    return [low * 10 ** (decades * k / count) for k in range(count + 1)]


def trapezoid(frequencies, values):
    return sum((f2 - f1) * (v1 + v2) / 2
               for f1, f2, v1, v2 in zip(frequencies, frequencies[1:], values, values[1:]))


def jitter_s(integral, f_out):
    return math.sqrt(2 * integral) / (2 * math.pi * f_out)


def budget(keys, sources, transfer):
    frequencies = grid()
    shaped = []
    for name, density, column in terms(keys, sources):
        values = [density(f) * interpolate(transfer, column, f) for f in frequencies]
        shaped.append((name, density, values))
    return frequencies, shaped


def decibels(value):
    return 10 * math.log10(max(value, 1e-40))


def write_densities(path, frequencies, shaped):
    names = [name for name, _, _ in shaped]
    with open(path, "w") as handle:
        handle.write("# phase noise at the output after the loop, dBc/Hz (estimate)\n")
        handle.write("# f_hz " + " ".join(names) + " total\n")
        for index, frequency in enumerate(frequencies):
            levels = [values[index] for _, _, values in shaped]
            row = [decibels(level) for level in levels] + [decibels(sum(levels))]
            handle.write(f"{frequency:.6g} " + " ".join(f"{level:.3f}" for level in row) + "\n")


def main(arguments):
    densities_path = None
    if len(arguments) == 3 and arguments[1] == "--densities":
        densities_path = arguments[2]
        arguments = arguments[:1]
    if len(arguments) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2

    keys, sources, transfer = read_input(arguments[0])
    frequencies, shaped = budget(keys, sources, transfer)
    f_out = keys["n"] * keys["f_ref_hz"]

    print(f"noise budget at {f_out / 1e9:g} GHz, {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz, "
          "an estimate from simulated sensitivities and device noise")
    total = [0.0] * len(frequencies)
    for name, density, values in shaped:
        integral = trapezoid(frequencies, values)
        level = density(FIT_OFFSETS[0])
        where = "at 1 MHz before the loop" if name.startswith("osc_") else "in band"
        print(f"term {name}: {jitter_s(integral, f_out) * 1e15:.2f} fs "
              f"({decibels(level):.2f} dBc/Hz {where})")
        total = [sum(pair) for pair in zip(total, values)]
    print("estimate (not a noise simulation) of the integrated rms jitter")
    print(f"jitter_ps = {jitter_s(trapezoid(frequencies, total), f_out) * 1e12:.4f}")

    if densities_path:
        write_densities(densities_path, frequencies, shaped)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        sys.exit(1)
