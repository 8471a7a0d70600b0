#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import check_temperature  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.spice import RUNS, measures, run  # noqa: E402

ANALOG = ROOT / "analog"
DECKS = ROOT / "benches" / "gfmux"
LIMIT_NS = 0.8
PLL_HALF_NS = 1.0
WORKERS = 2
GRID = 20                # coarse points over one period
RESOLUTION_PS = 1.0

# Clocks in ps as (period, first fall); every clock starts high, so each falls once in reset. With
# BYP at 50 MHz the loop clock is held low, because its edges would set the time step of the whole run.
CASES = {
    "pll500": {"sel": 0, "pll": (2000, 500), "byp": (1666.667, 300), "test_rise": 4},
    "byp600": {"sel": 1, "pll": (2000, 500), "byp": (1666.667, 300), "test_rise": 4},
    "byp50": {"sel": 1, "pll": None, "byp": (20000, 300), "test_rise": 3},
}
EDGE_PS = 60
RELEASE_PS = 700        # after the first fall of both clocks


# CORNERS

def corners(config):
    try:
        table = tomllib.loads(Path(config).read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{config}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = corner
    if not found:
        raise MeasError(f"{config}: no [[corner]] entries")
    return found


def header(corner):
    lines = [f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".param vdd={corner['vdd']}",
             f".temp {corner['temp']}"]
    return "\n".join(lines)


def at_corner(text, corner):
    """A bench deck with its own models, supply and temperature swapped for the corner's."""
    kept = [line for line in text.splitlines()
            if not re.match(r"\s*\.(lib|temp)\b|\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if len(kept) == len(text.splitlines()):
        raise MeasError("the deck has no .lib lines to replace")
    body = re.sub(r"(\.\./)+analog/", f"{ANALOG}/", "\n".join(kept[1:]))
    return f"{kept[0]}\n{header(corner)}\n{body}\n"


# RESET SWEEP DECK

def clock_source(name, period, first, vdd="{vdd}"):
    low = period / 2 - EDGE_PS
    return f"V{name} {name}_src 0 pulse({vdd} 0 {first}p {EDGE_PS}p {EDGE_PS}p {low:.3f}p {period:.3f}p)"


def test_rise(case):
    spec = CASES[case]
    period, first = spec["byp" if spec["sel"] else "pll"]
    return first + period / 2 + spec["test_rise"] * period


def stop_time(case, reset_ps):
    """0.6 ns after the second falling edge that follows the reset, so that a phase coming back is seen."""
    spec = CASES[case]
    period, first = spec["byp" if spec["sel"] else "pll"]
    falls = -(-(reset_ps - first) // period)
    return first + (falls + 1) * period + 600


def reset_deck(case, corner, reset_ps):
    spec = CASES[case]
    period, first = spec["byp" if spec["sel"] else "pll"]
    stop = stop_time(case, reset_ps)
    lines = [f"gfmux reset sweep, {case}, rstn at {reset_ps:.1f} ps",
             header(corner),
             ".include sg13g2_stdcell.spice",
             f".include {ANALOG}/gfmux.spice",
             f".include {ANALOG}/outbuf.spice",
             ".options method=trap",
             ".csparam half={vdd/2}",
             "",
             "Vdd vdd 0 {vdd}",
             clock_source("pll", *spec["pll"]) if spec["pll"] else "Vpll pll_src 0 0",
             "Xpll_drv pll pll_src vdd 0 sg13g2_buf_4",
             "Cpll pll 0 10f  ; estimated wire load, ring output to mux",
             clock_source("byp", *spec["byp"]),
             "Xbyp_drv byp byp_src vdd 0 sg13g2_buf_4",
             "Cbyp byp 0 50f  ; estimated wire load, BYP pin route",
             f"Vrstn rstn_src 0 pwl(0 0 {RELEASE_PS}p 0 {RELEASE_PS + EDGE_PS}p {{vdd}} "
             f"{reset_ps:.3f}p {{vdd}} {reset_ps + EDGE_PS:.3f}p 0)",
             "Xrstn_drv rstn rstn_src vdd 0 sg13g2_buf_1",
             f"Xsel_drv sel {'one' if spec['sel'] else 'zero'} vdd 0 sg13g2_buf_1",
             "Xtie_lo zero vdd 0 sg13g2_tielo",
             "Xtie_hi one vdd 0 sg13g2_tiehi",
             "Xmux pll byp sel zero zero rstn mux vdd 0 gfmux",
             "Xbuf mux clk vdd 0 outbuf",
             "XCclk clk 0 cap_cmim w=14.1u l=14.1u",
             "",
             f".tran 5p {stop:.0f}p 0 {period / 100:.1f}p",
             ".save v(clk) v(rstn) v(pll) v(byp)",
             ""]
    return "\n".join(lines + measurement(case, stop))


def measurement(case, stop):
    """Control lines that print the reset's lead on the test rise, the crossings of clk and its shortest phase."""
    spec = CASES[case]
    clock = "byp" if spec["sel"] else "pll"
    return [".control",
            "set num_threads=1",
            "run",
            "meas tran reset_at when v(rstn)=$&half fall=last",
            f"meas tran clock_rise when v({clock})=$&half rise={spec['test_rise'] + 1}",
            "let reset_to_rise_ps = (clock_rise - reset_at)*1e12",
            "print reset_to_rise_ps",
            f"meas tran clk_end_v max v(clk) from={stop - 300:.0f}p to={stop:.0f}p",
            "let b = v(clk) gt half",
            "let nb = length(b)",
            "let n1 = nb - 1",
            "let n2 = nb - 2",
            "let d = b[1,$&n1] - b[0,$&n2]",
            "let crossings = floor(mean(abs(d))*n1 + 0.5)",
            "print crossings",
            "let tx = vector(crossings + 1)",
            "let k = 1",
            "while k <= crossings",
            "  meas tran xing when v(clk)=$&half cross=$&k",
            "  let tx[k-1] = xing",
            "  let k = k + 1",
            "end",
            "let np = crossings - 1",
            "let np1 = crossings - 2",
            "let phases = tx[1,$&np] - tx[0,$&np1]",
            "let shortest_ns = vecmin(phases)*1e9",
            "print shortest_ns",
            ".endc",
            ".end",
            ""]


def point(case, corner_name, corner, reset_ps, folder):
    name = f"{case}_{corner_name}_{reset_ps:.1f}".replace(".", "p")
    workdir = Path(folder) / name
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), workdir / ".spiceinit")
    log = run(reset_deck(case, corner, reset_ps), workdir, "reset", timeout_s=900)
    check_temperature(log, corner["temp"])
    values = measures(log, ["reset_to_rise_ps", "clk_end_v", "crossings", "shortest_ns"])
    if values["crossings"] < 2 or values["crossings"] % 2:
        raise MeasError(f"{name}: {values['crossings']:g} crossings of clk, expected an even count of 2 or more")
    values["reset_ps"] = reset_ps
    return values


def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise MeasError(f"no kit .spiceinit at {path}")
    return path


def refine(results, measure, map_points=map):
    """Add points until every change of count or of verdict is bracketed within RESOLUTION_PS.

    `results` maps reset times to figures and grows in place; `measure` gives the figures of one
    time, and `map_points` runs it over a list, two points a round.
    """
    while True:
        times = sorted(results)
        gaps = [(early, late) for early, late in zip(times, times[1:])
                if late - early > RESOLUTION_PS and (results[early]["crossings"] != results[late]["crossings"]
                                                     or (results[early]["shortest_ns"] < LIMIT_NS)
                                                     != (results[late]["shortest_ns"] < LIMIT_NS))]
        probes = []
        for early, late in gaps:
            parts = 3 if len(gaps) == 1 else 2
            probes += [round(early + (late - early) * step / parts, 1) for step in range(1, parts)]
        probes = [at for at in probes if at not in results]
        if not probes:
            return results
        for at, values in zip(probes, map_points(measure, probes)):
            results[at] = values


def sweep(case, corner_name, corner, folder, pool):
    spec = CASES[case]
    period = spec["byp" if spec["sel"] else "pll"][0]
    rise = test_rise(case)
    grid = [rise - period + period * step / GRID for step in range(GRID + 1)]

    def measure(at):
        return point(case, corner_name, corner, at, folder)

    results = dict(zip(grid, pool.map(measure, grid)))
    refine(results, measure, pool.map)
    return [results[at] for at in sorted(results)]


# STOPPED CLOCKS

def stopped_clocks(corner_name, corner, folder):
    deck = DECKS / "stopped.sp"
    workdir = Path(folder) / f"stopped_{corner_name}"
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), workdir / ".spiceinit")
    log = run(at_corner(deck.read_text(), corner), workdir, "stopped", timeout_s=1800)
    check_temperature(log, corner["temp"])
    return measures(log, ["edges_on_dead_byp", "out_after_clr_byp_v", "edges_after_clear_byp",
                          "edges_on_dead_pll", "out_after_clr_pll_v", "edges_after_clear_pll",
                          "stop_min_phase_pll_ns", "stop_min_phase_byp_ns"])


