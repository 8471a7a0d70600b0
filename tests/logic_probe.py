import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from harness import Closure, load_model  # noqa: E402

WINDOW_PS = 1_280_000


async def count(bench):
    await bench.write(0xB, 0)
    start = bench.now()
    await bench.wait(WINDOW_PS - 1200)
    counts = {name: await bench.read(address) for address, name in enumerate(("ref", "fb", "ring4", "byp"))}
    counts["window_ps"] = bench.now() - start
    return counts


@cocotb.test(timeout_time=50, timeout_unit="us")
async def run(dut):
    Loop, params = load_model()
    bench = Closure(dut, params, Loop, ref_period_ps=20_000, ref_first_ps=1000, byp_period_ps=10_000)
    await bench.start(rst_n=1)
    await bench.wait(200_000)
    result = {"band16": await count(bench)}
    await bench.write(0x8, 20)
    await bench.wait(100_000)
    result["band20"] = await count(bench)
    await bench.write(0x9, 0)
    await bench.wait(1_000_000)
    result["flags"] = await bench.read(0x4)
    result["released"] = await count(bench)
    result["code"] = bench.loop.code
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle)
