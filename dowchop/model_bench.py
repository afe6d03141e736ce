# =============================================================================
# dowchop/model_bench.py
# Block parameters, transistor residual and the model on one draw
# =============================================================================

"""Model bench of the slicer, run by signoff as a command.

Run as ``python3 -m dowchop.model_bench`` from the project's root with the
SIGNOFF_* variables of a run set. One ngspice run of the extracted slicer holds
the block runs with static switch drives and the chopped bisection, so both
see one mismatch draw. The block parameters go to a file that the
real-number model reads, and the model runs the same bisection.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, bisection_steps, bisection_threshold, crossing_time
from .rawfile import RawFileError, read_raw

# -----------------------------------------------------------------------------
# Schedule of benches/model.sp, in seconds
# -----------------------------------------------------------------------------

PERIOD = 31.25e-9
HALF = PERIOD / 2
FIRST = 5.05e-9
WINDOW_MV = 1.6
STEP_MV = 3.0
STEPS = 6

# samples of a static level's tail, from the start of the level
TAIL = (16e-9, 26e-9, 36e-9)

# the model's pair reset, from the falling clock edge
RESET = 1.0e-9

# The phase generator turns a track switch off about 0.3 ns after the
# rising clock edge, so the settled fraction is read there.
TRACK_OFF = 0.3e-9

NETS = {
    "pout": ("v(xdut.xlane_xcore_poutp)", "v(xdut.xlane_xcore_poutn)"),
    "plate_a": ("v(xdut.xlane_xcore_xout_ap)", "v(xdut.xlane_xcore_xout_an)"),
    "plate_b": ("v(xdut.xlane_xcore_bp)", "v(xdut.xlane_xcore_bn)"),
}


def edge(number):
    """Rising clock edge of the bench's clock source."""
    return FIRST + number * PERIOD


def fall(number):
    return edge(number) + HALF


def sequencer_edge(number):
    """Clock edge that the sequencer counts as its edge number."""
    if number <= 7:
        return number
    if number <= 34:
        return number + 2
    return number + 4


FROZEN_SLOTS = tuple(3 + 2 * step for step in range(STEPS))


# -----------------------------------------------------------------------------
# Block parameters
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockParameters:
    gain_phase0: float
    gain_phase1: float
    offset_phase0_mv: float
    offset_phase1_mv: float
    tau_ns: float
    share_a: float
    latch_offset_mv: float
    delay_ns: float

    def lines(self):
        return [f"{name} = {value:.6g}" for name, value in self.__dict__.items()]


def _at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before {when:.4g} s")
    return float(np.interp(when, time, values))


def settled_value(first, second, third):
    """Final value of an exponential tail from three samples equally spaced in time.

    The preamplifier output with a pair on it settles with a tail of about
    10 ns at ss, so 40 ns of a static level leaves a few percent. The tail is
    extrapolated (Aitken's delta-squared); a tail already settled to 0.1% of
    the value is taken as it is.
    """
    step, later = second - first, third - second
    if abs(later) <= 1e-3 * abs(third):
        return third
    if step == 0 or later / step <= 0 or later / step >= 0.9:
        raise MeasureError(
            f"samples {first:.5g}, {second:.5g}, {third:.5g} are no settling exponential"
        )
    return third - later * later / (later - step)


def static_level(time, values, start):
    """Settled value of a static level that starts at start, from its tail."""
    return settled_value(*(_at(time, values, start + delay) for delay in TAIL))


def static_gain_offset(plus_mv, minus_mv, chop):
    """Gain and input-referred offset from the output at +3 mV and at -3 mV.

    The preamplifier gives gain * (input + offset) with the input chopper
    straight (chop 0) and gain * (offset - input) crossed (chop 1).
    """
    gain = (plus_mv - minus_mv) / (2 * STEP_MV)
    if chop:
        gain = -gain
    if not gain > 1:
        raise MeasureError(f"preamplifier gain {gain:.3g} in chop state {chop} is not above 1")
    return gain, (plus_mv + minus_mv) / (2 * gain)


def time_constant(settled_fraction):
    """Output time constant that settles this fraction over the model's track window."""
    if not 0.5 < settled_fraction < 1:
        raise MeasureError(f"settled fraction {settled_fraction:.4g} lies outside (0.5, 1)")
    return (HALF - RESET) / -math.log(1 - settled_fraction)


def share_weight(held_a_mv, held_b_mv, shared_mv):
    """Weight of pair A in the shared voltage."""
    if abs(held_a_mv - held_b_mv) < 5:
        raise MeasureError(
            f"pairs held {held_a_mv:.4g} and {held_b_mv:.4g} mV, too close to weigh the share"
        )
    weight = (shared_mv - held_b_mv) / (held_a_mv - held_b_mv)
    if not 0.3 < weight < 0.7:
        raise MeasureError(f"share weight {weight:.4g} lies outside (0.3, 0.7)")
    return weight


