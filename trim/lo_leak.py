# ----------------------------------------------------------------------------------------------
# lo_leak.py: production trim of the LO leakage
# ----------------------------------------------------------------------------------------------
# Reads file, as write_reads writes it and read_reads requires it:
#
#     # fatmix LO-leakage reads
#     # corner=tt vdd=1.8 temp=27 f_lo_hz=3.7e9 match_code=16
#     code lo_leak_dbm
#     8 -41.234
#     16 -44.1
#     24 -38.9
#     14 -44.377
#     end
#
# Comments and blank lines may come only before the column line, which is required. Each row holds
# an integer code 0 to 31 and the output power at f_LO in dBm, finite. The first three rows are
# the reads at FIRST_CODES in any order, each once. A fourth row, once the bench has taken it, is
# the check read at the chosen code and may repeat one of the first codes. A file without the end
# line is truncated, and only blank lines may follow that line. No two codes may print the same
# value, because a failed run leaves the previous value behind.
import math
import numbers
import os
from dataclasses import dataclass

from .procedure import TrimError, read_rows, write_table

FIRST_CODES = (8, 16, 24)
NO_CURRENT  = 16             # offset binary: (code - 16) x I_lsb
CODES       = range(32)
COLUMNS     = ("code", "lo_leak_dbm")
LIMIT_DBM   = -55.0          # the stretch row's bound

# Each read is taken to be the true phasor at f_LO plus an error of at most READ_DB of its own
# amplitude and READ_FLOOR_DBM absolute. The checks of the curvature, the floor and the fourth
# read all allow the error that this gives each read, carried through the fit.
#
# READ_DB: the step study moved conv's gain over 0.115 dB between steps of 1 and 8 ps, a scatter
# of the integrated LO-running state and not of the measure (characterisation note, 11.2). Each
# code is a run of its own, so each read is allowed that much. No run has measured that scatter on
# lo_leak_dbm itself. The phasor's sinc^2 loss is left out because it scales every read alike and
# moves neither the vertex nor the checks.
#
# READ_FLOOR_DBM: the windows hold whole LO and IF periods, so the sidebands at f_LO +- f_IF
# (-26.7 dBm) drop out of the f_LO phasor except through drift. The benches pass up to 1% drift
# across a window, and a 1% ramp on a tone two bins away puts 1% / (2 pi 2) of it at f_LO,
# -88.7 dBm for each sideband and -82.7 dBm for both in phase, here rounded up to -80 dBm.
READ_DB        = 0.12
READ_FLOOR_DBM = -80.0

# A vertex this close to a half is a tie. Binary rounding of the fit is near 1e-13 code, and
# the reads the bench prints hold ties to better than 1e-9 only when built to.
TIE_CODE = 1e-9



class LoTrimError(TrimError):
    pass


class CheckReadError(LoTrimError):
    pass


class Reads(dict):
    """The three first reads, code to dBm in file order, and the check read as (code, dBm) or None."""

    def __init__(self, first=(), check=None):
        super().__init__(first)
        self.check = check


@dataclass(frozen=True)
class Fit:
    vertex:    float         # code
    curvature: float         # mW per code^2
    floor_dbm: float         # -inf for a fitted floor at or under 0 mW within the reads' error
    code:      int
    floor_mw:  float

    def power_mw(self, code):
        return self.floor_mw + self.curvature * (code - self.vertex) ** 2


@dataclass(frozen=True)
class Result:
    code:          int           # the code kept: the check read's, or a first read's that read less
    floor_dbm:     float
    fourth_dbm:    float
    predicted_dbm: float
    layout_fault:  bool
    vertex:        float
    code_dbm:      float         # the read at the code kept


# ---- checks ----------------------------------------------------------------------------------

