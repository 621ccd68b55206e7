# ---------------------------------------------------------------------------
# crossings.py   block benches at the crossing corners, and their record
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import datetime
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

from measure import bursts

CONFIG  = pathlib.Path("benches/blocks/crossings.toml")
LIMITS  = [pathlib.Path("signoff/pulser.limits.toml"), pathlib.Path("signoff/core.limits.toml")]
OUT     = pathlib.Path("build/crossings")
RECORD  = pathlib.Path("doc/crossings.rst")
PENDING = pathlib.Path("signoff/pending")
COMMAND = "make crossings"
INPUTS  = ["circuits", "benches", "measure", "signoff"]
WORKERS = 3
SLICES  = 3

# Slices go first: they take most of the time, and the short benches fill
# the other workers meanwhile.
BENCHES = ["slice", "span", "bias"]
LOGS    = {"slice": "command.log", "span": "command.log", "bias": "run.log"}
NEEDED  = {
    "slice": ["word", "full_rfout_cycles", "full_pulse_energy_pj", "cpu_min"],
    "span":  ["fmin_ghz", "fmax_ghz", "cpu_min"],
    "bias":  ["ibias_ua", "zero_start_us", "off_leak_na", "decap_leak_na", "rvddc_ohm", "cvdd_pf", "cvddc_pf"],
}

FIGURE    = re.compile(r"^(\w+) = (\S+)$")
SUB_PULSE = re.compile(r"^# (full|shaped) slice (\d+): (\d+) sub-pulses, expected (\d+)$")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def figures(text):
    """Figures printed as 'name = number'. A value that is no finite number,
    or a name printed twice with two values, raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"figure {name} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} reads {word!r}")
        if name in found and found[name] != value:
            raise ValueError(f"figure {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def sub_pulses(text):
    """Sub-pulse counts and expected counts of every slice, for each shape
    word that the slice bench reports on."""
    seen = {}
    for line in text.splitlines():
        match = SUB_PULSE.match(line.strip())
        if match:
            label, index, count, expected = match.group(1), *map(int, match.groups()[1:])
            if (label, index) in seen:
                raise ValueError(f"{label} slice {index} is reported twice")
            seen[label, index] = (count, expected)
    words = {}
    for label in sorted({label for label, _ in seen}):
        indices = sorted(index for other, index in seen if other == label)
        if indices != list(range(SLICES)):
            raise ValueError(f"{label} word reports slices {indices}, not 0 to {SLICES - 1}")
        words[label] = ([seen[label, k][0] for k in indices], [seen[label, k][1] for k in indices])
    return words


def limits(paths=LIMITS):
    """Rows of the limits files by name, with their min, max, unit and stretch."""
    rows = {}
    for path in paths:
        with open(path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def pending_rows(path=PENDING):
    """Rows of the specification that stand open, from the keys of the list
    of open items: NAME:spec:ROW, or a bare row name for a stretch row."""
    open_rows = set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[1] == "spec":
            open_rows.add(parts[2])
        elif len(parts) == 1:
            open_rows.add(parts[0])
    return open_rows


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def bound(row):
    """A row's limit in words, such as '6.5 GHz at most'."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g}{unit} at least")
    if "max" in row:
        parts.append(f"{row['max']:g}{unit} at most")
    if not parts:
        raise ValueError(f"row {row['name']} has no limit")
    return " and ".join(parts)


def miss(row, value):
    """None when value meets the row, else the miss in words. A missing
    value misses."""
    name = row["name"] + (" (stretch)" if row.get("stretch") else "")
    if value is None:
        return f"{name} has no figure"
    if not math.isfinite(value):
        raise ValueError(f"row {row['name']} judged on {value!r}")
    if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
        unit = f" {row['unit']}" if row.get("unit") else ""
        return f"{name} {value:.3g}{unit} against {bound(row)}"
    return None


def judge_span(values, rows):
    return [found for found in (miss(rows["core_fmin"], values.get("fmin_ghz")),
                                miss(rows["core_fmax"], values.get("fmax_ghz"))) if found]


def judge_slice(values, words, rows):
    """Misses of the function, period spread and pulse energy rows. The
    function row takes the full word as the burst bench does: every slice
    shows its expected sub-pulses and rfout a full burst. The shaped word
    must show its expected sub-pulses, while its fewer cycles at rfout are
    left to the bench's own check."""
    misses = []
    for label in ("full", "shaped"):
        if label not in words:
            raise ValueError(f"no sub-pulse counts for the {label} word")
    counts, expected = words["full"]
    cycles = values.get("full_rfout_cycles")
    if cycles is None or cycles != int(cycles):
        raise ValueError(f"full_rfout_cycles is {cycles!r}, not a count")
    if not bursts.served(counts, expected, int(cycles)):
        misses.append(f"function, full word: sub-pulses {', '.join(map(str, counts))} against "
                      f"{', '.join(map(str, expected))}, {int(cycles)} cycles at rfout")
    counts, expected = words["shaped"]
    if counts != expected:
        misses.append(f"shaped word: sub-pulses {', '.join(map(str, counts))} against {', '.join(map(str, expected))}")
    for row, name in (("period_var", "period_var_pct"), ("pulse_energy", "full_pulse_energy_pj")):
        found = miss(rows[row], values.get(name))
        if found:
            misses.append(found)
    return misses