def latch_threshold(shared_mv, decisions):
    """Shared plate voltage at which the latch decides 1, from bisection steps.

    Every plate voltage decided 1 must lie above every one decided 0; the
    threshold is the midpoint between the closest two.
    """
    ones = [level for level, decision in zip(shared_mv, decisions) if decision == 1]
    zeros = [level for level, decision in zip(shared_mv, decisions) if decision == 0]
    if len(ones) + len(zeros) != len(decisions):
        raise MeasureError(f"decisions {decisions} are not all 0 or 1")
    if not ones or not zeros:
        raise MeasureError("the latch decided one way at every step, no threshold")
    if max(zeros) >= min(ones):
        raise MeasureError(
            f"latch decided 0 at {max(zeros):.4g} mV and 1 at {min(ones):.4g} mV, "
            "so it has no single threshold"
        )
    return 0.5 * (max(zeros) + min(ones))


def differential(raw, name):
    positive, negative = NETS[name]
    return np.asarray(raw[positive]) - np.asarray(raw[negative])


def block_parameters(time, pout, plate_a, plate_b, clock, dec, vdd, frozen_decisions):
    """BlockParameters from the waveforms of the model bench, in volts and seconds."""
    mv = 1e3

    # preamplifier, static
    pause0 = fall(7)
    plus0 = static_level(time, pout, pause0 + RESET) * mv
    minus0 = static_level(time, pout, pause0 + 40e-9) * mv
    gain0, offset0 = static_gain_offset(plus0, minus0, chop=0)
    pause1 = fall(sequencer_edge(34))
    plus1 = static_level(time, pout, pause1 + RESET) * mv
    minus1 = static_level(time, pout, pause1 + 40e-9) * mv
    gain1, offset1 = static_gain_offset(plus1, minus1, chop=1)

    # settling of pair A onto the static output
    final_a = static_level(time, plate_a, pause0 + RESET) * mv
    if abs(final_a - plus0) > 0.02 * abs(plus0):
        raise MeasureError(
            f"pair A settles to {final_a:.4g} mV against {plus0:.4g} mV at the "
            "preamplifier, so it does not track straight"
        )
    settled = _at(time, plate_a, pause0 + HALF + TRACK_OFF) * mv / final_a
    tau_ns = time_constant(settled) * 1e9

    # share of slot 2: pair A holds the static -3 mV, pair B the first bisection input
    held_a = _at(time, plate_a, edge(sequencer_edge(9)) - 0.2e-9) * mv
    held_b = _at(time, plate_b, edge(sequencer_edge(9)) - 0.2e-9) * mv
    shared = _at(time, plate_b, fall(sequencer_edge(9)) - 0.3e-9) * mv
    share_a = share_weight(held_a, held_b, shared)

    # latch, at the shared plates of the frozen steps
    if len(frozen_decisions) != STEPS:
        raise MeasureError(f"{len(frozen_decisions)} frozen decisions, expected {STEPS}")
    strobes = [fall(sequencer_edge(2 * slot + 5)) for slot in FROZEN_SLOTS]
    levels = [_at(time, plate_b, strobe - 0.3e-9) * mv for strobe in strobes]
    latch_mv = latch_threshold(levels, frozen_decisions)

    # falling clock edge to DEC: slot 2 shares the static -3 mV on pair A with
    # pair B near the threshold, after slot 1 decided +3 mV, so DEC falls
    strobe = fall(sequencer_edge(9))
    if not (_at(time, dec, strobe - 0.5e-9) > vdd / 2 > _at(time, dec, strobe + 10e-9)):
        raise MeasureError("DEC does not fall at the strobe of slot 2")
    start = crossing_time(time, clock, vdd / 2, "falling", strobe - 2e-9)
    delay_ns = (crossing_time(time, dec, vdd / 2, "falling", start) - start) * 1e9

    return BlockParameters(
        gain_phase0=gain0,
        gain_phase1=gain1,
        offset_phase0_mv=offset0,
        offset_phase1_mv=offset1,
        tau_ns=tau_ns,
        share_a=share_a,
        latch_offset_mv=latch_mv,
        delay_ns=delay_ns,
    )


# -----------------------------------------------------------------------------
# Bisections
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bisections:
    center_mv: float
    frozen: list
    chopped: list

    def thresholds(self):
        """(phase 0 threshold, chopped threshold) in mV."""
        frozen = bisection_threshold(
            self.frozen, (self.center_mv - WINDOW_MV, self.center_mv + WINDOW_MV))
        chopped = bisection_threshold(self.chopped, (-WINDOW_MV, WINDOW_MV))
        return frozen.value, chopped.value