def stopped_ok(values, vdd):
    return (values["edges_on_dead_byp"] == 0 and values["edges_on_dead_pll"] == 0
            and values["out_after_clr_byp_v"] < 0.1 * vdd and values["out_after_clr_pll_v"] < 0.1 * vdd
            and values["edges_after_clear_byp"] >= 24 and values["edges_after_clear_pll"] >= 28
            and values["stop_min_phase_pll_ns"] >= 0.9 * PLL_HALF_NS
            and values["stop_min_phase_byp_ns"] >= LIMIT_NS)


# BENCH DECKS

VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)
SKIPPED = {"xing", "first_rise", "first_rise50", "i_mux"}


def bench_deck(name, corner_name, corner, folder, max_step_ps=None):
    """One deck of benches/gfmux at the corner, with every figure it prints."""
    text = at_corner((DECKS / f"{name}.sp").read_text(), corner)
    if max_step_ps is not None:
        text, count = re.subn(r"^(\.tran\s+\S+\s+\S+\s+0)\s+\S+", rf"\g<1> {max_step_ps}p", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasError(f"{name}: no .tran line with a maximum step")
    workdir = Path(folder) / f"{name}_{corner_name}"
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), workdir / ".spiceinit")
    log = run(text, workdir, name, timeout_s=3600)
    check_temperature(log, corner["temp"])
    plain = "\n".join(line for line in log.splitlines() if not line.startswith(" "))
    names = [figure for figure in dict.fromkeys(match[0] for match in VALUE.findall(plain)) if figure not in SKIPPED]
    return measures(log, names)


