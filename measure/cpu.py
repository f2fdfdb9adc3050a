"""CPU table of a signoff run, from ngspice's own counts in each run's log.

python3 -m measure.cpu build/signoff/crossvt7 > table.rst
"""
import re
import sys
from pathlib import Path

COUNTS = {
    "iterations": "Transient iterations",
    "points": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "seconds": "Total analysis time (seconds)",
}


def counts(text):
    """ngspice's rusage counts of one log; a missing count is an error."""
    found = {}
    for key, name in COUNTS.items():
        match = re.search(rf"^{re.escape(name)} = ([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise ValueError(f"no '{name}' line")
        found[key] = float(match.group(1))
    return found


def collect(folder):
    """Per bench: the list of (run name, counts) of every run.log under folder/spec, or the reason
    why a bench's logs give no counts."""
    benches = {}
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        raise ValueError(f"no run logs under {folder}/spec")
    for log in logs:
        bench, run = log.parts[-3], log.parts[-2]
        if isinstance(benches.get(bench), str):
            continue
        try:
            benches.setdefault(bench, []).append((run, counts(log.read_text(errors="replace"))))
        except ValueError as error:
            benches[bench] = f"no counts in {run}/run.log ({error})"
    return benches


def table(benches):
    rows = ["   * - Bench\n     - Runs\n     - CPU-min in all\n     - Longest run, s\n"
            "     - Its iterations\n     - Its time points (rejected)"]
    for bench, runs in sorted(benches.items()):
        if isinstance(runs, str):
            rows.append(f"   * - {bench}\n     - \n     - \n     - {runs}\n     - \n     - ")
            continue
        name, worst = max(runs, key=lambda item: item[1]["seconds"])
        total = sum(item[1]["seconds"] for item in runs) / 60
        rows.append(f"   * - {bench}\n     - {len(runs)}\n     - {total:.1f}\n     - {worst['seconds']:.1f} ({name})\n"
                    f"     - {worst['iterations']:.0f}\n     - {worst['points']:.0f} ({worst['rejected']:.0f})")
    return ".. list-table::\n   :header-rows: 1\n\n" + "\n".join(rows) + "\n"


if __name__ == "__main__":
    print(table(collect(sys.argv[1])))
