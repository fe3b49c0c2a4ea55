# ----------------------------------------------------------------------------------------------
# characteristics.py: the datasheet's characteristics table from a run
# ----------------------------------------------------------------------------------------------
# Generator of two tables of doc/datasheet.md: python3 doc/characteristics.py VALUES.CSV RUN
# [MODEL_VALUES.CSV MODEL_RUN] prints the characteristics (section 4), the model bench's rows
# from the second run where one is given, --power VALUES.CSV RUN the power modes' rows (section
# 7) and --model SPEC_FOLDER RUN the link model's terms by corner (section 11). The datasheet
# holds their output for the runs named.
import csv
import math
import sys
from pathlib import Path

# row of the run, what it is, limit, unit, source, bench
ROWS = [
    ("conv_gain",                "Conversion gain at 3.8 GHz, -27 dBm IF",      "at least -5",   "dB",     "extracted core", "conv"),
    ("conv_gain_typical",        "Conversion gain at typical (stretch)",        "at least 0",    "dB",     "extracted core", "conv"),
    ("flatness",                 "Gain flatness, IF 10 to 510 MHz",             "within 2",      "dB",     "model",          "model"),
    ("zin",                      "Re(Zin) at 100 MHz after trim, LO running",   "90 to 110",     "ohm",    "extracted core", "zin"),
    ("zin_mismatch",             "Re(Zin) after trim, ten mismatch samples",    "90 to 110",     "ohm",    "extracted core", "zin"),
    ("zin_ss_hiv_cold",          "Re(Zin) after trim, ss at 1.98 V and -40 C, 3 and 6 ps", "(90 to 110)", "ohm", "extracted core", "zin"),
    ("input_reflection",         "Input reflection to 510 MHz (stretch)",       "at most -10",   "dB",     "extracted core", "zin"),
    ("input_p1db",               "Input 1 dB compression",                      "at least -15",  "dBm",    "model",          "model"),
    ("model_vs_transistors",     "Model gain against transistors at 3.8 GHz",   "within 1",      "dB",     "model",          "model"),
    ("supply_spur",              "Supply-tone spur rejection",                  "at least 30",   "dB",     "extracted core", "spur"),
    ("supply_spur_mismatch",     "Supply-tone spur rejection, mismatch",        "at least 30",   "dB",     "extracted core", "spur"),
    ("power",                    "Supply power at typical",                     "at most 25",    "mW",     "extracted core", "conv"),
    ("feedback_phase_margin",    "Feedback loop phase margin",                  "at least 45",   "deg",    "extracted core", "stab"),
    ("feedback_gain_margin",     "Feedback loop gain margin",                   "at least 10",   "dB",     "extracted core", "stab"),
    ("bias_startup",             "Bias start-up, 10 us and 1 ms ramps",         "at most 5",     "us",     "schematic",      "startup"),
    ("register_drives_dac",      "Register into DAC, wrong codes",              "0",             "",       "schematic",      "cosim"),
    ("compression_large_signal", "Compression at -15 dBm, transistors",         "(at most 1)",   "dB",     "extracted core", "model"),
    ("compression_model",        "Compression at -15 dBm, model",               "",              "dB",     "model",          "model"),
    ("noise_floor_estimate",     "Output noise floor at 3.8 GHz, estimate",     "",              "dBm/Hz", "model",          "model"),
    ("lo_leak_trimmed",          "LO leakage after both trims, ten samples",    "(at most -50)", "dBm",    "extracted core", "zin"),
    ("lo_leak_untrimmed",        "LO leakage before the LO trim, ten samples",  "",              "dBm",    "extracted core", "zin"),
    ("lo_leak_nominal",          "LO leakage of the nominal part (stretch)",    "(at most -60)", "dBm",    "extracted core", "zin"),
    ("lo_trim_zin_shift",        "Re(Zin) moved by the LO trim",                "(at most 1)",   "ohm",    "extracted core", "zin"),
    ("second_harmonic",          "2 f_LO at the output, from the wanted",       "(at most 0)",   "dBc",    "extracted core", "conv"),
    ("second_harmonic_common_mode", "2 f_LO common mode at rf_p, rf_n",         "",              "mV",     "extracted core", "conv"),
]

