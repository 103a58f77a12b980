"""Rerun nominal decks of signoff sim on chosen mismatch samples, and print each sample's figures.

python3 sweeps/outliers.py NOMINAL OUT CORNER:SAMPLE [CORNER:SAMPLE ...]

NOMINAL is the --out folder of `signoff sim sweeps/outliers.toml BENCH ... --samples 0`. signoff's
sample k runs with .option seed=k and the corner's _mismatch library sections, so each deck is
copied with those two changes and run in OUT/CORNER_sample_K/BENCH, three at a time."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

POSTS = {"ramp": "ramp ramp.dat", "fall": "fall fall.dat", "dip": "dip dip.dat"}
WORKERS = 3
NO_MISMATCH = ("cornerDIO.lib",)


def seeded(deck, seed):
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and Path(words[1]).name not in NO_MISMATCH:
            line = f"{line}_mismatch"
        elif words[:1] == [".option"] and words[1].startswith("seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(nominal, out, corner, sample, bench):
    source = nominal / "spec" / bench / corner
    folder = out / f"{corner}_sample_{sample}" / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_bytes((source / "cells.spice").read_bytes())
    (folder / "run.sp").write_text(seeded((source / "run.sp").read_text(), sample))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(nominal / "spice"), PDK="ihp-sg13g2",
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=corner_vdd(source))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    stopped = done.returncode != 0 or re.search(r"^Error|timestep too small", text, re.M | re.I)
    if bench in POSTS and not stopped:
        post = subprocess.run([sys.executable, "-m", "embergap.post", *POSTS[bench].split()], env=environment,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        figures.update(re.findall(r"^(\w+)\s*=\s*(\S+)", post.stdout, re.M))
        if post.returncode != 0:
            figures["post"] = "failed"
    reason = next((line.strip() for line in text.splitlines() if re.search(r"^Error|timestep too small", line, re.I)),
                  None)
    return corner, sample, bench, figures, reason if stopped else None


def corner_vdd(folder):
    match = re.search(r"^\.param vdd=(\S+)", (folder / "run.sp").read_text(), re.M)
    if not match:
        raise SystemExit(f"{folder}/run.sp has no vdd parameter")
    return match.group(1)


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    nominal, out = Path(arguments[0]).resolve(), Path(arguments[1]).resolve()
    samples = [(corner, int(sample)) for corner, _, sample in (item.partition(":") for item in arguments[2:])]
    benches = sorted(path.name for path in (nominal / "spec").iterdir() if path.is_dir())
    jobs = [(corner, sample, bench) for corner, sample in samples for bench in benches
            if (nominal / "spec" / bench / corner / "run.sp").is_file()]
    missing = {corner for corner, _ in samples} - {corner for corner, _, _ in jobs}
    if missing:
        raise SystemExit(f"{nominal} has no nominal run at {', '.join(sorted(missing))}")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(nominal, out, *job), jobs))
    failed = 0
    for corner, sample, bench, figures, reason in results:
        shown = " ".join(f"{name}={value}" for name, value in figures.items()
                         if name not in ("idd_avg",) and not name.startswith("signoff_"))
        if reason:
            failed += 1
            print(f"{corner} {sample} {bench}: stopped: {reason}")
        else:
            print(f"{corner} {sample} {bench}: {shown}")
    print(f"{len(results) - failed} runs went through, {failed} stopped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
