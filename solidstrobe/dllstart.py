import re
from concurrent.futures import ThreadPoolExecutor

from .logic import compile_bench, rtl_sources, simulate
from .measure import MeasureError
from .spice import CPU_SECONDS, figure, need, say

TRACE_BENCH = "tb/dll_start_trace.sv"
TRACE_LINE = re.compile(r"cycle (\d+) dll_start (\S+) dll_arm (\S+)")
CORE_PERIOD_S = 10e-9

# BENCH TIME
# The operating point already holds vctrl at the clamp, so dll_master_tb keeps only the last 3 ns of the
# logic's start and places every later edge of the trace on the core clock from there. An arm pulse that
# ends a core cycle or more before the release leaves nothing behind: start clears the PFD's armed latch,
# and the arm flip-flops leave reset on the next falling reference edge.
RELEASE_S = 3e-9
ARM_FIRST_S = 0.2e-9
RUN_END_S = 1.5e-6
EDGE_S = 50e-12

# ck800 rises at 3.0 ns, so a release half a period later meets the other reference edge first
PHASES_S = (0.0, 625e-12)


def parse_trace(text):
    """(dll_start, dll_arm) of each core cycle from dll_start_trace's lines."""
    trace = []
    for line in text.splitlines():
        if not line.startswith("cycle"):
            continue
        match = TRACE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"dll_start_trace: unreadable line {line!r}")
        cycle, start, arm = match.groups()
        if start not in ("0", "1") or arm not in ("0", "1"):
            raise MeasureError(f"dll_start_trace: cycle {cycle} has dll_start {start} and dll_arm {arm}, not 0 or 1")
        if int(cycle) != len(trace):
            raise MeasureError(f"dll_start_trace: cycle {cycle} where {len(trace)} was due")
        trace.append((int(start), int(arm)))
    if not trace:
        raise MeasureError("dll_start_trace printed no cycle")
    return trace


def release_cycle(trace):
    """The first cycle with dll_start low, after a start that holds from the trace's first cycle."""
    starts = [start for start, _ in trace]
    if starts[0] != 1:
        raise MeasureError("dll_start_trace: dll_start is low at reset release")
    falls = [cycle for cycle in range(1, len(starts)) if starts[cycle - 1] and not starts[cycle]]
    if len(falls) != 1 or any(starts[falls[0]:]):
        raise MeasureError(f"dll_start_trace: dll_start falls {len(falls)} times or rises again, not once for good")
    if (len(trace) - falls[0]) * CORE_PERIOD_S < RUN_END_S:
        raise MeasureError(f"dll_start_trace: {len(trace) - falls[0]} cycles after the release do not cover "
                           f"the bench's {RUN_END_S * 1e9:g} ns")
    return falls[0]


def arm_params(trace, phase_s):
    """dll_master_tb's arm pulse for the logic's dll_arm, on the bench's time with start falling at
    RELEASE_S + phase_s."""
    release = release_cycle(trace)
    release_s = RELEASE_S + phase_s
    pulses, rise = [], None
    for cycle, (_, arm) in enumerate(trace):
        if arm and rise is None:
            rise = cycle
        elif not arm and rise is not None:
            pulses.append((rise, cycle))
            rise = None
    if rise is not None:
        raise MeasureError(f"dll_start_trace: dll_arm rises at cycle {rise} and is still high at the end")
    kept = []
    for rise, fall in pulses:
        rise_s = release_s + (rise - release) * CORE_PERIOD_S
        fall_s = release_s + (fall - release) * CORE_PERIOD_S
        if fall_s > ARM_FIRST_S + EDGE_S and rise_s < RUN_END_S:
            kept.append((max(rise_s, ARM_FIRST_S), fall_s))
    if len(kept) > 1:
        raise MeasureError(f"dll_start_trace: {len(kept)} arm pulses inside the bench's run; it drives one")
    if not kept:
        return {"armlevel": "0"}
    rise_s, fall_s = kept[0]
    return {"armlevel": "{vdd}", "armrise": f"{rise_s * 1e12:.1f}p", "armfall": f"{fall_s * 1e12:.1f}p"}


def deck_params(trace, phase_s):
    return {"settle": "0", "trel": f"{(RELEASE_S + phase_s) * 1e12:.1f}p"} | arm_params(trace, phase_s)


def worst_of_phases(results):
    """Lock only where every release phase locked, the largest slave error, and the longest lock time
    where all locked. The phases must put a rising reference edge first in one run and a falling one in
    another."""
    firsts = set()
    for found in results:
        lock, rising, _ = need(found, ["dll_lock", "dll_next_ref_edge_rising", "slave_error_ps"], "dll_master_tb")
        if lock not in (0, 1) or rising not in (0, 1):
            raise MeasureError(f"dll_master_tb: dll_lock {lock:g} or dll_next_ref_edge_rising {rising:g} is "
                               "not 0 or 1")
        firsts.add(rising)
    if firsts != {0, 1}:
        raise MeasureError("dll_master_tb: the release phases do not meet both a rising and a falling reference "
                           "edge first")
    lock = min(found["dll_lock"] for found in results)
    error = max(found["slave_error_ps"] for found in results)
    lock_time = None
    if lock:
        lock_time = max(need(found, ["dll_lock_time_ns"], "dll_master_tb")[0] for found in results)
    return lock, error, lock_time


def logic_trace(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp_file = compile_bench("dll_start_trace", [TRACE_BENCH, *rtl_sources()], folder / "dll_start_trace.vvp")
    return parse_trace(simulate(vvp_file, [], folder / "dll_start_trace.log"))


def describe(trace):
    release = release_cycle(trace)
    armed = [cycle for cycle, (_, arm) in enumerate(trace) if arm]
    arm = f"dll_arm high in cycles {', '.join(map(str, armed))}" if armed else "dll_arm low throughout"
    return f"dll_start high in cycles 0 to {release - 1} after reset release, {arm}"


def dll_start(corner):
    """dll_master from the clamp with the logic's own dll_start and dll_arm, at two release phases
    against ck800."""
    trace = logic_trace(corner.folder / "dll_start_trace")
    say(f"logic (Icarus, rtl/): {describe(trace)}")
    with ThreadPoolExecutor(max_workers=len(PHASES_S)) as pool:
        jobs = [pool.submit(corner.bench, "dll_master_tb", deck_params(trace, phase), f"dll_start_p{number}")
                for number, phase in enumerate(PHASES_S)]
        results = [job.result() for job in jobs]
    lock, error, lock_time = worst_of_phases(results)
    for number, (phase, found) in enumerate(zip(PHASES_S, results)):
        figure(f"info_start_release_ns_p{number}", 1e9 * (RELEASE_S + phase))
        for name in ("dll_next_ref_edge_rising", "dll_lock", "dll_lock_time_ns", "slave_error_ps"):
            if name in found:
                figure(f"info_start_{name}_p{number}", found[name])
    figure("start_lock", lock)
    figure("start_slave_error_ps", error)
    if lock_time is not None:
        figure("start_lock_time_ns", lock_time)
    figure("info_start_cpu_s", sum(CPU_SECONDS.values()))
    say("dll_master_tb from the clamp with the trace's start and arm, the lane's bias loads, slave read 24 periods "
        "after lock or at 1 us without it; start_lock is 1 only if every phase locked")
