# ----------------------------------------------------------------------------------------------
# logic.py: register testbenches in Icarus
# ----------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RTL       = [ROOT / "rtl" / "trim_reg.sv"]
BENCHES   = ROOT / "benches" / "logic"
TIMEOUT_S = 60

# testbench top and the figure that it prints last
FIGURES = {
    "trim_reg_tb": "failures",
    "reset_tb":    "unknown_outputs",
}


class LogicError(Exception):
    """The testbench cannot give a figure; the message says why."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH (Icarus Verilog)")
    return path


def tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])


# ---- results ---------------------------------------------------------------------------------

def read_count(text, name):
    """The count on the one line 'name = N' of a testbench's output."""
    found = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if not found:
        raise LogicError(f"no '{name} = N' line")
    if len(found) > 1:
        raise LogicError(f"'{name}' is printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def read_results(text, figure):
    """The figure of a testbench's output, which must also show that it checked something."""
    value = read_count(text, figure)
    if read_count(text, "checks") == 0:
        raise LogicError("the testbench made no checks")
    return value


# ---- Icarus ----------------------------------------------------------------------------------

def run(command, folder, log, timeout_s, what):
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} timed out after {timeout_s} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{what} failed (exit {done.returncode}), see {log}:\n{tail(done.stdout + done.stderr)}")
    return done.stdout, done.stderr


def simulate(top, sources, folder, timeout_s=TIMEOUT_S):
    """Compiles one testbench with its sources and returns what the simulation printed."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)]
    _, messages = run(command, folder, folder / f"{top}.compile.log", timeout_s, f"{top}: iverilog")

    # Icarus reports a construct that it cannot model as "sorry" and may still write an image
    # without it, so such a run is refused.
    if "sorry:" in messages:
        raise LogicError(f"{top}: iverilog cannot model part of the source:\n{tail(messages)}")
    if messages.strip():
        print(f"{top}: iverilog warnings:\n{messages.strip()}", file=sys.stderr)

    printed, _ = run([tool("vvp"), "-n", str(image)], folder, folder / f"{top}.log", timeout_s, f"{top}: vvp")
    return printed


# ---- run -------------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, figure in FIGURES.items():
            printed = simulate(top, [*RTL, BENCHES / f"{top}.sv"], folder)
            try:
                figures[figure] = read_results(printed, figure)
            except LogicError as error:
                raise LogicError(f"{top}: {error}, see {folder / (top + '.log')}") from None
    except LogicError as error:
        print(f"logic: no figures: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
