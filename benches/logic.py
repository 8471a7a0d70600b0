import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402

CORNER_SETS = {name: f"tests/cases/model_{name}.json" for name in ("tt", "slow", "fast")}

# CASES
# (case, options) in the order run and printed. The cold start runs again on each corner's parameters.
# REF stopping high runs at the worst BYP offset of the sweep made with REF stopping low.
CASES = [
    ("cold_start_50", {}),
    ("cold_start_62", {}),
    ("cold_start_75", {}),
    ("cold_start_sweep", {"ref_mhz": 50}),
] + [(f"cold_start_50_{name}", {"case": "cold_start_50", "params": path}) for name, path in CORNER_SETS.items()] + [
    ("cal_fail_slow_ring", {}),
    ("cal_fail_fast_ring", {}),
    ("edge_zone_high", {}),
    ("edge_zone_low", {}),
    ("beyond_band", {}),
    ("pull_in_low", {}),
    ("pull_in_high", {}),
    ("ring_drift", {}),
    ("byp_multiple_of_ref", {}),
    ("restart_from_lock", {}),
    ("manual_band_from_lock", {}),
    ("ref_stop_low_byp50", {}),
    ("ref_stop_high_byp50", {"worst_of": "ref_stop_low_byp50"}),
    ("ref_stop_low_byp600", {}),
    ("ref_stop_high_byp600", {"worst_of": "ref_stop_low_byp600"}),
    ("ref_stop_low_ref75_byp50", {}),
    ("dying_ref", {}),
    ("ref_absent", {}),
    ("ref_returning", {}),
    ("byp_stopped", {}),
    ("byp_absent", {}),
    ("reset_in_search", {}),
    ("reset_in_switch", {}),
    ("registers", {}),
]

# FIGURES
# (case, figure in its result, name printed)
FIGURES = [
    ("cold_start_sweep", "worst_lock_us", "cold_start_us"),
    ("cold_start_50", "lock_us", "lock_50_us"),
    ("cold_start_62", "lock_us", "lock_62_us"),
    ("cold_start_75", "lock_us", "lock_75_us"),
    ("edge_zone_low", "lock_us", "lock_edge_zone_us"),
    ("pull_in_low", "rail_cycles", "pull_in_rail_cycles"),
    ("ref_stop_high_byp50", "switch_periods", "switch_high_byp50_periods"),
    ("ref_stop_low_byp50", "switch_periods", "switch_low_byp50_periods"),
    ("ref_stop_high_byp600", "switch_periods", "switch_high_byp600_periods"),
    ("ref_stop_low_byp600", "switch_periods", "switch_low_byp600_periods"),
    ("ref_stop_low_ref75_byp50", "switch_periods", "switch_ref75_byp50_periods"),
]


def reset_failures(folder):
    try:
        from reset import run_reset_test
    except ImportError as error:
        return [f"reset test not importable: {error}"]
    try:
        return list(run_reset_test(folder))
    except Exception as error:
        return [f"reset test crashed: {error!r}"]


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = harness.build(folder / "cases")

    results = {}
    for name, options in CASES:
        options = dict(options)
        test = options.pop("case", name)
        if "params" in options and not (ROOT / options["params"]).is_file():
            results[name] = {"pass": False, "reasons": [f"no parameter set {options['params']}"]}
            continue
        if "worst_of" in options:
            sweep = results[options.pop("worst_of")]
            offset = sweep.get("figures", {}).get("worst_byp_rise_after_ref_ps")
            if offset is None:
                results[name] = {"pass": False, "reasons": ["the sweep it follows found no worst BYP offset"]}
                continue
            options["offset_ps"] = offset
        run = harness.run_cases([test], folder / "cases" / name, options=options, runner=runner)
        results[name] = run[test]

    failures = 0
    for name, _ in CASES:
        result = results[name]
        verdict = 1 if result.get("pass") else 0
        failures += 1 - verdict
        print(f"case {name} = {verdict}")
        for reason in result.get("reasons", []):
            for line in str(reason).splitlines():
                print(f"#   {line}")

    reset = reset_failures(folder / "reset")
    print(f"reset_failures = {len(reset)}")
    for reason in reset:
        for line in str(reason).splitlines():
            print(f"#   {line}")
    failures += len(reset)

    for case_name, key, figure in FIGURES:
        value = results.get(case_name, {}).get("figures", {}).get(key)
        if isinstance(value, (int, float)):
            print(f"{figure} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# cpu {usage:.0f} s, wall {time.time() - started:.0f} s")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
