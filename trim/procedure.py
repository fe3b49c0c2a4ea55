"""fatmix production trim: pick the 5-bit code that matches the input to 100 ohm (DR-10, DR-12).

In production, and in the whole-circuit benches, an AC sweep of all 32 codes at 1.8 V and 27 C,
with the LO held at its common mode, gives Re(Zin) at 100 MHz for each code. The trim DAC raises
M2's current with the code, so Re(Zin) falls as the code rises ("fatmix: architecture and budgets", section Trim DAC).
The procedure returns the code whose value lies nearest TARGET_AC_OHM, the LO-static value that
reads 100 ohm once the LO runs.

Sweep file format (the whole-circuit bench driver writes it with write_sweep):

    # fatmix trim sweep
    # corner=tt vdd=1.8 temp=27 freq_hz=1e8 lo=common-mode
    code re_zin_ohm
    17 101.234
    3 88.1
    ...
    end

- Lines starting with '#' are comments, allowed only before the column line. Blank lines are
  allowed there too.
- The column line `code re_zin_ohm` is required.
- Then one row per code: an integer code 0..31 and Re(Zin) in ohm (a decimal number), separated by
  blanks. Rows come in any order; each code appears exactly once; every value is finite and
  positive.
- The line `end` closes the sweep. A file without it is truncated. Nothing but blank lines may
  follow it.
- No two codes may carry exactly the same value as printed: a failed AC run in the 32-code loop
  leaves the previous value behind, so identical rows mean a stale sweep. write_sweep prints every
  value with full precision, so distinct measured values never print alike.

Every rejection raises TrimError, whose message names the file and the line or code.
"""

import math
import numbers
import os
import re
from decimal import Decimal

CODES = range(32)
COLUMNS = ("code", "re_zin_ohm")

# LO-static AC value of differential Re(Zin) at 100 MHz that gives 100 ohm with the LO running
# (DR-12: with the LO static both switches of a pair conduct, so RL' is lower than with the LO
# running and the running Re(Zin) reads under the AC value). It is derived by `make trim-target`
# from the typical run (trim/derive.py, which writes trim/target.py) and must be re-derived
# whenever the circuit changes.
from .target import TARGET_AC_OHM  # noqa: E402

_INTEGER = re.compile(r"[+-]?\d+")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
_TOKEN = re.compile(r"[^\s=#]+")


class TrimError(ValueError):
    """A sweep, target or input that the trim procedure rejects."""


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_value(where, code, value):
    """Refuse a value that no working AC run gives: not a real number, not finite, not positive."""
    if not _is_real(value):
        raise TrimError(f"{where}: code {code}: value {value!r} is not a number (garbled)")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{where}: code {code}: Re(Zin) {value} is not finite (failed AC run)")
    if value <= 0:
        raise TrimError(f"{where}: code {code}: Re(Zin) {value:g} ohm is not positive")
    return value


def _check_code(where, code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"{where}: code {code!r} is not an integer (garbled)")
    code = int(code)
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside 0..31")
    return code


def _check_complete(where, sweep):
    missing = [code for code in CODES if code not in sweep]
    if missing:
        raise TrimError(f"{where}: truncated sweep: {len(sweep)} of 32 codes, missing {_list(missing)}")


def _check_stale(where, sweep, line_of=None):
    """Two codes with exactly the same value: one of them kept a failed run's predecessor."""
    first = {}
    for code in sorted(sweep):
        value = sweep[code]
        if value in first:
            lines = f" (lines {line_of[first[value]]} and {line_of[code]})" if line_of else ""
            raise TrimError(f"{where}: stale sweep: codes {first[value]} and {code} have the identical "
                            f"value {value!r} ohm{lines} (a failed AC run leaves the previous value behind)")
        first[value] = code


def _list(codes):
    return ", ".join(map(str, codes[:8])) + (f" and {len(codes) - 8} more" if len(codes) > 8 else "")


def check_sweep(sweep, where="sweep"):
    """Return a clean copy {code: float} of a sweep, or raise TrimError: every code 0..31 exactly
    once, each value finite and positive, no two values identical."""
    if not isinstance(sweep, dict):
        raise TrimError(f"{where}: a sweep is a dict of code to Re(Zin), not {type(sweep).__name__}")
    clean = {}
    for code, value in sweep.items():
        code = _check_code(where, code)
        if code in clean:
            raise TrimError(f"{where}: code {code} is duplicated")
        clean[code] = _check_value(where, code, value)
    _check_complete(where, clean)
    _check_stale(where, clean)
    return clean


