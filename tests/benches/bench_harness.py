import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

# figures and how many values each bench prints
FIGURES = {
    "istep": {"settle_ns": 12, "overshoot_pct": 12},
    "compliance": {"in_ua": 5, "ibias_headroom_v": 5, "clamp_n_ua": 5, "ip_ua": 5, "clamp_p_ua": 5, "off_ua": 5},
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|simulation\(s\) aborted|interrupted due to error|Timestep too small"
    r"|no such command|Unable to open input file|^Undefined parameter"
    r"|^Too (few|many) parameters for subcircuit"
)


class BenchFailure(Exception):
    pass


def compose(bench, stand_ins, vdd=1.2, params=None):
    if isinstance(stand_ins, str):
        stand_ins = [stand_ins]
    deck = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    lines = [f"* {bench} on {' '.join(stand_ins)}", f".param vdd={vdd}", ".temp 27"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [(CASES / name).read_text() for name in stand_ins]
    return "\n".join(lines) + "\n" + deck


def read_figures(stdout, stderr="", returncode=0, expected=None):
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if ERROR.search(line)]
    if errors:
        raise BenchFailure("ngspice reported: " + " | ".join(errors[:4]))
    if returncode != 0:
        raise BenchFailure(f"ngspice exited with {returncode}")

    printed = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match[1], []).append(match[2])

    figures = {}
    for name, count in (expected or {}).items():
        texts = printed.get(name, [])
        if len(texts) != count:
            raise BenchFailure(f"{name} printed {len(texts)} times, expected {count}")
        try:
            figures[name] = [float(text) for text in texts]
        except ValueError:
            raise BenchFailure(f"{name} has a value that is not a number: {texts}") from None
    return figures


def run_bench(bench, stand_ins, folder, vdd=1.2, params=None):
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(compose(bench, stand_ins, vdd, params))

    # Keep stdout and stderr apart: merged through one pipe, a message can land inside a printed number.
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=120,
    )
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    return read_figures(done.stdout, done.stderr, done.returncode, FIGURES[bench])