def read_bisections(text, center_mv=None):
    """Bisections from step lines; the center comes from a 'center_mv = X' line or the caller."""
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "center_mv":
            try:
                center_mv = float(value)
            except ValueError:
                raise MeasureError(f"center line does not parse: {line!r}") from None
    if center_mv is None or not math.isfinite(center_mv):
        raise MeasureError("the steps give no bisection center")
    steps = bisection_steps(text)
    frozen, chopped = steps.get("0", []), steps.get("chop", [])
    if len(frozen) != STEPS or len(chopped) != STEPS or set(steps) - {"0", "chop"}:
        raise MeasureError(
            f"expected {STEPS} steps in PHASE 0 and {STEPS} chopped, got "
            + ", ".join(f"{len(record)} in {state}" for state, record in steps.items())
        )
    return Bisections(center_mv, frozen, chopped)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def write_deck(folder, root, header, netlist, pdk_root):
    folder, root = Path(folder), Path(root)
    cosim = (root / "benches" / "dowchop_seq_cosim.spice").read_text()
    (folder / "sequencer.spice").write_text(cosim.replace("$ROOT", str(root)))
    cells = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    includes = [header, netlist, cells, folder / "sequencer.spice", root / "benches" / "model.sp"]
    for path in includes:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    deck = folder / "model_top.sp"
    deck.write_text(
        "* model bench, transistor run\n"
        + "".join(f".include {path}\n" for path in includes)
        + ".end\n"
    )
    return deck


def run(command, folder, log):
    with open(Path(folder) / log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited {status}, see {log}")


def transistor_run(folder, root, header, netlist, pdk_root):
    deck = write_deck(folder, root, header, netlist, pdk_root)
    run(["ngspice", "-b", str(deck)], folder, "ngspice.log")
    log = (Path(folder) / "ngspice.log").read_text(errors="replace")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise MeasureError(f"ngspice: {line.strip()}")
    steps = Path(folder) / "model_steps.txt"
    if not steps.is_file():
        raise MeasureError("ngspice wrote no model_steps.txt")
    return read_raw(Path(folder) / "model.raw"), steps.read_text()


MODEL_SOURCES = ("rtl/dowchop_model.sv", "rtl/dowchop_seq.sv")


def compile_model(folder, root, bench, output):
    """Compile the model and the sequencer with one of the model's testbenches."""
    sources = [Path(root) / source for source in (*MODEL_SOURCES, bench)]
    run(["iverilog", "-g2012", "-Wall", "-o", output, *map(str, sources)], folder, "iverilog.log")
    return Path(folder) / output


def simulate(folder, program, parameter_lines, plusargs, log):
    """Run a compiled model testbench on one parameter set and return its output."""
    folder = Path(folder)
    parameters = folder / f"{Path(log).stem}_parameters.txt"
    parameters.write_text("\n".join(parameter_lines) + "\n")
    run(["vvp", "-n", str(program), f"+dowchop_params={parameters.name}", *plusargs], folder, log)
    text = (folder / log).read_text()
    if "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"the model run reported an error, see {log}")
    return text


def model_run(folder, root, parameters, center_mv):
    program = compile_model(folder, root, "benches/dowchop_model_bench.sv", "model_bench.vvp")
    text = simulate(folder, program, parameters.lines(), [f"+center_mv={center_mv:.9g}"], "model.log")
    return read_bisections(text, center_mv)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: SIGNOFF_* setting missing or unreadable ({error})", file=sys.stderr)
        return 2
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        raw, steps = transistor_run(folder, root, header, netlist, pdk_root)
        transistor = read_bisections(steps)
        time = np.asarray(raw["time"])
        parameters = block_parameters(
            time,
            differential(raw, "pout"),
            differential(raw, "plate_a"),
            differential(raw, "plate_b"),
            np.asarray(raw["v(clk)"]),
            np.asarray(raw["v(dec)"]),
            vdd,
            [decision for _, decision in transistor.frozen],
        )
        model = model_run(folder, root, parameters, transistor.center_mv)
        frozen_transistor, residual_transistor = transistor.thresholds()
        frozen_model, residual_model = model.thresholds()
    except (MeasureError, RawFileError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for line in parameters.lines():
        print(line)
    print(f"threshold_phase0_transistor_mv = {frozen_transistor:.4f}")
    print(f"threshold_phase0_model_mv = {frozen_model:.4f}")
    print(f"residual_transistor_mv = {residual_transistor:.4f}")
    print(f"residual_model_mv = {residual_model:.4f}")

    # one draw: the preamplifier's own raw offset against the one that the
    # frozen and chopped thresholds of the slicer give
    print(f"raw_offset_phase0_block_mv = {parameters.offset_phase0_mv:.4f}")
    print(f"raw_offset_phase0_thresholds_mv = {residual_transistor - frozen_transistor:.4f}")
    print(f"offset_error_mv = {abs(residual_model - residual_transistor):.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