# the power modes' rows (section 7), with the same columns
POWER_ROWS = [
    ("off_current_typical",    "Supply current with en low, typical",         "(at most 1)",    "uA",  "extracted core", "off"),
    ("off_current",            "Supply current with en low, other corners",   "(at most 20)",   "uA",  "extracted core", "off"),
    ("off_going_current",      "Supply current from 1 us after en falls",     "(at most 10)",   "uA",  "extracted core", "off"),
    ("off_isolation_sideband", "Output at 3.8 GHz with en low",               "(at most -60)",  "dBm", "extracted core", "off"),
    ("off_isolation_lo",       "Output at 3.7 GHz (LO) with en low",          "(at most -60)",  "dBm", "extracted core", "off"),
    ("off_port_level",         "IF port common mode with en low",             "",               "V",   "extracted core", "off"),
    ("off_output_level",       "Output common mode with en low",              "",               "V",   "extracted core", "off"),
    ("wake_gain",              "Gain 2 us after en rises, from settled",      "(within 1)",     "dB",  "extracted core", "wake"),
    ("wake_zin",               "Re(Zin) 2 us after en rises",                 "(90 to 110)",    "ohm", "extracted core", "wake"),
    ("wake_zin_settled",       "Re(Zin) 2 us after en rises, from settled",   "(within 1.5)",   "ohm", "extracted core", "wake"),
    ("wake_gain_fast",         "Gain 0.5 us after en rises (stretch)",        "(within 1)",     "dB",  "extracted core", "wake"),
    ("wake_zin_fast",          "Re(Zin) 0.5 us after en rises (stretch)",     "(90 to 110)",    "ohm", "extracted core", "wake"),
    ("wake_zin_settled_fast",  "Re(Zin) 0.5 us after en rises, from settled (stretch)", "(within 1.5)", "ohm", "extracted core", "wake"),
    ("wake_energy",            "Energy from vdd over 2 us from en rising",    "",               "nJ",  "extracted core", "wake"),
    ("bias_startup_en",        "Bias settled after en rises",                 "(at most 2)",    "us",  "schematic",      "startup"),
    ("wake_pulse",             "Wake pulse from en rising",                   "",               "us",  "schematic",      "startup"),
    ("device_vgs_conv",        "Largest V_GS, conversion window",             "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vgd_conv",        "Largest V_GD, conversion window",             "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vds_conv",        "Largest V_DS, conversion window",             "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vgb_conv",        "Largest V_GB, conversion window",             "",               "V",   "extracted core", "conv"),
    ("device_vgs_off",         "Largest V_GS, off runs",                      "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vgd_off",         "Largest V_GD, off runs",                      "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vds_off",         "Largest V_DS, off runs",                      "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vgs_wake",        "Largest V_GS, wake run",                      "(at most 1.98)", "V",   "extracted core", "wake"),
    ("device_vgd_wake",        "Largest V_GD, wake run",                      "(at most 1.98)", "V",   "extracted core", "wake"),
    ("device_vds_wake",        "Largest V_DS, wake run",                      "(at most 1.98)", "V",   "extracted core", "wake"),
    ("device_vgs_conv_ff_cold", "Largest V_GS, conversion window, ff_cold",   "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vgd_conv_ff_cold", "Largest V_GD, conversion window, ff_cold",   "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vds_conv_ff_cold", "Largest V_DS, conversion window, ff_cold",   "(at most 1.98)", "V",   "extracted core", "conv"),
    ("device_vgs_off_ff_cold", "Largest V_GS, off runs, ff_cold",             "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vgd_off_ff_cold", "Largest V_GD, off runs, ff_cold",             "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vds_off_ff_cold", "Largest V_DS, off runs, ff_cold",             "(at most 1.98)", "V",   "extracted core", "off"),
    ("device_vgs_wake_ff_cold", "Largest V_GS, wake run, ff_cold",            "(at most 1.98)", "V",   "extracted core", "wake"),
    ("device_vgd_wake_ff_cold", "Largest V_GD, wake run, ff_cold",            "(at most 1.98)", "V",   "extracted core", "wake"),
    ("device_vds_wake_ff_cold", "Largest V_DS, wake run, ff_cold",            "(at most 1.98)", "V",   "extracted core", "wake"),
    ("rail_excess_conv",       "Largest device voltage over the supply, conversion window", "(at most 0.1)", "V", "extracted core", "conv"),
    ("rail_excess_off",        "Largest device voltage over the supply, off runs", "(at most 0.1)", "V", "extracted core", "off"),
    ("rail_excess_wake",       "Largest device voltage over the supply, wake run", "(at most 0.1)", "V", "extracted core", "wake"),
    ("device_vgb_off",         "Largest V_GB, off runs",                      "",               "V",   "extracted core", "off"),
    ("device_vgb_wake",        "Largest V_GB, wake run",                      "",               "V",   "extracted core", "wake"),
]