def main():
    parser = argparse.ArgumentParser(description="Reset arrival swept over a period of the selected clock")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "laupel.limits.toml"))
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    parser.add_argument("--out", default=str(ROOT / "build" / "gfmux_sweep"))
    parser.add_argument("--no-stopped", action="store_true", help="skip the stopped-clock deck")
    parser.add_argument("--decks", nargs="+", help="run these decks of benches/gfmux instead of the sweep")
    parser.add_argument("--max-step-ps", type=float, help="maximum time step of the decks run by --decks")
    args = parser.parse_args()

    if args.decks:
        table = corners(args.config)
        jobs = [(name, corner_name) for corner_name in args.corners for name in args.decks]
        with ThreadPoolExecutor(WORKERS) as pool:
            found = pool.map(lambda job: bench_deck(job[0], job[1], table[job[1]], args.out, args.max_step_ps), jobs)
            for (name, corner_name), values in zip(jobs, found):
                for figure, value in values.items():
                    print(f"{name}_{corner_name}_{figure} = {value:.6g}")
        print(f"cpu_min = {sum(seconds for _, seconds, _ in RUNS) / 60:.2f}")
        return 0

    table = corners(args.config)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner_name in args.corners:
            if corner_name not in table:
                raise MeasError(f"{args.config}: no corner {corner_name}")
            corner = table[corner_name]
            stopped = None if args.no_stopped else pool.submit(stopped_clocks, corner_name, corner, folder)
            for case in args.cases:
                rows = sweep(case, corner_name, corner, folder, pool)
                with open(folder / f"{case}_{corner_name}.csv", "w", newline="") as out:
                    writer = csv.DictWriter(out, ["reset_ps", "reset_to_rise_ps", "crossings", "shortest_ns",
                                                  "clk_end_v"])
                    writer.writeheader()
                    writer.writerows(rows)
                shortest = min(row["shortest_ns"] for row in rows)
                counts = sorted({int(row["crossings"]) for row in rows})
                stuck = max(row["clk_end_v"] for row in rows)
                short = [row["reset_to_rise_ps"] for row in rows if row["shortest_ns"] < LIMIT_NS]
                print(f"{case}_{corner_name}_points = {len(rows)}")
                print(f"{case}_{corner_name}_counts = {'/'.join(str(count) for count in counts)}")
                print(f"{case}_{corner_name}_min_phase_ns = {shortest:.4f}")
                print(f"{case}_{corner_name}_clk_end_max_v = {stuck:.4f}")
                if short:
                    print(f"{case}_{corner_name}_short_from_ps = {max(short):.1f}")
                    print(f"{case}_{corner_name}_short_to_ps = {min(short):.1f}")
                if shortest < LIMIT_NS or stuck > 0.1 * corner["vdd"]:
                    failed.append(f"{case} at {corner_name}")
            if stopped is not None:
                values = stopped.result()
                for name, value in values.items():
                    print(f"stopped_{corner_name}_{name} = {value:.4g}")
                if not stopped_ok(values, corner["vdd"]):
                    failed.append(f"stopped clocks at {corner_name}")

    cpu = sum(seconds for _, seconds, _ in RUNS)
    print(f"runs = {len(RUNS)}")
    print(f"cpu_min = {cpu / 60:.2f}")
    if failed:
        print("FAILED: " + ", ".join(failed))
        return 1
    print("PASSED")
    return 0


if __name__ == "__main__":
    sys.exit(main())