def read_sweep(path):
    """Read a sweep file (format in the module's docstring) into {code: Re(Zin) in ohm}."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except UnicodeDecodeError as error:
        raise TrimError(f"{path}: garbled sweep: not UTF-8 text ({error.reason})") from None
    except OSError as error:
        raise TrimError(f"{path}: cannot read the sweep: {error.strerror or error}") from None

    sweep, line_of = {}, {}
    state = "header"
    for number, raw in enumerate(lines, 1):
        where, text = f"{path}:{number}", raw.strip()
        if state == "header":
            if not text or text.startswith("#"):
                continue
            if tuple(text.split()) != COLUMNS:
                raise TrimError(f"{where}: garbled header: expected the column line 'code re_zin_ohm' "
                                f"before any row, found {text[:60]!r}")
            state = "rows"
        elif state == "rows":
            if text == "end":
                state = "end"
                continue
            if not text:
                raise TrimError(f"{where}: garbled sweep: blank line among the rows")
            if text.startswith("#"):
                raise TrimError(f"{where}: garbled sweep: comment after the column line")
            words = text.split()
            if len(words) != 2 or not _INTEGER.fullmatch(words[0]) or not _NUMBER.fullmatch(words[1]):
                raise TrimError(f"{where}: garbled row {text[:60]!r}: expected an integer code and a number")
            code = _check_code(where, int(words[0]))
            if code in sweep:
                raise TrimError(f"{where}: code {code} is duplicated (first on line {line_of[code]})")
            sweep[code] = _check_value(where, code, float(words[1]))
            line_of[code] = number
        elif text:
            raise TrimError(f"{where}: garbled sweep: {text[:60]!r} after the end line")

    if state == "header":
        raise TrimError(f"{path}: garbled header: no column line 'code re_zin_ohm'")
    if state == "rows":
        raise TrimError(f"{path}: truncated sweep: no end line ({len(sweep)} of 32 codes read)")
    _check_complete(path, sweep)
    _check_stale(path, sweep, line_of)
    return sweep


def _exact(value):
    """A float as the decimal it prints as, so that a tie a reader sees in the file is a tie here."""
    return Decimal(repr(float(value)))


def choose_code(sweep, target=TARGET_AC_OHM):
    """The code whose Re(Zin) lies nearest target; an exact tie goes to the lower code.

    Distances are taken in decimal on the values as printed (116.9 and 117.1 tie around 117.0,
    which binary arithmetic would not), and codes are visited in rising order with a strict
    comparison, so the order of rows in the file never matters. The target must lie within the
    sweep's values (ends included); otherwise the part is beyond the trim's reach and TrimError is
    raised rather than returning code 0 or 31.
    """
    sweep = check_sweep(sweep)
    if not _is_real(target) or not math.isfinite(target) or target <= 0:
        raise TrimError(f"trim target {target!r} is not a finite positive number of ohm")
    low, high = min(sweep.values()), max(sweep.values())
    if not low <= target <= high:
        side = "below the smallest" if target < low else "above the largest"
        raise TrimError(f"target {target:g} ohm is not bracketed by the sweep: it lies {side} value "
                        f"({low:g} to {high:g} ohm); the part is beyond the trim's reach")
    aim = _exact(target)
    best, best_distance = None, None
    for code in sorted(sweep):
        distance = abs(_exact(sweep[code]) - aim)
        if best is None or distance < best_distance:
            best, best_distance = code, distance
    return best


def trim_file(path, target=TARGET_AC_OHM):
    """Read a sweep file and return its code."""
    sweep = read_sweep(path)
    try:
        return choose_code(sweep, target)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


def derive_target(re_zin_ac_ohm, re_zin_running_ohm, nominal=100.0):
    """The LO-static AC target that maps to nominal with the LO running (DR-12).

    Both values are taken at the same code at the typical corner: re_zin_ac_ohm from the AC run with
    the LO at its common mode, re_zin_running_ohm from the transient with the LO running. Re(Zin)
    scales with the code's gm02 alike in both, so target = re_zin_ac_ohm * nominal / re_zin_running_ohm.
    """
    for name, value in (("re_zin_ac_ohm", re_zin_ac_ohm), ("re_zin_running_ohm", re_zin_running_ohm), ("nominal", nominal)):
        if not _is_real(value) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"derive_target: {name} = {value!r} is not a finite positive number of ohm")
    return float(re_zin_ac_ohm) * float(nominal) / float(re_zin_running_ohm)


def write_sweep(path, values, header):
    """Write a sweep file: the title, the header's key=value pairs, the column line, one row per code
    in rising order with full precision, and the end line. The file is written whole or not at all.

    values is {code: Re(Zin) in ohm} for codes 0..31; it is written as given (a nan stays nan, for
    read_sweep to reject), but its codes must be complete. header is e.g.
    {"corner": "tt", "vdd": 1.8, "temp": 27, "freq_hz": 1e8, "lo": "common-mode"}.
    """
    rows = {}
    for code, value in values.items():
        code = _check_code(f"{path}", code)
        if code in rows:
            raise TrimError(f"{path}: code {code} is duplicated")
        if not _is_real(value):
            raise TrimError(f"{path}: code {code}: value {value!r} is not a number")
        rows[code] = float(value)
    _check_complete(path, rows)
    pairs = []
    for key, value in header.items():
        key, value = str(key), str(value)
        if not _TOKEN.fullmatch(key) or not _TOKEN.fullmatch(value):
            raise TrimError(f"{path}: header entry {key}={value} must be single words without '=' or '#'")
        pairs.append(f"{key}={value}")
    lines = ["# fatmix trim sweep"]
    if pairs:
        lines.append("# " + " ".join(pairs))
    lines.append(" ".join(COLUMNS))
    lines += [f"{code} {rows[code]!r}" for code in sorted(rows)]
    lines.append("end")
    partial = f"{path}.partial"
    with open(partial, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(partial, path)
