"""Shared pieces of the sign-off benches: environment, decks and ngspice runs"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
REF_HZ = 40.0e6
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL_FILES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = Path(sys.argv[0]).stem or "bench"


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def bus_msb(name, width):
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


class BenchError(Exception):
    pass


def progress(message):
    print(f"{BENCH}: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}



def half_supply():
    return float(os.environ["SIGNOFF_VDD"]) / 2


def run_ngspice(run_dir, name, text):
    return run_parallel(run_dir, {name: text})[name]


def run_parallel(run_dir, decks):
    """Run several decks at once, one ngspice thread each

    A deck given as (folder, text) runs in its own folder, which keeps the
    logs that its logic writes apart from the others'.
    """
    running = {}
    folders = {}
    for name, text in decks.items():
        folder = run_dir
        if isinstance(text, tuple):
            folder, text = text
        folders[name] = folder
        deck = folder / f"{name}.cir"
        deck.write_text(text)
        progress(f"ngspice {deck.name}")
        log = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    results = {}
    for name, (process, log) in running.items():
        _, status, usage = os.wait4(process.pid, 0)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        text = (folders[name] / f"{name}.log").read_text()
        reversal = worst_reversal(text)
        if reversal > MAX_REVERSAL_S:
            raise BenchError(f"{name}.cir: the logic was stepped back {reversal * 1e12:.1f} ps")
        fatal = [line for line in text.splitlines()
                 if FATAL.search(line) and not REVERSAL.search(line) and not line.startswith("Warning")]
        if os.waitstatus_to_exitcode(status) != 0 or fatal:
            raise BenchError(f"{name}.cir: ngspice failed: {'; '.join(fatal[:3]) or status}")
        results[name] = (text, cpu)
    return results


# ngspice can reject a step after Icarus has gone ahead, and Icarus cannot go back,
# so an input reaches the logic up to one rejected step late. The logic samples on
# ref_clock 25 ns apart and the stand-in's edges come from its own clock, so this is
# bounded by the largest step (200 ps) and reported rather than failed.
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
MAX_REVERSAL_S = 250e-12

# A warning that one way to the operating point failed is not a failure, so
# only errors and failed measurements count
FATAL = re.compile(r"\berror\b|failed|aborted|timestep too small|singular", re.I)


def worst_reversal(text):
    steps = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    return max(steps, default=0.0)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def compile_cosim(run_dir, top, sources):
    image = run_dir / top
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(path) for path in RTL_FILES + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return image.name


def header(env, blocks):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {STD_CELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks]
    lines += [".options method=trap reltol=1e-3 klu xtrtol=7",
              "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vddd vddd 0 {vdd}", "vssd vssd 0 0"]
    return "\n".join(lines)


def reference_source(start_ns):
    # Reference through a real source impedance with 300 ps edges
    return "\n".join([
        f"vref ref_source 0 pulse(0 {{vdd}} {start_ns}n 300p 300p 12.2n 25n)",
        "rref ref_source ref 100"])


def ring_start_source(release_ns):
    """Start input of the ring, through the deck's inverter: held at the operating point, released at release_ns"""
    return f"vring_start_in ring_start_in 0 pwl(0 {{vdd}} {release_ns - 0.05:g}n {{vdd}} {release_ns:g}n 0)"


def supply_nodesets(prefix=""):
    """Guesses for the supplies and the fixed-current mirror at the operating point

    Without them the mirror's operating point at ss_hot put its degenerated branch's source at
    684 kV and both fixed lines off, a solution of the models alone that the DC solver reached
    with no stepping at all.
    """
    guesses = {"vref": 1.235, "vring": 1.49, "xfixed.pc": 1.0, "xfixed.pm": 1.0, "xfixed.ns": 0.1,
               "xfixed.nm": 0.74, "xfixed.nd": 1.1, "xfixed.pd": 0.42, "bias_pf": 0.42, "bias_nf": 1.1}
    return ".nodeset " + " ".join(f"v({prefix}{node})={value:g}" for node, value in guesses.items())


def parked_ring(prefix="", loose=None):
    """Initial conditions of the ring held by start, ring1 to ring8 high

    Without them the held ring, its keepers fighting the hold, sent ngspice through every
    stepping method to a pseudo-transient operating point with vring above vdda. In the DCO
    decks the hold on vring leaves ring1, ring9 and ring10 between the rails (0.3 to 0.5 V at
    tt and ff_cold), and forced to the rails they flipped at the first step and stopped the
    transient at ff_cold, so those decks only guess them. In pll_core the same guesses left
    the mixed-mode operating point failing every stepping method again at each of its
    iterations, while every node forced converged at once at tt, ss_hot and ff_cold.
    """
    loose = PARKED_LOOSE if loose is None else loose
    levels = {node: PARKED_HIGH_V if 1 <= node <= 8 else 0.0 for node in range(16)}
    held = " ".join(f"v({prefix}ring{node})={level:g}" for node, level in levels.items() if node not in loose)
    lines = [f".ic {held}"]
    if loose:
        lines.append(".nodeset " + " ".join(f"v({prefix}ring{node})={levels[node]:g}" for node in loose))
    return "\n".join(lines)


# The ring's high level on vring, and the nodes the hold leaves between the rails
PARKED_HIGH_V = 1.49
PARKED_LOOSE = (1, 9, 10)


def digital_driver(node, level_high):
    # A static logic input through a kit inverter, as the logic would drive it
    level = "0" if level_high else "{vdd}"
    return (f"v{node}_in {node}_in 0 {level}\n"
            f"x{node}_driver {node}_in vssd vssd vddd vddd {node} sky130_fd_sc_hd__inv_2")


BRIDGES = """.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model phase_edge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"""


def core_instance(inputs_prefix=""):
    return "\n".join([
        "xcore vdda vssa vddd vssd ref bias_enable ring_start divider_reset_n",
        f"+ {bus('band', 4)} {bus('fine', 8)}",
        f"+ {bus('phase', 16)} clk320 clk160",
        f"+ {bus('code', 16)} {bus('count_early', 6)} {bus('count_late', 6)} count3 ref_clock pll_core"])


def output_loads():
    lines = [f"cphase{k} phase{k} vssd 50f" for k in range(16)]
    lines += ["cclk320 clk320 vssd 200f", "cclk160 clk160 vssd 200f"]
    return "\n".join(lines)



def cosim_model(name, image, args):
    quoted = " ".join(f'"{arg}"' for arg in [image] + args)
    return f'.model {name} d_cosim simulation="ivlng" delay=1e-12 sim_args=[{quoted}]'



def children_cpu_s():
    """CPU seconds of every finished child process, ngspice runs included"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_main(bench_main):
    """Run a bench's main and print its CPU seconds; a BenchError ends the run with status 1"""
    try:
        bench_main()
    except BenchError as error:
        progress(f"error: {error}")
        sys.exit(1)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {children_cpu_s() + own.ru_utime + own.ru_stime:.0f}")
