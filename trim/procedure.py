# ----------------------------------------------------------------------------------------------
# procedure.py: production trim of the input match
# ----------------------------------------------------------------------------------------------
# Sweep file, as write_sweep writes it and read_sweep requires it:
#
#     # fatmix trim sweep
#     # corner=tt vdd=1.8 temp=27 freq_hz=1e8 lo=common-mode
#     code re_zin_ohm
#     17 101.234
#     3 88.1
#     ...
#     end
#
# Comments and blank lines may come only before the column line, which is required. Each row holds
# an integer code and Re(Zin) in ohm. The rows may come in any order, but every code 0 to 31 must
# appear exactly once with a finite, positive value. A file without the end line is truncated, and
# only blank lines may follow that line. No two codes may print the same value, because a failed
# AC run leaves the previous value behind.
import math
import numbers
import os
import re
from decimal import Decimal

# Re-derive the target with make trim-target after any change to the circuit.
from .target import TARGET_AC_OHM

CODES    = range(32)
COLUMNS  = ("code", "re_zin_ohm")

_INTEGER = re.compile(r"[+-]?\d+")
_NUMBER  = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
_TOKEN   = re.compile(r"[^\s=#]+")


class TrimError(ValueError):
    pass


# ---- checks ----------------------------------------------------------------------------------

def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_value(where, code, value):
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


# ---- reader ----------------------------------------------------------------------------------

def read_rows(path, columns, noun, error, take):
    """Reads a file of codes and values: comments and blank lines, the column line, the rows, the
    end line. take(where, code, value, line) is called on each row in order; a file that is not
    such a table raises error. Returns whether the end line came."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except UnicodeDecodeError as failure:
        raise error(f"{path}: garbled {noun}: not UTF-8 text ({failure.reason})") from None
    except OSError as failure:
        raise error(f"{path}: cannot read the {noun}: {failure.strerror or failure}") from None

    column_line = " ".join(columns)
    state = "header"
    for number, raw in enumerate(lines, 1):
        where, text = f"{path}:{number}", raw.strip()
        if state == "header":
            if not text or text.startswith("#"):
                continue
            if tuple(text.split()) != tuple(columns):
                raise error(f"{where}: garbled header: expected the column line '{column_line}' "
                            f"before any row, found {text[:60]!r}")
            state = "rows"
        elif state == "rows":
            if text == "end":
                state = "end"
                continue
            if not text:
                raise error(f"{where}: garbled {noun}: blank line among the rows")
            if text.startswith("#"):
                raise error(f"{where}: garbled {noun}: comment after the column line")
            words = text.split()
            if len(words) != 2 or not _INTEGER.fullmatch(words[0]) or not _NUMBER.fullmatch(words[1]):
                raise error(f"{where}: garbled row {text[:60]!r}: expected an integer code and a number")
            take(where, int(words[0]), float(words[1]), number)
        elif text:
            raise error(f"{where}: garbled {noun}: {text[:60]!r} after the end line")

    if state == "header":
        raise error(f"{path}: garbled header: no column line '{column_line}'")
    return state == "end"


def read_sweep(path):
    sweep, line_of = {}, {}

    def take(where, code, value, number):
        code = _check_code(where, code)
        if code in sweep:
            raise TrimError(f"{where}: code {code} is duplicated (first on line {line_of[code]})")
        sweep[code] = _check_value(where, code, value)
        line_of[code] = number

    if not read_rows(path, COLUMNS, "sweep", TrimError, take):
        raise TrimError(f"{path}: truncated sweep: no end line ({len(sweep)} of 32 codes read)")
    _check_complete(path, sweep)
    _check_stale(path, sweep, line_of)
    return sweep


# ---- choice of the code ----------------------------------------------------------------------

def _exact(value):
    return Decimal(repr(float(value)))


def choose_code(sweep, target=TARGET_AC_OHM):
    sweep = check_sweep(sweep)
    if not _is_real(target) or not math.isfinite(target) or target <= 0:
        raise TrimError(f"trim target {target!r} is not a finite positive number of ohm")

    # A target outside the sweep is refused rather than given code 0 or 31, because the part is
    # then beyond the trim's reach.
    low, high = min(sweep.values()), max(sweep.values())
    if not low <= target <= high:
        side = "below the smallest" if target < low else "above the largest"
        raise TrimError(f"target {target:g} ohm is not bracketed by the sweep: it lies {side} value "
                        f"({low:g} to {high:g} ohm); the part is beyond the trim's reach")

    # Distances are taken in decimal on the values as printed, because binary floats split ties
    # that the file shows (116.9 and 117.1 around 117.0). Codes are visited in rising order with a
    # strict comparison, so a tie goes to the lower code whatever the order of the rows.
    aim = _exact(target)
    best, best_distance = None, None
    for code in sorted(sweep):
        distance = abs(_exact(sweep[code]) - aim)
        if best is None or distance < best_distance:
            best, best_distance = code, distance
    return best


def trim_file(path, target=TARGET_AC_OHM):
    sweep = read_sweep(path)
    try:
        return choose_code(sweep, target)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


# ---- target ----------------------------------------------------------------------------------

def centre_target(target, trimmed, nominal=100.0):
    # Every part's LO-running value moves in proportion to the target it was trimmed to, so scaling
    # the target by nominal over the middle of the trimmed spread centres that spread on nominal.
    values = list(trimmed)
    if not values:
        raise TrimError("centre_target: no trimmed values")
    for name, value in [("target", target), ("nominal", nominal)] + [("trimmed value", v) for v in values]:
        if not _is_real(value) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"centre_target: {name} = {value!r} is not a finite positive number of ohm")
    middle = (min(values) + max(values)) / 2
    return float(target) * float(nominal) / middle


# ---- writer ----------------------------------------------------------------------------------

def write_sweep(path, values, header):
    # a nan is written as it is, for read_sweep to reject
    rows = {}
    for code, value in values.items():
        code = _check_code(f"{path}", code)
        if code in rows:
            raise TrimError(f"{path}: code {code} is duplicated")
        if not _is_real(value):
            raise TrimError(f"{path}: code {code}: value {value!r} is not a number")
        rows[code] = float(value)
    _check_complete(path, rows)

    write_table(path, "fatmix trim sweep", header, COLUMNS, [(code, rows[code]) for code in sorted(rows)], TrimError)


def write_table(path, title, header, columns, rows, error):
    """Writes a file that read_rows reads: the title and header comments, the column line, the
    rows (code, value) and the end line, as a whole file or none."""
    pairs = []
    for key, value in header.items():
        key, value = str(key), str(value)
        if not _TOKEN.fullmatch(key) or not _TOKEN.fullmatch(value):
            raise error(f"{path}: header entry {key}={value} must be single words without '=' or '#'")
        pairs.append(f"{key}={value}")

    # repr keeps every digit, so distinct values never print alike
    lines = [f"# {title}"]
    if pairs:
        lines.append("# " + " ".join(pairs))
    lines.append(" ".join(columns))
    lines += [f"{code} {value!r}" for code, value in rows]
    lines.append("end")

    partial = f"{path}.partial"
    with open(partial, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(partial, path)