def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_code(where, code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise LoTrimError(f"{where}: code {code!r} is not an integer (garbled)")
    code = int(code)
    if code not in CODES:
        raise LoTrimError(f"{where}: code {code} is outside 0..31")
    return code


def _check_value(where, code, value):
    if not _is_real(value):
        raise LoTrimError(f"{where}: code {code}: value {value!r} is not a number (garbled)")
    value = float(value)
    if not math.isfinite(value):
        raise LoTrimError(f"{where}: code {code}: read {value} dBm is not finite (failed run)")
    return value


def _codes(codes):
    codes = list(codes)
    return ", ".join(map(str, codes[:-1])) + f" and {codes[-1]}" if len(codes) > 1 else str(codes[0])


def _check_first(where, first):
    if len(first) < len(FIRST_CODES):
        raise LoTrimError(f"{where}: truncated reads: {len(first)} of the 3 first reads "
                          f"(codes {_codes(FIRST_CODES)})")
    if sorted(first) != sorted(FIRST_CODES):
        raise LoTrimError(f"{where}: the first three reads must be at codes {_codes(FIRST_CODES)}, "
                          f"found {_codes(first)}")


def _check_stale(where, rows):
    # rows: (code, dBm, line or None); a repeat of one code may print its first value again
    seen = {}
    for code, value, line in rows:
        if value in seen and seen[value][0] != code:
            other, other_line = seen[value]
            lines = f" (lines {other_line} and {line})" if line else ""
            raise LoTrimError(f"{where}: stale reads: codes {other} and {code} have the identical value "
                              f"{value!r} dBm{lines} (a failed run leaves the previous value behind)")
        seen.setdefault(value, (code, line))


def check_reads(reads, where="reads"):
    if not isinstance(reads, dict):
        raise LoTrimError(f"{where}: reads are a dict of code to dBm, not {type(reads).__name__}")
    first = {}
    for code, value in reads.items():
        code = _check_code(where, code)
        if code in first:
            raise LoTrimError(f"{where}: code {code} is duplicated")
        first[code] = _check_value(where, code, value)
    if len(first) > len(FIRST_CODES):
        raise LoTrimError(f"{where}: {len(first)} first reads, the procedure takes 3 (codes "
                          f"{_codes(FIRST_CODES)}); a check read goes in Reads.check")
    _check_first(where, first)

    check = getattr(reads, "check", None)
    if check is not None:
        if not isinstance(check, tuple) or len(check) != 2:
            raise LoTrimError(f"{where}: the check read is a (code, dBm) pair, not {check!r}")
        code = _check_code(where, check[0])
        check = (code, _check_value(where, code, check[1]))
    rows = [(code, value, None) for code, value in first.items()] + ([(*check, None)] if check else [])
    _check_stale(where, rows)
    return Reads(first, check)


# ---- reader ----------------------------------------------------------------------------------

def read_reads(path):
    first, line_of, rows, check = {}, {}, [], None

    def take(where, code, value, number):
        nonlocal check
        code = _check_code(where, code)
        value = _check_value(where, code, value)
        if len(rows) == len(FIRST_CODES) + 1:
            raise LoTrimError(f"{where}: garbled reads: a fifth read; the procedure takes the 3 first "
                              "reads and the check read")
        if len(rows) < len(FIRST_CODES):
            if code in first:
                raise LoTrimError(f"{where}: code {code} is duplicated (first on line {line_of[code]})")
            first[code], line_of[code] = value, number
        else:
            check = (code, value)
        rows.append((code, value, number))

    if not read_rows(path, COLUMNS, "reads", LoTrimError, take):
        raise LoTrimError(f"{path}: truncated reads: no end line ({len(rows)} reads)")
    _check_first(path, first)
    _check_stale(path, rows)
    return Reads(first, check)


# ---- fit -------------------------------------------------------------------------------------

def _mw(dbm):
    return 10 ** (dbm / 10)


def _dbm(mw):
    return 10 * math.log10(mw) if mw > 0 else -math.inf


def read_error_mw(read_mw):
    """Largest distance in mW between a read and the true power, from READ_DB and READ_FLOOR_DBM."""
    relative = 10 ** (READ_DB / 20) - 1
    floor = math.sqrt(_mw(READ_FLOOR_DBM))
    amplitude = math.sqrt(read_mw)
    true = (amplitude + floor) / (1 - relative)
    return (relative * true + floor) * (amplitude + true)


def _weights(codes, code):
    weights = []
    for i, node in enumerate(codes):
        weight = 1.0
        for j, other in enumerate(codes):
            if j != i:
                weight *= (code - other) / (node - other)
        weights.append(weight)
    return weights


def _spread(weights, powers):
    # error bound of a linear combination of reads
    return sum(abs(weight) * read_error_mw(power) for weight, power in zip(weights, powers))


def _round(vertex):
    low = math.floor(vertex)
    if abs(vertex - low - 0.5) <= TIE_CODE:
        code = low if abs(low - NO_CURRENT) < abs(low + 1 - NO_CURRENT) else low + 1
    else:
        code = math.floor(vertex + 0.5)
    return min(max(code, CODES[0]), CODES[-1])


def fit(reads):
    reads = check_reads(reads)

    # Codes are taken in rising order whatever the order of the rows, so the arithmetic, and a
    # tie, come out the same for either order.
    codes = sorted(reads)
    powers = [_mw(reads[code]) for code in codes]
    slope = (powers[1] - powers[0]) / (codes[1] - codes[0])
    curvature = ((powers[2] - powers[1]) / (codes[2] - codes[1]) - slope) / (codes[2] - codes[0])

    # curvature
    bound = _spread([1 / math.prod(node - other for other in codes if other != node) for node in codes], powers)
    if curvature < -bound:
        raise LoTrimError(f"fit curvature {curvature:.4g} mW/code^2 has the wrong sign: the reads "
                          f"{_reads_text(reads)} bulge upward in linear power, where it must be positive")
    if curvature <= bound:
        raise LoTrimError(f"fit curvature {curvature:.4g} mW/code^2 is zero within the reads' own error "
                          f"({bound:.3g}): the DAC does not move the leakage of reads {_reads_text(reads)}")
    vertex = (codes[0] + codes[1]) / 2 - slope / (2 * curvature)

    # floor, from the node nearest the vertex
    nearest = min(range(3), key=lambda i: abs(codes[i] - vertex))
    floor = powers[nearest] - curvature * (codes[nearest] - vertex) ** 2
    if floor <= 0:
        reach = _spread(_weights(codes, vertex), powers)
        if -floor > reach:
            raise LoTrimError(f"fitted floor {floor:.4g} mW at code {vertex:.2f} is negative beyond the reads' "
                              f"own error ({reach:.3g} mW): reads {_reads_text(reads)} are not a parabola of power")
    return Fit(vertex, curvature, _dbm(floor), _round(vertex), floor)


def _reads_text(reads):
    return ", ".join(f"{code}: {reads[code]:.2f}" for code in sorted(reads)) + " dBm"


# ---- steps -----------------------------------------------------------------------------------

def _located(path, call, *args):
    try:
        return call(*args)
    except LoTrimError as error:
        text = str(error)
        raise type(error)(text if text.startswith(str(path)) else f"{path}: {text}") from None


def fit_file(path):
    reads = read_reads(path)
    if reads.check is not None:
        raise LoTrimError(f"{path}: holds a check read already (code {reads.check[0]}); the choice "
                          "takes the file of the 3 first reads")
    return _located(path, fit, reads)


def choose_lo_code(path):
    return fit_file(path).code


def check_lo_code(path, limit_dbm=LIMIT_DBM):
    if not _is_real(limit_dbm) or not math.isfinite(limit_dbm):
        raise LoTrimError(f"row limit {limit_dbm!r} is not a finite number of dBm")
    reads = read_reads(path)
    if reads.check is None:
        raise LoTrimError(f"{path}: truncated reads: no check read after the 3 first reads")
    return _located(path, _check, reads, float(limit_dbm))


def _check(reads, limit_dbm):
    result = fit(reads)
    code, fourth = reads.check
    if code != result.code:
        raise CheckReadError(f"check read at code {code}, but the fit picks code {result.code} "
                             f"(vertex {result.vertex:.3f})")

    # against the fit
    codes = sorted(reads)
    predicted = result.power_mw(code)
    allowed = _spread(_weights(codes, code), [_mw(reads[node]) for node in codes]) + read_error_mw(_mw(fourth))
    if abs(_mw(fourth) - predicted) > allowed:
        low, high = _dbm(predicted - allowed), _dbm(predicted + allowed)
        raise CheckReadError(f"check read {fourth:.2f} dBm at code {code} is off the fit's "
                             f"{_dbm(predicted):.2f} dBm by {abs(_mw(fourth) - predicted):.3g} mW, more than "
                             f"the {allowed:.3g} mW that the reads' own error allows ({low:.2f} to {high:.2f} dBm)")

    # A check read that agrees with the fit may still lie over a first read near the null by more
    # than the two reads' own error, where the part is not quite a parabola (its response to the
    # DAC differs by some percent between the two signs). The code that read less is kept then.
    least_code = min(reads, key=reads.get)
    least = reads[least_code]
    over = read_error_mw(_mw(least)) + read_error_mw(_mw(fourth))
    chosen, chosen_dbm = (least_code, least) if _mw(fourth) > _mw(least) + over else (code, fourth)

    # The floor is placed through the check read, which lies within half a code of the vertex:
    # from the first reads alone its error is the outer reads' own error, near -50 dBm when they
    # read -35 dBm, and it is the floor that tells a layout fault from a trim miss.
    floor = _dbm(_mw(fourth) - result.curvature * (code - result.vertex) ** 2)
    return Result(chosen, floor, fourth, _dbm(predicted), floor > limit_dbm, result.vertex, chosen_dbm)


# ---- writer ----------------------------------------------------------------------------------

def write_reads(path, reads, header, check=None):
    # a nan is written as it is, for read_reads to reject
    check = check if check is not None else getattr(reads, "check", None)
    rows = []
    for code, value in list(reads.items()) + ([check] if check is not None else []):
        code = _check_code(f"{path}", code)
        if not _is_real(value):
            raise LoTrimError(f"{path}: code {code}: value {value!r} is not a number")
        rows.append((code, float(value)))
    first = [code for code, _ in rows[:len(reads)]]
    if len(set(first)) != len(first):
        raise LoTrimError(f"{path}: a code is duplicated among the first reads {_codes(first)}")
    if len(first) > len(FIRST_CODES):
        raise LoTrimError(f"{path}: {len(first)} first reads, the procedure takes 3; pass the check read as check")
    _check_first(path, first)

    write_table(path, "fatmix LO-leakage reads", header, COLUMNS, rows, LoTrimError)


def append_read(path, code, dbm):
    """Adds the check read to a file of the 3 first reads, before its end line."""
    reads = read_reads(path)
    if reads.check is not None:
        raise LoTrimError(f"{path}: holds a check read already (code {reads.check[0]})")
    code = _check_code(f"{path}", code)
    if not _is_real(dbm):
        raise LoTrimError(f"{path}: code {code}: value {dbm!r} is not a number")
    with open(path, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    end = max(i for i, line in enumerate(lines) if line.strip() == "end")
    lines.insert(end, f"{code} {float(dbm)!r}")

    # checked as a whole before it replaces the file
    partial = f"{path}.partial"
    with open(partial, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    try:
        read_reads(partial)
    except LoTrimError:
        os.remove(partial)
        raise
    os.replace(partial, path)
