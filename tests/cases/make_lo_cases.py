# ----------------------------------------------------------------------------------------------
# make_lo_cases.py: writes the LO-leakage trim's test reads
# ----------------------------------------------------------------------------------------------
# The reads are written as text, not through trim.write_reads, so that the reader is tested on
# files it did not write. The tests compare the files with this script's output, so edit the
# script and run it (python3 tests/cases/make_lo_cases.py) rather than editing a file.
import math
import pathlib

HERE   = pathlib.Path(__file__).resolve().parent
RULE   = "# " + "-" * 94
HEADER = "# corner=tt vdd=1.8 temp=27 f_lo_hz=3.7e9 match_code=16"
FIRST  = (8, 16, 24)
STEP   = 1e-3            # B, sqrt(mW) a code: 16 codes reach -36 dBm


def part(vertex, floor_dbm):
    """Power in dBm at every code of P = |A + B (code - 16)|^2, with A = -(vertex - 16) B + j sqrt(floor)."""
    leak = complex(-(vertex - 16) * STEP, math.sqrt(10 ** (floor_dbm / 10)))
    return {code: 10 * math.log10(abs(leak + STEP * (code - 16)) ** 2) for code in range(32)}


# parts
KNOWN   = part(19.3, -62.0)
REPEAT  = part(16.3, -60.0)
TIE_UP  = part(19.5, -62.0)
TIE_LOW = part(12.5, -62.0)
FAULT   = part(17.6, -50.0)
HIGH    = part(34.0, -60.0)
LOW     = part(-2.2, -60.0)

# case descriptions
ABOUT = {
    "known.loreads":              "vertex 19.3, floor -62 dBm: code 19",
    "shuffled.loreads":           "known reads in the order 24, 8, 16",
    "printed.loreads":            "known reads printed to 0.001 dB",
    "checked.loreads":            "known reads and the check read at code 19",
    "repeat.loreads":             "vertex 16.3, floor -60 dBm: code 16 read again",
    "tie_up_ascending.loreads":   "vertex 19.5 exactly, rows ascending: code 19",
    "tie_up_descending.loreads":  "vertex 19.5 exactly, rows descending: code 19",
    "tie_low_ascending.loreads":  "vertex 12.5 exactly, rows ascending: code 13",
    "tie_low_descending.loreads": "vertex 12.5 exactly, rows descending: code 13",
    "clipped_high.loreads":       "vertex 34.0, clipped to code 31",
    "clipped_low.loreads":        "vertex -2.2, clipped to code 0",
    "layout_fault.loreads":       "vertex 17.6, floor -50 dBm, checked at code 18",
    "over_least.loreads":         "check read -45 dBm, over the least first read",
    "off_fit.loreads":            "check read -52 dBm, under the first reads but off the fit",
    "wrong_code.loreads":         "check read at code 20, the fit picks 19",
    "stale_check.loreads":        "check read repeats the value of code 24",
    "truncated_no_end.loreads":   "known reads without the end line",
    "truncated_short.loreads":    "reads at codes 8 and 16 only",
    "garbled_code.loreads":       "code 16.0 in place of 16",
    "garbled_value.loreads":      "letter O in the read of code 16",
    "garbled_columns.loreads":    "column line names lo_leak_db",
    "garbled_header.loreads":     "known reads without the column line",
    "extra_column.loreads":       "a unit after the read of code 16",
    "blank_row.loreads":          "blank line between the rows",
    "after_end.loreads":          "a row after the end line",
    "too_many.loreads":           "a fifth read",
    "duplicated.loreads":         "code 16 twice among the first reads",
    "out_of_range.loreads":       "check read at code 32",
    "nan.loreads":                "code 16 reads nan",
    "inf.loreads":                "code 16 reads -inf",
    "stale.loreads":              "code 24 repeats the value of code 16",
    "not_first_codes.loreads":    "first reads at codes 8, 16 and 23",
    "wrong_sign.loreads":         "reads bulge upward in linear power",
    "zero_curvature.loreads":     "reads on a straight line in linear power",
    "negative_floor.loreads":     "reads whose parabola dips under zero mW",
}


