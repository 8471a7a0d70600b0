import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = Path(__file__).resolve().parent / "logic_cosim.sv"
IMAGE = "logic_cosim.vvp"

# Port order of the wrapper's vectors, leftmost bit first
INPUTS = (["ref", "fb", "ring4", "byp", "rstn", "lo", "hi", "req", "we"]
          + [f"addr{i}" for i in range(3, -1, -1)] + [f"wdata{i}" for i in range(7, -1, -1)])
OUTPUTS = ([f"band{i}" for i in range(4, -1, -1)]
           + ["cal", "sel", "en", "clr_pll", "clr_byp", "mux_rstn", "locked", "lost_ref", "ack"]
           + [f"rdata{i}" for i in range(7, -1, -1)])
PRESETS = {"none": 0, "search_done": 1, "locked": 2, "monitor": 3}


class CosimError(Exception):
    pass


def compile_logic(folder, rtl_dir=None):
    """Compile the wrapper and the RTL into FOLDER/logic_cosim.vvp for d_cosim."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl_dir or ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError("no RTL sources found")
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not found")
    image = folder / IMAGE
    # The wrapper goes first so that its timescale covers the RTL files.
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(WRAPPER), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed: {result.stderr.strip()[:600]}")
    return image


def cosim_lines(preset="none", band=16, vdd=1.2, nodes=None, edge_ps=20, image=IMAGE, align_at_ps=None,
                align_timer=None, plusargs=()):
    """XSPICE lines for the logic: input bridges, the d_cosim instance and output bridges.

    nodes maps a wrapper port (INPUTS, OUTPUTS) to an analog node. Inputs left out are tied low;
    outputs left out stay digital. align_at_ps holds the search-done preset until then, and
    align_timer starts the ALIGN timer there (the release comes by 32 REF cycles). plusargs are
    passed on to the simulation as they are; the monitor preset needs its whole state there. Every
    delay is set explicitly.
    """
    if preset not in PRESETS:
        raise CosimError(f"unknown preset {preset!r}")
    if not 0 <= int(band) <= 31:
        raise CosimError(f"band {band} out of 0..31")
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise CosimError(f"not a wrapper port: {sorted(unknown)}")
    arguments = [image, f"+preset={PRESETS[preset]}", f"+band={int(band)}"]
    if align_at_ps is not None:
        if preset != "search_done" or align_at_ps <= 12:
            raise CosimError("align_at_ps needs the search_done preset and a time after 12 ps")
        arguments.append(f"+align_at={int(round(align_at_ps))}")
    if align_timer is not None:
        if align_at_ps is None or not 0 <= int(align_timer) < 32:
            raise CosimError("align_timer needs align_at_ps and a value from 0 to 31")
        arguments.append(f"+align_timer={int(align_timer)}")
    for argument in plusargs:
        if not str(argument).startswith("+") or '"' in str(argument) or " " in str(argument):
            raise CosimError(f"not a plusarg: {argument!r}")
        arguments.append(str(argument))

    quoted = " ".join(f'"{argument}"' for argument in arguments)
    analog_in = " ".join(nodes.get(name, "0") for name in INPUTS)
    digital_in = " ".join(f"dlogic_{name}" for name in INPUTS)
    digital_out = " ".join(f"dlogic_{name}" for name in OUTPUTS)
    bridged = [name for name in OUTPUTS if name in nodes]
    threshold = vdd / 2
    lines = [
        "* LOGIC, CO-SIMULATED",
        f"Alogic_in [{analog_in}] [{digital_in}] logic_in",
        f".model logic_in adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        f"Alogic [{digital_in}] [{digital_out}] laupel_logic",
        f".model laupel_logic d_cosim(simulation=\"ivlng\" sim_args=[{quoted}] delay=1e-12)",
    ]
    if bridged:
        lines += [
            f"Alogic_out [{' '.join(f'dlogic_{name}' for name in bridged)}] "
            f"[{' '.join(nodes[name] for name in bridged)}] logic_out",
            f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={threshold:.4g} "
            f"t_rise={edge_ps * 1e-12:.3g} t_fall={edge_ps * 1e-12:.3g})",
        ]
    return "\n".join(lines) + "\n"
