"""Benches of several transients, each in a fresh ngspice: python3 benches/steps.py BENCH

The trim search runs in d_cosim, and Icarus can't be started twice in one ngspice process ("This
VVP simulation has already run and can not be reused" after `reset`), so a bench that needs one
transient per supply or per temperature runs its deck once per step, each run a new process with
the same header and netlist (so the same mismatch draw), and then measure.post reads the raw files.

Run by signoff as a command bench (cell = the leaf blocks), from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, seed, corner temperature and vdd) and SIGNOFF_NETLIST (the
leaf blocks). The deck benches/BENCH.sp is a plain deck: its first line is a title, its `.param`
lines name the step parameters, and its control block writes `step.raw`, which is renamed to the
step's name. A step's temperature replaces the header's `.temp`. Any ngspice error, a missing raw
file or a non-zero exit ends the bench with a message and a non-zero exit.

    line     VDD ramped from 0 V to 1.4 V, and in a second run to 1.95 V (code 16 from the pins)
    tempco   the search at 27 C and 1.8 V; its code from the pins at 0, 10 .. 70 C, each its own ramp
"""

from __future__ import annotations

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import post  # noqa: E402  (the project's root is on the path only from here)

# lines of an ngspice log that void a run (a failed .meas is left to the figures that use it)
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|error:|interrupted due to error|simulation\(s\) aborted|"
                    r"timestep too small|already run and can not be reused|mismatched xspice|"
                    r"unable to open|undefined parameter|no such command|too (few|many) parameters",
                    re.I | re.M)
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set ngbehavior=hsa"]
TEMPCO_TEMPS_C = tuple(range(0, 71, 10))


class StepError(Exception):
    """A step that could not be run or gave no raw file."""


def _env(name):
    value = os.environ.get(name, "")
    if not value:
        raise StepError(f"{name} is not set: run as a signoff command bench")
    return value


def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [ln.strip() for ln in text.split("\n") if ERRORS.search(ln)]


def deck_body(path, params):
    """The deck without its title, `.include` paths made absolute, and `params` set in its
    `.param` lines (each name must be found there)."""
    with open(path) as f:
        lines = f.read().split("\n")[1:]
    left = dict(params)
    out = []
    for line in lines:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and not os.path.isabs(m.group(1).strip('"')):
            line = f".include {os.path.join(ROOT, m.group(1).strip(chr(34)))}"
        if re.match(r"\s*\.param\s", line, re.I):
            for name in list(left):
                pat = re.compile(rf"(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
                if pat.search(line):
                    line = pat.sub(lambda mm: mm.group(1) + str(left[name]), line, count=1)
                    del left[name]
        out.append(line)
    if left:
        raise StepError(f"{path}: no .param line holds {', '.join(sorted(left))}")
    return "\n".join(out)


def with_temp(text, temp_c, where="header"):
    """`text` with its one `.temp` line set to temp_c."""
    text, n = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp_c}", text)
    if n != 1:
        raise StepError(f"{where}: {n} .temp lines, expected one")
    return text


def header_text(temp_c=None):
    """signoff's header for this run; with temp_c, its `.temp` replaced."""
    path = _env("SIGNOFF_HEADER")
    with open(path) as f:
        text = f.read()
    return text if temp_c is None else with_temp(text, temp_c, path)


def run_step(bench, name, params, temp_c=None):
    """One fresh ngspice run of benches/BENCH.sp; its raw file becomes NAME.raw."""
    folder = _env("SIGNOFF_DIR")
    netlist = _env("SIGNOFF_NETLIST")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"* {bench}: step {name}, written by benches/steps.py\n")
        f.write(header_text(temp_c))
        f.write(f".include {netlist}\n")
        f.write(deck_body(os.path.join(ROOT, "benches", f"{bench}.sp"), params))
        f.write("\n")
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("\n".join(INIT) + "\n")
        env["SPICE_USERINIT_DIR"] = folder
    raw = os.path.join(folder, "step.raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as f:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, env=env,
                              stdout=f, stderr=subprocess.STDOUT, check=False)
    with open(log) as f:
        text = f.read()
    bad = log_errors(text)
    if bad or done.returncode != 0:
        why = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise StepError(f"step {name}: ngspice failed: {why} (see {log})")
    if not os.path.exists(raw):
        raise StepError(f"step {name}: no step.raw written (see {log})")
    os.replace(raw, os.path.join(folder, f"{name}.raw"))


def found_code(name):
    """The code the search found in NAME.raw (the CODE pins while DONE is high)."""
    p = post._load(_env("SIGNOFF_DIR"), f"{name}.raw", post.SEARCH)
    return post._search(p)[3]


def bench_line():
    run_step("line", "line_1v40", {"vsup": 1.4})
    run_step("line", "line_1v95", {"vsup": 1.95})


def bench_tempco():
    run_step("tempco", "tempco_search", {"srch": 1}, temp_c=27)
    code = found_code("tempco_search")
    bits = {f"b{k}": (code >> k) & 1 for k in range(5)}
    for tc in TEMPCO_TEMPS_C:
        run_step("tempco", f"tempco_T{tc:03d}", dict(bits, srch=0), temp_c=tc)


BENCHES = {"line": bench_line, "tempco": bench_tempco}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 benches/steps.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        BENCHES[bench]()
    except (StepError, post.PostError, post.fg.RefusedRun, post.fg.MeasureError,
            post.RawError) as exc:
        msg = f"steps {bench}: ERROR: {exc}".replace("=", ":")
        print(msg)
        print(msg, file=sys.stderr)
        return 1
    return post.main([bench])


if __name__ == "__main__":
    sys.exit(main())