def standby_uw(leak_na, vdd):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (leak_na, vdd)) or vdd <= 0:
        raise ValueError(f"standby power of {leak_na!r} nA at {vdd!r} V")
    return leak_na * vdd * 1e-3


def judge_bias(values, vdd, rows):
    """Misses of the start-up row, on the start from the zero state, and of
    the standby row, on the bias cell's own share."""
    misses = [miss(rows["bias_startup"], values.get("zero_start_us"))]
    if "off_leak_na" in values:
        misses.append(miss(rows["standby"], standby_uw(values["off_leak_na"], vdd)))
    else:
        misses.append(miss(rows["standby"], None))
    return [found for found in misses if found]


ROWS_OF = {"span": ["core_fmin", "core_fmax"], "slice": ["function", "period_var", "pulse_energy"],
           "bias": ["bias_startup", "standby"]}


def row_of(found):
    """The row that a miss names, from its first word."""
    return re.split(r"[ ,]", found, maxsplit=1)[0]


def verdict(run):
    if not run.complete:
        fault = (run.fault or "figures missing").replace(f"{pathlib.Path.cwd()}/", "")
        return f"did not complete: {fault}"
    if run.misses:
        return "misses " + "; ".join(run.misses)
    return "works and meets " + ", ".join(ROWS_OF[run.bench])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    corner: str
    bench: str
    vdd: float
    code: int = -1
    fault: str = ""
    values: dict = dataclasses.field(default_factory=dict)
    words: dict = dataclasses.field(default_factory=dict)
    misses: list = dataclasses.field(default_factory=list)
    complete: bool = False
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    @property
    def name(self):
        return f"{self.corner}-{self.bench}"


def summary_fault(text, bench, corner):
    """The fault that signoff sim gives for a run, or '' when it printed the
    run's figures. No summary line at all is a fault too."""
    head = f"{bench} {corner}: "
    lines = [line[len(head):] for line in text.splitlines() if line.startswith(head)]
    if not lines:
        return "signoff sim printed no summary for the run"
    rest = lines[-1]
    if re.fullmatch(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?", rest):
        return ""
    return re.sub(r";? ?see \S+$", "", rest).strip()


def judge(run, rows):
    if run.bench == "span":
        run.misses = judge_span(run.values, rows)
    elif run.bench == "slice":
        run.misses = judge_slice(run.values, run.words, rows)
    else:
        run.misses = judge_bias(run.values, run.vdd, rows)


def simulate(run, rows):
    folder = OUT / run.name
    log = OUT / f"{run.name}.log"
    command = ["signoff", "sim", str(CONFIG), run.bench, "--corner", run.corner, "-j", "1", "--out", str(folder)]
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
            # wait4 gives the CPU time of this run's whole tree, which the
            # shared RUSAGE_CHILDREN of parallel runs cannot.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = run.code = os.waitstatus_to_exitcode(status)
        run.cpu_seconds = usage.ru_utime + usage.ru_stime
    except OSError as error:
        run.fault = f"signoff sim did not start: {error}"
        return run
    finally:
        run.wall_seconds = time.monotonic() - start

    run.fault = summary_fault(log.read_text(errors="replace"), run.bench, run.corner)
    own = folder / "spec" / run.bench / run.corner / LOGS[run.bench]
    try:
        text = own.read_text(errors="replace")
        run.values = figures(text)
        if run.bench == "slice":
            run.words = sub_pulses(text)
    except (OSError, ValueError) as error:
        run.fault = run.fault or str(error)
        return run

    missing = [name for name in NEEDED[run.bench] if name not in run.values]
    if missing:
        run.fault = run.fault or f"no figure {', '.join(missing)}"
        return run

    # A deck's figures are void after any fault, while a command bench may
    # exit non-zero on its own checks after printing every figure.
    if run.fault and LOGS[run.bench] == "run.log":
        return run
    try:
        judge(run, rows)
        run.complete = True
    except ValueError as error:
        run.fault = run.fault or str(error)
    return run


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def number(values, name, digits=3):
    return f"{values[name]:.{digits}g}" if name in values else "none"


def high_time(values):
    lows = [values[f"full_high_min_s{k}_pct"] for k in range(SLICES) if f"full_high_min_s{k}_pct" in values]
    highs = [values[f"full_high_max_s{k}_pct"] for k in range(SLICES) if f"full_high_max_s{k}_pct" in values]
    return f"{min(lows):.0f} to {max(highs):.0f}" if lows and highs else "none"


def counts(run, label):
    return ", ".join(map(str, run.words[label][0])) if label in run.words else "none"


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 76:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line, ""]