def _text(rows, end=True, columns="code lo_leak_dbm", after=(), blank_at=None):
    lines = ["# fatmix LO-leakage reads", HEADER]
    if columns:
        lines.append(columns)
    body = [f"{code} {value}" for code, value in rows]
    if blank_at is not None:
        body.insert(blank_at, "")
    lines += body
    if end:
        lines.append("end")
    lines += list(after)
    return "\n".join(lines) + "\n"


def _rows(values, codes=FIRST, check=None):
    rows = [(code, repr(values[code])) for code in codes]
    return rows + ([(check, repr(values[check]))] if check is not None else [])


def _replace(rows, index, text):
    return [(code, text if i == index else value) for i, (code, value) in enumerate(rows)]


def _dbm(mw):
    return repr(10 * math.log10(mw))


def cases():
    known = _rows(KNOWN)
    bodies = {
        "known.loreads":              _text(known),
        "shuffled.loreads":           _text(_rows(KNOWN, (24, 8, 16))),
        "printed.loreads":            _text([(code, f"{KNOWN[code]:.3f}") for code in FIRST]),
        "checked.loreads":            _text(_rows(KNOWN, check=19)),
        "repeat.loreads":             _text(_rows(REPEAT, check=16)),
        "tie_up_ascending.loreads":   _text(_rows(TIE_UP)),
        "tie_up_descending.loreads":  _text(_rows(TIE_UP, (24, 16, 8))),
        "tie_low_ascending.loreads":  _text(_rows(TIE_LOW)),
        "tie_low_descending.loreads": _text(_rows(TIE_LOW, (24, 16, 8))),
        "clipped_high.loreads":       _text(_rows(HIGH, check=31)),
        "clipped_low.loreads":        _text(_rows(LOW, check=0)),
        "layout_fault.loreads":       _text(_rows(FAULT, check=18)),
        "over_least.loreads":         _text(known + [(19, "-45.0")]),
        "off_fit.loreads":            _text(known + [(19, "-52.0")]),
        "wrong_code.loreads":         _text(_rows(KNOWN, check=20)),
        "stale_check.loreads":        _text(known + [(19, repr(KNOWN[24]))]),
        "truncated_no_end.loreads":   _text(known, end=False),
        "truncated_short.loreads":    _text(known[:2]),
        "garbled_code.loreads":       _text([("16.0" if code == 16 else code, value) for code, value in known]),
        "garbled_value.loreads":      _text(_replace(known, 1, "-49.4O")),
        "garbled_columns.loreads":    _text(known, columns="code lo_leak_db"),
        "garbled_header.loreads":     _text(known, columns=None),
        "extra_column.loreads":       _text(_replace(known, 1, f"{known[1][1]} dBm")),
        "blank_row.loreads":          _text(known, blank_at=2),
        "after_end.loreads":          _text(known, after=["19 -61.5"]),
        "too_many.loreads":           _text(_rows(KNOWN, check=19) + [(20, repr(KNOWN[20]))]),
        "duplicated.loreads":         _text([(8, known[0][1]), (16, known[1][1]), (16, known[2][1])]),
        "out_of_range.loreads":       _text(known + [(32, "-61.5")]),
        "nan.loreads":                _text(_replace(known, 1, "nan")),
        "inf.loreads":                _text(_replace(known, 1, "-inf")),
        "stale.loreads":              _text(_replace(known, 2, known[1][1])),
        "not_first_codes.loreads":    _text(_rows(KNOWN, (8, 16, 23))),
        "wrong_sign.loreads":         _text([(8, "-45.0"), (16, "-40.0"), (24, "-46.0")]),
        "zero_curvature.loreads":     _text([(8, "-40.0"), (16, _dbm((1e-4 + 1e-6) / 2)), (24, "-60.0")]),
        "negative_floor.loreads":     _text([(8, "-40.0"), (16, "-70.0"), (24, _dbm(4e-4))]),
    }

    # banner, then a line that points to this script
    made = {}
    for name, body in bodies.items():
        made[name] = (f"{RULE}\n# {name}: {ABOUT[name]}\n{RULE}\n"
                      "# Generated by make_lo_cases.py. Edit that script, not this file.\n" + body)
    return made


def main():
    made = cases()
    for name, text in made.items():
        (HERE / name).write_text(text)
    print(f"wrote {len(made)} reads files in {HERE}")


if __name__ == "__main__":
    main()
