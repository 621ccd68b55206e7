# ---------------------------------------------------------------------------
# deck.py   deck writing and ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import subprocess

from measure import raw

CLK_PERIOD = 31.25e-9
EDGE = 100e-12
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CONTROL = [f"pu_n{b}" for b in range(10)] + [f"pd{b}" for b in range(10)] + ["rchg_n", "share", "share_n"]
# A transient operating point leaves latches wherever the ramp put them, so
# it fails the run like any other error.
ERRORS = re.compile(r"(?im)^\s*(error|fatal)|timestep too small|singular matrix|failed!|measure .* failed"
                    r"|transient op started")


class RunError(RuntimeError):
    pass


class Setting:
    """What signoff hands a command bench: header, netlist, folder and corner."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def source(name, node, levels, vdd, ohms, edge=EDGE):
    """A PWL source stepping through (time, share of vdd) pairs, behind ohms."""
    first = levels[0][1]
    points = [f"0 {first * vdd:.6g}"]
    level = first
    for at, value in levels[1:]:
        if value != level:
            points += [f"{at:.6g} {level * vdd:.6g}", f"{at + edge:.6g} {value * vdd:.6g}"]
            level = value
    return [f"V{name} {name}_src 0 pwl({' '.join(points)})", f"R{name} {name}_src {node} {ohms}"]


def bits(word, count):
    if not 0 <= word < 1 << count:
        raise ValueError(f"word {word} does not fit {count} bits")
    return [(word >> b) & 1 for b in range(count)]


def run(setting, name, body, saves, tstop, tstep="1n", options="method=gear reltol=1e-4", tmax=None, uic=False):
    """Write and run one deck; return its saved vectors. A failed run raises.
    With uic the deck starts from its .ic values instead of an operating point."""
    folder = setting.folder
    deck = folder / f"{name}.sp"
    table = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    for stale in (table, log):
        stale.unlink(missing_ok=True)
    lines = [f"* {name}", f".include {setting.header}", f".include {setting.netlist}", *body,
             f".option {options}", ".save " + " ".join(saves), f".tran {tstep} {tstop:.6g}" + (f" 0 {tmax:.6g}" if tmax else "") + (" uic" if uic else ""), ".end"]
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "-r", str(table), str(deck)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    problem = ERRORS.search(done.stdout)
    if done.returncode != 0 or problem or not table.exists():
        why = problem.group(0) if problem else f"exit {done.returncode}"
        raise RunError(f"{deck}: ngspice failed ({why}); see {log}")
    return raw.read(table)


def figure(name, value, digits=6):
    """One figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_figure():
    """CPU minutes of this bench and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    figure("cpu_min", seconds / 60)