def inputs(folders=INPUTS):
    """Digest of every file that a bench can read, by path."""
    digests = {}
    for folder in folders:
        for path in sorted(pathlib.Path(folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digests[str(path)] = hashlib.sha1(path.read_bytes()).hexdigest()
    return digests


def changed(before, after):
    return sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with local changes" if dirty else "")


def own_check(fault):
    return re.sub(r"^the command of bench \w+ exited with \d+: \w+: ", "", fault)


def record(runs, corners, rows, commit, date, wall_seconds, moved=(), open_rows=frozenset()):
    by = {(run.corner, run.bench): run for run in runs}
    cpu = sum(run.cpu_seconds for run in runs) / 60
    lines = [".. " + "-" * 75, ".. crossings.rst   block benches at the crossing corners", ".. " + "-" * 75, ""]
    title = "UWB pulse generator, crossing corners"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    lines += heading("1. Crossings")
    lines += paragraph("Before the corners count as closed, the shortest bench of every block runs once, outside CI, "
                       "at four crossings of the specification's ranges of process, supply, temperature and passives. "
                       "A block that stops working or misses a row at a crossing is mended and the case kept as a row, "
                       "or it is listed in section 5.")
    lines += paragraph("The table lists the crossings. The pulser holds no HBT, so the hbt corner follows res and cap "
                       "and has no effect.")
    lines += table(["Crossing", "Process", "VDD (V)", "Temp (C)", "res, cap, hbt"],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typ")] for c in corners])
    lines += paragraph(f"Every figure in this document comes from the run of ``{COMMAND}`` on {date} at commit {commit}, "
                       f"which ran each bench with ``signoff sim`` on one core, three at a time. The runs took "
                       f"{cpu:.1f} CPU minutes and {wall_seconds / 60:.1f} minutes of wall time. This file is written "
                       f"by ``benches/crossings.py`` and is not edited by hand.")
    if moved:
        lines += paragraph("The following files changed while the runs went, so a run that started later may have "
                           "seen other circuits or benches than one that started earlier:")
        lines += [f"* ``{path}``" for path in moved] + [""]

    lines += heading("2. Delay core span")
    lines += paragraph(f"The span bench reads the carrier of a chain segment at words 0 and 1023. The table compares it "
                       f"with rows core_fmin ({bound(rows['core_fmin'])}) and core_fmax ({bound(rows['core_fmax'])}), "
                       f"both in GHz.")
    lines += table(["Crossing", "fmin (GHz)", "fmax (GHz)", "Verdict"],
                   [[c["name"], number(by[c["name"], "span"].values, "fmin_ghz"), number(by[c["name"], "span"].values, "fmax_ghz"),
                     verdict(by[c["name"], "span"])] for c in corners])

    lines += heading("3. Edge path")
    lines += paragraph("The slice bench runs the chain, taps, combiner, PA, bias cell, decoupling and matching network "
                       "together into a 50 ohm antenna. At the crossings it finds the word for 7.5 GHz on a chain "
                       "segment, then fires the full shape word (level 7 for every sub-pulse) and a shaped one "
                       "(1, 3, 5, 7, 7, 5, 3, 1).")
    lines += paragraph(f"The table gives the sub-pulses of the slices of weight 1, 2 and 4 for both words, and the "
                       f"full word's figures. The verdict judges the function row on the full word (every slice shows "
                       f"its expected sub-pulses and rfout six cycles or more), the shaped word's sub-pulses, period_var ({bound(rows['period_var'])}) and "
                       f"pulse_energy ({bound(rows['pulse_energy'])}).")
    slice_rows = []
    for c in corners:
        run = by[c["name"], "slice"]
        values = run.values
        slice_rows.append([c["name"], number(values, "word", 4), counts(run, "full"), counts(run, "shaped"),
                           number(values, "full_rfout_cycles"), high_time(values), number(values, "period_var_pct"),
                           number(values, "full_pulse_energy_pj", 2), number(values, "full_combiner_energy_pj"),
                           number(values, "full_pa_energy_pj", 2)])
    lines += table(["Crossing", "Word", "Full", "Shaped", "Cycles", "High (%)", "Spread (%)", "Pulse (pJ)",
                    "Combiner (pJ)", "PA (pJ)"], slice_rows)
    lines += paragraph("The verdicts follow, one for each crossing.")
    lines += table(["Crossing", "Verdict"], [[c["name"], verdict(by[c["name"], "slice"])] for c in corners])
    checks = [(c["name"], by[c["name"], "slice"].fault) for c in corners if by[c["name"], "slice"].complete and by[c["name"], "slice"].fault]
    if checks:
        lines += paragraph("The slice bench also applies its own limits on high time, floating drive nodes and "
                           "antenna cycles, and reported the following:")
        lines += [f"* {name}: {own_check(fault)}" for name, fault in checks] + [""]

    lines += heading("4. Bias and decoupling")
    lines += paragraph(f"The bias bench runs the constant-gm cell on, at 60 mV of droop, off, and from the zero state "
                       f"with only its start-up diode, beside two copies of the decoupling. The start from the zero "
                       f"state is judged against bias_startup ({bound(rows['bias_startup'])}), and the bias cell's "
                       f"current with bias_en low, at the crossing's supply, against standby ({bound(rows['standby'])}, "
                       f"stretch), of which it is one share.")
    shown = [("ibias_ua", "Bias (uA)"), ("zero_start_us", "Zero start (us)"), ("restart_us", "Restart (us)"),
             ("off_leak_na", "Off (nA)"), ("decap_leak_na", "Decap leak (nA)"), ("rvddc_ohm", "R vddc (ohm)"),
             ("cvdd_pf", "C vdd (pF)"), ("cvddc_pf", "C vddc (pF)")]
    shown = [(name, title) for name, title in shown if any(name in by[c["name"], "bias"].values for c in corners)]
    lines += table(["Crossing", *(title for _, title in shown), "Verdict"],
                   [[c["name"], *(number(by[c["name"], "bias"].values, name) for name, _ in shown),
                     verdict(by[c["name"], "bias"])] for c in corners])

    lines += heading("5. Runs and open cases")
    lines += paragraph("The table lists every run with its exit code from ``signoff sim`` and its CPU and wall "
                       "minutes. A run counts as complete when its bench printed every figure that it prints at its end.")
    lines += table(["Crossing", "Bench", "Exit", "Complete", "CPU (min)", "Wall (min)"],
                   [[run.corner, run.bench, run.code, "yes" if run.complete else "no", f"{run.cpu_seconds / 60:.1f}",
                     f"{run.wall_seconds / 60:.1f}"] for run in runs])
    open_cases = [run for run in runs if not run.complete or run.misses]
    if open_cases:
        lines += paragraph("The following cases do not work or miss a row:")
        lines += [f"* {run.corner}, {run.bench}: {verdict(run)}" for run in open_cases] + [""]
        already = sorted({row_of(found) for run in open_cases for found in run.misses} & set(open_rows))
        if already:
            rows_named = f"The rows {', '.join(already)} also stand" if len(already) > 1 else f"The row {already[0]} also stands"
            lines += paragraph(f"{rows_named} in the list of open items, for the five corners.")
    else:
        lines += paragraph("Every block works and meets its rows at every crossing.")
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    if not CONFIG.exists():
        sys.exit(f"crossings: {CONFIG} not found; run from the project's root")
    with open(CONFIG, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    rows = limits()
    open_rows = pending_rows()
    commit = provenance()
    date = datetime.date.today().isoformat()
    before = inputs()
    OUT.mkdir(parents=True, exist_ok=True)

    runs = [Run(corner["name"], bench, float(corner["vdd"])) for bench in BENCHES for corner in corners]
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending = {pool.submit(simulate, run, rows): run for run in runs}
        for done in concurrent.futures.as_completed(pending):
            run = pending[done]
            # An error of this script is kept with the run, so the record is
            # still written and the run counts as not complete.
            if done.exception():
                run.fault, run.complete = f"crossings script failed: {done.exception()!r}", False
            print(f"{run.name}: {verdict(run)} ({run.cpu_seconds / 60:.1f} CPU min)", flush=True)
    wall = time.monotonic() - start
    moved = changed(before, inputs())
    if moved:
        print(f"crossings: {len(moved)} files changed during the runs: {', '.join(moved)}", flush=True)

    RECORD.write_text(record(runs, corners, rows, commit, date, wall, moved, open_rows))
    print(f"{RECORD} written; {sum(run.cpu_seconds for run in runs) / 60:.1f} CPU min, {wall / 60:.1f} min wall")
    broken = [run.name for run in runs if not run.complete]
    if broken:
        sys.exit(f"crossings: {len(broken)} runs did not complete: {', '.join(broken)}")


if __name__ == "__main__":
    main()