class TableError(Exception):
    pass


def read(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, ValueError, TypeError):
            raise TableError(f"{path}: unparsed row {row}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {row['row']} at {row['where']} is {row['value']}")
        found.setdefault(row["row"], {})[row["where"]] = value
    return found


def number(value, unit=""):
    # device voltages against 1.98 V need the fourth digit
    if unit == "V" and abs(value) >= 0.1:
        return f"{value:.4f}"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def table(values, run, model_values=None, model_run=None, rows=ROWS):
    lines = ["| row | limit | least | typical | greatest | unit | from | bench |",
             "|---|---|---|---|---|---|---|---|"]
    for name, words, limit, unit, source, bench in rows:
        found = values.get(name)
        row_run = run
        if bench == "model" and model_values is not None:
            found, row_run = model_values.get(name), model_run
        if not found:
            raise TableError(f"the run has no row {name}")
        typical = found.get("tt", found.get("tt_sample_1", found.get("tt ramp_us=10")))
        typical = number(typical, unit) if typical is not None else ""
        lines.append(f"| {words} | {limit} | {number(min(found.values()), unit)} | {typical} | "
                     f"{number(max(found.values()), unit)} | {unit} | {source}, {row_run} | {bench} |")
    return "\n".join(lines)


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
MODEL_COLUMNS = [
    ("code", "code", "{:.0f}"), ("cg_db", "model gain, dB", "{:.2f}"),
    ("cg_transistor_db", "transistors, dB", "{:.2f}"), ("cg_error_db", "error, dB", "{:.3f}"),
    ("flatness_db", "flatness, dB", "{:.2f}"), ("ip1db_dbm", "P1dB, dBm", "{:.1f}"),
    ("eta_sw", "eta", "{:.3f}"), ("lo_factor", "lo_factor", "{:.3f}"), ("sf_factor", "sf_factor", "{:.3f}"),
    ("r0_ohm", "R0, ohm", "{:.1f}"), ("r0_ac_ohm", "AC Re(Zin), ohm", "{:.1f}"),
    ("noise_dbm_hz", "noise (estimate), dBm/Hz", "{:.1f}"),
]


def model_table(folder, run):
    lines = ["| corner | " + " | ".join(title for _, title, _ in MODEL_COLUMNS) + " |",
             "|---|" + "---|" * len(MODEL_COLUMNS)]
    for corner in CORNERS:
        path = Path(folder) / "model" / corner / "command.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"{path}: {error.strerror}") from None
        found = {}
        for line in text.splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.strip().isidentifier():
                try:
                    found[name.strip()] = float(value)
                except ValueError:
                    raise TableError(f"{path}: unparsed line {line!r}") from None
        missing = [name for name, _, _ in MODEL_COLUMNS if name not in found]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}")
        cells = [form.format(found[name]) for name, _, form in MODEL_COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + f"\n\n(Run {run}.)"


def main(argv):
    if len(argv) == 3 and argv[0] == "--power":
        try:
            print(table(read(argv[1]), argv[2], rows=POWER_ROWS))
        except TableError as error:
            print(f"characteristics: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 3 and argv[0] == "--model":
        try:
            print(model_table(argv[1], argv[2]))
        except TableError as error:
            print(f"characteristics: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (2, 4):
        print("usage: python3 doc/characteristics.py VALUES.CSV RUN [MODEL_VALUES.CSV MODEL_RUN] | "
              "--power VALUES.CSV RUN | --model SPEC_FOLDER RUN", file=sys.stderr)
        return 2
    try:
        extra = (read(argv[2]), argv[3]) if len(argv) == 4 else ()
        print(table(read(argv[0]), argv[1], *extra))
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
