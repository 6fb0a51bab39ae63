#!/usr/bin/env python3
# ======================================================================
# sweeps.py    lat_1 pulse width and setup/hold decks and summary
# ======================================================================
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

HEADER = """{title}
* ======================================================================
* {name}    {banner}
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include lat_1.spice

vsup vpwr 0 {{vdd}}
"""

FOOTER = """quit 0
.endc
.end
"""

# ----------------------------------------------------------------------
# G pulse width
# ----------------------------------------------------------------------
# Each latch stores the old level until 1 ns, D moves to the new level
# at 2 ns, and one G pulse of its own width opens the latch at 4 ns.
# G edges are 40 ps from rail to rail so that pulses down to 40 ps keep
# their full height.
PULSE_WIDTHS = list(range(40, 250, 10))
PULSE_START = 4.0
PULSE_EDGE = 0.04


def pulse_deck():
    lines = [HEADER.format(title="lat_1 write by one G pulse of each width",
                           name="pulse.sp",
                           banner="lat_1 write against G pulse width")]
    lines.append("vd_rise d_rise 0 pwl(0 0 2n 0 2.1n {vdd})")
    lines.append("vd_fall d_fall 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)")
    for width in PULSE_WIDTHS:
        start = PULSE_START - PULSE_EDGE / 2
        stop = start + width / 1000
        lines.append(
            f"vg{width} g{width} 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 "
            f"{start:.3f}n 0 {start + PULSE_EDGE:.3f}n {{vdd}} "
            f"{stop:.3f}n {{vdd}} {stop + PULSE_EDGE:.3f}n 0)")
        for edge in ("rise", "fall"):
            lines.append(f"x{edge}{width} d_{edge} g{width} q_{edge}{width} vpwr 0 lat_1")
            lines.append(f"c{edge}{width} q_{edge}{width} 0 5f")
    lines.append("\n.control\nset noaskquit\nset num_threads=1\ntran 1p 7n")
    for width in PULSE_WIDTHS:
        for edge in ("rise", "fall"):
            lines.append(f"meas tran {edge}_{width} find v(q_{edge}{width}) at=7n")
    lines.append(f'echo "latches = {2 * len(PULSE_WIDTHS)}"')
    lines.append(FOOTER)
    return "\n".join(lines)


# ----------------------------------------------------------------------
# D against G falling
# ----------------------------------------------------------------------
# Every latch holds the old level with G high, G falls at 4 ns with a
# 60 ps 20-80 ramp, and D moves to the new level at its own offset from
# G's 50% point (negative before it). D has the same ramp.
OFFSETS = list(range(-300, 310, 10))
G_FALL = 4.0
RAMP = 0.1


def setup_hold_deck():
    lines = [HEADER.format(title="lat_1 capture of D moving near G falling",
                           name="setup_hold.sp",
                           banner="lat_1 D against G falling")]
    lines.append(f"vg g 0 pwl(0 {{vdd}} {G_FALL - RAMP / 2:.3f}n {{vdd}} "
                 f"{G_FALL + RAMP / 2:.3f}n 0)")
    for offset in OFFSETS:
        label = f"{'m' if offset < 0 else 'p'}{abs(offset)}"
        begin = G_FALL + offset / 1000 - RAMP / 2
        end = begin + RAMP
        lines.append(f"vdr{label} dr{label} 0 pwl(0 0 {begin:.3f}n 0 {end:.3f}n {{vdd}})")
        lines.append(f"vdf{label} df{label} 0 pwl(0 {{vdd}} {begin:.3f}n {{vdd}} {end:.3f}n 0)")
        lines.append(f"xr{label} dr{label} g qr{label} vpwr 0 lat_1")
        lines.append(f"xf{label} df{label} g qf{label} vpwr 0 lat_1")
        lines.append(f"cr{label} qr{label} 0 5f")
        lines.append(f"cf{label} qf{label} 0 5f")
    lines.append("\n.control\nset noaskquit\nset num_threads=1\ntran 1p 7n")
    for offset in OFFSETS:
        label = f"{'m' if offset < 0 else 'p'}{abs(offset)}"
        lines.append(f"meas tran rise_{label} find v(qr{label}) at=7n")
        lines.append(f"meas tran fall_{label} find v(qf{label}) at=7n")
        lines.append(f"meas tran rise_peak_{label} max v(qr{label}) from={G_FALL}n to=7n")
        lines.append(f"meas tran fall_dip_{label} min v(qf{label}) from={G_FALL}n to=7n")
    lines.append(f'echo "latches = {2 * len(OFFSETS)}"')
    lines.append(FOOTER)
    return "\n".join(lines)


# ----------------------------------------------------------------------
# summary of one run log
# ----------------------------------------------------------------------
def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def offset_of(label):
    return -int(label[1:]) if label[0] == "m" else int(label[1:])


def summary(log, vdd):
    values = figures(log)
    high = vdd / 2
    if "rise_40" in values:
        for edge in ("rise", "fall"):
            written = [width for width in PULSE_WIDTHS
                       if (values[f"{edge}_{width}"] > high) == (edge == "rise")]
            failed = [width for width in PULSE_WIDTHS if width not in written]
            print(f"{edge}_min_written_ps = {min(written) if written else -1}")
            print(f"{edge}_max_failed_ps = {max(failed) if failed else -1}")
        return
    for edge in ("rise", "fall"):
        captured = [offset for offset in OFFSETS
                    if (values[f"{edge}_{'m' if offset < 0 else 'p'}{abs(offset)}"] > high)
                    == (edge == "rise")]
        setup = max(captured) if captured else None
        lost = [offset for offset in OFFSETS if offset not in captured]
        # Hold: the first offset from which D never reaches Q, counting a
        # runt past 10% of VDD on Q as a disturbed hold.
        disturbed = []
        for offset in OFFSETS:
            label = f"{'m' if offset < 0 else 'p'}{abs(offset)}"
            if edge == "rise":
                swing = values[f"rise_peak_{label}"]
            else:
                swing = vdd - values[f"fall_dip_{label}"]
            if swing > 0.1 * vdd:
                disturbed.append(offset)
        monotonic = all(offset in captured for offset in OFFSETS if offset <= setup) \
            if setup is not None else False
        print(f"{edge}_last_captured_offset_ps = {setup}")
        print(f"{edge}_first_lost_offset_ps = {min(lost) if lost else None}")
        print(f"{edge}_last_disturbed_offset_ps = {max(disturbed) if disturbed else None}")
        print(f"{edge}_capture_monotonic = {int(monotonic)}")


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "write":
        (HERE / "pulse.sp").write_text(pulse_deck())
        (HERE / "setup_hold.sp").write_text(setup_hold_deck())
    elif len(sys.argv) == 4 and sys.argv[1] == "summary":
        summary(sys.argv[2], float(sys.argv[3]))
    else:
        sys.exit("usage: sweeps.py write | summary LOG VDD")
