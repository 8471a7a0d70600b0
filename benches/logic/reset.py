import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = Path(__file__).resolve().parent / "reset_tb.sv"
TIMEOUT_S = 300


def run_reset_test(folder, rtl_dir=None):
    """Run the reset testbench in Icarus and return one line for each failed check."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        return [f"reset test: no RTL in {rtl_dir}"]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return [f"reset test: {tool} not found"]

    image = folder / "reset_tb.vvp"
    log = folder / "reset.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), *map(str, sources)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        return [f"reset test: iverilog failed: {compile_run.stderr.strip()[:400]}"]

    try:
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        return [f"reset test: vvp timed out after {TIMEOUT_S} s"]
    log.write_text(sim.stdout + sim.stderr)

    failures = [line[5:] for line in sim.stdout.splitlines() if line.startswith("FAIL ")]
    done = [line for line in sim.stdout.splitlines() if line.startswith("RESET TEST DONE")]
    if sim.returncode != 0:
        failures.append(f"reset test: vvp exited with {sim.returncode}")
    if len(done) != 1:
        failures.append("reset test: the testbench did not finish")
    else:
        fields = dict(item.split("=") for item in done[0].split()[3:])
        if int(fields["failures"]) > 0 and not failures:
            failures.append(f"reset test: {fields['failures']} failures counted, none reported")
        if int(fields["checks"]) < 1000:
            failures.append(f"reset test: only {fields['checks']} checks ran")
    return failures


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "rtl" / "reset"
    found = run_reset_test(out)
    for line in found:
        print(line)
    print(f"reset_failures {len(found)}")
    sys.exit(1 if found else 0)
