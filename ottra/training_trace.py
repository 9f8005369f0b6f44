"""Training trace of the logic bench"""

import argparse
import subprocess
import sys
from pathlib import Path

from ottra.model.training import output_window

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "logic" / "Vottra_bench"
CORNERS = ("typical", "slow", "fast")
LANES = (0, 6, 12)
CODES = ("qd", "dsk", "eq")
SEED = 1


class TraceError(Exception):
    pass


def parse(text, case="training"):
    """Code steps of one case from the bench's trace lines: {code: {lane: [(word clock, value)]}}
    and the word clocks to the first good word, or None when training did not finish."""
    steps = {code: {} for code in CODES}
    reset_clocks = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("reset_word_clocks = "):
            reset_clocks = int(line.split("=")[1])
        if not line.startswith("trace "):
            continue
        words = line.split()
        if len(words) != 6 or words[3] not in CODES:
            raise TraceError(f"line {number} is no trace line: {line}")
        try:
            clock, lane, value = int(words[2]), int(words[4]), int(words[5])
        except ValueError as error:
            raise TraceError(f"line {number} holds a value that is not an integer: {line}") from error
        if words[1] != case:
            continue
        history = steps[words[3]].setdefault(lane, [])
        if history and clock < history[-1][0]:
            raise TraceError(f"line {number} goes back in time: {line}")
        history.append((clock, value))
    if not steps["qd"] or not steps["dsk"] or not steps["eq"]:
        raise TraceError(f"no trace of case {case}")
    return steps, reset_clocks


def run_corner(corner, folder):
    """Write the corner's nominal tables, run case training with the trace on, and return its output."""
    tables = folder / "tables" / corner
    print(f"training_trace: writing the nominal {corner} tables", flush=True)
    subprocess.run([sys.executable, "-m", "ottra.model.tables", "--nominal", corner, str(tables)],
                   cwd=ROOT, check=True)
    if not BENCH.exists():
        raise TraceError(f"there is no {BENCH}; run make logic-bench")
    print(f"training_trace: case training on the {corner} tables", flush=True)
    done = subprocess.run([str(BENCH), f"+tables={tables}", "+cases=training", f"+seed={SEED}",
                           f"+output_window_ps={output_window(corner)}", "+trace"],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / f"trace-{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TraceError(f"the bench stopped on the {corner} tables with exit code {done.returncode}")
    return done.stdout


def step_line(history, end):
    """Times and values of a step plot that holds the last value to `end`."""
    times = [clock for clock, _ in history] + [end]
    values = [value for _, value in history] + [history[-1][1]]
    return times, values


def plot(traces, output, lanes=LANES):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(len(traces), 3, figsize=(9, 2.1 * len(traces)), dpi=80, sharex=True,
                                squeeze=False)
    for row, (corner, (steps, reset_clocks)) in enumerate(traces.items()):
        end = max(history[-1][0] for code in CODES for history in steps[code].values())
        if reset_clocks is not None:
            end = max(end, reset_clocks + 50)
        for column, code in enumerate(CODES):
            axis = axes[row][column]
            for lane in ((0,) if code == "qd" else lanes):
                if lane not in steps[code]:
                    raise TraceError(f"no {code} trace of lane {lane} at {corner}")
                times, values = step_line(steps[code][lane], end)
                axis.step(times, values, where="post", linewidth=0.9,
                          label=None if code == "qd" else f"lane {lane}")
            if reset_clocks is not None:
                axis.axvline(reset_clocks, color="grey", linewidth=0.6, linestyle="--")
            axis.set_title(f"{code}, {corner}" + ("" if reset_clocks is not None else ", no good words"),
                           fontsize=8)
            axis.tick_params(labelsize=7)
            axis.yaxis.set_major_locator(MaxNLocator(integer=True))
            if row == len(traces) - 1:
                axis.set_xlabel("word clocks after the chiplet's reset", fontsize=7)
        axes[row][1].legend(fontsize=6, loc="best")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "training-trace")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "training_trace.png")
    options = parser.parse_args(argv)
    options.folder.mkdir(parents=True, exist_ok=True)
    traces = {}
    try:
        for corner in CORNERS:
            traces[corner] = parse(run_corner(corner, options.folder))
            reset_clocks = traces[corner][1]
            print(f"training_trace: {corner}, "
                  + (f"error-free {reset_clocks} word clocks after reset" if reset_clocks is not None
                     else "training did not finish"), flush=True)
        plot(traces, options.out)
    except (TraceError, subprocess.CalledProcessError) as error:
        print(f"training_trace: {error}")
        return 1
    print(f"training_trace: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
